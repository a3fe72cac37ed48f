pudcyc input-referred noise of both ranges, an estimate from .noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/sc_network.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

* ngspice has no periodic noise analysis, so each phase is frozen in one
* switch configuration and the noise that its capacitors hold at the end
* of the phase is integrated. Every phase is split at 100 kHz, the rate of
* one conversion. Above the split the phases add as independent power.
* Below it the noise stays put for a whole conversion, so it is taken as the
* OTA's own input noise n, read with the OTA as a follower in the reset,
* and added as an offset: G*n in the transfer, n in each hold and 2n in each
* amplify, (G + 4)*n at y.
.param vdd=1.8
.csparam vdd={vdd}

* Plain Newton iteration never found an operating point of these
* configurations, so every op goes straight to gmin stepping.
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

* column 0 at mid-scale
vcol0 col0_s 0 dc 0.8 ac 1
rcol0 col0_s col0 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

xota vmid x y ibias nbias vdda 0 ota
xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 sc_network
xladder vrefp vrefn vthp vthn 0 ref_ladder
vstrobe strobe 0 0
xcmphi y vthp strobe cmp_hi nbias vdda 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda 0 comparator

* x has no DC path of its own, so a noiseless 1 Gohm from y sets its
* operating point. 1 Tohm loses to the leakage of the off low-threshold
* switches and saturates the OTA.
rdc y x 1g noisy=0

* switch enables, set for each configuration below
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vs1m s1m 0 0
vs1x s1x 0 0
vs1i s1i 0 0
vs1y s1y 0 0
vs2m s2m 0 0
vs2x s2x 0 0
vs2i s2i 0 0
vs2y s2y 0 0
vs2z s2z 0 0
vs2p s2p 0 0
vs2n s2n 0 0
vsam sam 0 0
vsax sax 0 0
vsai sai 0 0
vsaz saz 0 0
vs3m s3m 0 0
vs3x s3x 0 0
vsrst srst 0 0

* held quantities: the charge-weighted voltage of the four sampling units,
* the voltage on C1 alone, and the sum of the voltages on C1 and C2
esa1 ns1 0 xnet.b1 xnet.t1 0.25
esa2 ns2 ns1 xnet.b2 xnet.t2 0.25
esample nsample ns2 xnet.ba xnet.ta 0.5
ehold1 nh1 0 xnet.b1 xnet.t1 1
ehold nhold nh1 xnet.b2 xnet.t2 1

.control
set split = 100k
set group_edge = 25k
set enables = ( c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n sam sax sai saz s3m s3x srst )

* configurations, as in the enable table
set on_sampling_250m = ( c0 s1m s1i s2m s2i sam sai s3m srst )
set on_transfer_250m = ( s1x s1y s2x s2z sax saz s3m )
set on_hold = ( s1m s1y s2m s2y sam saz s3x )
set on_amplify = ( s1x s1y s2x s2z sam saz s3m )
set on_sampling_1v = ( c0 s1m s1i s2m s2z sam saz s3m srst )
set on_transfer_1v = ( s1x s1y s2m s2z sam saz s3m )

* sampling in the 250 mV range, referred to the input as it is
foreach enable $enables
  alter v$enable dc=0
end
foreach enable $on_sampling_250m
  alter v$enable dc=$&vdd
end
op
let ran_vdd = v(vdda)
print ran_vdd
let y_sampling_250m = v(y)
print y_sampling_250m
set y_shifts = "$&y_sampling_250m"
noise v(nsample) vcol0 dec 20 $split 10g
let sampling_uv = 1e6 * onoise_total
print sampling_uv
set sampling = "$&sampling_uv"

* OTA noise below the split, at y of the reset follower; the dec grid ends
* on its last point below the group edge, so a two-point run adds the rest
noise v(y) vcol0 dec 20 10 $split
let common_uv = 1e6 * onoise_total
print common_uv
set common = "$&common_uv"
noise v(y) vcol0 dec 20 10 $group_edge
let grid_part = 1e6 * onoise_total
set grid_part = "$&grid_part"
let grid_end = 10 * 10^(floor(20 * log10($group_edge / 10) + 1e-9) / 20)
noise v(y) vcol0 lin 2 $&grid_end $group_edge
let common_group_uv = sqrt($grid_part^2 + (1e6 * onoise_total)^2)
print common_group_uv

