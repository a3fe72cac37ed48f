pudcyc OTA loop gain in the five switch configurations
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/sc_network.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

.param vdd=1.8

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

* columns at mid-scale
rcol0 col0 vmid 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

* OTA and network, with the loop probe between the OTA output and y
xota vmid x yo ibias nbias vdda 0 ota
vprobe yo y dc 0 ac 0
iprobe 0 yo dc 0 ac 0
xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 sc_network

* x has no DC path of its own, so 1 Gohm from y sets its operating point.
* With 1 Tohm the leakage of the off low-threshold switches pulled x away
* and saturated the OTA. 1 Gohm still leaves the loop alone above 1 kHz.
rdc y x 1g

* comparators as load, strobe low
xladder vrefp vrefn vthp vthn 0 ref_ladder
vstrobe strobe 0 0
xcmphi y vthp strobe cmp_hi nbias vdda 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda 0 comparator
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

* enables, all open until the control section sets them
ven_c0 c0_s 0 0
ren_c0 c0_s c0 1k
ven_c1 c1_s 0 0
ren_c1 c1_s c1 1k
ven_c2 c2_s 0 0
ren_c2 c2_s c2 1k
ven_c3 c3_s 0 0
ren_c3 c3_s c3 1k
ven_s1m s1m_s 0 0
ren_s1m s1m_s s1m 1k
ven_s1x s1x_s 0 0
ren_s1x s1x_s s1x 1k
ven_s1i s1i_s 0 0
ren_s1i s1i_s s1i 1k
ven_s1y s1y_s 0 0
ren_s1y s1y_s s1y 1k
ven_s2m s2m_s 0 0
ren_s2m s2m_s s2m 1k
ven_s2x s2x_s 0 0
ren_s2x s2x_s s2x 1k
ven_s2i s2i_s 0 0
ren_s2i s2i_s s2i 1k
ven_s2y s2y_s 0 0
ren_s2y s2y_s s2y 1k
ven_s2z s2z_s 0 0
ren_s2z s2z_s s2z 1k
ven_s2p s2p_s 0 0
ren_s2p s2p_s s2p 1k
ven_s2n s2n_s 0 0
ren_s2n s2n_s s2n 1k
ven_sam sam_s 0 0
ren_sam sam_s sam 1k
ven_sax sax_s 0 0
ren_sax sax_s sax 1k
ven_sai sai_s 0 0
ren_sai sai_s sai 1k
ven_saz saz_s 0 0
ren_saz saz_s saz 1k
ven_s3m s3m_s 0 0
ren_s3m s3m_s s3m 1k
ven_s3x s3x_s 0 0
ren_s3x s3x_s s3x 1k
ven_srst srst_s 0 0
ren_srst srst_s srst 1k

* Open-loop gain. Each copy is held at its output level by a DC servo
* through 1 GH, and its inverting input is grounded for AC through 1 F.
ibias_m 0 ibias_m 5u
rbias_m ibias_m 0 10meg
cbias_m ibias_m 0 1p
vdda_m vdda vdda_m 0
xota_m vmid inn_m out_m ibias_m nbias_m vdda_m 0 ota
eservo_m fb_m 0 vol='v(out_m)'
lservo_m fb_m inn_m 1g
cservo_m inn_m ac_in 1
cload_m out_m 0 0.5p

ibias_h 0 ibias_h 5u
rbias_h ibias_h 0 10meg
cbias_h ibias_h 0 1p
xota_h vmid inn_h out_h ibias_h nbias_h vdda 0 ota
eservo_h fb_h 0 vol='v(out_h) - 0.55'
lservo_h fb_h inn_h 1g
cservo_h inn_h ac_in 1
cload_h out_h 0 0.5p

ibias_l 0 ibias_l 5u
rbias_l ibias_l 0 10meg
cbias_l ibias_l 0 1p
xota_l vmid inn_l out_l ibias_l nbias_l vdda 0 ota
eservo_l fb_l 0 vol='v(out_l) + 0.55'
lservo_l fb_l inn_l 1g
cservo_l inn_l ac_in 1
cload_l out_l 0 0.5p

vac ac_in 0 dc 0 ac 1

.control
set num_threads=1
save yo y out_m out_h out_l vprobe#branch vdda_m#branch vdda

* read the supply once so the enables follow the corner
op
let supply = v(vdda)
let current = i(vdda_m)*1e6
set supply = "$&supply"
set ota_current = "$&current"
echo "supply at $supply V, OTA current $ota_current uA"

set all = ( c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n sam sax sai saz s3m s3x srst )

foreach conf reset hold amplify transfer1v transfer250m
  echo "configuration $conf"

  * open every switch, then close those of this configuration
  foreach e $all
    alter ven_$e dc = 0
  end
  strcmp differs $conf reset
  if $differs = 0
    set on = ( c0 s1m s1i srst s3m s2m s2z sam saz )
  end
  strcmp differs $conf hold
  if $differs = 0
    set on = ( s1m s1y s2m s2y s3x sam saz )
  end
  strcmp differs $conf amplify
  if $differs = 0
    set on = ( s1x s1y s2x s2z s3m sam saz )
  end
  strcmp differs $conf transfer1v
  if $differs = 0
    set on = ( s1x s1y s3m s2m s2z sam saz )
  end
  strcmp differs $conf transfer250m
  if $differs = 0
    set on = ( s1x s1y s3m s2x s2z sax saz )
  end
  foreach e $on
    alter ven_$e dc = $supply
  end

  * voltage injection, then current injection (Tian)
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 1g
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g

  * loop gain, phase starting near 0 at low frequency
  let loop = -1/(1 - 1/(2*({$vplot}.i(vprobe)*v(yo) - {$vplot}.v(yo)*i(vprobe)) + {$vplot}.v(yo) + i(vprobe)))
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * A failed measure keeps the value set here, so a lost crossing reads
  * as 0 degrees at 0 MHz and fails the limit.
  let ugf = 0
  let phase_ugf = -180
  meas ac ugf when mag=0 fall=1 > /dev/null
  meas ac phase_ugf find phase when mag=0 fall=1 > /dev/null
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  set pm_$conf = "$&pm"
  set ugf_$conf = "$&ugf_mhz"
  echo "  phase margin $&pm deg at $&ugf_mhz MHz"

  * open-loop gain from the servo copies, once
  strcmp differs $conf reset
  if $differs = 0
    let gain = vdb(out_m)[0]
    set gain_mid = "$&gain"
    let gain = vdb(out_h)[0]
    set gain_hi = "$&gain"
    let gain = vdb(out_l)[0]
    set gain_lo = "$&gain"
  end
end

* worst configuration
* Each margin is bracketed, because compose reads "66 -12" as 54, and a
* configuration without a margin then stops the figure.
compose margins values ($pm_reset) ($pm_hold) ($pm_amplify) ($pm_transfer1v) ($pm_transfer250m)
let worst = vecmin(margins)

echo "phase_margin_deg = $&worst"
echo "pm_reset_deg = $pm_reset"
echo "pm_hold_deg = $pm_hold"
echo "pm_amplify_deg = $pm_amplify"
echo "pm_transfer1v_deg = $pm_transfer1v"
echo "pm_transfer250m_deg = $pm_transfer250m"
echo "ugf_amplify_mhz = $ugf_amplify"
echo "ugf_transfer250m_mhz = $ugf_transfer250m"
echo "gain_mid_db = $gain_mid"
echo "gain_hi_db = $gain_hi"
echo "gain_lo_db = $gain_lo"
echo "ota_current_ua = $ota_current"
.endc
.end
