pudcyc comparator and reference ladder characterisation
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

.param vdd=1.8
.param overdrive=1m
.param level_hi=0.925
.param level_lo=0.675
.param nudge=5u
.csparam vdd={vdd}

* supplies and references
vdda vdda 0 {vdd}
vsense_hi vdda vdda_hi 0
vsense_lo vdda vdda_lo 0
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100

* bias branch, as in the OTA
ibias_s 0 nbias 5u
rbias nbias 0 10meg
cbias nbias 0 1p
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* residue at y
* Each level is set at the start of phi2 and holds through the next strobe.
* The strobes at 1, 2, 4 and 5 us toggle an output with 1 mV of overdrive, and
* those at 7 and 9 us do the same right after y has moved by 0.675 V. The
* strobes from 10 to 15 us put y on one tap and then 5 uV above and below it,
* first the upper tap, then the lower one.
vy y_s 0 pwl(
+ 0 {level_hi-overdrive}
+ 0.50u {level_hi-overdrive} 0.52u {level_hi+overdrive}
+ 1.50u {level_hi+overdrive} 1.52u {level_hi-overdrive}
+ 2.50u {level_hi-overdrive} 2.52u {level_lo+overdrive}
+ 3.50u {level_lo+overdrive} 3.52u {level_lo-overdrive}
+ 4.50u {level_lo-overdrive} 4.52u {level_lo+overdrive}
+ 5.50u {level_lo+overdrive} 5.52u 0.25
+ 6.50u 0.25 6.52u {level_hi+overdrive}
+ 7.50u {level_hi+overdrive} 7.52u 1.35
+ 8.50u 1.35 8.52u {level_lo-overdrive}
+ 9.50u {level_lo-overdrive} 9.52u {level_hi}
+ 10.50u {level_hi} 10.52u {level_hi+nudge}
+ 11.50u {level_hi+nudge} 11.52u {level_hi-nudge}
+ 12.50u {level_hi-nudge} 12.52u {level_lo}
+ 13.50u {level_lo} 13.52u {level_lo+nudge}
+ 14.50u {level_lo+nudge} 14.52u {level_lo-nudge} )
ry y_s y 2k
cy y 0 0.5p

* strobe, 125 ns into phi1
vstrobe strobe_s 0 pulse(0 {vdd} 125n 2n 2n 248n 1u)
rstrobe strobe_s strobe 50

xladder vrefp vrefn vthp vthn 0 ref_ladder
xcmphi y vthp strobe cmp_hi nbias vdda_hi 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda_lo 0 comparator
chi cmp_hi 0 5f
clo cmp_lo 0 5f

.control
set num_threads=1
save y vthp vthn strobe cmp_hi cmp_lo vsense_hi#branch vsense_lo#branch vrefp_s#branch vdda
save xcmphi.dec_p xcmphi.dec_n xcmplo.dec_p xcmplo.dec_n
save xcmphi.drive_p xcmphi.drive_n xcmplo.drive_p xcmplo.drive_n

* take the ladder levels at DC
echo "operating point"
op
let vthp_dc = v(vthp)
let vthn_dc = v(vthn)
let ladder_current_ua = -i(vrefp_s)*1e6
set vthp_text = "$&vthp_dc"
set vthn_text = "$&vthn_dc"
set ladder_text = "$&ladder_current_ua"

* centre y on the taps as they are
* The 50 ps step limit matters: with 1 ns steps the latch settled the wrong way.
echo "transient, sixteen strobes"
alterparam level_hi = $&vthp_dc
alterparam level_lo = $&vthn_dc
reset
tran 10p 15.5u 0 50p
let vthp_dc = $vthp_text
let vthn_dc = $vthn_text

* time each toggling decision from the strobe at the pins
let half = vdd/2
meas tran hi_rise_1 trig v(strobe) val=$&half rise=1 td=1u targ v(cmp_hi) val=$&half rise=1 td=1u
meas tran hi_fall_2 trig v(strobe) val=$&half rise=1 td=2u targ v(cmp_hi) val=$&half fall=1 td=2u
meas tran lo_rise_4 trig v(strobe) val=$&half rise=1 td=4u targ v(cmp_lo) val=$&half rise=1 td=4u
meas tran lo_fall_5 trig v(strobe) val=$&half rise=1 td=5u targ v(cmp_lo) val=$&half fall=1 td=5u
meas tran hi_rise_7 trig v(strobe) val=$&half rise=1 td=7u targ v(cmp_hi) val=$&half rise=1 td=7u
meas tran lo_rise_9 trig v(strobe) val=$&half rise=1 td=9u targ v(cmp_lo) val=$&half rise=1 td=9u
compose delays values $&hi_rise_1 $&hi_fall_2 $&lo_rise_4 $&lo_fall_5 $&hi_rise_7 $&lo_rise_9
let decision_ns = vecmax(delays)*1e9

* check every decision where the sequencer reads it, 125 ns after the strobe
compose expect_hi values 0 1 0 0 0 0 0 1 1 0
compose expect_lo values 0 0 0 0 1 0 1 0 0 1
let decision_errors = 0
let k = 0
while k < 10
  let t_read = k*1u + 250n
  meas tran read_hi find v(cmp_hi) at=$&t_read
  meas tran read_lo find v(cmp_lo) at=$&t_read
  let decision_errors = decision_errors + abs((read_hi gt half) - expect_hi[k]) + abs((read_lo gt half) - expect_lo[k])
  let k = k + 1
end