* transfer into C3 in the 250 mV range, divided by the gain of 4
foreach enable $on_sampling_250m
  alter v$enable dc=0
end
foreach enable $on_transfer_250m
  alter v$enable dc=$&vdd
end
op
let y_transfer_250m = v(y)
print y_transfer_250m
set y_shifts = ( $y_shifts "$&y_transfer_250m" )
noise v(y, xnet.t3) vcol0 dec 20 $split 10g
let transfer_uv = 1e6 * onoise_total / 4
print transfer_uv
set transfer = "$&transfer_uv"

* hold: cycle k's samples reach the input divided by 2^k * 4, so the nine
* cycles add up to the first one's variance times 4/3, over 64
foreach enable $on_transfer_250m
  alter v$enable dc=0
end
foreach enable $on_hold
  alter v$enable dc=$&vdd
end
op
let y_hold = v(y)
print y_hold
set y_shifts = ( $y_shifts "$&y_hold" )
noise v(nhold) vcol0 dec 20 $split 10g
let hold_uv = 1e6 * onoise_total / sqrt(48)
print hold_uv
set hold_noise = "$&hold_uv"

* amplify into C3, counted as the hold
foreach enable $on_hold
  alter v$enable dc=0
end
foreach enable $on_amplify
  alter v$enable dc=$&vdd
end
op
let y_amplify = v(y)
print y_amplify
set y_shifts = ( $y_shifts "$&y_amplify" )
noise v(y, xnet.t3) vcol0 dec 20 $split 10g
let amplify_uv = 1e6 * onoise_total / sqrt(48)
print amplify_uv
set amplify_noise = "$&amplify_uv"

* sampling in the 1.0 V range, on C1 alone
foreach enable $on_amplify
  alter v$enable dc=0
end
foreach enable $on_sampling_1v
  alter v$enable dc=$&vdd
end
op
let y_sampling_1v = v(y)
print y_sampling_1v
set y_shifts = ( $y_shifts "$&y_sampling_1v" )
noise v(nh1) vcol0 dec 20 $split 10g
let sampling_1v_uv = 1e6 * onoise_total
print sampling_1v_uv
set sampling_1v = "$&sampling_1v_uv"

* transfer in the 1.0 V range, C1 flipped with a gain of 1
foreach enable $on_sampling_1v
  alter v$enable dc=0
end
foreach enable $on_transfer_1v
  alter v$enable dc=$&vdd
end
op
let y_transfer_1v = v(y)
print y_transfer_1v
set y_shifts = ( $y_shifts "$&y_transfer_1v" )
noise v(y, xnet.t3) vcol0 dec 20 $split 10g
let transfer_1v_uv = 1e6 * onoise_total
print transfer_1v_uv

* every configuration must rest near VMID, or its noise means nothing
let y_shift_mv = 0
foreach level $y_shifts
  let shift = 1000 * abs($level - 0.8)
  if shift > y_shift_mv
    let y_shift_mv = shift
  end
end
print y_shift_mv

* 250 mV range: white parts as power, the common part (4 + 4)*n/4 on top
let white_uv = sqrt($sampling^2 + $transfer^2 + $hold_noise^2 + $amplify_noise^2)
let coherent_uv = 2 * $common
print white_uv
print coherent_uv
let input_noise_uv = sqrt(white_uv^2 + coherent_uv^2)
echo "input_noise_uv is an estimate from .noise of frozen phases, referred to the 250 mV range input"
print input_noise_uv

* 1.0 V range: a cycle's noise reaches the input 4 times larger, the common
* part is (1 + 4)*n
let white_1v_uv = sqrt($sampling_1v^2 + transfer_1v_uv^2 + 16*$hold_noise^2 + 16*$amplify_noise^2)
let coherent_1v_uv = 5 * $common
print white_1v_uv
print coherent_1v_uv
let input_noise_1v_uv = sqrt(white_1v_uv^2 + coherent_1v_uv^2)
print input_noise_1v_uv
.endc
.end
