// Sequencer activity for the power bench

`timescale 1ns / 1ps

module power_sequencer_tb;

    // Half the clock period in ns, 125 for 4 MHz
    real half_period = 125.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cmp_hi = 1'b0;
    logic        cmp_lo = 1'b0;
    logic        ph2, acq1, acq2, rlow, dp, dn, strobe;
    logic [3:0]  csel;
    logic [9:0]  code;
    logic        code_valid;
    logic [1:0]  code_col;
    logic        code_range;
    logic [12:0] level;
    logic        level_valid;

    // Calibrate every conversion at k = 7 with pedestal 8, the mode with the
    // most register activity, in the 1.0 V range
    sequencer dut (
        .clk, .rst_n, .range_low(1'b0), .cal(1'b1), .cal_shift(3'd7), .average(2'd0),
        .pedestal(6'd8), .cmp_hi, .cmp_lo, .ph2, .acq1, .acq2, .rlow, .dp, .dn, .csel,
        .strobe, .code, .code_valid, .code_col, .code_range, .level, .level_valid
    );

    // Run the clock and the decisions, which give every digit in turn
    // Every delay waits for the plusarg, which is read first.
    initial begin
        if ($value$plusargs("half_period=%f", half_period))
            $display("power_sequencer_tb: clock half period %0.1f ns", half_period);
        fork
            forever #(half_period) clk = ~clk;
            forever #(12 * half_period) cmp_hi = ~cmp_hi;
            forever #(20 * half_period) cmp_lo = ~cmp_lo;
            run_window();
        join
    end

    // Dump the second conversion after reset, whose last edge loads the
    // first level and calibration, and check that it did
    task automatic run_window();
        #(0.8 * half_period) rst_n = 1'b1;
        #(79.2 * half_period);
        $dumpfile("sequencer.vcd");
        $dumpvars(0, power_sequencer_tb.dut);
        #(80 * half_period);
        $dumpoff;
        if (level_valid !== 1'b1 || code_valid !== 1'b1) begin
            $display("power_sequencer_tb: no level at the end of the window");
            $fatal(1);
        end
        $display("power_sequencer_tb: window of 40 clock periods ends with level %0d", level);
        $finish;
    endtask

endmodule
