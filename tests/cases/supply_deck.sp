supply check deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ref_ladder.spice
.include supply_load.spice

.param vdd=1.8 vddd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xload vdda 0 load
rdigital vddd 0 1k

.control
op
let ran_vdd = v(vdda)
let ran_vddd = v(vddd)
print ran_vdd
print ran_vddd
.endc
.end
