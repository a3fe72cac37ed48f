pudcyc whole converter, six DC levels in the 1.0 V range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../adc_core.spice
.include converter_harness.spice
.include converter_modes_idle.spice

.param vdd=1.8 vddd=1.8 low_range=0

* Column levels. Conversion n samples column (n - 1) mod 4 from
* 1 + 10 (n - 1) us to 1.5 + 10 (n - 1) us, and a column moves only
* while it is not selected. Conversion 1 is discarded, 2 is over range
* and 5 under range, each followed by levels on other columns.
vcol0 col0_s 0 pwl(0 0.700634766 20u 0.700634766 21u 0.25 60u 0.25 61u 0.700634766)
vcol1 col1_s 0 pwl(0 1.35 30u 1.35 31u 1.251416016)
vcol2 col2_s 0 pwl(0 0.349072656 40u 0.349072656 41u 0.524853516)
vcol3 col3_s 0 pwl(0 0.899853516 50u 0.899853516 51u 1.075634766)
rcol0 col0_s col0 5k
rcol1 col1_s col1 5k
rcol2 col2_s col2 5k
rcol3 col3_s col3 5k

.save v(code) v(vdda) v(vddd) v(vmid_s) v(col0_s) v(col1_s) v(col2_s) v(col3_s)
.tran 20n 92u
.meas tran vmid find v(vmid_s) at=21.4u
.meas tran ran_vdd find v(vdda) at=21.4u
.meas tran ran_vddd find v(vddd) at=21.4u
.meas tran level1_vin find v(col2_s) at=21.4u
.meas tran level1_code find v(code) at=31.5u
.meas tran level2_vin find v(col2_s) at=61.4u
.meas tran level2_code find v(code) at=71.5u
.meas tran level3_vin find v(col0_s) at=81.4u
.meas tran level3_code find v(code) at=91.5u
.meas tran level4_vin find v(col3_s) at=31.4u
.meas tran level4_code find v(code) at=41.5u
.meas tran level5_vin find v(col3_s) at=71.4u
.meas tran level5_code find v(code) at=81.5u
.meas tran level6_vin find v(col1_s) at=51.4u
.meas tran level6_code find v(code) at=61.5u
.meas tran over_code find v(code) at=21.5u
.meas tran under_code find v(code) at=51.5u
.end