* find the kick of each strobe edge on y and the taps
* The peak is taken within 100 ns of the edge, the residual at 100 ns, and the
* tap error at every strobe against the DC level.
let kickback_y = 0
let kickback_tap = 0
let kickback_residual = 0
let tap_error = 0
let k = 1
while k < 10
  let t_rise = k*1u + 125n
  meas tran thp_at_rise find v(vthp) at=$&t_rise
  meas tran thn_at_rise find v(vthn) at=$&t_rise
  let tap_error = max(tap_error, max(abs(thp_at_rise - vthp_dc), abs(thn_at_rise - vthn_dc)))
  let edge = 0
  while edge < 2
    let t_edge = t_rise + edge*250n
    let t_before = t_edge - 2n
    let t_after = t_edge + 100n
    meas tran y_before find v(y) at=$&t_before
    meas tran thp_before find v(vthp) at=$&t_before
    meas tran thn_before find v(vthn) at=$&t_before
    meas tran y_after find v(y) at=$&t_after
    meas tran thp_after find v(vthp) at=$&t_after
    meas tran thn_after find v(vthn) at=$&t_after
    let window = (time ge t_edge) and (time le t_after)
    let kick_y = vecmax(abs(v(y) - y_before)*window)
    let kick_thp = vecmax(abs(v(vthp) - thp_before)*window)
    let kick_thn = vecmax(abs(v(vthn) - thn_before)*window)
    let kickback_y = max(kickback_y, kick_y)
    let kickback_tap = max(kickback_tap, max(kick_thp, kick_thn))
    let residual = max(abs(y_after - y_before), max(abs(thp_after - thp_before), abs(thn_after - thn_before)))
    let kickback_residual = max(kickback_residual, residual)
    let edge = edge + 1
  end
  let k = k + 1
end

* check that each output holds a clean level from 30 ns after every strobe
* to the strobe's fall, a window that holds the sequencer's sampling edge,
* and find the last time after the strobe that an output sits between levels
let output_glitches = 0
let output_settle = 0
let unclean_hi = (v(cmp_hi) gt 0.1*vdd) and (v(cmp_hi) lt 0.9*vdd)
let unclean_lo = (v(cmp_lo) gt 0.1*vdd) and (v(cmp_lo) lt 0.9*vdd)
let k = 0
while k < 16
  let t_rise = k*1u + 125n
  let t_from = t_rise + 30n
  let t_to = t_rise + 250n
  meas tran hi_low max v(cmp_hi) from=$&t_from to=$&t_to
  meas tran hi_high min v(cmp_hi) from=$&t_from to=$&t_to
  meas tran lo_low max v(cmp_lo) from=$&t_from to=$&t_to
  meas tran lo_high min v(cmp_lo) from=$&t_from to=$&t_to
  let hi_clean = (hi_low lt 0.1*vdd) or (hi_high gt 0.9*vdd)
  let lo_clean = (lo_low lt 0.1*vdd) or (lo_high gt 0.9*vdd)
  let output_glitches = output_glitches + (1 - hi_clean) + (1 - lo_clean)
  let window = (time ge t_rise) and (time le t_to)
  let last = vecmax(time*window*(unclean_hi or unclean_lo))
  let output_settle = max(output_settle, (last gt 0)*(last - t_rise))
  let k = k + 1
end
let output_settle_ns = output_settle*1e9

* time with both set-reset inputs low, and the decision nodes' rise above vdda
let both_hi = (v(xcmphi.drive_p) lt half) and (v(xcmphi.drive_n) lt half)
let both_lo = (v(xcmplo.drive_p) lt half) and (v(xcmplo.drive_n) lt half)
let overlap = integ(both_hi + both_lo)
let set_reset_overlap_ns = overlap[length(overlap) - 1]*1e9
let rise_hi = max(v(xcmphi.dec_p), v(xcmphi.dec_n)) - v(vdda)
let rise_lo = max(v(xcmplo.dec_p), v(xcmplo.dec_n)) - v(vdda)
let decision_overshoot_mv = max(vecmax(rise_hi), vecmax(rise_lo))*1e3

* average supply current of each comparator, over whole periods and while idle
meas tran current_hi avg i(vsense_hi) from=1u to=9u
meas tran current_lo avg i(vsense_lo) from=1u to=9u
meas tran idle_hi avg i(vsense_hi) from=1u to=1.12u
meas tran idle_lo avg i(vsense_lo) from=1u to=1.12u

* report
let comparator_current_ua = max(current_hi, current_lo)*1e6
let preamp_current_ua = max(idle_hi, idle_lo)*1e6
let kickback_mv = max(kickback_y, kickback_tap)*1e3
let kickback_y_mv = kickback_y*1e3
let kickback_tap_mv = kickback_tap*1e3
let kickback_residual_mv = kickback_residual*1e3
let tap_error_mv = tap_error*1e3
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&decision_errors"
echo "kickback_mv = $&kickback_mv"
echo "kickback_y_mv = $&kickback_y_mv"
echo "kickback_tap_mv = $&kickback_tap_mv"
echo "kickback_residual_mv = $&kickback_residual_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "vthp = $vthp_text"
echo "vthn = $vthn_text"
echo "ladder_current_ua = $ladder_text"
echo "comparator_current_ua = $&comparator_current_ua"
echo "preamp_current_ua = $&preamp_current_ua"
echo "output_glitches = $&output_glitches"
echo "output_settle_ns = $&output_settle_ns"
echo "set_reset_overlap_ns = $&set_reset_overlap_ns"
echo "decision_overshoot_mv = $&decision_overshoot_mv"
.endc

.end
