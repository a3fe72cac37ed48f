pudcyc settling of the amplify phase and the 250 mV transfer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ota.spice
.include ../cells/sc_network.spice
.include ../cells/ref_ladder.spice
.include ../cells/comparator.spice

.param vdd=1.8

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

* column 0: VMID - 0.5 V for the transfer, VMID + 0.25 V onto C1 and C2,
* then a full-scale 250 mV range input
vcol0 col0_s 0 pwl(0 0.3 600n 0.3 700n 1.05 2000n 1.05 2100n 0.925)
rcol0 col0_s col0 5k
rcol1 col1 vmid 5k
rcol2 col2 vmid 5k
rcol3 col3 vmid 5k

* OTA and network
xota vmid x y ibias nbias vdda 0 ota
xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 sc_network

* comparators as load, strobe low
xladder vrefp vrefn vthp vthn 0 ref_ladder
vstrobe strobe 0 0
xcmphi y vthp strobe cmp_hi nbias vdda 0 comparator
xcmplo vthn y strobe cmp_lo nbias vdda 0 comparator
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

* Enables: reset and 1.0 V range acquisition (0 to 500 ns), transfer (to 1 us),
* hold with C1 and C2 charged from column 0 (to 1.5 us), amplify with D = 0
* (to 3 us), 250 mV range acquisition (to 3.5 us) and transfer (to 5 us).
* Early switches open first, middle ones 1.5 ns later, late ones 3 ns later,
* and every switch of the next phase closes 6 ns after the boundary.
vc0 c0_s 0 pwl(0n {vdd} 503n {vdd} 504n 0 1006n 0 1007n {vdd} 1503n {vdd} 1504n 0 3006n 0 3007n {vdd} 3503n {vdd} 3504n 0)
rc0 c0_s c0 500
vs1m s1m_s 0 pwl(0n {vdd} 500n {vdd} 501n 0 1006n 0 1007n {vdd} 1500n {vdd} 1501n 0 3006n 0 3007n {vdd} 3500n {vdd} 3501n 0)
rs1m s1m_s s1m 500
vs1i s1i_s 0 pwl(0n {vdd} 503n {vdd} 504n 0 1006n 0 1007n {vdd} 1503n {vdd} 1504n 0 3006n 0 3007n {vdd} 3503n {vdd} 3504n 0)
rs1i s1i_s s1i 500
vs1x s1x_s 0 pwl(0n 0 506n 0 507n {vdd} 1001.5n {vdd} 1002.5n 0 1506n 0 1507n {vdd} 3001.5n {vdd} 3002.5n 0 3506n 0 3507n {vdd})
rs1x s1x_s s1x 500
vs1y s1y_s 0 pwl(0n 0 506n 0 507n {vdd} 1003n {vdd} 1004n 0 1506n 0 1507n {vdd} 3003n {vdd} 3004n 0 3506n 0 3507n {vdd})
rs1y s1y_s s1y 500
vs2m s2m_s 0 pwl(0n {vdd} 1500n {vdd} 1501n 0 3006n 0 3007n {vdd} 3500n {vdd} 3501n 0)
rs2m s2m_s s2m 500
vs2z s2z_s 0 pwl(0n {vdd} 1003n {vdd} 1004n 0 1506n 0 1507n {vdd} 3003n {vdd} 3004n 0 3506n 0 3507n {vdd})
rs2z s2z_s s2z 500
vs2i s2i_s 0 pwl(0n 0 1006n 0 1007n {vdd} 1503n {vdd} 1504n 0 3006n 0 3007n {vdd} 3503n {vdd} 3504n 0)
rs2i s2i_s s2i 500
vs2x s2x_s 0 pwl(0n 0 1506n 0 1507n {vdd} 3001.5n {vdd} 3002.5n 0 3506n 0 3507n {vdd})
rs2x s2x_s s2x 500
vsam sam_s 0 pwl(0n {vdd} 3500n {vdd} 3501n 0)
rsam sam_s sam 500
vsaz saz_s 0 pwl(0n {vdd} 3003n {vdd} 3004n 0 3506n 0 3507n {vdd})
rsaz saz_s saz 500
vsai sai_s 0 pwl(0n 0 3006n 0 3007n {vdd} 3503n {vdd} 3504n 0)
rsai sai_s sai 500
vsax sax_s 0 pwl(0n 0 3506n 0 3507n {vdd})
rsax sax_s sax 500
vs3m s3m_s 0 pwl(0n {vdd} 1000n {vdd} 1001n 0 1506n 0 1507n {vdd})
rs3m s3m_s s3m 500
vs3x s3x_s 0 pwl(0n 0 1006n 0 1007n {vdd} 1501.5n {vdd} 1502.5n 0)
rs3x s3x_s s3x 500
vsrst srst_s 0 pwl(0n {vdd} 500n {vdd} 501n 0 3006n 0 3007n {vdd} 3500n {vdd} 3501n 0)
rsrst srst_s srst 500
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vs2y s2y 0 0
vs2p s2p 0 0
vs2n s2n 0 0

.save v(y)
.tran 1n 5u
.meas tran y_amplify find v(y) at=1850n
.meas tran y_amplify_final find v(y) at=2900n
.meas tran error_lsb param='abs(y_amplify - y_amplify_final) * 1024'
.meas tran y_held find v(y) at=1490n
.meas tran amplify_step_v param='y_amplify_final - y_held'
.meas tran y_transfer find v(y) at=3980n
.meas tran y_transfer_final find v(y) at=4900n
.meas tran transfer_error_lsb param='abs(y_transfer - y_transfer_final) * 1024'
.meas tran transfer_step_v param='y_transfer_final - 0.8'
.end
