* phase generator edges with every enable loaded
.include ../cells/phase_gen.spice
.include ../cells/sc_network.spice

.param vdd=1.8 half={vdd/2}

* sequencer output stage: a buf_1-sized inverter pair and 20 fF of wire
.subckt pg_source in out vdda vssa
xn1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire out vssa 20f
.ends pg_source

* Enable run of 550 um on metal2 at minimum width and pitch, neighbours
* counted as ground: 0.9 ohm and 0.2 fF a micrometre.
.subckt pg_wire a b
ra a n1 99
rb n1 n2 99
rc n2 n3 99
rd n3 n4 99
re n4 b 99
ca a 0 11f
c1 n1 0 22f
c2 n2 0 22f
c3 n3 0 22f
c4 n4 0 22f
cb b 0 11f
.ends pg_wire

vdda vdda 0 {vdd}
vmid vmid 0 0.8

* Cycles from 100 ns: residue, 1.0 V acquisition, residue, 250 mV
* acquisition, residue. ph2 is phi2. acq1 and csel change in phi2, acq2,
* rlow, dp and dn in phi1, each a tick after the phase edge. Ticks are
* shortened to 25 ns, which still leaves each edge three times its
* slowest settling, so that the run can take 0.1 ns steps.
vph2 ph2_s 0 pulse(0 {vdd} 50n 0.2n 0.2n 50n 100n)
vacq1 acq1_s 0 pwl(0 0 175n 0 175.2n {vdd} 275n {vdd} 275.2n 0 375n 0 375.2n {vdd} 475n {vdd} 475.2n 0)
vacq2 acq2_s 0 pwl(0 0 225n 0 225.2n {vdd} 325n {vdd} 325.2n 0 425n 0 425.2n {vdd} 525n {vdd} 525.2n 0)
vrlow rlow_s 0 pwl(0 0 325n 0 325.2n {vdd})
vdp dp_s 0 pwl(0 {vdd} 325n {vdd} 325.2n 0)
vdn dn_s 0 pwl(0 0 325n 0 325.2n {vdd} 525n {vdd} 525.2n 0)
vcsel0 csel0_s 0 pwl(0 0 175n 0 175.2n {vdd} 275n {vdd} 275.2n 0)
vcsel1 csel1_s 0 pwl(0 0 375n 0 375.2n {vdd} 475n {vdd} 475.2n 0)
vcsel2 csel2_s 0 0
vcsel3 csel3_s 0 0

xd_ph2 ph2_s ph2 vdda 0 pg_source
xd_acq1 acq1_s acq1 vdda 0 pg_source
xd_acq2 acq2_s acq2 vdda 0 pg_source
xd_rlow rlow_s rlow vdda 0 pg_source
xd_dp dp_s dp vdda 0 pg_source
xd_dn dn_s dn vdda 0 pg_source
xd_csel0 csel0_s csel0 vdda 0 pg_source
xd_csel1 csel1_s csel1 vdda 0 pg_source
xd_csel2 csel2_s csel2 vdda 0 pg_source
xd_csel3 csel3_s csel3 vdda 0 pg_source

xphase ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3
+ pg_c0 pg_c1 pg_c2 pg_c3 pg_s1m pg_s1x pg_s1i pg_s1y pg_s2m pg_s2x pg_s2i
+ pg_s2y pg_s2z pg_s2p pg_s2n pg_sam pg_sax pg_sai pg_saz pg_s3m pg_s3x pg_srst vdda 0 phase_gen

