`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int RATIO = 64;
    localparam int RESET_CLOCKS = 3;
    localparam int RUN_CLOCKS = 5 * RATIO + 7;
    localparam int SHOWN = 8;
    localparam int STDERR = 32'h8000_0002;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic bit_in = 1'bx;
    logic signed [19:0] word;
    logic valid;

    int unknown_outputs = 0;
    int clock = 0;
    logic [30:0] lfsr = 31'h1b0f_7e25;

    always #195.3125 clk = ~clk;

    sinc3_decimator dut (.clk(clk), .rst(rst), .bit_in(bit_in), .word(word), .valid(valid));

    // from the first falling edge on, so the clocks in reset are checked too
    always @(negedge clk) begin
        if ($isunknown(word) || $isunknown(valid)) begin
            if (unknown_outputs < SHOWN)
                $fdisplay(STDERR, "clock %0d: word %b valid %b", clock, word, valid);
            unknown_outputs++;
        end
        clock++;
    end

    task automatic release_and_run(input logic held);
        rst = 1'b1;
        bit_in = held;
        repeat (RESET_CLOCKS) @(negedge clk);

        rst = 1'b0;
        repeat (RUN_CLOCKS) begin
            lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
            bit_in = lfsr[0];
            @(negedge clk);
        end
    endtask

    initial begin
        @(negedge clk);
        release_and_run(1'bx);
        release_and_run(1'bz);

        $display("%0d clocks checked", clock);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
