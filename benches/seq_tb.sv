// Sequencer self-checking testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam int DEFAULT_CODES = 2100;
    localparam int DEFAULT_LEVELS = 2100;
    localparam int RESETS = 12;
    localparam int FIRST_RESET = 100;
    localparam int RESET_SPACING = 170;
    localparam int REPORTED = 10;

    localparam int RANDOM = 0;
    localparam int ALL_HIGH = 1;
    localparam int ALL_LOW = 2;
    localparam int ALL_BOTH = 3;
    localparam int STEADY = 4;

    // Scenes of the mode inputs
    localparam int MODES_RANDOM = 0;
    localparam int CAL_FROM_RESET = 1;
    localparam int STEP_SHIFT0 = 2;
    localparam int STEP_SHIFT7 = 3;
    localparam int CLIP_HIGH = 4;
    localparam int CLIP_LOW_LOAD = 5;
    localparam int CLIP_LOW = 6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range_low = 1'b0;
    logic       cal = 1'b1;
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

    // Random streams
    // Each stimulus has a stream of its own, so a change to one leaves the
    // others as they were.
    logic [31:0] comparator_state = 32'h2545f491;
    logic [31:0] range_state = 32'h9e3779b9;
    logic [31:0] reset_state = 32'h7f4a7c15;
    logic [31:0] mode_state = 32'h3c6ef372;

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

    function automatic int draw_mode(int limit);
        mode_state = xorshift(mode_state);
        return mode_state % limit;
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

    // Trim arithmetic of the reference model
    // Black levels are in 2^-10 LSB, means and levels in 1/8 LSB.
    localparam int BLACK_TOP = 1047552;

    function automatic int shift_down(int value, int places);
        int quotient;
        quotient = value / (1 << places);
        if (value < 0 && quotient * (1 << places) != value)
            quotient--;
        return quotient;
    endfunction

    function automatic int trim_level(int mean, int black, bit loaded, int offset_codes);
        int value;
        value = mean + 8 * offset_codes;
        if (loaded)
            value -= shift_down(black + 64, 7);
        if (value < 0)
            return 0;
        if (value > 8191)
            return 8191;
        return value;
    endfunction

    function automatic int trim_update(int mean, int black, bit loaded, int shift);
        int difference;
        if (!loaded)
            return mean * 128;
        difference = mean * 128 - black;
        if (shift == 0)
            return black + difference;
        return black + shift_down(difference + (1 << (shift - 1)), shift);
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

    // Group and trim state of the reference model
    int   column = 0;
    int   group_size = 1;
    int   group_count = 0;
    int   group_sum = 0;
    logic group_range = 1'b0;
    bit   group_cal = 1'b0;
    int   group_shift = 0;
    int   group_pedestal = 0;
    int   next_size = 1;
    bit   next_cal = 1'b0;
    int   next_shift = 0;
    int   next_pedestal = 0;
    int   black [2] = '{0, 0};
    bit   loaded [2] = '{1'b0, 1'b0};
    int   steady_code = 0;

    int   expect_level = 0;
    logic expect_level_valid = 1'b0;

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
    int planned_levels;
    int levels_checked = 0;
    bit window_is_level = 1'b0;
    int level_ranges [2] = '{0, 0};
    int group_sizes [4] = '{0, 0, 0, 0};
    int clipped_high = 0;
    int clipped_low = 0;
    int black_loads = 0;
    int updates_shift0 = 0;
    int updates_shift7 = 0;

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
        if (window_is_level && window_checks > 0) begin
            levels_checked++;
            level_ranges[expect_range]++;
        end
        window_checks = 0;
        window_failed = 1'b0;
        window_is_code = 1'b0;
        window_is_level = 1'b0;
    endtask

    // Choose the scene of a conversion
    // Each forced scene begins with a reset of the run, so it starts with
    // both black levels unloaded.
    function automatic int scene_of(int conversion);
        if (conversion < 100)
            return CAL_FROM_RESET;
        if (conversion >= 270 && conversion < 440)
            return STEP_SHIFT0;
        if (conversion >= 440 && conversion < 610)
            return STEP_SHIFT7;
        if (conversion >= 610 && conversion < 650)
            return CLIP_HIGH;
        if (conversion >= 780 && conversion < 800)
            return CLIP_LOW_LOAD;
        if (conversion >= 800 && conversion < 830)
            return CLIP_LOW;
        return MODES_RANDOM;
    endfunction

    // Choose the code of a steady black level, with a code of noise
    function automatic int steady_of(int conversion);
        case (scene_of(conversion))
            STEP_SHIFT0:   return (conversion < 350 ? 80 : 120) + draw_comparator(3) - 1;
            STEP_SHIFT7:   return (conversion < 520 ? 200 : 230) + draw_comparator(3) - 1;
            CLIP_LOW_LOAD: return 1000;
            default:       return 0;
        endcase
    endfunction

    // Choose the digit pattern of a conversion
    function automatic int pattern_of(int conversion);
        case (scene_of(conversion))
            STEP_SHIFT0, STEP_SHIFT7, CLIP_LOW_LOAD: return STEADY;
            CLIP_HIGH: return ALL_HIGH;
            CLIP_LOW:  return ALL_LOW;
            default: ;
        endcase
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
        wanted = pattern == ALL_HIGH ? 1023 : (pattern == ALL_LOW ? 0 :
                 (pattern == STEADY ? steady_code : 512));
        if (pattern != RANDOM && expect_code != wanted) begin
            window_failed = 1'b1;
            mismatches++;
            if (mismatches <= REPORTED)
                $display("seq_tb: FAIL at %t: the pins gave code %0d for a pattern of code %0d",
                         $time, expect_code, wanted);
        end
    endtask

    // Add the code to its group and close the group after its last code
    // The first conversion after reset is a group of its own that gives no
    // level and no calibration.
    task automatic close_group();
        int mean, range_index;
        if (group_count == 0)
            group_range = acquired_range;
        else if (group_range != acquired_range)
            $fatal(1, "seq_tb: the model put two ranges in one group");
        group_sum += expect_code;
        group_count++;
        expect_level_valid = 1'b0;
        if (group_count < group_size)
            return;

        if (since_reset > 0) begin
            range_index = group_range;
            mean = group_sum * 8 / group_size;
            expect_level = trim_level(mean, black[range_index], loaded[range_index],
                                      group_pedestal);
            expect_level_valid = 1'b1;
            window_is_level = 1'b1;
            group_sizes[$clog2(group_size)]++;
            if (mean + 8 * group_pedestal > 8191 && expect_level == 8191)
                clipped_high++;
            if (loaded[range_index] && expect_level == 0 &&
                mean + 8 * group_pedestal < shift_down(black[range_index] + 64, 7))
                clipped_low++;
            if (group_cal) begin
                if (!loaded[range_index])
                    black_loads++;
                else if (group_shift == 0)
                    updates_shift0++;
                else if (group_shift == 7)
                    updates_shift7++;
                black[range_index] = trim_update(mean, black[range_index], loaded[range_index],
                                                 group_shift);
                loaded[range_index] = 1'b1;
                if (black[range_index] < 0 || black[range_index] > BLACK_TOP)
                    $fatal(1, "seq_tb: the model's black level %0d left its range",
                           black[range_index]);
            end
        end

        column = (column + 1) % 4;
        group_count = 0;
        group_sum = 0;
        group_size = next_size;
        group_cal = next_cal;
        group_shift = next_shift;
        group_pedestal = next_pedestal;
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
            column = 0;
            group_size = 1;
            group_count = 0;
            group_sum = 0;
            group_cal = 1'b0;
            group_shift = 0;
            group_pedestal = 0;
            next_size = 1;
            next_cal = 1'b0;
            next_shift = 0;
            next_pedestal = 0;
            black = '{0, 0};
            loaded = '{1'b0, 1'b0};
            expect_level = 0;
            expect_level_valid = 1'b0;
        end else begin
            // Start a conversion
            if (model_cycle == 0 && model_tick == 0) begin
                started++;
                pattern = pattern_of(started);
                steady_code = steady_of(started);
                sum = 0;
            end

            // Register digits 1 to 9 at the start of tick 1
            if (model_cycle >= 1 && model_tick == 0)
                sum += decision(cmp_hi, cmp_lo) * weight(model_cycle);

            // Sample the range and the modes in the last conversion of a group
            if (model_cycle == 1 && model_tick == 0 && group_count == group_size - 1) begin
                sampled_range = range_low;
                next_size = 1 << average;
                next_cal = cal;
                next_shift = cal_shift;
                next_pedestal = pedestal;
            end

            // Register digit 10 after the late strobe and issue the code
            if (model_cycle == 9 && model_tick == 3) begin
                sum += decision(cmp_hi, cmp_lo) * weight(10);
                close_window();
                expect_code = code_of_sum(sum);
                expect_valid = since_reset > 0;
                expect_col = column;
                expect_range = acquired_range;
                window_is_code = 1'b1;
                window_pattern = pattern;
                check_pattern();
                close_group();
                acquired_range = sampled_range;
                since_reset++;
            end

            model_tick = (model_tick + 1) % 4;
            if (model_tick == 0)
                model_cycle = (model_cycle + 1) % 10;
        end
    end

    // Find the column that csel must select
    // The next conversion's column is selected from tick 3 of cycle 9, and
    // it moves on only after the last conversion of a group.
    function automatic logic [3:0] selected();
        if (model_cycle == 0 && model_tick <= 2)
            return 4'b0001 << column;
        if (model_cycle == 9 && model_tick == 3)
            return 4'b0001 << ((column + (group_count == group_size - 1)) % 4);
        return 4'b0000;
    endfunction

    // Compare the code outputs in the middle of every half tick
    always @(negedge clk) begin
        window_checks++;
        if (csel !== selected()) begin
            if (!window_failed) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("seq_tb: FAIL at %t: csel %b, expected %b", $time, csel, selected());
            end
            window_failed = 1'b1;
        end
        if (code !== expect_code[9:0] || code_valid !== expect_valid ||
            code_col !== expect_col[1:0] || code_range !== expect_range ||
            level !== expect_level[12:0] || level_valid !== expect_level_valid) begin
            if (!window_failed) begin
                mismatches++;
                if (mismatches <= REPORTED)
                    $display("seq_tb: FAIL at %t: code %0d valid %b column %0d range %b level %0d %b, expected %0d %b %0d %b level %0d %b",
                             $time, code, code_valid, code_col, code_range, level, level_valid,
                             expect_code, expect_valid, expect_col, expect_range, expect_level,
                             expect_level_valid);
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
            STEADY:   encoding = steady_code[model_tick == 3 ? 0 : 10 - model_cycle] ? 1 : 2;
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
    // registers that sample range_low. A forced scene holds its own range.
    always @(posedge clk) begin
        int offset;
        if (draw_range(6) == 0) begin
            offset = 10 + draw_range(230);
            #(offset);
            case (scene_of(started))
                STEP_SHIFT0, CLIP_LOW_LOAD, CLIP_LOW: range_low = 1'b1;
                STEP_SHIFT7, CLIP_HIGH: range_low = 1'b0;
                default: range_low = ~range_low;
            endcase
        end
    end

    // Change one mode input at random ticks
    // M = 1 is drawn half of the time, so that levels come often. A forced
    // scene sets its modes and holds them.
    always @(posedge clk) begin
        int offset, choice;
        offset = 10 + draw_mode(230);
        choice = draw_mode(24);
        #(offset);
        case (scene_of(started))
            CAL_FROM_RESET: begin
                cal = 1'b1;
                if (choice < 4)
                    cal_shift = draw_mode(8);
                else if (choice < 6)
                    average = draw_mode(4);
                else if (choice < 8)
                    pedestal = draw_mode(64);
            end
            STEP_SHIFT0: {cal, cal_shift, average, pedestal} = {1'b1, 3'd0, 2'd0, 6'd5};
            STEP_SHIFT7: {cal, cal_shift, average, pedestal} = {1'b1, 3'd7, 2'd2, 6'd9};
            CLIP_HIGH: {cal, cal_shift, average, pedestal} = {1'b0, 3'd0, 2'd1, 6'd63};
            CLIP_LOW_LOAD: {cal, cal_shift, average, pedestal} = {1'b1, 3'd0, 2'd0, 6'd0};
            CLIP_LOW: {cal, cal_shift, average, pedestal} = {1'b0, 3'd0, 2'd0, 6'd0};
            default: begin
                if (choice < 2)
                    cal = ~cal;
                else if (choice < 4)
                    cal_shift = draw_mode(8);
                else if (choice < 6)
                    average = draw_mode(2) == 0 ? 2'd0 : 2'd1 + draw_mode(3);
                else if (choice < 8)
                    pedestal = draw_mode(64);
            end
        endcase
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

    // Check the trim arithmetic against worked cases
    // Each row is mean, black level, loaded, pedestal or k, and the result.
    int worked_level [6][5] = '{
        '{8184, 0, 0, 63, 8191},
        '{8184, 0, 1, 63, 8191},
        '{0, BLACK_TOP, 1, 0, 0},
        '{800, 102463, 1, 2, 16},
        '{800, 102464, 1, 2, 15},
        '{800, 102464, 0, 2, 816}
    };
    int worked_update [7][5] = '{
        '{880, 102400, 1, 7, 102480},
        '{800, 102464, 1, 7, 102464},
        '{800, 102465, 1, 7, 102464},
        '{800, 102336, 1, 7, 102337},
        '{800, 5, 1, 0, 102400},
        '{800, 5, 0, 3, 102400},
        '{812, 102400, 1, 3, 102592}
    };

    task automatic check_trim_model();
        for (int row = 0; row < 6; row++)
            if (trim_level(worked_level[row][0], worked_level[row][1], worked_level[row][2],
                           worked_level[row][3]) != worked_level[row][4])
                $fatal(1, "seq_tb: model gives level %0d for worked level %0d",
                       trim_level(worked_level[row][0], worked_level[row][1],
                                  worked_level[row][2], worked_level[row][3]),
                       worked_level[row][4]);
        for (int row = 0; row < 7; row++)
            if (trim_update(worked_update[row][0], worked_update[row][1], worked_update[row][2],
                            worked_update[row][3]) != worked_update[row][4])
                $fatal(1, "seq_tb: model gives black level %0d for worked update %0d",
                       trim_update(worked_update[row][0], worked_update[row][1],
                                   worked_update[row][2], worked_update[row][3]),
                       worked_update[row][4]);
        $display("seq_tb: reference model matches the 13 worked trim cases");
    endtask

    // Run the planned codes
    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("codes=%d", planned))
            planned = DEFAULT_CODES;
        if (!$value$plusargs("levels=%d", planned_levels))
            planned_levels = DEFAULT_LEVELS;
        check_model();
        check_trim_model();

        rst_n = 1'b0;
        #1040 rst_n = 1'b1;
        $display("seq_tb: reset released, %0d codes and %0d levels planned", planned,
                 planned_levels);

        for (int clocks = 0;
             clocks < 40 * (planned + 4 * planned_levels + 2 * RESETS + 10) &&
             (codes_checked < planned || levels_checked < planned_levels);
             clocks++)
            @(posedge clk);
        @(negedge clk);
        close_window();

        $display("seq_tb: %0d codes in the 1.0 V range, %0d in the 250 mV range", range_codes[0],
                 range_codes[1]);
        $display("seq_tb: %0d over-range and %0d under-range codes, %0d first codes after %0d resets",
                 full_scale_codes, zero_codes, first_codes, resets_done + 1);
        $display("seq_tb: %0d levels in the 1.0 V range, %0d in the 250 mV range", level_ranges[0],
                 level_ranges[1]);
        $display("seq_tb: groups of 1, 2, 4 and 8 codes: %0d %0d %0d %0d", group_sizes[0],
                 group_sizes[1], group_sizes[2], group_sizes[3]);
        $display("seq_tb: %0d levels clipped at 8191 and %0d at 0", clipped_high, clipped_low);
        $display("seq_tb: %0d black levels loaded, %0d updates at k = 0, %0d at k = 7", black_loads,
                 updates_shift0, updates_shift7);
        if (range_codes[0] == 0 || range_codes[1] == 0 || full_scale_codes == 0 ||
            zero_codes == 0 || resets_done < RESETS || first_codes < RESETS + 1 ||
            level_ranges[0] == 0 || level_ranges[1] == 0 || group_sizes[0] == 0 ||
            group_sizes[1] == 0 || group_sizes[2] == 0 || group_sizes[3] == 0 ||
            clipped_high == 0 || clipped_low == 0 || black_loads == 0 || updates_shift0 == 0 ||
            updates_shift7 == 0)
            $fatal(1, "seq_tb: the stimulus missed part of its plan");

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $display("levels_checked = %0d", levels_checked);
        $finish;
    end

endmodule
