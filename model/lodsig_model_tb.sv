`timescale 1ns / 1ps

module lodsig_model_tb;

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b1;
  logic rst = 1'b1;
  real u = 0.0;
  logic bit_out;

  lodsig_model dut (.clk(clk), .rst(rst), .u(u), .bit_out(bit_out));

  real fclk, quarter;
  real frequency = 0.0;
  real amplitude = 0.0;
  real level = 0.0;
  int clocks = 0;
  int reset_clocks = 4;
  string bits_name;
  int bits_file;

  // input at clock index k, where k marks the end of p1
  function automatic real input_at(real k);
    return level + amplitude * $sin(2.0 * PI * frequency * k / fclk);
  endfunction

  initial begin
    fclk = lodsig_params::value("fclk", 2.56e6);
    quarter = 0.25e9 / fclk;
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("reset=%d", reset_clocks));
    if (clocks <= 0) $fatal(1, "lodsig_model_tb: +clocks must be positive");
    if (!$value$plusargs("bits=%s", bits_name)) $fatal(1, "lodsig_model_tb: +bits=FILE is missing");
    bits_file = $fopen(bits_name, "w");
    if (bits_file == 0) $fatal(1, "lodsig_model_tb: cannot write %s", bits_name);

    // u is changed a quarter clock away from either edge, so that no sample races its update
    for (int k = 1 - reset_clocks; k <= clocks + 1; k++) begin
      u = input_at(k - 0.5);
      #(quarter) clk = 1'b0;
      #(quarter);
      if (k >= 2) $fdisplay(bits_file, "%0d", bit_out);
      rst = k <= 0;
      u = input_at(k);
      #(quarter) clk = 1'b1;
      #(quarter);
    end

    $fclose(bits_file);
    $finish;
  end

endmodule
