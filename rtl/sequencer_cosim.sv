// Sequencer cosimulation wrapper

`timescale 1ns / 1ps

// Pack the ports into vectors
// d_cosim binds its bracketed node lists MSB first, so the first input node
// is in_vec[16] and the first output node out_vec[24]. Each list follows the
// port order of the sequencer, with every bus MSB first. The Icarus shim
// carries at most 32 bits a port, so level and level_valid leave on a second
// output vector, whose nodes follow those of out_vec.
module sequencer_cosim (
    input  logic [16:0] in_vec,
    output logic [24:0] out_vec,
    output logic [13:0] level_vec
);

    sequencer core (
        .clk         (in_vec[16]),
        .rst_n       (in_vec[15]),
        .range_low   (in_vec[14]),
        .cal         (in_vec[13]),
        .cal_shift   (in_vec[12:10]),
        .average     (in_vec[9:8]),
        .pedestal    (in_vec[7:2]),
        .cmp_hi      (in_vec[1]),
        .cmp_lo      (in_vec[0]),
        .ph2         (out_vec[24]),
        .acq1        (out_vec[23]),
        .acq2        (out_vec[22]),
        .rlow        (out_vec[21]),
        .dp          (out_vec[20]),
        .dn          (out_vec[19]),
        .csel        (out_vec[18:15]),
        .strobe      (out_vec[14]),
        .code        (out_vec[13:4]),
        .code_valid  (out_vec[3]),
        .code_col    (out_vec[2:1]),
        .code_range  (out_vec[0]),
        .level       (level_vec[13:1]),
        .level_valid (level_vec[0])
    );

endmodule
