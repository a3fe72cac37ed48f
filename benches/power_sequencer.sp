pudcyc sequencer power at 100 kS/s, synthesised kit cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/sequencer_hd.spice

.param vdd=1.8 vddd=1.8

* The kit's flip-flops lose their state at the default trtol of 7, where
* the tick counter's top bit misses an edge and the codes come out wrong.
* On the first 3 us after reset, abstol=1e-10 and chgtol=1e-13 at reltol
* 1e-4 ran in half the time of reltol 1e-4 alone and moved the power by
* 3 %, and device bypass with no operating-point iteration took a fifth
* off the run and moved nothing.
.options trtol=1 reltol=1e-4 abstol=1e-10 chgtol=1e-13 klu bypass=1 noopiter

vddd vddd 0 {vddd}

* clock as in the converter benches, with reset released at 0.1 us
vclk clk_s 0 pulse(0 {vddd} 249n 2n 2n 123n 250n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 0.1u 0 0.102u {vddd})
rrst rst_s rst_n 50

* Calibrate every conversion at k = 7 with pedestal 8, the mode with the
* most register activity, in the 1.0 V range.
vhigh high_s 0 {vddd}
vlow low_s 0 0
rrange low_s range_low 50
rcal high_s cal 50
rshift0 high_s cal_shift0 50
rshift1 high_s cal_shift1 50
rshift2 high_s cal_shift2 50
raverage0 low_s average0 50
raverage1 low_s average1 50
rpedestal0 low_s pedestal0 50
rpedestal1 low_s pedestal1 50
rpedestal2 low_s pedestal2 50
rpedestal3 high_s pedestal3 50
rpedestal4 low_s pedestal4 50
rpedestal5 low_s pedestal5 50

* Comparator decisions that change after the strobe and give every digit
* in turn, through a gate's output resistance
vhi hi_s 0 pulse(0 {vddd} 390n 1n 1n 999n 2u)
vlo lo_s 0 pulse(0 {vddd} 1390n 1n 1n 1499n 3u)
rhi hi_s cmp_hi 1k
rlo lo_s cmp_lo 1k

xseq clk rst_n range_low cal cal_shift0 cal_shift1 cal_shift2 average0 average1
+ pedestal0 pedestal1 pedestal2 pedestal3 pedestal4 pedestal5 cmp_hi cmp_lo
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid
+ code_col0 code_col1 code_range level0 level1 level2 level3 level4 level5 level6
+ level7 level8 level9 level10 level11 level12 level_valid vddd 0 sequencer_hd

* loads: the phase generator's inputs, both comparators' strobe inputs and
* the wiring to the column logic
cph2 ph2 0 10f
cacq1 acq1 0 10f
cacq2 acq2 0 10f
crlow rlow 0 10f
cdp dp 0 10f
cdn dn 0 10f
ccsel0 csel0 0 10f
ccsel1 csel1 0 10f
ccsel2 csel2 0 10f
ccsel3 csel3 0 10f
cstrobe strobe 0 30f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
ccode6 code6 0 10f
ccode7 code7 0 10f
ccode8 code8 0 10f
ccode9 code9 0 10f
cvalid code_valid 0 10f
ccol0 code_col0 0 10f
ccol1 code_col1 0 10f
crange code_range 0 10f
clevel0 level0 0 10f
clevel1 level1 0 10f
clevel2 level2 0 10f
clevel3 level3 0 10f
clevel4 level4 0 10f
clevel5 level5 0 10f
clevel6 level6 0 10f
clevel7 level7 0 10f
clevel8 level8 0 10f
clevel9 level9 0 10f
clevel10 level10 0 10f
clevel11 level11 0 10f
clevel12 level12 0 10f
clevelvalid level_valid 0 10f

* Average the second conversion after reset, the clock edges at 10.25 to
* 20 us, whose last edge loads the first level and calibration. The
* throwaway conversion before it forms none.
.save i(vddd) i(vclk) v(clk_s) v(vddd) v(level_valid)
.tran 10n 20.15u
.meas tran ran_vddd find v(vddd) at=10.1u
.meas tran i_digital avg i(vddd) from=10.1u to=20.1u
.meas tran p_clock avg par('-v(clk_s) * i(vclk)') from=10.1u to=20.1u
.meas tran valid_at_end find v(level_valid) at=20.1u
.meas tran digital_uw param='-1e6 * vddd * i_digital'
.meas tran clock_uw param='1e6 * p_clock'
.meas tran sequencer_uw param='digital_uw + clock_uw'
.end
