pudcyc OTA alone as a unity-gain follower, loop gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice

.param vdd=1.8

* supply, mid-scale reference and bias current
vdda vdda 0 {vdd}
vmid_source vmid_source 0 0.8
rmid vmid_source vmid 100
ibias_source 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* Reset configuration, out tied back to inn through the probe. The drawn
* network puts 120 to 169 fF on x, and C3 is counted at 0.5 pF as if it sat
* on y directly, although its 60 kohm sampling resistor hides most of it
* above a few MHz.
xota vmid inn out ibias nbias vdda 0 ota
cout out 0 0.5p
cinn inn 0 0.2p

* loop probe at the output, series voltage and shunt current injection
vloop out inn dc 0 ac 0
iloop 0 out dc 0 ac 0

.control
save out vloop#branch

* inject a voltage, then a current
alter vloop acmag = 1
ac dec 50 1 1g
set voltage_run = $curplot
alter vloop acmag = 0
alter iloop acmag = 1
ac dec 50 1 1g

* Stop if either run left the probe without a response, because a lost
* injection still gives a plausible margin from the other run alone.
let response = vecmax(mag(i(vloop))) * vecmax(mag({$voltage_run}.i(vloop)))
if response = 0
  echo "loop probe: one injection gave no response"
  quit 1
end

* combine both runs into the loop gain (Tian)
let cross = 2 * ({$voltage_run}.i(vloop) * v(out) - {$voltage_run}.v(out) * i(vloop))
let mixed = cross + {$voltage_run}.v(out) + i(vloop)
let loop = mixed / (1 - mixed)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* margin at the unity crossing, gain at 1 Hz
meas ac unity when loop_db = 0 fall = 1
meas ac crossing_phase find loop_phase when loop_db = 0 fall = 1
let margin = 180 + crossing_phase
let unity_mhz = unity / 1e6
let gain_db = loop_db[0]
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "dc_gain_db = $&gain_db"
.endc
.end
