pudcyc phase generator edge order in a residue cycle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/phase_gen.spice

.param vdd=1.8 half={vdd/2}

vdda vdda 0 {vdd}
vph2 ph2_s 0 pulse(0 {vdd} 500n 1n 1n 500n 1u)
rph2 ph2_s ph2 1k
vacq1 acq1 0 0
vacq2 acq2 0 0
vrlow rlow 0 0
vdp dp 0 {vdd}
vdn dn 0 0
vcsel csel0 0 0

xphase ph2 acq1 acq2 rlow dp dn csel0 0 0 0
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda 0 phase_gen

* each enable drives a switch driver and 20 fF of wire
cs1m s1m 0 25f
cs1x s1x 0 25f
cs2y s2y 0 25f
cs2p s2p 0 25f
cs3m s3m 0 25f
cs3x s3x 0 25f

* phi2 starts at 1.5 us and ends at 2 us
.save v(s1m) v(s1x) v(s2y) v(s2p) v(s3m) v(s3x)
.tran 0.05n 2.1u
.meas tran phi1_early_off when v(s1m)=half fall=1 from=1.3u
.meas tran phi1_middle_off when v(s3x)=half fall=1 from=1.3u
.meas tran phi1_late_off when v(s2y)=half fall=1 from=1.3u
.meas tran phi2_early_on when v(s3m)=half rise=1 from=1.3u
.meas tran phi2_early_off when v(s3m)=half fall=1 from=1.8u
.meas tran phi2_middle_off when v(s1x)=half fall=1 from=1.8u
.meas tran phi2_late_off when v(s2p)=half fall=1 from=1.8u
.meas tran phi1_early_on when v(s1m)=half rise=1 from=1.8u
.meas tran nonoverlap_ns param='1e9 * min(phi2_early_on - phi1_late_off, phi1_early_on - phi2_late_off)'
.meas tran early_to_middle_ns param='1e9 * min(phi1_middle_off - phi1_early_off, phi2_middle_off - phi2_early_off)'
.meas tran middle_to_late_ns param='1e9 * min(phi1_late_off - phi1_middle_off, phi2_late_off - phi2_middle_off)'
.meas tran open_delay_ns param='1e9 * max(phi1_late_off - 1.5u, phi2_late_off - 2u)'
.meas tran close_delay_ns param='1e9 * max(phi2_early_on - 1.5u, phi1_early_on - 2u)'
.end
