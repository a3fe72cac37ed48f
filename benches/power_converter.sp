pudcyc converter power at 100 kS/s, sequencer as RTL
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice
.include converter_harness.spice
.include converter_modes_idle.spice

.param vdd=1.8 vddd=1.8 low_range=0

* An average current needs no sub-millivolt accuracy, so reltol goes back
* to 1e-3, which moved the analog current of the whole converter by 0.02 %.
.options reltol=1e-3

* columns at four levels across the 1.0 V range
vcol0 col0_s 0 0.45
vcol1 col1_s 0 0.7
vcol2 col2_s 0 0.95
vcol3 col3_s 0 1.2
rcol0 col0_s col0 5k
rcol1 col1_s col1 5k
rcol2 col2_s col2 5k
rcol3 col3_s col3 5k

* Average the second conversion after reset, the first valid one. Each
* reference is counted as drawn from vdda by a buffer, |I| * VDDA, and the
* bias current as mirrored from vdda.
.save i(vdda) i(vmid_s) i(vrefp_s) i(vrefn_s) v(vdda) v(vddd)
.tran 10n 21.2u
.meas tran ran_vdd find v(vdda) at=11.2u
.meas tran ran_vddd find v(vddd) at=11.2u
.meas tran i_analog avg i(vdda) from=11.2u to=21.2u
.meas tran i_vmid avg par('abs(i(vmid_s))') from=11.2u to=21.2u
.meas tran i_vrefp avg par('abs(i(vrefp_s))') from=11.2u to=21.2u
.meas tran i_vrefn avg par('abs(i(vrefn_s))') from=11.2u to=21.2u
.meas tran analog_uw param='-1e6 * vdd * i_analog'
.meas tran references_uw param='1e6 * vdd * (i_vmid + i_vrefp + i_vrefn + 5u)'
.end
