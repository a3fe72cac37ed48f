pudcyc reference ladder taps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ref_ladder.spice

* references through their source impedance
vrefp_s vrefp_s 0 1.3
rrefp vrefp_s vrefp 100
vrefn_s vrefn_s 0 0.3
rrefn vrefn_s vrefn 100

* ladder with a comparator preamp gate on each tap
xladder vrefp vrefn vthp vthn 0 ref_ladder
cthp vthp 0 5f
cthn vthn 0 5f

.control
set num_threads=1
save vthp vthn vrefp_s#branch

* solve the ladder at DC
echo "operating point"
op

* report against VMID +- Vref/4
let tap_error_mv = max(abs(v(vthp) - 0.925), abs(v(vthn) - 0.675))*1e3
let ladder_current_ua = -i(vrefp_s)*1e6
let vthp = v(vthp)
let vthn = v(vthn)
echo "vthp = $&vthp"
echo "vthn = $&vthn"
echo "tap_error_mv = $&tap_error_mv"
echo "ladder_current_ua = $&ladder_current_ua"
.endc

.end
