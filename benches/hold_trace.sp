pudcyc hold edge trace, x and y at each enable edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice

.param vdd=1.8
.csparam vdd={vdd}
.options klu

* supplies and references
vdda vdda 0 {vdd}
vmid_s vmid_s 0 0.8
rmid vmid_s vmid 100
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100
ibias_s 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* column 0 at VMID -+ 0.125 V for two chains in the 1.0 V range
vcol0 col0_s 0 pwl(0 0.675 3u 0.675 3.1u 0.925)
rcol0 col0_s col0 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

xcore col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda 0 adc_core
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

* Steering as in the residue deck: acquisitions in cycles 0 and 5, digits
* -1 0 +1 and then +1 0 -1, so the held residues run -0.125, +0.25, +0.5
* and +0.5 V and their mirror image
vph2 ph2_s 0 pulse(0 {vdd} 500n 0.3n 0.3n 499.7n 1u)
vacq1 acq1_s 0 pwl(0 {vdd} 750n {vdd} 750.3n 0 4750n 0 4750.3n {vdd} 5750n {vdd} 5750.3n 0)
vacq2 acq2_s 0 pwl(0 {vdd} 1250n {vdd} 1250.3n 0 5250n 0 5250.3n {vdd} 6250n {vdd} 6250.3n 0)
vdp dp_s 0 pwl(0 0 3250n 0 3250.3n {vdd} 5250n {vdd} 5250.3n 0 6250n 0 6250.3n {vdd} 7250n {vdd} 7250.3n 0)
vdn dn_s 0 pwl(0 0 1250n 0 1250.3n {vdd} 2250n {vdd} 2250.3n 0 8250n 0 8250.3n {vdd})
rph2 ph2_s ph2 1k
racq1 acq1_s acq1 1k
racq2 acq2_s acq2 1k
rdp dp_s dp 1k
rdn dn_s dn 1k
vrlow rlow 0 0
rcsel0 acq1_s csel0 1k
vcsel csel_off 0 0
rcsel1 csel_off csel1 1k
rcsel2 csel_off csel2 1k
rcsel3 csel_off csel3 1k
vstrobe strobe_s 0 pwl(0 0 10n 0 10.3n {vdd} 50n {vdd} 50.3n 0)
rstrobe strobe_s strobe 1k

.control
set num_threads=1
save xcore.x xcore.y xcore.xnet.t3 vmid vdda dp dn xcore.s3m xcore.s1x xcore.s2x xcore.s2p xcore.s2z xcore.s2n xcore.s3x xcore.s1m xcore.s2m xcore.s2y

tran 0.1n 9.6u 0 1n

meas tran ran_vdd find v(vdda) at=100n
let half = vdd/2
let residue = v(xcore.y) - v(vmid)
let offset = v(xcore.x) - v(vmid)
let digit = (v(dp) - v(dn))/vdd

* Each hold edge: the amplify output just before ph2 falls, x and y after
* every enable edge up to the end of phi1, and the held residue
foreach cycle 1 2 3 6 7 8
  let t_edge = ($cycle + 1)*1u
  let t_before = t_edge - 2n
  meas tran digit_{$cycle} find digit at=$&t_before
  meas tran amplified_{$cycle} find residue at=$&t_before
  meas tran x_amplify_{$cycle} find offset at=$&t_before
  foreach edge s3m s1x s2x s2p s2z s2n
    meas tran off_{$edge}_{$cycle} when v(xcore.{$edge})=half fall=1 from=$&t_before to=$&t_before+100n
  end
  foreach edge s3x s1m s2m s2y
    meas tran on_{$edge}_{$cycle} when v(xcore.{$edge})=half rise=1 from=$&t_before to=$&t_before+100n
  end
  let t_float = off_s2x_{$cycle} + 0.5n
  let t_joined = on_s3x_{$cycle} - 0.1n
  let t_settled = on_s3x_{$cycle} + 60n
  meas tran x_float_{$cycle} find offset at=$&t_float
  meas tran x_joined_{$cycle} find offset at=$&t_joined
  meas tran x_settled_{$cycle} find offset at=$&t_settled
  meas tran y_float_max_{$cycle} max residue from=$&t_float to=$&t_joined
  meas tran t3_float_max_{$cycle} max v(xcore.xnet.t3) from=$&t_float to=$&t_joined
  let t_held = t_edge + 495n
  meas tran held_{$cycle} find residue at=$&t_held
  let step = (held_{$cycle} - amplified_{$cycle})*1e3
  echo "hold_step_mv_{$cycle} = $&step"
end
.endc
.end
