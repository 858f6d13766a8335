module lodsig_int1 (
  input logic clk,
  input logic rst,
  input real u,
  input real noise,
  input logic v,
  input real y2,
  output real y1
);

  real vref, cs1, ci1, cp1, cg, t1;
  real total, beta;
  real u_sample;

  lodsig_ota #(.NAME("ota1")) ota1 ();

  initial begin
    vref = lodsig_params::value("vref", 0.8);
    cs1 = lodsig_params::value("cs1", 1.5e-12);
    ci1 = lodsig_params::value("ci1", 3.0e-12);
    cp1 = lodsig_params::value("cp1", 0.0);
    cg = lodsig_params::value("cg", 2.0e-3 * ci1);
    t1 = lodsig_params::value("t1", 0.5 / lodsig_params::value("fclk", 2.56e6));
    total = ci1 + cp1 + cs1 + cg;
    beta = ci1 / total;
    y1 = 0.0;
    u_sample = 0.0;
  end

  // cs1 samples u in p2
  always @(negedge clk) u_sample <= u;

  // p1: DAC charge of the last decision, resonator charge of y2
  always @(posedge clk) begin
    real charge, target;
    if (rst) begin
      y1 <= 0.0;
    end else begin
      charge = cs1 * (u_sample + noise - (v ? vref : -vref)) - cg * y2
        + ci1 * y1 + (ci1 + cp1) * ota1.input_for(y1);
      target = ota1.settled(ci1, total, charge);
      y1 <= ota1.settle(y1, target, beta, t1);
    end
  end

endmodule
