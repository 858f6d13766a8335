module lodsig_comparator (
  input logic clk,
  input logic rst,
  input real w,
  output logic v
);

  real offset;

  initial begin
    offset = lodsig_params::value("cmp_offset", 0.0);
    v = 1'b1;
  end

  // decides at the end of p2
  always @(negedge clk) v <= rst ? 1'b1 : w > offset;

endmodule
