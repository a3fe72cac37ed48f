pudcyc black-level trim and averaging on the whole converter, 250 mV range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice
.include converter_harness.spice

.param vdd=1.8 vddd=1.8 low_range=1

* Conversion n samples column (n - 1) mod 4 from 1 + 10 (n - 1) us and its
* code and level load 10 n + 1 us after reset. The modes are sampled at
* 2.1 + 10 (n - 1) us in the last conversion of a group and govern the
* next group. Conversion 1 is the throwaway, 2 and 3 calibrate on the black
* level (code 64) at k = 0, 4 and 5 convert levels with cal low, and 6 and
* 7 form one group of M = 2 whose two inputs differ by ten codes.
vcol0 col0_s 0 0.797131348
vcol1 col1_s 0 pwl(0 0.690686035 30u 0.690686035 30.1u 0.748303223 55u 0.748303223 55.1u 0.750744629)
vcol2 col2_s 0 0.690686035
vcol3 col3_s 0 0.695568848
rcol0 col0_s col0 5k
rcol1 col1_s col1 5k
rcol2 col2_s col2 5k
rcol3 col3_s col3 5k

* modes: cal high until 15 us, M = 2 from 36 us, k = 0, pedestal 8
vcal cal_s 0 pwl(0 {vddd} 15u {vddd} 15.002u 0)
rcal cal_s cal 50
vaverage average_s 0 pwl(0 0 36u 0 36.002u {vddd})
raverage0 average_s average0 50
raverage1 average1 0 50
rshift0 cal_shift0 0 50
rshift1 cal_shift1 0 50
rshift2 cal_shift2 0 50
vpedestal pedestal_s 0 {vddd}
rpedestal0 pedestal0 0 50
rpedestal1 pedestal1 0 50
rpedestal2 pedestal2 0 50
rpedestal3 pedestal_s pedestal3 50
rpedestal4 pedestal4 0 50
rpedestal5 pedestal5 0 50

.save v(code) v(blevel) v(level_valid) v(vdda) v(vddd) v(col0_s) v(col1_s) v(col2_s) v(col3_s)
.tran 20n 72u
.meas tran ran_vdd find v(vdda) at=21.4u
.meas tran ran_vddd find v(vddd) at=21.4u
.meas tran pedestal param='8'
.meas tran vblack find v(col2_s) at=21.4u
.meas tran load_code find v(code) at=21.5u
.meas tran cal_code find v(code) at=31.5u
.meas tran cal_level find v(blevel) at=31.5u
.meas tran cal_valid find v(level_valid) at=31.5u
.meas tran near_vin find v(col3_s) at=31.4u
.meas tran near_code find v(code) at=41.5u
.meas tran near_level find v(blevel) at=41.5u
.meas tran near_valid find v(level_valid) at=41.5u
.meas tran mid_vin find v(col0_s) at=41.4u
.meas tran mid_code find v(code) at=51.5u
.meas tran mid_level find v(blevel) at=51.5u
.meas tran mid_valid find v(level_valid) at=51.5u
.meas tran group_first_vin find v(col1_s) at=51.4u
.meas tran group_first_code find v(code) at=61.5u
.meas tran group_inside_valid find v(level_valid) at=61.5u
.meas tran group_second_vin find v(col1_s) at=61.4u
.meas tran group_second_code find v(code) at=71.5u
.meas tran group_level find v(blevel) at=71.5u
.meas tran group_valid find v(level_valid) at=71.5u
.end
