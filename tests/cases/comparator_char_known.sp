comparator characterisation measurement on known waveforms
.param vdd=1.8
.param overdrive=1m
.param level_hi=0.925
.param level_lo=0.675
.param nudge=5u
.csparam vdd={vdd}

* supplies, ladder and residue
vdda vdda 0 {vdd}
vsense_hi vdda vdda_hi 0
vsense_lo vdda vdda_lo 0
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vthp 100k
rmid vthp vthn 100k
rrefn vthn 0 100k
vy y 0 0.8
vstrobe strobe 0 pulse(0 {vdd} 125n 2n 2n 248n 1u)

* upper comparator: the characterisation toggles, then a planted glitch 60 ns
* after the strobe at 11 us and both set-reset inputs low together for 3 ns
.subckt upper inp inn strobe out nbias vdda vssa
vout out 0 pwl(0 0 1.127u 0 1.128u 1.8 2.127u 1.8 2.128u 0 7.127u 0 7.128u 1.8
+ 9.127u 1.8 9.128u 0 GLITCH)
vdecp dec_p 0 1.8
vdecn dec_n 0 1.8
vdrivep drive_p 0 pwl(0 1.8 12.2u 1.8 12.20001u 0 12.205u 0 12.20501u 1.8)
vdriven drive_n 0 pwl(0 1.8 12.202u 1.8 12.20201u 0 12.21u 0 12.21001u 1.8)
.ends upper

* lower comparator: the characterisation toggles and a decision node 123 mV above vdda
.subckt lower inp inn strobe out nbias vdda vssa
vout out 0 pwl(0 0 4.127u 0 4.128u 1.8 5.127u 1.8 5.128u 0 6.127u 0 6.128u 1.8
+ 7.127u 1.8 7.128u 0 9.127u 0 9.128u 1.8)
vdecp dec_p 0 PEAK_P
vdecn dec_n 0 PEAK_N
vdrivep drive_p 0 1.8
vdriven drive_n 0 1.8
.ends lower

xcmphi y vthp strobe cmp_hi nbias vdda_hi 0 upper
xcmplo vthn y strobe cmp_lo nbias vdda_lo 0 lower

MEASUREMENT

.end
