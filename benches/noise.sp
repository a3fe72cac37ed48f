pudcyc input-referred noise of the 250 mV range, an estimate from .noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/sc_network.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

* ngspice has no periodic noise analysis, so each phase is frozen in one
* switch configuration and the noise that its capacitors hold at the end
* of the phase is integrated from 10 Hz. mode 1 samples, 2 transfers,
* 3 holds and 4 amplifies.
.param vdd=1.8 mode=1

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

* enables of the 250 mV range
vc0 c0 0 {vdd*(mode==1)}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vs1m s1m 0 {vdd*(mode==1 || mode==3)}
vs1x s1x 0 {vdd*(mode==2 || mode==4)}
vs1i s1i 0 {vdd*(mode==1)}
vs1y s1y 0 {vdd*(mode>=2)}
vs2m s2m 0 {vdd*(mode==1 || mode==3)}
vs2x s2x 0 {vdd*(mode==2 || mode==4)}
vs2i s2i 0 {vdd*(mode==1)}
vs2y s2y 0 {vdd*(mode==3)}
vs2z s2z 0 {vdd*(mode==2 || mode==4)}
vs2p s2p 0 0
vs2n s2n 0 0
vsam sam 0 {vdd*(mode!=2)}
vsax sax 0 {vdd*(mode==2)}
vsai sai 0 {vdd*(mode==1)}
vsaz saz 0 {vdd*(mode>=2)}
vs3m s3m 0 {vdd*(mode!=3)}
vs3x s3x 0 {vdd*(mode==3)}
vsrst srst 0 {vdd*(mode==1)}

* held quantities: the charge-weighted voltage of the four sampling units,
* the voltage on C3, and the sum of the voltages on C1 and C2
esa1 ns1 0 xnet.b1 xnet.t1 0.25
esa2 ns2 ns1 xnet.b2 xnet.t2 0.25
esample nsample ns2 xnet.ba xnet.ta 0.5
ehold1 nh1 0 xnet.b1 xnet.t1 1
ehold nhold nh1 xnet.b2 xnet.t2 1

.control
* sampling, referred to the input as it is
op
let ran_vdd = v(vdda)
print ran_vdd
let y_mode1 = v(y)
print y_mode1
set y1 = "$&y_mode1"
noise v(nsample) vcol0 dec 20 10 10g
let sampling_uv = 1e6 * onoise_total
print sampling_uv
set sampling = "$&sampling_uv"

* transfer into C3, divided by the gain of 4
alterparam mode=2
reset
op
let y_mode2 = v(y)
print y_mode2
set y2 = "$&y_mode2"
noise v(y, xnet.t3) vcol0 dec 20 10 10g
let transfer_uv = 1e6 * onoise_total / 4
print transfer_uv
set transfer = "$&transfer_uv"

* hold: cycle k's samples reach the input divided by 2^k * 4, so the nine
* cycles add up to the first one's variance times 4/3, over 64
alterparam mode=3
reset
op
let y_mode3 = v(y)
print y_mode3
set y3 = "$&y_mode3"
noise v(nhold) vcol0 dec 20 10 10g
let hold_uv = 1e6 * onoise_total / sqrt(48)
print hold_uv
set hold = "$&hold_uv"

* amplify into C3, counted as the hold
alterparam mode=4
reset
op
let y_mode4 = v(y)
print y_mode4
set y4 = "$&y_mode4"
noise v(y, xnet.t3) vcol0 dec 20 10 10g
let amplify_uv = 1e6 * onoise_total / sqrt(48)
print amplify_uv

* every configuration must rest near VMID, or its noise means nothing
let y_shift_mv = 1000 * max(max(abs($y1 - 0.8), abs($y2 - 0.8)), max(abs($y3 - 0.8), abs($y4 - 0.8)))
print y_shift_mv
let input_noise_uv = sqrt($sampling^2 + $transfer^2 + $hold^2 + amplify_uv^2)
echo "input_noise_uv is an estimate from .noise of frozen phases, referred to the 250 mV range input"
print input_noise_uv
.endc
.end
