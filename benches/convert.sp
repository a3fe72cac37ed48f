pudcyc whole converter, one conversion of one level
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice
.include converter_harness.spice
.include converter_modes_idle.spice

* vin on every column, low_range = 1 for the 250 mV range
.param vdd=1.8 vddd=1.8 vin=0.8 low_range=0
.param lsb={low_range ? 0.25/1024 : 1.0/1024}

* Every column holds vin. Conversion 1 after reset leaves with code_valid
* low, so conversion 2 is the one read.
vcol col_s 0 {vin}
rcol0 col_s col0 5k
rcol1 col_s col1 5k
rcol2 col_s col2 5k
rcol3 col_s col3 5k

.save v(code) v(code_valid) v(code_range)
.tran 20n 21.6u
.meas tran code find v(code) at=21.5u
.meas tran valid_v find v(code_valid) at=21.5u
.meas tran range_v find v(code_range) at=21.5u
.meas tran code_valid param='valid_v > vddd/2'
.meas tran code_range param='range_v > vddd/2'
.meas tran ideal_code param='max(0, min(1023, floor((vin - 0.8)/lsb + 512.25)))'
.meas tran vin_v param='vin'
.end
