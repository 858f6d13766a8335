module lodsig_int2 (
  input logic clk,
  input logic rst,
  input real y1,
  output real y2
);

  real cs2, ci2, cp2, t2;
  real total, beta;
  real y1_sample;

  lodsig_ota #(.NAME("ota2")) ota2 ();

  initial begin
    cs2 = lodsig_params::value("cs2", 80e-15);
    ci2 = lodsig_params::value("ci2", 200e-15);
    cp2 = lodsig_params::value("cp2", 0.0);
    t2 = lodsig_params::value("t2", 0.5 / lodsig_params::value("fclk", 2.56e6));
    total = ci2 + cp2 + cs2;
    beta = ci2 / total;
    y2 = 0.0;
    y1_sample = 0.0;
  end

  // cs2 samples y1 in p2
  always @(negedge clk) y1_sample <= y1;

  always @(posedge clk) begin
    real charge, target;
    if (rst) begin
      y2 <= 0.0;
    end else begin
      charge = cs2 * y1_sample + ci2 * y2 + (ci2 + cp2) * ota2.input_for(y2);
      target = ota2.settled(ci2, total, charge);
      y2 <= ota2.settle(y2, target, beta, t2);
    end
  end

endmodule
