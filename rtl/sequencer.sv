// Conversion sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_low,
    input  logic       cal,
    input  logic [2:0] cal_shift,
    input  logic [1:0] average,
    input  logic [5:0] pedestal,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       ph2,
    output logic       acq1,
    output logic       acq2,
    output logic       rlow,
    output logic       dp,
    output logic       dn,
    output logic [3:0] csel,
    output logic       strobe,
    output logic [9:0] code,
    output logic       code_valid,
    output logic [1:0] code_col,
    output logic       code_range,
    output logic [12:0] level,
    output logic       level_valid
);

    logic [1:0] tick;
    logic [3:0] cycle;
    logic [1:0] column;
    logic       range_used;
    logic [9:0] partial;
    logic [2:0] member;

    // Decode states
    // Every registered output below changes at the edge after the state
    // that it decodes.
    logic cycle9_tick2, cycle0_tick0, cycle0_tick2, cycle1_tick0;
    logic residue_tick0, cycle9_tick3;

    assign cycle9_tick2  = cycle == 4'd9 && tick == 2'd2;
    assign cycle0_tick0  = cycle == 4'd0 && tick == 2'd0;
    assign cycle0_tick2  = cycle == 4'd0 && tick == 2'd2;
    assign cycle1_tick0  = cycle == 4'd1 && tick == 2'd0;
    assign residue_tick0 = cycle != 4'd0 && tick == 2'd0;
    assign cycle9_tick3  = cycle == 4'd9 && tick == 2'd3;

    // Decode the comparator decision
    logic digit_pos, digit_neg;

    assign digit_pos = cmp_hi && !cmp_lo;
    assign digit_neg = cmp_lo && !cmp_hi;

    // Share one decrementer between the accumulator and the output
    logic [9:0] partial_less_one;

    assign partial_less_one = partial - 10'd1;

    // Form the code that loads with digit 10
    // code = (2 * partial + D10 + 1024) >> 1, which is partial + 512 less
    // one when D10 is -1. A digit of +1 drops out with the halving.
    logic [9:0] code_next;

    assign code_next = digit_neg ? {~partial_less_one[9], partial_less_one[8:0]}
                                 : {~partial[9], partial[8:0]};

    // Find the last conversion of a group
    // The first conversion after reset has M = 1, so it is the last of a
    // group of its own, and the modes sampled in it govern group 1.
    logic [1:0] average_used;
    logic       group_last;

    assign group_last = member == {&average_used, average_used[1], |average_used};

    // Drive ph2 straight from the tick counter
    assign ph2 = tick[1];

    // Count ticks and cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick  <= 2'd0;
            cycle <= 4'd0;
        end else begin
            tick <= tick + 2'd1;
            if (tick == 2'd3)
                cycle <= cycle9_tick3 ? 4'd0 : cycle + 4'd1;
        end
    end

    // Steer the acquisition and rotate the columns
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acq1   <= 1'b1;
            csel   <= 4'b0001;
            acq2   <= 1'b0;
            column <= 2'd0;
        end else begin
            if (cycle9_tick2) begin
                acq1 <= 1'b1;
                csel <= 4'b0001 << (column + {1'b0, group_last});
            end else if (cycle0_tick2) begin
                acq1 <= 1'b0;
                csel <= 4'b0000;
            end

            if (cycle0_tick0)
                acq2 <= 1'b1;
            else if (cycle1_tick0)
                acq2 <= 1'b0;

            if (cycle9_tick3 && group_last)
                column <= column + 2'd1;
        end
    end

    // Latch the range for the next acquisition
    // Only the last conversion of a group samples it, so range_used names
    // the range of the conversion under way.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rlow       <= 1'b0;
            range_used <= 1'b0;
        end else if (cycle1_tick0) begin
            if (group_last)
                rlow <= range_low;
            range_used <= rlow;
        end
    end

    // Sample the modes for the next group
    // The next group's modes are taken in cycle 1 of the last conversion,
    // while the group under way still needs its own until its last code, so
    // each mode is held twice.
    logic       cal_next, cal_used;
    logic [2:0] shift_next, shift_used;
    logic [1:0] average_next;
    logic [5:0] pedestal_next, pedestal_used;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_next      <= 1'b0;
            shift_next    <= 3'd0;
            average_next  <= 2'd0;
            pedestal_next <= 6'd0;
        end else if (cycle1_tick0 && group_last) begin
            cal_next      <= cal;
            shift_next    <= cal_shift;
            average_next  <= average;
            pedestal_next <= pedestal;
        end
    end

    // Count the conversions of a group and start the next one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            member        <= 3'd0;
            cal_used      <= 1'b0;
            shift_used    <= 3'd0;
            average_used  <= 2'd0;
            pedestal_used <= 6'd0;
        end else if (cycle9_tick3) begin
            if (group_last) begin
                member        <= 3'd0;
                cal_used      <= cal_next;
                shift_used    <= shift_next;
                average_used  <= average_next;
                pedestal_used <= pedestal_next;
            end else begin
                member <= member + 3'd1;
            end
        end
    end

    // Capture digits 1 to 9 and accumulate them
    // The sum doubles and adds each digit. A digit of -1 is taken as
    // 2 * (sum - 1) + 1, so the one decrementer also serves the output.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp      <= 1'b0;
            dn      <= 1'b0;
            partial <= 10'd0;
        end else if (residue_tick0) begin
            dp      <= digit_pos;
            dn      <= digit_neg;
            partial <= digit_neg ? {partial_less_one[8:0], 1'b1}
                                 : {partial[8:0], digit_pos};
        end else if (cycle9_tick3) begin
            partial <= 10'd0;
        end
    end

    // Strobe the comparators on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= residue_tick0 || cycle9_tick3;
    end

    // Load the code with digit 10
    // code_valid rises with the second code, the first one from column 1.
    logic counted;

    assign counted = code_valid || column != 2'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 10'd0;
            code_valid <= 1'b0;
            code_col   <= 2'd0;
            code_range <= 1'b0;
        end else if (cycle9_tick3) begin
            code       <= code_next;
            code_valid <= counted;
            code_col   <= column;
            code_range <= range_used;
        end
    end

    // Average the group and trim its black level
    // The code under way changes with every digit, so it is passed on only
    // in cycle 9 to keep the trim datapath still for the rest of the
    // conversion.
    logic [9:0] code_trim;

    assign code_trim = cycle == 4'd9 ? code_next : 10'd0;

    black_level trim (
        .clk         (clk),
        .rst_n       (rst_n),
        .load        (cycle9_tick3),
        .group_last  (group_last),
        .counted     (counted),
        .code        (code_trim),
        .range_low   (range_used),
        .cal         (cal_used),
        .cal_shift   (shift_used),
        .average     (average_used),
        .pedestal    (pedestal_used),
        .level       (level),
        .level_valid (level_valid)
    );

endmodule
