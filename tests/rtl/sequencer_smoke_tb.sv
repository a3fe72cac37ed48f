// Sequencer smoke testbench

`timescale 1ns / 1ps

module sequencer_smoke_tb;

    localparam int CONVERSIONS = 9;
    localparam int FIRST_RUN = 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range_low = 1'b0;
    logic       cal = 1'b0;
    logic [2:0] cal_shift = 3'd0;
    logic [1:0] average = 2'd0;
    logic [5:0] pedestal = 6'd0;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;
    logic       ph2, acq1, acq2, rlow, dp, dn, strobe;
    logic [3:0] csel;
    logic [9:0] code;
    logic       code_valid;
    logic [1:0] code_col;
    logic       code_range;
    logic [12:0] level;
    logic       level_valid;

    sequencer dut (.*);

    always #125 clk = ~clk;

    // Digit patterns, one conversion a row
    // A digit of 2 drives cmp_hi and cmp_lo both high, which must read as 0.
    int pattern [CONVERSIONS][10] = '{
        '{ 1,  1,  1,  1,  1,  1,  1,  1,  1,  1},
        '{-1, -1, -1, -1, -1, -1, -1, -1, -1, -1},
        '{ 0,  2,  0,  0,  2,  0,  0,  0,  2,  0},
        '{ 1,  0, -1,  1,  1,  0, -1,  0,  1, -1},
        '{-1,  1,  0,  0, -1,  1,  1, -1,  0,  1},
        '{ 0,  0,  0,  0,  0,  0,  0,  0,  0, -1},
        '{ 0,  0,  0,  0,  0,  0,  0,  0,  0,  1},
        '{ 1,  1,  1,  1,  1,  1,  1,  1,  1,  1},
        '{ 1,  0, -1,  1,  1,  0, -1,  0,  1, -1}
    };

    // Codes worked out by hand from S = sum D(i) * 2^(10 - i)
    int expected_code [CONVERSIONS] = '{1023, 0, 512, 748, 378, 511, 512, 1023, 748};

    // range_low sampled in each conversion, used by the one after it
    logic range_schedule [CONVERSIONS] = '{0, 1, 1, 0, 1, 0, 0, 1, 0};

    int tick_count;
    int run_base = 0;
    int errors = 0;
    int checks = 0;
    int digit_now;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) tick_count <= 0;
        else tick_count <= tick_count + 1;

    function automatic int digit_value(int raw);
        return raw == 2 ? 0 : raw;
    endfunction

    function automatic int conversion_of(int g);
        return run_base + g / 40;
    endfunction

    // Model the comparator latches
    // Each decision is held only until the edge that must capture it, then
    // replaced by a wrong one, so a capture at any other edge is caught.
    task automatic drive_comparators(int raw);
        cmp_hi <= raw == 1 || raw == 2;
        cmp_lo <= raw == -1 || raw == 2;
    endtask

    always @(posedge strobe) begin
        int g, cycle, tick, index, raw;
        g = tick_count;
        cycle = (g % 40) / 4;
        tick = g % 4;
        index = tick == 3 ? 9 : cycle - 1;
        raw = pattern[conversion_of(g)][index];
        #20 drive_comparators(raw);
    end

    always @(negedge strobe) begin
        int raw;
        raw = cmp_hi && !cmp_lo ? 1 : (cmp_lo && !cmp_hi ? -1 : 0);
        drive_comparators(raw == 1 ? -1 : (raw == 0 ? 1 : 0));
    end

    // Track the digit that dp and dn must show
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            digit_now <= 0;
        end else if ((tick_count + 1) % 4 == 1 && ((tick_count + 1) % 40) / 4 >= 1) begin
            digit_now <= digit_value(pattern[conversion_of(tick_count + 1)][((tick_count + 1) % 40) / 4 - 1]);
        end
    end

    // Step range_low in tick 2 of cycle 7
    always @(negedge clk)
        if (rst_n && tick_count % 40 == 30)
            range_low <= range_schedule[conversion_of(tick_count) + 1 < CONVERSIONS ?
                                        conversion_of(tick_count) + 1 : 0];

    task automatic expect_bit(string name, logic actual, logic expected);
        checks++;
        if (actual !== expected) begin
            errors++;
            $display("FAIL %0t tick %0d: %s = %b, expected %b", $time, tick_count, name,
                     actual, expected);
        end
    endtask

    task automatic expect_vector(string name, int actual, int expected, logic has_x);
        checks++;
        if (has_x || actual != expected) begin
            errors++;
            $display("FAIL %0t tick %0d: %s = %0d, expected %0d", $time, tick_count, name,
                     actual, expected);
        end
    endtask

    // Compare every output with its expected waveform
    task automatic check_outputs(bit late_half);
        int g, conversion, cycle, tick, done;
        logic exp_acq1, exp_acq2, exp_strobe, exp_rlow;
        logic [3:0] exp_csel;
        g = tick_count;
        conversion = conversion_of(g);
        cycle = (g % 40) / 4;
        tick = g % 4;

        exp_acq1 = (cycle == 0 && tick <= 2) || (cycle == 9 && tick == 3);
        exp_csel = exp_acq1 ? 4'b0001 << ((g / 40 + (cycle == 9)) % 4) : 4'b0000;
        exp_acq2 = (cycle == 0 && tick >= 1) || (cycle == 1 && tick == 0);
        if (late_half)
            exp_strobe = (cycle >= 1 && tick == 0) || (cycle == 9 && tick == 3);
        else
            exp_strobe = (cycle >= 1 && tick == 1) || (cycle == 0 && tick == 0 && g >= 40);
        exp_rlow = g < 5 ? 1'b0 : range_schedule[conversion_of(g - 5)];

        expect_bit("ph2", ph2, tick >= 2);
        expect_bit("acq1", acq1, exp_acq1);
        expect_vector("csel", csel, exp_csel, ^csel === 1'bx);
        expect_bit("acq2", acq2, exp_acq2);
        expect_bit("strobe", strobe, exp_strobe);
        expect_bit("rlow", rlow, exp_rlow);
        expect_bit("dp", dp, digit_now == 1);
        expect_bit("dn", dn, digit_now == -1);

        // Check the code of the last finished conversion
        if (g < 40) begin
            expect_vector("code", code, 0, ^code === 1'bx);
            expect_bit("code_valid", code_valid, 1'b0);
            expect_vector("code_col", code_col, 0, ^code_col === 1'bx);
            expect_bit("code_range", code_range, 1'b0);
            expect_vector("level", level, 0, ^level === 1'bx);
            expect_bit("level_valid", level_valid, 1'b0);
        end else begin
            done = conversion - 1;
            expect_vector("code", code, expected_code[done], ^code === 1'bx);
            expect_bit("code_valid", code_valid, g >= 80);
            expect_vector("code_col", code_col, (g / 40 - 1) % 4, ^code_col === 1'bx);
            expect_bit("code_range", code_range,
                       g < 80 ? 1'b0 : range_schedule[conversion_of(g - 80)]);

            // With the modes idle every valid code is a level of its own
            expect_vector("level", level, g >= 80 ? 8 * expected_code[done] : 0, ^level === 1'bx);
            expect_bit("level_valid", level_valid, g >= 80);
        end
    endtask

    // Check each half tick near both of its ends
    initial begin
        forever begin
            @(posedge clk);
            #5 check_outputs(1'b0);
            #110 check_outputs(1'b0);
            @(negedge clk);
            #5 check_outputs(1'b1);
            #110 check_outputs(1'b1);
        end
    end

    task automatic report_code(int conversion);
        $display("conversion %0d: code %0d (expected %0d), column %0d, range %0d, valid %0d",
                 conversion, code, expected_code[conversion], code_col, code_range, code_valid);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        $display("sequencer smoke: reset asserted");
        #5 check_reset_values();
        #1039 rst_n = 1'b1;

        // Run the first sequence from reset
        for (int n = 0; n < FIRST_RUN; n++) begin
            wait (tick_count == 40 * (n + 1));
            #10 report_code(n);
        end

        // Assert reset in the middle of a conversion
        wait (tick_count == 40 * FIRST_RUN + 13);
        #60 rst_n = 1'b0;
        #5 check_reset_values();
        $display("sequencer smoke: reset asserted in cycle 3");
        run_base = FIRST_RUN;
        range_low = range_schedule[FIRST_RUN];
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
        repeat (3) @(posedge clk);
        #40 rst_n = 1'b1;

        // Run again from the second reset
        for (int n = FIRST_RUN; n < CONVERSIONS; n++) begin
            wait (tick_count == 40 * (n - FIRST_RUN + 1));
            #10 report_code(n);
        end
        #500;

        $display("sequencer smoke: %0d checks, %0d failures", checks, errors);
        if (errors != 0)
            $fatal(1, "sequencer smoke: FAILED");
        $display("sequencer smoke: PASSED");
        $finish;
    end

    task automatic check_reset_values();
        expect_bit("ph2 in reset", ph2, 1'b0);
        expect_bit("acq1 in reset", acq1, 1'b1);
        expect_vector("csel in reset", csel, 1, ^csel === 1'bx);
        expect_bit("acq2 in reset", acq2, 1'b0);
        expect_bit("rlow in reset", rlow, 1'b0);
        expect_bit("dp in reset", dp, 1'b0);
        expect_bit("dn in reset", dn, 1'b0);
        expect_bit("strobe in reset", strobe, 1'b0);
        expect_vector("code in reset", code, 0, ^code === 1'bx);
        expect_bit("code_valid in reset", code_valid, 1'b0);
        expect_vector("code_col in reset", code_col, 0, ^code_col === 1'bx);
        expect_bit("code_range in reset", code_range, 1'b0);
        expect_vector("level in reset", level, 0, ^level === 1'bx);
        expect_bit("level_valid in reset", level_valid, 1'b0);
    endtask

endmodule
