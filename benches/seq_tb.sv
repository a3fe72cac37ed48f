// Sequencer self-checking testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam int DEFAULT_CODES = 2100;
    localparam int RESETS = 12;
    localparam int FIRST_RESET = 100;
    localparam int RESET_SPACING = 170;
    localparam int REPORTED = 10;

    localparam int RANDOM = 0;
    localparam int ALL_HIGH = 1;
    localparam int ALL_LOW = 2;
    localparam int ALL_BOTH = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range_low = 1'b0;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;
    logic       ph2, acq1, acq2, rlow, dp, dn, strobe;
    logic [3:0] csel;
    logic [9:0] code;
    logic       code_valid;
    logic [1:0] code_col;
    logic       code_range;

    sequencer dut (.*);

    always #125 clk = ~clk;

    // Random streams
    // Each stimulus has a stream of its own, so a change to one leaves the
    // others as they were.
    logic [31:0] comparator_state = 32'h2545f491;
    logic [31:0] range_state = 32'h9e3779b9;
    logic [31:0] reset_state = 32'h7f4a7c15;

    function automatic logic [31:0] xorshift(logic [31:0] value);
        value = value ^ (value << 13);
        value = value ^ (value >> 17);
        return value ^ (value << 5);
    endfunction

    function automatic int draw_comparator(int limit);
        comparator_state = xorshift(comparator_state);
        return comparator_state % limit;
    endfunction

    function automatic int draw_range(int limit);
        range_state = xorshift(range_state);
        return range_state % limit;
    endfunction

    function automatic int draw_reset(int limit);
        reset_state = xorshift(reset_state);
        return reset_state % limit;
    endfunction

    // RSD arithmetic of the reference model
    function automatic int decision(logic high, logic low);
        if (high && !low)
            return 1;
        if (low && !high)
            return -1;
        return 0;
    endfunction

    function automatic int weight(int index);
        return 1 << (10 - index);
    endfunction

    function automatic int code_of_sum(int sum);
        return (sum + 1024) >> 1;
    endfunction

    // Reference model state
    int   model_cycle = 0;
    int   model_tick = 0;
    int   since_reset = 0;
    int   started = 0;
    int   sum = 0;
    int   pattern = RANDOM;
    logic sampled_range = 1'b0;
    logic acquired_range = 1'b0;

    int   expect_code = 0;
    logic expect_valid = 1'b0;
    int   expect_col = 0;
    logic expect_range = 1'b0;

    // Scoreboard
    int planned;
    int failures = 0;
    int codes_checked = 0;
    int mismatches = 0;
    int window_checks = 0;
    bit window_failed = 1'b0;
    bit window_is_code = 1'b0;
    int window_pattern = RANDOM;
    int range_codes [2] = '{0, 0};
    int full_scale_codes = 0;
    int zero_codes = 0;
    int first_codes = 0;
    int resets_done = 0;

    // Close the window of the code on the outputs
    task automatic close_window();
        if (window_failed)
            failures++;
        if (window_is_code && window_checks > 0) begin
            codes_checked++;
            range_codes[expect_range]++;
            if (window_pattern == ALL_HIGH)
                full_scale_codes++;
            if (window_pattern == ALL_LOW)
                zero_codes++;
            if (!expect_valid)
                first_codes++;
            if (codes_checked % 500 == 0)
                $display("seq_tb: %0d codes checked, %0d failing", codes_checked, failures);
        end
        window_checks = 0;
        window_failed = 1'b0;
        window_is_code = 1'b0;
    endtask

    // Choose the digit pattern of a conversion
    function automatic int pattern_of(int conversion);
        if (conversion % 16 == 5)
            return ALL_HIGH;
        if (conversion % 16 == 13)
            return ALL_LOW;
        if (conversion % 64 == 9)
            return ALL_BOTH;
        return RANDOM;
    endfunction

    // Check that a fixed pattern reached the pins as planned
    // The comparators follow the strobe, so a strobe at the wrong tick can
    // leave the pins showing other digits at the capture edges.
    task automatic check_pattern();
        int wanted;
        wanted = pattern == ALL_HIGH ? 1023 : (pattern == ALL_LOW ? 0 : 512);
        if (pattern != RANDOM && expect_code != wanted) begin
            window_failed = 1'b1;
            mismatches++;
            if (mismatches <= REPORTED)
                $display("seq_tb: FAIL at %t: the pins gave code %0d for a pattern of code %0d",
                         $time, expect_code, wanted);
        end
    endtask

    // Follow the conversion tick by tick
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            close_window();
            model_cycle = 0;
            model_tick = 0;
            since_reset = 0;
            sum = 0;
            sampled_range = 1'b0;
            acquired_range = 1'b0;
            expect_code = 0;
            expect_valid = 1'b0;
            expect_col = 0;
            expect_range = 1'b0;
        end else begin
            // Start a conversion
            if (model_cycle == 0 && model_tick == 0) begin
                started++;
                pattern = pattern_of(started);
                sum = 0;
            end

            // Register digits 1 to 9 at the start of tick 1
            if (model_cycle >= 1 && model_tick == 0)
                sum += decision(cmp_hi, cmp_lo) * weight(model_cycle);

            // Latch the range for the next acquisition
            if (model_cycle == 1 && model_tick == 0)
                sampled_range = range_low;

            // Register digit 10 after the late strobe and issue the code
            if (model_cycle == 9 && model_tick == 3) begin
                sum += decision(cmp_hi, cmp_lo) * weight(10);
                close_window();
                expect_code = code_of_sum(sum);
                expect_valid = since_reset > 0;
                expect_col = since_reset % 4;
                expect_range = acquired_range;
                window_is_code = 1'b1;
                window_pattern = pattern;
                check_pattern();
                acquired_range = sampled_range;
                since_reset++;
            end

            model_tick = (model_tick + 1) % 4;
            if (model_tick == 0)
                model_cycle = (model_cycle + 1) % 10;
        end
    end

    // Compare the code outputs in the middle of every half tick
    always @(negedge clk) begin
        window_checks++;
        if (code !== expect_code[9:0] || code_valid !== expect_valid ||
            code_col !== expect_col[1:0] || code_range !== expect_range) begin
            if (!window_failed) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("seq_tb: FAIL at %t: code %0d valid %b column %0d range %b, expected %0d %b %0d %b",
                             $time, code, code_valid, code_col, code_range, expect_code,
                             expect_valid, expect_col, expect_range);
            end
            window_failed = 1'b1;
        end
    end

    // Model the comparator latches
    // A decision is held from its strobe until the strobe falls, after the
    // edge that must register it, and then replaced by one of another digit.
    // A capture at any other edge therefore reads a wrong digit.
    task automatic drive(int encoding);
        cmp_hi = encoding[0];
        cmp_lo = encoding[1];
    endtask

    always @(posedge strobe) begin
        int encoding, draw;
        case (pattern)
            ALL_HIGH: encoding = 1;
            ALL_LOW:  encoding = 2;
            ALL_BOTH: encoding = 3;
            default: begin
                draw = draw_comparator(16);
                encoding = draw < 5 ? 1 : (draw < 10 ? 2 : (draw < 14 ? 0 : 3));
            end
        endcase
        #20 drive(encoding);
    end

    always @(negedge strobe) begin
        int held, encoding;
        held = decision(cmp_hi, cmp_lo);
        encoding = draw_comparator(4);
        while (decision(encoding[0], encoding[1]) == held)
            encoding = (encoding + 1) % 4;
        drive(encoding);
    end

    // Toggle range_low at random ticks
    // Toggles stay 10 ns clear of the rising edges to avoid a race with the
    // registers that sample range_low.
    always @(posedge clk) begin
        int offset;
        if (draw_range(6) == 0) begin
            offset = 10 + draw_range(230);
            #(offset) range_low = ~range_low;
        end
    end

    // Reset in the middle of conversions
    // Reset is asserted clear of the falling edges, where the outputs are
    // compared, and released at four phases of the clock.
    int release_phase [4] = '{5, 60, 130, 190};

    initial begin
        int offset, ticks;
        wait (rst_n === 1'b1);
        for (int n = 0; n < RESETS; n++) begin
            wait (started >= FIRST_RESET + RESET_SPACING * n);
            ticks = 4 + draw_reset(32);
            repeat (ticks) @(posedge clk);
            offset = 15 + draw_reset(190);
            if (offset > 110)
                offset += 30;
            #(offset) rst_n = 1'b0;
            $display("seq_tb: reset %0d asserted in cycle %0d, tick %0d", n + 1,
                     (ticks + 1) / 4, (ticks + 1) % 4);
            repeat (1 + draw_reset(3)) @(posedge clk);
            #(release_phase[n % 4]) rst_n = 1'b1;
            resets_done++;
        end
    end

    // Check the model against the worked codes
    int worked [7][10] = '{
        '{ 1,  1,  1,  1,  1,  1,  1,  1,  1,  1},
        '{-1, -1, -1, -1, -1, -1, -1, -1, -1, -1},
        '{ 0,  2,  0,  0,  2,  0,  0,  0,  2,  0},
        '{ 1,  0, -1,  1,  1,  0, -1,  0,  1, -1},
        '{-1,  1,  0,  0, -1,  1,  1, -1,  0,  1},
        '{ 0,  0,  0,  0,  0,  0,  0,  0,  0, -1},
        '{ 0,  0,  0,  0,  0,  0,  0,  0,  0,  1}
    };
    int worked_code [7] = '{1023, 0, 512, 748, 378, 511, 512};

    task automatic check_model();
        int total, raw;
        for (int row = 0; row < 7; row++) begin
            total = 0;
            for (int index = 1; index <= 10; index++) begin
                raw = worked[row][index - 1];
                total += decision(raw == 1 || raw == 2, raw == -1 || raw == 2) * weight(index);
            end
            if (code_of_sum(total) != worked_code[row])
                $fatal(1, "seq_tb: model gives %0d for worked code %0d", code_of_sum(total),
                       worked_code[row]);
        end
        $display("seq_tb: reference model matches the 7 worked codes");
    endtask

    // Run the planned codes
    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("codes=%d", planned))
            planned = DEFAULT_CODES;
        check_model();

        rst_n = 1'b0;
        #1040 rst_n = 1'b1;
        $display("seq_tb: reset released, %0d codes planned", planned);

        for (int clocks = 0; clocks < 40 * (planned + 2 * RESETS + 10) && codes_checked < planned;
             clocks++)
            @(posedge clk);
        @(negedge clk);
        close_window();

        $display("seq_tb: %0d codes in the 1.0 V range, %0d in the 250 mV range", range_codes[0],
                 range_codes[1]);
        $display("seq_tb: %0d over-range and %0d under-range codes, %0d first codes after %0d resets",
                 full_scale_codes, zero_codes, first_codes, resets_done + 1);
        if (range_codes[0] == 0 || range_codes[1] == 0 || full_scale_codes == 0 ||
            zero_codes == 0 || resets_done < RESETS || first_codes < RESETS + 1)
            $fatal(1, "seq_tb: the stimulus missed part of its plan");

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
    end

endmodule
