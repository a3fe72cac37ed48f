// Sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam int RELEASES = 8;
    localparam int DEFAULT_CYCLES = 120;
    localparam int REPORTED = 10;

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

    logic [31:0] state = 32'h6a09e667;

    function automatic int draw(int limit);
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state % limit;
    endfunction

    // Drive the inputs to random known values
    // Changes stay clear of both clock edges.
    always @(posedge clk) begin
        #(20 + draw(80)) {cmp_hi, cmp_lo, range_low} = draw(8);
        {cal, cal_shift, average, pedestal} = draw(4096);
        @(negedge clk);
        #(20 + draw(80)) {cmp_hi, cmp_lo, range_low} = draw(8);
    end

    // Count unknown output bits
    int unknown_outputs = 0;
    int reports = 0;

    task automatic check_outputs(output bit clean);
        logic [38:0] outputs;
        int unknown;
        outputs = {ph2, acq1, acq2, rlow, dp, dn, csel, strobe, code, code_valid, code_col,
                   code_range, level, level_valid};
        unknown = 0;
        for (int index = 0; index < 39; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        clean = unknown == 0;
        if (unknown > 0 && reports < REPORTED) begin
            reports++;
            $display("seq_reset: FAIL at %t: ph2 %b acq1 %b acq2 %b rlow %b dp %b dn %b csel %b strobe %b code %b code_valid %b code_col %b code_range %b level %b level_valid %b",
                     $time, ph2, acq1, acq2, rlow, dp, dn, csel, strobe, code, code_valid,
                     code_col, code_range, level, level_valid);
        end
    endtask

    // Check every output four times a clock cycle
    // A cycle counts when reset was released at all four checks. The check
    // times never meet a reset edge.
    int cycles_since_release = 0;

    always begin
        bit clean, released;
        @(posedge clk);
        released = 1'b1;
        #5 check_outputs(clean);
        released &= rst_n;
        #90 check_outputs(clean);
        released &= rst_n;
        @(negedge clk);
        #5 check_outputs(clean);
        released &= rst_n;
        #90 check_outputs(clean);
        released &= rst_n;
        if (released)
            cycles_since_release++;
    end

    // Release reset at eight phases of the clock
    // The phases are taken after a rising edge: just after it, mid-high,
    // just after the falling edge, mid-low, and four more between them.
    int release_phase [RELEASES] = '{2, 62, 127, 190, 20, 110, 150, 240};
    int planned;
    int fewest = 0;

    initial begin
        int offset;
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("cycles=%d", planned))
            planned = DEFAULT_CYCLES;

        rst_n = 1'b0;
        for (int n = 0; n < RELEASES; n++) begin
            repeat (2 + draw(3)) @(posedge clk);
            #(release_phase[n]) rst_n = 1'b1;
            cycles_since_release = 0;
            $display("seq_reset: release %0d at %0d ns after the rising edge", n + 1,
                     release_phase[n]);

            // Run into a random state of the conversion
            repeat (planned + 1 + draw(60)) @(posedge clk);
            offset = 10 + draw(70);
            if (offset > 35)
                offset += 100;
            #(offset) rst_n = 1'b0;

            // Keep the fewest cycles checked after any one release
            if (n == 0 || cycles_since_release < fewest)
                fewest = cycles_since_release;
        end
        repeat (4) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles_checked = %0d", fewest);
        $finish;
    end

endmodule
