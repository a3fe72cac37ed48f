pudcyc whole converter, six DC levels in the 1.0 V range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice

.param vdd=1.8 vddd=1.8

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

* clock with rising edges on multiples of 250 ns, reset until 1.1 us
vclk clk_s 0 pulse(0 {vddd} 249n 2n 2n 123n 250n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.1u 0 1.102u {vddd})
rrst rst_s rst_n 50
vrange range_s 0 0
rrange range_s range_low 50

* Column levels. Conversion n samples column (n - 1) mod 4 from
* 1 + 10 (n - 1) us to 1.5 + 10 (n - 1) us, and a column moves only
* while it is not selected. Conversion 1 is discarded, 2 is over range
* and 5 under range, each followed by levels on other columns.
vcol0 col0_s 0 pwl(0 0.700634766 20u 0.700634766 21u 0.25 60u 0.25 61u 0.700634766)
vcol1 col1_s 0 pwl(0 1.35 30u 1.35 31u 1.251416016)
vcol2 col2_s 0 pwl(0 0.349072656 40u 0.349072656 41u 0.524853516)
vcol3 col3_s 0 pwl(0 0.899853516 50u 0.899853516 51u 1.075634766)
rcol0 col0_s col0 5k
rcol1 col1_s col1 5k
rcol2 col2_s col2 5k
rcol3 col3_s col3 5k

xcore col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda 0 adc_core

* sequencer RTL through d_cosim, with a register's input load on each
* comparator output and a gate's output resistance on each steering line
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f
aadc [clk rst_n range_low cmp_hi cmp_lo] [clk_d rst_d range_d hi_d lo_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
aseq [clk_d rst_d range_d hi_d lo_d]
+ [ph2_d acq1_d acq2_d rlow_d dp_d dn_d csel3_d csel2_d csel1_d csel0_d strobe_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d col1_d col0_d range_out_d] seqmodel
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]
+ delay=500p
adac [ph2_d acq1_d acq2_d rlow_d dp_d dn_d csel3_d csel2_d csel1_d csel0_d strobe_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d col1_d col0_d range_out_d]
+ [ph2_o acq1_o acq2_o rlow_o dp_o dn_o csel3_o csel2_o csel1_o csel0_o strobe_o
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid code_col1 code_col0 code_range] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=300p t_fall=300p
rph2 ph2_o ph2 1k
racq1 acq1_o acq1 1k
racq2 acq2_o acq2 1k
rrlow rlow_o rlow 1k
rdp dp_o dp 1k
rdn dn_o dn 1k
rcsel0 csel0_o csel0 1k
rcsel1 csel1_o csel1 1k
rcsel2 csel2_o csel2 1k
rcsel3 csel3_o csel3 1k
rstrobe strobe_o strobe 1k

* code read back as one number
bcode code 0 v={(v(code9)*512 + v(code8)*256 + v(code7)*128 + v(code6)*64
+ + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2
+ + v(code0)) / vddd}

.save v(code) v(vmid_s) v(col0_s) v(col1_s) v(col2_s) v(col3_s)
.tran 20n 92u
.meas tran vmid find v(vmid_s) at=21.4u
.meas tran level1_vin find v(col2_s) at=21.4u
.meas tran level1_code find v(code) at=31.5u
.meas tran level2_vin find v(col2_s) at=61.4u
.meas tran level2_code find v(code) at=71.5u
.meas tran level3_vin find v(col0_s) at=81.4u
.meas tran level3_code find v(code) at=91.5u
.meas tran level4_vin find v(col3_s) at=31.4u
.meas tran level4_code find v(code) at=41.5u
.meas tran level5_vin find v(col3_s) at=71.4u
.meas tran level5_code find v(code) at=81.5u
.meas tran level6_vin find v(col1_s) at=51.4u
.meas tran level6_code find v(code) at=61.5u
.meas tran over_code find v(code) at=21.5u
.meas tran under_code find v(code) at=51.5u
.end