* each enable: its wire and the switch with its local driver
xw_c0 pg_c0 c0 pg_wire
xl_c0 vmid vmid c0 vdda 0 scn_tg
xw_c1 pg_c1 c1 pg_wire
xl_c1 vmid vmid c1 vdda 0 scn_tg
xw_c2 pg_c2 c2 pg_wire
xl_c2 vmid vmid c2 vdda 0 scn_tg
xw_c3 pg_c3 c3 pg_wire
xl_c3 vmid vmid c3 vdda 0 scn_tg
xw_s1m pg_s1m s1m pg_wire
xl_s1m vmid vmid s1m vdda 0 scn_tgtop
xw_s1x pg_s1x s1x pg_wire
xl_s1x vmid vmid s1x vdda 0 scn_tg
xw_s1i pg_s1i s1i pg_wire
xl_s1i vmid vmid s1i vdda 0 scn_tg
xw_s1y pg_s1y s1y pg_wire
xl_s1y vmid vmid s1y vdda 0 scn_tg
xw_s2m pg_s2m s2m pg_wire
xl_s2m vmid vmid s2m vdda 0 scn_tgtop
xw_s2x pg_s2x s2x pg_wire
xl_s2x vmid vmid s2x vdda 0 scn_tg
xw_s2i pg_s2i s2i pg_wire
xl_s2i vmid vmid s2i vdda 0 scn_tg
xw_s2y pg_s2y s2y pg_wire
xl_s2y vmid vmid s2y vdda 0 scn_tg
xw_s2z pg_s2z s2z pg_wire
xl_s2z vmid vmid s2z vdda 0 scn_tg
xw_s2p pg_s2p s2p pg_wire
xl_s2p vmid vmid s2p vdda 0 scn_tg
xw_s2n pg_s2n s2n pg_wire
xl_s2n vmid vmid s2n vdda 0 scn_tg
xw_sam pg_sam sam pg_wire
xl_sam vmid vmid sam vdda 0 scn_tgtop
xw_sax pg_sax sax pg_wire
xl_sax vmid vmid sax vdda 0 scn_tg
xw_sai pg_sai sai pg_wire
xl_sai vmid vmid sai vdda 0 scn_tg
xw_saz pg_saz saz pg_wire
xl_saz vmid vmid saz vdda 0 scn_tg
xw_s3m pg_s3m s3m pg_wire
xl_s3m vmid vmid s3m vdda 0 scn_tgtop
xw_s3x pg_s3x s3x pg_wire
xl_s3x vmid vmid s3x vdda 0 scn_tg
xw_srst pg_srst srst pg_wire
xl_srst vmid vmid vmid srst vdda 0 scn_tee

.save v(ph2) v(c0) v(c1) v(c2) v(c3) v(s1m) v(s1x) v(s1i) v(s1y) v(s2m) v(s2x) v(s2i) v(s2y) v(s2z) v(s2p) v(s2n) v(sam) v(sax) v(sai) v(saz) v(s3m) v(s3x) v(srst)
.tran 0.1n 590n

* ph2 rises at 150 ns, residue, D = +1
.meas tran e1_ph2 when v(ph2)=half rise=1 from=145n to=155n
.meas tran e1_s1m_off when v(s1m)=half fall=1 from=145n to=180n
.meas tran e1_s2m_off when v(s2m)=half fall=1 from=145n to=180n
.meas tran e1_s3x_off when v(s3x)=half fall=1 from=145n to=180n
.meas tran e1_s2y_off when v(s2y)=half fall=1 from=145n to=180n
.meas tran e1_s3m_on when v(s3m)=half rise=1 from=145n to=180n
.meas tran e1_s1x_on when v(s1x)=half rise=1 from=145n to=180n
.meas tran e1_s2x_on when v(s2x)=half rise=1 from=145n to=180n
.meas tran e1_s2p_on when v(s2p)=half rise=1 from=145n to=180n
.meas tran e1_last_off param='max(e1_s1m_off, max(e1_s2m_off, max(e1_s3x_off, e1_s2y_off)))'
.meas tran e1_first_on param='min(e1_s3m_on, min(e1_s1x_on, min(e1_s2x_on, e1_s2p_on)))'
.meas tran e1_early_to_middle param='e1_s3x_off - max(e1_s1m_off, e1_s2m_off)'
.meas tran e1_middle_to_late param='e1_s2y_off - e1_s3x_off'

