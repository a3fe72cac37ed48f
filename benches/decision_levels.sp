pudcyc comparator decision levels with the ladder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

.param vdd=1.8
.csparam vdd={vdd}

* Plain Newton iteration never found an operating point of the follower
* with its latches, so every op goes straight to gmin stepping.
.options noopiter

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

* The OTA holds y as a follower, loaded as in a hold by C3 and the two
* sampling units. y follows VMID, which the search below moves.
xota vmid y y ibias nbias vdda 0 ota
cload y 0 1.5p

* comparators on y, strobed once
xladder vrefp vrefn vthp vthn 0 ref_ladder
vstrobe strobe_s 0 pulse(0 {vdd} 10n 0.3n 0.3n 40n)
rstrobe strobe_s strobe 1k
xcmphi y vthp strobe cmp_hi nbias vdda 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda 0 comparator
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.control
set num_threads=1
op
let ran_vdd = v(vdda)
print ran_vdd

* Search both decision levels, 64 mV either side of ideal, in eight halvings.
* VMID is moved, so the follower carries y with it, and the level is
* read from y itself. Each run starts a plot of its own, so the bounds are
* kept in variables. The comparators decide within 30 ns of the strobe at
* 10 ns, so each run ends at 45 ns and reads its decision at 42 ns.
let half = vdd/2
set half = "$&half"
set searched = done
foreach side hi lo
  strcmp low_side $side lo
  if $low_side = 0
    set ideal = 0.675
  else
    set ideal = 0.925
  end
  let setting_below = $ideal - 64m
  let setting_above = $ideal + 64m
  set setting_below = "$&setting_below"
  set setting_above = "$&setting_above"
  set level_below = none
  set level_above = none
  repeat 8
    let setting = ($setting_below + $setting_above)/2
    set setting = "$&setting"
    alter vmid_s dc = $setting
    tran 1n 45n
    * a failed measure keeps the -1 set here, below any node of the run
    let decision = -1
    let level = -1
    meas tran decision find v(cmp_{$side}) at=42n > /dev/null
    meas tran level find v(y) at=10n > /dev/null
    if decision lt -0.5 or level lt -0.5
      set searched = failed
    end
    * the high output is set above its level, the low one below
    if $low_side = 0
      let above = decision lt $half
    else
      let above = decision gt $half
    end
    if above
      set setting_above = $setting
      set level_above = "$&level"
    else
      set setting_below = $setting
      set level_below = "$&level"
    end
  end

  * a level outside the window leaves one bound unset
  strcmp unset_below $level_below none
  strcmp unset_above $level_above none
  if $unset_below = 0 or $unset_above = 0
    echo "decision level $side lies outside the search window"
    set searched = failed
  else
    let distance = (($level_below + $level_above)/2 - $ideal)*1e3
    set distance_$side = "$&distance"
  end
end

* A lost output reads as no level at all, never as a window edge.
strcmp lost $searched failed
if $lost = 0
  echo "decision search lost a comparator output"
else
  echo "decision_hi_mv = $distance_hi"
  echo "decision_lo_mv = $distance_lo"
end
.endc
.end
