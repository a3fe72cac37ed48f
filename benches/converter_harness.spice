* pudcyc converter harness

* The sequencer's bridges make ngspice tighten trtol to 1, which doubled the
* run time. xtrtol=7 with KLU moved no code, and no held residue by more
* than 6 uV referred to the input.
.options xtrtol=7 klu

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
vrange range_s 0 {low_range*vddd}
rrange range_s range_low 50

xcore col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda 0 adc_core

* sequencer RTL through d_cosim, with a register's input load on each
* comparator output and a gate's output resistance on each steering line
* The mode inputs (cal, cal_shift0..2, average0..1, pedestal0..5) are
* driven by the deck, or tied low by converter_modes_idle.spice.
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f
aadc [clk rst_n range_low cal cal_shift2 cal_shift1 cal_shift0 average1 average0
+ pedestal5 pedestal4 pedestal3 pedestal2 pedestal1 pedestal0 cmp_hi cmp_lo]
+ [clk_d rst_d range_d cal_d shift2_d shift1_d shift0_d average1_d average0_d
+ pedestal5_d pedestal4_d pedestal3_d pedestal2_d pedestal1_d pedestal0_d hi_d lo_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
aseq [clk_d rst_d range_d cal_d shift2_d shift1_d shift0_d average1_d average0_d
+ pedestal5_d pedestal4_d pedestal3_d pedestal2_d pedestal1_d pedestal0_d hi_d lo_d]
+ [ph2_d acq1_d acq2_d rlow_d dp_d dn_d csel3_d csel2_d csel1_d csel0_d strobe_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d col1_d col0_d range_out_d
+ level12_d level11_d level10_d level9_d level8_d level7_d level6_d level5_d level4_d
+ level3_d level2_d level1_d level0_d level_valid_d] seqmodel
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]
+ delay=500p
adac [ph2_d acq1_d acq2_d rlow_d dp_d dn_d csel3_d csel2_d csel1_d csel0_d strobe_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d col1_d col0_d range_out_d
+ level12_d level11_d level10_d level9_d level8_d level7_d level6_d level5_d level4_d
+ level3_d level2_d level1_d level0_d level_valid_d]
+ [ph2_o acq1_o acq2_o rlow_o dp_o dn_o csel3_o csel2_o csel1_o csel0_o strobe_o
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid code_col1 code_col0 code_range
+ level12 level11 level10 level9 level8 level7 level6 level5 level4
+ level3 level2 level1 level0 level_valid] to_analog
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

* level read back as one number, in 1/8 LSB
blevel blevel 0 v={(v(level12)*4096 + v(level11)*2048 + v(level10)*1024 + v(level9)*512
+ + v(level8)*256 + v(level7)*128 + v(level6)*64 + v(level5)*32 + v(level4)*16
+ + v(level3)*8 + v(level2)*4 + v(level1)*2 + v(level0)) / vddd}