* ph2 falls at 200 ns, into the 1.0 V acquisition
.meas tran e2_ph2 when v(ph2)=half fall=1 from=195n to=205n
.meas tran e2_s1x_off when v(s1x)=half fall=1 from=195n to=230n
.meas tran e2_s2x_off when v(s2x)=half fall=1 from=195n to=230n
.meas tran e2_s2p_off when v(s2p)=half fall=1 from=195n to=230n
.meas tran e2_s1y_off when v(s1y)=half fall=1 from=195n to=230n
.meas tran e2_s1m_on when v(s1m)=half rise=1 from=195n to=230n
.meas tran e2_s2m_on when v(s2m)=half rise=1 from=195n to=230n
.meas tran e2_srst_on when v(srst)=half rise=1 from=195n to=230n
.meas tran e2_c0_on when v(c0)=half rise=1 from=195n to=230n
.meas tran e2_s1i_on when v(s1i)=half rise=1 from=195n to=230n
.meas tran e2_s2z_on when v(s2z)=half rise=1 from=195n to=230n
.meas tran e2_last_off param='max(e2_s1x_off, max(e2_s2x_off, max(e2_s2p_off, e2_s1y_off)))'
.meas tran e2_first_on param='min(e2_s1m_on, min(e2_s2m_on, min(e2_srst_on, min(e2_c0_on, min(e2_s1i_on, e2_s2z_on)))))'
.meas tran e2_middle_to_late param='min(e2_s2p_off, e2_s1y_off) - max(e2_s1x_off, e2_s2x_off)'

* ph2 rises at 250 ns, 1.0 V acquisition, sample to transfer
.meas tran e3_ph2 when v(ph2)=half rise=1 from=245n to=255n
.meas tran e3_s1m_off when v(s1m)=half fall=1 from=245n to=280n
.meas tran e3_srst_off when v(srst)=half fall=1 from=245n to=280n
.meas tran e3_c0_off when v(c0)=half fall=1 from=245n to=280n
.meas tran e3_s1i_off when v(s1i)=half fall=1 from=245n to=280n
.meas tran e3_s2z_off when v(s2z)=half fall=1 from=245n to=280n
.meas tran e3_s1x_on when v(s1x)=half rise=1 from=245n to=280n
.meas tran e3_s1y_on when v(s1y)=half rise=1 from=245n to=280n
.meas tran e3_s2z_on when v(s2z)=half rise=1 from=245n to=280n
.meas tran e3_last_off param='max(e3_s1m_off, max(e3_srst_off, max(e3_c0_off, max(e3_s1i_off, e3_s2z_off))))'
.meas tran e3_first_on param='min(e3_s1x_on, min(e3_s1y_on, e3_s2z_on))'

* ph2 falls at 300 ns, out of the 1.0 V acquisition
.meas tran e4_ph2 when v(ph2)=half fall=1 from=295n to=305n
.meas tran e4_s3m_off when v(s3m)=half fall=1 from=295n to=330n
.meas tran e4_s1x_off when v(s1x)=half fall=1 from=295n to=330n
.meas tran e4_s2z_off when v(s2z)=half fall=1 from=295n to=330n
.meas tran e4_s1m_on when v(s1m)=half rise=1 from=295n to=330n
.meas tran e4_s3x_on when v(s3x)=half rise=1 from=295n to=330n
.meas tran e4_s2y_on when v(s2y)=half rise=1 from=295n to=330n
.meas tran e4_last_off param='max(e4_s3m_off, max(e4_s1x_off, e4_s2z_off))'
.meas tran e4_first_on param='min(e4_s1m_on, min(e4_s3x_on, e4_s2y_on))'
.meas tran e4_early_to_middle param='e4_s1x_off - e4_s3m_off'
.meas tran e4_middle_to_late param='e4_s2z_off - e4_s1x_off'

* ph2 rises at 350 ns, residue, D = -1
.meas tran e5_ph2 when v(ph2)=half rise=1 from=345n to=355n
.meas tran e5_s1m_off when v(s1m)=half fall=1 from=345n to=380n
.meas tran e5_s2m_off when v(s2m)=half fall=1 from=345n to=380n
.meas tran e5_s3x_off when v(s3x)=half fall=1 from=345n to=380n
.meas tran e5_s2y_off when v(s2y)=half fall=1 from=345n to=380n
.meas tran e5_s3m_on when v(s3m)=half rise=1 from=345n to=380n
.meas tran e5_s1x_on when v(s1x)=half rise=1 from=345n to=380n
.meas tran e5_s2x_on when v(s2x)=half rise=1 from=345n to=380n
.meas tran e5_s2n_on when v(s2n)=half rise=1 from=345n to=380n
.meas tran e5_last_off param='max(e5_s1m_off, max(e5_s2m_off, max(e5_s3x_off, e5_s2y_off)))'
.meas tran e5_first_on param='min(e5_s3m_on, min(e5_s1x_on, min(e5_s2x_on, e5_s2n_on)))'
.meas tran e5_early_to_middle param='e5_s3x_off - max(e5_s1m_off, e5_s2m_off)'
.meas tran e5_middle_to_late param='e5_s2y_off - e5_s3x_off'

