`timescale 1ns / 1ps

module decimator_tb;

    localparam int RATIO = 64;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int GAIN = RATIO ** 3;
    // the newest bit in a word is the one taken three edges before its strobe
    localparam int LATENCY = 3;
    localparam int RESET_CLOCKS = 4;
    localparam int TAIL_CLOCKS = 16;
    localparam int MAX_WORDS = 64;
    localparam int SHOWN = 8;
    localparam real FULL_SCALE = 0.8;
    localparam int STDERR = 32'h8000_0002;

    // a full word needs 190 bits, so words 0 to 2 still hold the zeros before reset
    localparam int FIRST_FULL = (TAPS + LATENCY - 1) / RATIO;

    // a settled word of a second-order loop is within 4 |e| / 64^2 of its level, taken with |e| up to 2
    localparam int TOLERANCE = 8 * GAIN / (RATIO * RATIO);

    typedef enum {ONES, ZEROS, ALTERNATE, RANDOM, MODEL} source_t;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic bit_in = 1'b0;
    real u = 0.0;
    logic model_bit;
    logic signed [19:0] word;
    logic valid;

    int weights[TAPS];
    int history[RATIO * MAX_WORDS + TAIL_CLOCKS];
    int failures = 0;
    int words_seen;
    int clock;
    int worst_error;
    bit running = 1'b0;
    bit checking = 1'b0;
    source_t source;
    int first_dc, dc_target, dc_tolerance;
    logic [30:0] lfsr;
    string case_name;

    always #195.3125 clk = ~clk;

    lodsig_model model (.clk(clk), .rst(rst), .u(u), .bit_out(model_bit));

    sinc3_decimator dut (.clk(clk), .rst(rst), .bit_in(bit_in), .word(word), .valid(valid));

    function automatic void fail(input string message);
        if (failures < SHOWN)
            $fdisplay(STDERR, "%s: %s", case_name, message);
        failures++;
    endfunction

    // triangular-squared taps of the direct sinc3 filter
    initial begin
        int box[TAPS], pair[TAPS];
        for (int i = 0; i < TAPS; i++) begin
            box[i] = (i < RATIO) ? 1 : 0;
            pair[i] = 0;
            weights[i] = 0;
        end
        for (int i = 0; i < TAPS; i++)
            for (int j = 0; j <= i; j++)
                pair[i] += box[j] * box[i - j];
        for (int i = 0; i < TAPS; i++)
            for (int j = 0; j <= i; j++)
                weights[i] += pair[j] * box[i - j];
    end

    function automatic int reference(input int newest);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (newest - j >= 0)
                sum += weights[j] * history[newest - j];
        return sum;
    endfunction

    // outputs are checked and the next bit is driven on the falling edge
    always @(negedge clk) begin
        if (checking) begin
            int value, expected, index;
            if ($isunknown(valid)) begin
                fail($sformatf("valid unknown at clock %0d", clock));
            end else if (valid) begin
                index = (clock - (RATIO - 1)) / RATIO;
                value = word;
                if ((clock + 1) % RATIO != 0) begin
                    fail($sformatf("valid at clock %0d, off the decimation phase", clock));
                end else if ($isunknown(word)) begin
                    fail($sformatf("word %0d unknown", index));
                end else begin
                    expected = reference(clock - LATENCY);
                    if (value != expected)
                        fail($sformatf("word %0d is %0d, the direct filter gives %0d", index, value, expected));
                    if (index >= first_dc) begin
                        if (value - dc_target > worst_error)
                            worst_error = value - dc_target;
                        if (dc_target - value > worst_error)
                            worst_error = dc_target - value;
                        if (value > dc_target + dc_tolerance || value < dc_target - dc_tolerance)
                            fail($sformatf("word %0d is %0d, expected %0d +/- %0d", index, value, dc_target, dc_tolerance));
                    end
                end
                words_seen++;
            end else if ((clock + 1) % RATIO == 0) begin
                fail($sformatf("no valid at clock %0d", clock));
            end
            clock++;
        end

        if (running) begin
            case (source)
                ONES:      bit_in <= 1'b1;
                ZEROS:     bit_in <= 1'b0;
                ALTERNATE: bit_in <= ~bit_in;
                RANDOM: begin
                    lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
                    bit_in <= lfsr[0];
                end
                MODEL:     bit_in <= model_bit;
            endcase
        end
    end

    // the bit driven now reaches the filter at the next rising edge
    always @(posedge clk) begin
        if (checking) begin
            if ($isunknown(bit_in)) begin
                fail($sformatf("bit unknown at clock %0d", clock));
                history[clock] = 0;
            end else begin
                history[clock] = bit_in ? 1 : -1;
            end
        end
    end

    task automatic run_case(input string name, input source_t kind, input real level, input int words,
                            input int settle, input int target, input int tolerance);
        case_name = name;
        source = kind;
        u = level * FULL_SCALE;
        first_dc = settle;
        dc_target = target;
        dc_tolerance = tolerance;
        worst_error = 0;
        words_seen = 0;
        clock = 0;
        lfsr = 31'h2545_f491;

        @(negedge clk);
        rst = 1'b1;
        bit_in = (kind == ONES || kind == ALTERNATE) ? 1'b1 : 1'b0;
        repeat (RESET_CLOCKS) @(negedge clk);
        if (kind == MODEL)
            bit_in = model_bit;

        rst = 1'b0;
        #1;
        running = 1'b1;
        checking = 1'b1;
        repeat (RATIO * words + TAIL_CLOCKS) @(negedge clk);
        #1;
        running = 1'b0;
        checking = 1'b0;

        if (words_seen != words)
            fail($sformatf("%0d words, expected %0d", words_seen, words));
        if (settle < words)
            $display("%-12s %3d words, worst distance from %0d over words %0d on: %0d", name, words_seen,
                     target, settle, worst_error);
        else
            $display("%-12s %3d words", name, words_seen);
    endtask

    initial begin
        $display("first full word %0d, dc tolerance %0d (%.3f %%FS)", FIRST_FULL, TOLERANCE,
                 100.0 * TOLERANCE / GAIN);

        run_case("ones", ONES, 1.0, 8, FIRST_FULL, GAIN, 0);
        run_case("zeros", ZEROS, -1.0, 8, FIRST_FULL, -GAIN, 0);
        run_case("alternate", ALTERNATE, 0.0, 8, FIRST_FULL, 0, 0);
        run_case("random", RANDOM, 0.0, 24, 24, 0, 0);
        run_case("model -0.5", MODEL, -0.5, 48, FIRST_FULL + 1, -GAIN / 2, TOLERANCE);
        run_case("model 0", MODEL, 0.0, 48, FIRST_FULL + 1, 0, TOLERANCE);
        run_case("model +0.4", MODEL, 0.4, 48, FIRST_FULL + 1, int'(0.4 * GAIN), TOLERANCE);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
