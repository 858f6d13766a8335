module lodsig_model (
  input logic clk,
  input logic rst,
  input real u,
  output logic bit_out
);

  real noise, y1, y2, w;
  logic v;
  int parameter_lines;

  initial parameter_lines = lodsig_params::check();

  lodsig_noise noise_source (.clk(clk), .noise(noise));

  lodsig_int1 int1 (.clk(clk), .rst(rst), .u(u), .noise(noise), .v(v), .y2(y2), .y1(y1));

  lodsig_int2 int2 (.clk(clk), .rst(rst), .y1(y1), .y2(y2));

  lodsig_adder adder (.clk(clk), .rst(rst), .u(u), .y1(y1), .y2(y2), .w(w));

  lodsig_comparator comparator (.clk(clk), .rst(rst), .w(w), .v(v));

  assign bit_out = v;

endmodule
