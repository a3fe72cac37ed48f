// Sequencer cosimulation wrapper

`timescale 1ns / 1ps

// Pack the ports into one vector each way
// d_cosim binds its bracketed node lists MSB first, so the first node of
// each list is in_vec[4] or out_vec[24].
module sequencer_cosim (
    input  logic [4:0]  in_vec,
    output logic [24:0] out_vec
);

    sequencer core (
        .clk        (in_vec[4]),
        .rst_n      (in_vec[3]),
        .range_low  (in_vec[2]),
        .cmp_hi     (in_vec[1]),
        .cmp_lo     (in_vec[0]),
        .ph2        (out_vec[24]),
        .acq1       (out_vec[23]),
        .acq2       (out_vec[22]),
        .rlow       (out_vec[21]),
        .dp         (out_vec[20]),
        .dn         (out_vec[19]),
        .csel       (out_vec[18:15]),
        .strobe     (out_vec[14]),
        .code       (out_vec[13:4]),
        .code_valid (out_vec[3]),
        .code_col   (out_vec[2:1]),
        .code_range (out_vec[0])
    );

endmodule
