pudcyc sc_network capacitor ratio and load on x
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sc_network.spice

.param vdd=1.8
* hold=0 is the amplify configuration, hold=1 the hold configuration;
* drive_y, drive_ref and drive_x pick the node that carries the AC signal
.param hold=0 drive_y=1 drive_ref=0 drive_x=0

* supplies and references
vdda vdda 0 {vdd}
vmid_s vmid_s 0 0.8
rmid vmid_s vmid 100
vrefp_s vrefp_s 0 dc 1.3 ac {drive_ref}
rrefp vrefp_s vrefp 100
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100
rcol0 col0 vmid 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

* x held at VMID by the probe that reads its charge, y driven as by the OTA
vx x 0 dc 0.8 ac {drive_x}
vy y 0 dc 0.8 ac {drive_y}

xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 sc_network

* amplify: C1 from y to x, C2 from VREFP to x, C3 and CA at VMID
* hold: C3 from y to x, C1 and C2 sampling y, CA at VMID
ven_s1x s1x 0 {vdd*(1-hold)}
ven_s1y s1y 0 {vdd}
ven_s2x s2x 0 {vdd*(1-hold)}
ven_s2p s2p 0 {vdd*(1-hold)}
ven_s3m s3m 0 {vdd*(1-hold)}
ven_s3x s3x 0 {vdd*hold}
ven_s1m s1m 0 {vdd*hold}
ven_s2m s2m 0 {vdd*hold}
ven_s2y s2y 0 {vdd*hold}
ven_sam sam 0 {vdd}
ven_saz saz 0 {vdd}
ven_c0 c0 0 0
ven_c1 c1 0 0
ven_c2 c2 0 0
ven_c3 c3 0 0
ven_s1i s1i 0 0
ven_s2i s2i 0 0
ven_s2z s2z 0 0
ven_s2n s2n 0 0
ven_sax sax 0 0
ven_sai sai 0 0
ven_srst srst 0 0

.control
* charge into x for a volt on y, then on VREFP
ac lin 1 100k 100k
let charge = imag(i(vx))/(2*pi*real(frequency))
set c1 = "$&charge"
alterparam drive_y=0
alterparam drive_ref=1
reset
ac lin 1 100k 100k
let charge = imag(i(vx))/(2*pi*real(frequency))
set c2 = "$&charge"

* whole capacitance on x, amplify and then hold
alterparam drive_ref=0
alterparam drive_x=1
reset
ac lin 1 100k 100k
let charge = -imag(i(vx))/(2*pi*real(frequency))
set cx_amplify = "$&charge"
alterparam hold=1
reset
ac lin 1 100k 100k
let charge = -imag(i(vx))/(2*pi*real(frequency))
set cx_hold = "$&charge"

* C3 as seen from y in the hold configuration
alterparam drive_x=0
alterparam drive_y=1
reset
ac lin 1 100k 100k
let charge = imag(i(vx))/(2*pi*real(frequency))
set c3 = "$&charge"

let c1_ff = $c1*1e15
let c2_ff = $c2*1e15
let c3_ff = $c3*1e15

* stop without figures if a capacitor is missing, so that no ratio is read from nothing
if c1_ff < 100 | c2_ff < 100 | c3_ff < 100
  echo "sc_network_caps: a capacitor reads below 100 fF (C1 $&c1_ff, C2 $&c2_ff, C3 $&c3_ff fF)"
  quit 1
end

let c2_c1_error_pct = ($c2/$c1 - 1)*100
let x_parasitic_amplify_ff = ($cx_amplify - $c1 - $c2)*1e15
let x_parasitic_hold_ff = ($cx_hold - $c3)*1e15
print c1_ff
print c2_ff
print c3_ff
print c2_c1_error_pct
print x_parasitic_amplify_ff
print x_parasitic_hold_ff
.endc
.end
