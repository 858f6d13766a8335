module sinc3_decimator #(
    // sign bit, 3 * log2(64) bits of gain, and one more so that +2^18 is reachable
    localparam int WIDTH = 20
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic                    bit_in,
    output logic signed [WIDTH-1:0] word,
    output logic                    valid
);

    localparam int RATIO = 64;

    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] diff1, diff2, diff3;
    logic [$clog2(RATIO)-1:0] phase;

    assign step = bit_in ? WIDTH'(1) : -WIDTH'(1);

    // combs, whose delays step once per decimation period
    assign diff1 = integ3 - delay1;
    assign diff2 = diff1 - delay2;
    assign diff3 = diff2 - delay3;

    // the integrators wrap around, which the combs undo as long as the final word fits in WIDTH bits
    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase  <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            integ1 <= integ1 + step;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 1'b1;
            valid  <= &phase;
            if (&phase) begin
                delay1 <= integ3;
                delay2 <= diff1;
                delay3 <= diff2;
                word   <= diff3;
            end
        end
    end

endmodule
