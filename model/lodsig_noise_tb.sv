`timescale 1ns / 1ps

module lodsig_noise_tb;

  logic clk = 1'b1;
  real noise;
  int clocks = 0;
  string out_name;
  int out_file;

  lodsig_noise source (.clk(clk), .noise(noise));

  initial begin
    void'($value$plusargs("clocks=%d", clocks));
    if (clocks <= 0) $fatal(1, "lodsig_noise_tb: +clocks must be positive");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "lodsig_noise_tb: +out=FILE is missing");
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "lodsig_noise_tb: cannot write %s", out_name);
    repeat (clocks) begin
      #100 clk = 1'b0;
      #100 clk = 1'b1;
      $fdisplay(out_file, "%.9e", noise);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
