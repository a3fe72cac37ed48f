sequencer cosimulation smoke test

.param vddd=1.8

* Clock at 4 MHz, rising edges on multiples of 250 ns
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 123n 250n)
rclk clk_src clk 50
cclk clk 0 10f

* Reset released between clock edges, range_low set before its first sample
vrst rst_src 0 pwl(0 0 1.06u 0 1.062u {vddd})
rrst rst_src rst_n 50
crst rst_n 0 10f
vrange range_src 0 pwl(0 0 1.5u 0 1.502u {vddd})
rrange range_src range_low 50
crange range_low 0 10f

* Modes: no calibration, M = 1, pedestal 38 (bits 5, 2 and 1)
vlow low_src 0 0
vhigh high_src 0 {vddd}
rcal low_src cal 50
rshift0 low_src cal_shift0 50
rshift1 low_src cal_shift1 50
rshift2 low_src cal_shift2 50
raverage0 low_src average0 50
raverage1 low_src average1 50
rpedestal0 low_src pedestal0 50
rpedestal1 high_src pedestal1 50
rpedestal2 high_src pedestal2 50
rpedestal3 low_src pedestal3 50
rpedestal4 low_src pedestal4 50
rpedestal5 high_src pedestal5 50

* Comparator decisions, each one set 20 ns after its strobe rises
* Digits of the first conversion are +1 0 -1 +1 +1 0 -1 0 +1 -1 (code 748),
* of the second -1 +1 0 0 -1 +1 +1 -1 0 +1 (code 378), where digit 4 of the
* second drives both comparators high.
vhi hi_src 0 pwl(0 0 2.145u 0 2.147u {vddd} 3.145u {vddd} 3.147u 0 5.145u 0
+ 5.147u {vddd} 7.145u {vddd} 7.147u 0 10.145u 0 10.147u {vddd} 10.895u {vddd}
+ 10.897u 0 13.145u 0 13.147u {vddd} 14.145u {vddd} 14.147u 0 15.145u 0
+ 15.147u {vddd} 16.145u {vddd} 16.147u 0 17.145u 0 17.147u {vddd} 19.145u {vddd}
+ 19.147u 0 20.895u 0 20.897u {vddd})
rhi hi_src cmp_hi 50
chi cmp_hi 0 10f
vlo lo_src 0 pwl(0 0 4.145u 0 4.147u {vddd} 5.145u {vddd} 5.147u 0 8.145u 0
+ 8.147u {vddd} 9.145u {vddd} 9.147u 0 10.895u 0 10.897u {vddd} 13.145u {vddd}
+ 13.147u 0 15.145u 0 15.147u {vddd} 17.145u {vddd} 17.147u 0 19.145u 0
+ 19.147u {vddd} 20.145u {vddd} 20.147u 0)
rlo lo_src cmp_lo 50
clo cmp_lo 0 10f

* Sequencer in Icarus
* Both node lists are bound MSB first.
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
+ [ph2 acq1 acq2 rlow dp dn csel3 csel2 csel1 csel0 strobe
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid code_col1 code_col0 code_range
+ level12 level11 level10 level9 level8 level7 level6 level5 level4
+ level3 level2 level1 level0 level_valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=300p t_fall=300p

.control
set num_threads=1
save clk ph2 strobe acq1 acq2 rlow dp dn csel0 csel1 code_valid code_col0 code_col1 code_range
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 level_valid
+ level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
tran 1n 22u

* Check the outputs held in reset
meas tran reset_acq1 find v(acq1) at=0.5u
meas tran reset_csel0 find v(csel0) at=0.5u
meas tran reset_strobe find v(strobe) at=0.5u
meas tran reset_ph2 find v(ph2) at=0.5u

* Time the first edges after reset
meas tran t_acq1_fall when v(acq1)=0.9 fall=1
meas tran t_acq2_rise when v(acq2)=0.9 rise=1
meas tran t_strobe_rise when v(strobe)=0.9 rise=1
meas tran t_strobe_fall when v(strobe)=0.9 fall=1
meas tran t_dp_rise when v(dp)=0.9 rise=1
meas tran t_rlow_rise when v(rlow)=0.9 rise=1
meas tran t_csel1_rise when v(csel1)=0.9 rise=1

* Read both codes half a tick after they load
let code_first = 0
let code_second = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran first_bit$bit find v(code$bit) at=11.125u
  meas tran second_bit$bit find v(code$bit) at=21.125u
  let code_first = code_first + weight * (first_bit$bit gt 0.9)
  let code_second = code_second + weight * (second_bit$bit gt 0.9)
  let weight = 2 * weight
end
meas tran first_valid find v(code_valid) at=11.125u
meas tran first_col0 find v(code_col0) at=11.125u
meas tran first_range find v(code_range) at=11.125u
meas tran second_valid find v(code_valid) at=21.125u
meas tran second_col0 find v(code_col0) at=21.125u
meas tran second_range find v(code_range) at=21.125u

* Read the level of the second code, 8 * (378 + 38)
let level_second = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level_bit$bit find v(level$bit) at=21.125u
  let level_second = level_second + weight * (level_bit$bit gt 0.9)
  let weight = 2 * weight
end
meas tran first_level_valid find v(level_valid) at=11.125u
meas tran second_level_valid find v(level_valid) at=21.125u
print code_first code_second level_second
.endc

.end
