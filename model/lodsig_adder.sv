module lodsig_adder (
  input logic clk,
  input logic rst,
  input real u,
  input real y1,
  input real y2,
  output real w
);

  real cu, c1, c2, cps, ts;
  real total, beta;
  real u_sample;
  real w_held;
  logic stepped;

  lodsig_ota #(.NAME("sum")) ota_sum ();

  initial begin
    cu = lodsig_params::value("cu", 50e-15);
    c1 = lodsig_params::value("c1", 200e-15);
    c2 = lodsig_params::value("c2", 250e-15);
    cps = lodsig_params::value("cps", 0.0);
    ts = lodsig_params::value("ts", 0.5 / lodsig_params::value("fclk", 2.56e6));
    total = cu + c1 + c2;
    beta = total / (total + cps);
    u_sample = 0.0;
    w_held = 0.0;
    w = 0.0;
    stepped = 1'b0;
  end

  // cu samples u at the end of p1, together with y1 and y2 on c1 and c2
  always @(posedge clk) begin
    u_sample <= u;
    stepped <= ~stepped;
  end

  // p2: direct charge transfer, settling from the output held since the last p2. The sum follows
  // the integrator outputs rather than a clock edge, so that the comparator can take it at the
  // end of the same clock in which the integrators stepped. stepped forces one sum a clock even
  // when no input has moved.
  always @(stepped or y1 or y2) begin
    real charge, target;
    charge = cu * u_sample + c1 * y1 + c2 * y2 + cps * ota_sum.input_for(w_held);
    target = ota_sum.settled(total, total + cps, charge);
    w = ota_sum.settle(w_held, target, beta, ts);
  end

  always @(negedge clk) w_held <= rst ? 0.0 : w;

endmodule
