pudcyc residue cycle, acquisition and OTA offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice

.param vdd=1.8
.csparam vdd={vdd}

* KLU took a tenth off the run time and moved no held residue. Device
* bypass and a 20 ns largest step took a quarter to a third off the run
* and moved epsilon by 0.015 % and the offsets by 0.11 mV at most over tt,
* ss and ff.
.options klu bypass=1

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

* column 0: VMID - 0.125 V and VMID + 0.125 V for the two chains in the
* 1.0 V range, then VMID + 0.1 V and VMID - 0.1 V for two acquisitions in
* the 250 mV range. Each step falls in a residue cycle, while column 0 is
* not selected. With the digits below, the held residues run -0.125,
* +0.25, +0.5 and +0.5 V and the mirror image, so the fit sees the OTA at
* both ends of its swing.
vcol0 col0_s 0 pwl(0 0.675 3u 0.675 3.1u 0.925 7.6u 0.925 7.7u 0.9 11.6u 0.9 11.7u 0.7)
rcol0 col0_s col0 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

* Converter core with its phase generator. The sequencer is left out: its
* outputs come from sources through a gate's resistance, with the digits
* forced, so every residue is known.
xcore col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda 0 adc_core
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

* Clock phase and steering, in the sequencer's timing: ph2 is high in
* ticks 2 and 3 of every 1 us cycle, acq1 and csel0 change at tick 3, acq2,
* rlow and the digits at tick 1, so each changes while the phase that it
* steers is off. Acquisitions in cycles 0 and 5 are followed by residue
* cycles with the digits -1 0 +1 and +1 0 -1, and acquisitions in the
* 250 mV range in cycles 10 and 12 by one hold each.
vph2 ph2_s 0 pulse(0 {vdd} 500n 0.3n 0.3n 499.7n 1u)
vacq1 acq1_s 0 pwl(0 {vdd} 750n {vdd} 750.3n 0 4750n 0 4750.3n {vdd} 5750n {vdd} 5750.3n 0
+ 9750n 0 9750.3n {vdd} 10750n {vdd} 10750.3n 0 11750n 0 11750.3n {vdd} 12750n {vdd} 12750.3n 0)
vacq2 acq2_s 0 pwl(0 {vdd} 1250n {vdd} 1250.3n 0 5250n 0 5250.3n {vdd} 6250n {vdd} 6250.3n 0
+ 10250n 0 10250.3n {vdd} 11250n {vdd} 11250.3n 0 12250n 0 12250.3n {vdd} 13250n {vdd} 13250.3n 0)
vdp dp_s 0 pwl(0 0 3250n 0 3250.3n {vdd} 5250n {vdd} 5250.3n 0 6250n 0 6250.3n {vdd} 7250n {vdd} 7250.3n 0)
vdn dn_s 0 pwl(0 0 1250n 0 1250.3n {vdd} 2250n {vdd} 2250.3n 0 8250n 0 8250.3n {vdd} 10250n {vdd} 10250.3n 0)
vrlow rlow_s 0 pwl(0 0 9250n 0 9250.3n {vdd})
rph2 ph2_s ph2 1k
racq1 acq1_s acq1 1k
racq2 acq2_s acq2 1k
rdp dp_s dp 1k
rdn dn_s dn 1k
rrlow rlow_s rlow 1k
rcsel0 acq1_s csel0 1k
vcsel csel_off 0 0
rcsel1 csel_off csel1 1k
rcsel2 csel_off csel2 1k
rcsel3 csel_off csel3 1k

* The comparators strobe once, in the first reset. Strobes in every hold,
* as in a conversion, moved no held residue by more than 11 uV at tt, so
* they are left out to save run time.
vstrobe strobe_s 0 pwl(0 0 10n 0 10.3n {vdd} 50n {vdd} 50.3n 0)
rstrobe strobe_s strobe 1k

.control
set num_threads=1
save xcore.y vmid vmid_s col0_s vdda dp dn cmp_hi cmp_lo

tran 20n 13.5u

* supply the run was made at
meas tran ran_vdd find v(vdda) at=100n

* OTA offset, y against VMID at the end of the reset
meas tran y_reset find v(xcore.y) at=495n
meas tran vmid_reset find v(vmid) at=495n
let ota_offset_mv = (y_reset - vmid_reset)*1e3
echo "ota_offset_mv = $&ota_offset_mv"

* acquired inputs and held values, 1.0 V range then 250 mV range
let column = v(col0_s) - v(vmid_s)
let residue = v(xcore.y) - v(vmid)
meas tran vin_1 find column at=400n
meas tran vin_2 find column at=5.4u
meas tran vin_low_1 find column at=10.4u
meas tran vin_low_2 find column at=12.4u
meas tran held_low_1 find residue at=11.495u
meas tran held_low_2 find residue at=13.495u

* held residues at the end of each hold, and the digit and output of each
* amplify, read just before the hold edge that ends it
let digit = (v(dp) - v(dn))/vdd
echo "vref = 0.5"
foreach chain 1 2
  foreach cycle 0 1 2 3
    let t_held = ($chain - 1)*5u + ($cycle + 1)*1u + 495n
    meas tran held_{$chain}_{$cycle} find residue at=$&t_held
  end
  foreach cycle 1 2 3
    let t_amplify = ($chain - 1)*5u + $cycle*1u + 750n
    meas tran digit_{$chain}_{$cycle} find digit at=$&t_amplify
    let t_amplified = ($chain - 1)*5u + $cycle*1u + 995n
    meas tran amplified_{$chain}_{$cycle} find residue at=$&t_amplified
  end
end
.endc
.end
