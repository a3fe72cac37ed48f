pudcyc residue cycle, OTA offset and decision levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/sc_network.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

.param vdd=1.8
.csparam vdd={vdd}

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

* column 0: VMID - 0.15 V for the first chain, VMID + 0.15 V for the second
vcol0 col0_s 0 pwl(0 0.65 3u 0.65 3.1u 0.95)
rcol0 col0_s col0 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

* OTA and network
xota vmid x y ibias nbias vdda 0 ota
xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 sc_network

* Comparators on y. They strobe once, during the first reset, and then
* in each short run of the search below.
xladder vrefp vrefn vthp vthn 0 ref_ladder
vstrobe strobe_s 0 pulse(0 {vdd} 10n 2n 2n 40n)
rstrobe strobe_s strobe 50
xcmphi y vthp strobe cmp_hi nbias vdda 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda 0 comparator
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

* Phase copies and steering, as logic levels of 1 V. Each phase opens
* early, middle and late 1.5 ns apart and closes 6 ns after the other
* opens, in the same order, as the phase generator does.
vp1e p1e 0 pulse(1 0 500n 1n 1n 505n 1u)
vp1m p1m 0 pulse(1 0 501.5n 1n 1n 505n 1u)
vp1l p1l 0 pulse(1 0 503n 1n 1n 505n 1u)
vp2e p2e 0 pulse(0 1 506n 1n 1n 493n 1u)
vp2m p2m 0 pulse(0 1 507.5n 1n 1n 493n 1u)
vp2l p2l 0 pulse(0 1 509n 1n 1n 493n 1u)

* Acquisitions in cycles 0 and 5, each followed by residue cycles with
* the digits -1 0 +1 and +1 0 -1. acq1 changes at tick 3, acq2 and the
* digit at tick 1, so each changes while the phase it steers is off.
vacq1 acq1 0 pwl(0 1 750n 1 751n 0 4750n 0 4751n 1 5750n 1 5751n 0)
vacq2 acq2 0 pwl(0 1 1250n 1 1251n 0 5250n 0 5251n 1 6250n 1 6251n 0)
vdp dp 0 pwl(0 0 3250n 0 3251n 1 5250n 1 5251n 0 6250n 0 6251n 1 7250n 1 7251n 0)
vdn dn 0 pwl(0 0 1250n 0 1251n 1 2250n 1 2251n 0 8250n 0 8251n 1)

* enables, decoded as in the phase generator for the 1.0 V range and column 0
bc0 c0_s 0 v={vdd}*v(p1l)
bs1m s1m_s 0 v={vdd}*v(p1e)
bs1x s1x_s 0 v={vdd}*v(p2m)
bs1i s1i_s 0 v={vdd}*v(p1l)*v(acq1)
bs1y s1y_s 0 v={vdd}*(1-(1-v(p2l))*v(acq1))
bs2m s2m_s 0 v={vdd}*(1-(1-v(p1e))*(1-v(acq2)))
bs2x s2x_s 0 v={vdd}*v(p2m)*(1-v(acq2))
bs2y s2y_s 0 v={vdd}*v(p1l)*(1-v(acq1))
bs2z s2z_s 0 v={vdd}*(1-(1-v(p2l)*(1-(1-v(acq2))*(v(dp)+v(dn))))*(1-v(p1l)*v(acq1)))
bs2p s2p_s 0 v={vdd}*v(p2l)*v(dp)*(1-v(acq2))
bs2n s2n_s 0 v={vdd}*v(p2l)*v(dn)*(1-v(acq2))
bs3m s3m_s 0 v={vdd}*(1-(1-v(p2e))*(1-v(acq1)))
bs3x s3x_s 0 v={vdd}*v(p1m)*(1-v(acq1))
bsrst srst_s 0 v={vdd}*v(p1e)*v(acq1)
rc0 c0_s c0 500
rs1m s1m_s s1m 500
rs1x s1x_s s1x 500
rs1i s1i_s s1i 500
rs1y s1y_s s1y 500
rs2m s2m_s s2m 500
rs2x s2x_s s2x 500
rs2y s2y_s s2y 500
rs2z s2z_s s2z 500
rs2p s2p_s s2p 500
rs2n s2n_s s2n 500
rs3m s3m_s s3m 500
rs3x s3x_s s3x 500
rsrst srst_s srst 500
vsam sam 0 {vdd}
vsaz saz 0 {vdd}
vsax sax 0 0
vsai sai 0 0
vs2i s2i 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

.control
set num_threads=1
save y vmid dp dn cmp_hi cmp_lo

tran 5n 9.5u

* OTA offset, y against VMID at the end of the reset
meas tran y_reset find v(y) at=495n
meas tran vmid_reset find v(vmid) at=495n
let ota_offset_mv = (y_reset - vmid_reset)*1e3
echo "ota_offset_mv = $&ota_offset_mv"

* held residues at the end of each hold, and the digit of each amplify
let residue = v(y) - v(vmid)
let digit = v(dp) - v(dn)
echo "vref = 0.5"
foreach chain 1 2
  foreach cycle 0 1 2 3
    let t_held = ($chain - 1)*5u + ($cycle + 1)*1u + 495n
    meas tran held_{$chain}_{$cycle} find residue at=$&t_held
  end
  foreach cycle 1 2 3
    let t_amplify = ($chain - 1)*5u + $cycle*1u + 750n
    meas tran digit_{$chain}_{$cycle} find digit at=$&t_amplify
  end
end

* Search both decision levels, 64 mV either side of ideal, in eight halvings.
* VMID is moved, so the OTA in reset carries y with it, and the level is
* read from y itself. Each run starts a plot of its own, so the bounds are
* kept in variables.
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
    tran 1n 60n
    * a failed measure keeps the -1 set here, below any node of the run
    let decision = -1
    let level = -1
    meas tran decision find v(cmp_{$side}) at=55n > /dev/null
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