* ph2 falls at 400 ns, into the 250 mV acquisition
.meas tran e6_ph2 when v(ph2)=half fall=1 from=395n to=405n
.meas tran e6_s1x_off when v(s1x)=half fall=1 from=395n to=430n
.meas tran e6_s2x_off when v(s2x)=half fall=1 from=395n to=430n
.meas tran e6_s2n_off when v(s2n)=half fall=1 from=395n to=430n
.meas tran e6_s1y_off when v(s1y)=half fall=1 from=395n to=430n
.meas tran e6_saz_off when v(saz)=half fall=1 from=395n to=430n
.meas tran e6_s1m_on when v(s1m)=half rise=1 from=395n to=430n
.meas tran e6_s2m_on when v(s2m)=half rise=1 from=395n to=430n
.meas tran e6_srst_on when v(srst)=half rise=1 from=395n to=430n
.meas tran e6_c1_on when v(c1)=half rise=1 from=395n to=430n
.meas tran e6_s1i_on when v(s1i)=half rise=1 from=395n to=430n
.meas tran e6_s2i_on when v(s2i)=half rise=1 from=395n to=430n
.meas tran e6_sai_on when v(sai)=half rise=1 from=395n to=430n
.meas tran e6_last_off param='max(e6_s1x_off, max(e6_s2x_off, max(e6_s2n_off, max(e6_s1y_off, e6_saz_off))))'
.meas tran e6_first_on param='min(e6_s1m_on, min(e6_s2m_on, min(e6_srst_on, min(e6_c1_on, min(e6_s1i_on, min(e6_s2i_on, e6_sai_on))))))'
.meas tran e6_middle_to_late param='min(e6_s2n_off, min(e6_s1y_off, e6_saz_off)) - max(e6_s1x_off, e6_s2x_off)'

* ph2 rises at 450 ns, 250 mV acquisition, sample to transfer
.meas tran e7_ph2 when v(ph2)=half rise=1 from=445n to=455n
.meas tran e7_s1m_off when v(s1m)=half fall=1 from=445n to=480n
.meas tran e7_s2m_off when v(s2m)=half fall=1 from=445n to=480n
.meas tran e7_sam_off when v(sam)=half fall=1 from=445n to=480n
.meas tran e7_srst_off when v(srst)=half fall=1 from=445n to=480n
.meas tran e7_c1_off when v(c1)=half fall=1 from=445n to=480n
.meas tran e7_s1i_off when v(s1i)=half fall=1 from=445n to=480n
.meas tran e7_s2i_off when v(s2i)=half fall=1 from=445n to=480n
.meas tran e7_sai_off when v(sai)=half fall=1 from=445n to=480n
.meas tran e7_s1x_on when v(s1x)=half rise=1 from=445n to=480n
.meas tran e7_s2x_on when v(s2x)=half rise=1 from=445n to=480n
.meas tran e7_sax_on when v(sax)=half rise=1 from=445n to=480n
.meas tran e7_s1y_on when v(s1y)=half rise=1 from=445n to=480n
.meas tran e7_s2z_on when v(s2z)=half rise=1 from=445n to=480n
.meas tran e7_saz_on when v(saz)=half rise=1 from=445n to=480n
.meas tran e7_last_off param='max(e7_s1m_off, max(e7_s2m_off, max(e7_sam_off, max(e7_srst_off, max(e7_c1_off, max(e7_s1i_off, max(e7_s2i_off, e7_sai_off)))))))'
.meas tran e7_first_on param='min(e7_s1x_on, min(e7_s2x_on, min(e7_sax_on, min(e7_s1y_on, min(e7_s2z_on, e7_saz_on)))))'

