`timescale 1ns / 1ps

module lodsig_int1_tb;

  logic clk = 1'b1;
  logic rst = 1'b1;
  logic v = 1'b1;
  real u = 0.0;
  real y2 = 0.0;
  real noise = 0.0;
  real y1;

  lodsig_int1 int1 (.clk(clk), .rst(rst), .u(u), .noise(noise), .v(v), .y2(y2), .y1(y1));

  string steps_name, out_name;
  string line;
  int steps_file, out_file;
  real input_level, decision, resonator;
  int parameter_lines;

  // inputs change half way between the edges
  task automatic cycle();
    #50 clk = 1'b0;
    #100 clk = 1'b1;
    #50;
  endtask

  // one step per row of u, v (+1 or -1) and y2, from reset
  initial begin
    parameter_lines = lodsig_params::check();
    if (!$value$plusargs("steps=%s", steps_name)) $fatal(1, "lodsig_int1_tb: +steps=FILE is missing");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "lodsig_int1_tb: +out=FILE is missing");
    steps_file = $fopen(steps_name, "r");
    out_file = $fopen(out_name, "w");
    if (steps_file == 0 || out_file == 0) $fatal(1, "lodsig_int1_tb: cannot open the step files");

    repeat (2) cycle();
    rst = 1'b0;
    while ($fgets(line, steps_file)) begin
      if ($sscanf(line, "%f %f %f", input_level, decision, resonator) != 3) continue;
      u = input_level;
      y2 = resonator;
      v = decision > 0.0;
      cycle();
      $fdisplay(out_file, "%.12e", y1);
    end

    $fclose(steps_file);
    $fclose(out_file);
    $finish;
  end

endmodule
