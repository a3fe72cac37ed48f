pudcyc power at 100 kS/s with the synthesised sequencer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../adc_core.spice
.include ../build/sequencer_hd.spice

.param vdd=1.8 vddd=1.8

* The kit's flip-flops lose their state at the default trtol of 7, where
* the tick counter's top bit misses an edge and the codes come out wrong.
* An average current needs no sub-millivolt accuracy, so reltol goes back
* to 1e-3, which halves the run and moved the analog current by 0.02 %.
.options trtol=1 reltol=1e-3 klu

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmid_s vmid_s 0 0.8
rmid vmid_s vmid 100
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100
ibias_s 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* clock, reset until 1.1 us, 1.0 V range
vclk clk_s 0 pulse(0 {vddd} 249n 2n 2n 123n 250n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.1u 0 1.102u {vddd})
rrst rst_s rst_n 50
vrange range_s 0 0
rrange range_s range_low 50

* columns at four levels across the range
vcol0 col0_s 0 0.45
vcol1 col1_s 0 0.7
vcol2 col2_s 0 0.95
vcol3 col3_s 0 1.2
rcol0 col0_s col0 5k
rcol1 col1_s col1 5k
rcol2 col2_s col2 5k
rcol3 col3_s col3 5k

xcore col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda 0 adc_core

xseq clk rst_n range_low cmp_hi cmp_lo ph2 acq1 acq2 rlow dp dn
+ csel0 csel1 csel2 csel3 strobe code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 code_valid code_col0 code_col1 code_range vddd 0 sequencer_hd

* output wiring to the column logic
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

* one whole conversion after reset; every conversion repeats the same
* switching, so one period gives the average
.save i(vdda) i(vddd) i(vmid_s) i(vrefp_s) i(vrefn_s) i(vclk) v(ibias) v(clk_s)
.tran 10n 11.2u
.meas tran i_analog avg i(vdda) from=1.2u to=11.2u
.meas tran i_digital avg i(vddd) from=1.2u to=11.2u
.meas tran i_vmid avg i(vmid_s) from=1.2u to=11.2u
.meas tran i_vrefp avg i(vrefp_s) from=1.2u to=11.2u
.meas tran i_vrefn avg i(vrefn_s) from=1.2u to=11.2u
.meas tran v_bias avg v(ibias) from=1.2u to=11.2u
.meas tran p_clock avg par('-v(clk_s) * i(vclk)') from=1.2u to=11.2u
.meas tran analog_uw param='-1e6 * vdd * i_analog'
.meas tran digital_uw param='-1e6 * vddd * i_digital'
.meas tran references_uw param='-1e6 * (0.8 * i_vmid + 1.3 * i_vrefp + 0.3 * i_vrefn) + 1e6 * v_bias * 5u'
.meas tran clock_uw param='1e6 * p_clock'
.meas tran total_uw param='analog_uw + digital_uw + references_uw + clock_uw'
.end