* ph2 falls at 500 ns, out of the 250 mV acquisition
.meas tran e8_ph2 when v(ph2)=half fall=1 from=495n to=505n
.meas tran e8_s3m_off when v(s3m)=half fall=1 from=495n to=530n
.meas tran e8_s1x_off when v(s1x)=half fall=1 from=495n to=530n
.meas tran e8_s2x_off when v(s2x)=half fall=1 from=495n to=530n
.meas tran e8_sax_off when v(sax)=half fall=1 from=495n to=530n
.meas tran e8_s2z_off when v(s2z)=half fall=1 from=495n to=530n
.meas tran e8_s1m_on when v(s1m)=half rise=1 from=495n to=530n
.meas tran e8_s2m_on when v(s2m)=half rise=1 from=495n to=530n
.meas tran e8_sam_on when v(sam)=half rise=1 from=495n to=530n
.meas tran e8_s3x_on when v(s3x)=half rise=1 from=495n to=530n
.meas tran e8_s2y_on when v(s2y)=half rise=1 from=495n to=530n
.meas tran e8_last_off param='max(e8_s3m_off, max(e8_s1x_off, max(e8_s2x_off, max(e8_sax_off, e8_s2z_off))))'
.meas tran e8_first_on param='min(e8_s1m_on, min(e8_s2m_on, min(e8_sam_on, min(e8_s3x_on, e8_s2y_on))))'
.meas tran e8_early_to_middle param='min(e8_s1x_off, min(e8_s2x_off, e8_sax_off)) - e8_s3m_off'
.meas tran e8_middle_to_late param='e8_s2z_off - max(e8_s1x_off, max(e8_s2x_off, e8_sax_off))'

* ph2 rises at 550 ns, residue, D = 0
.meas tran e9_ph2 when v(ph2)=half rise=1 from=545n to=555n
.meas tran e9_s1m_off when v(s1m)=half fall=1 from=545n to=580n
.meas tran e9_s2m_off when v(s2m)=half fall=1 from=545n to=580n
.meas tran e9_s3x_off when v(s3x)=half fall=1 from=545n to=580n
.meas tran e9_s2y_off when v(s2y)=half fall=1 from=545n to=580n
.meas tran e9_s3m_on when v(s3m)=half rise=1 from=545n to=580n
.meas tran e9_s1x_on when v(s1x)=half rise=1 from=545n to=580n
.meas tran e9_s2x_on when v(s2x)=half rise=1 from=545n to=580n
.meas tran e9_s2z_on when v(s2z)=half rise=1 from=545n to=580n
.meas tran e9_last_off param='max(e9_s1m_off, max(e9_s2m_off, max(e9_s3x_off, e9_s2y_off)))'
.meas tran e9_first_on param='min(e9_s3m_on, min(e9_s1x_on, min(e9_s2x_on, e9_s2z_on)))'
.meas tran e9_early_to_middle param='e9_s3x_off - max(e9_s1m_off, e9_s2m_off)'
.meas tran e9_middle_to_late param='e9_s2y_off - e9_s3x_off'

* worst over the nine edges
.meas tran nonoverlap_ns param='1e9 * min(e1_first_on - e1_last_off, min(e2_first_on - e2_last_off, min(e3_first_on - e3_last_off, min(e4_first_on - e4_last_off, min(e5_first_on - e5_last_off, min(e6_first_on - e6_last_off, min(e7_first_on - e7_last_off, min(e8_first_on - e8_last_off, e9_first_on - e9_last_off))))))))'
.meas tran early_to_middle_ns param='1e9 * min(e1_early_to_middle, min(e4_early_to_middle, min(e5_early_to_middle, min(e8_early_to_middle, e9_early_to_middle))))'
.meas tran middle_to_late_ns param='1e9 * min(e1_middle_to_late, min(e2_middle_to_late, min(e4_middle_to_late, min(e5_middle_to_late, min(e6_middle_to_late, min(e8_middle_to_late, e9_middle_to_late))))))'
.meas tran close_delay_ns param='1e9 * max(e1_first_on - e1_ph2, max(e2_first_on - e2_ph2, max(e3_first_on - e3_ph2, max(e4_first_on - e4_ph2, max(e5_first_on - e5_ph2, max(e6_first_on - e6_ph2, max(e7_first_on - e7_ph2, max(e8_first_on - e8_ph2, e9_first_on - e9_ph2))))))))'
.meas tran open_delay_ns param='1e9 * max(e1_last_off - e1_ph2, max(e2_last_off - e2_ph2, max(e3_last_off - e3_ph2, max(e4_last_off - e4_ph2, max(e5_last_off - e5_ph2, max(e6_last_off - e6_ph2, max(e7_last_off - e7_ph2, max(e8_last_off - e8_ph2, e9_last_off - e9_ph2))))))))'
.end
