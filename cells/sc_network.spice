* pudcyc switched-capacitor network

* local switch driver, sized for 6 fF of NMOS and 17 fF of PMOS gate within 1 ns
.subckt scn_drv en enp enb vdda vssa
xdn1 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 enb en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 enp enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 enp enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends scn_drv

* transmission gate with its local driver
.subckt scn_tg a b en vdda vssa
xdrv en enp enb vdda vssa scn_drv
* low-threshold pair: 1.74 kohm at VMID, ss, 1.62 V, -20 C (standard threshold gives 28 kohm)
xsn a enp b vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends scn_tg

* Top-plate switch to VMID. The sampling resistor sets the bandwidth, so the
* pair can be small, and 3/3.6 um centres the injected charge: the full size
* left +4 to +28 codes of offset and 1/1.2 um left -24 to -14 codes in the
* 250 mV range over the corners.
.subckt scn_tgtop a b en vdda vssa
xdrv en enp enb vdda vssa scn_drv
xsn a enp b vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78
.ends scn_tgtop

* reset tee: x to y through two gates, middle node held at VMID while open
.subckt scn_tee x y vmid en vdda vssa
xdrv en enp enb vdda vssa scn_drv
xn1 x enp mid vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1 x enb mid vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 mid enp y vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 mid enb y vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shunt: y leaks into VMID, not into x, while the tee is open
xn3 mid enb vmid vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 mid enp vmid vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends scn_tee

.subckt sc_network col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda vssa

* column mux
xc0 col0 cin c0 vdda vssa scn_tg
xc1 col1 cin c1 vdda vssa scn_tg
xc2 col2 cin c2 vdda vssa scn_tg
xc3 col3 cin c3 vdda vssa scn_tg

* C1, feedback. Every unit is a half unit of 249.6 fF (11.02 um square), so
* that C1 and C2 can share one centroid; two halves make one 500 fF unit.
* C1's halves alone are 11.01 um square, 0.18 % less area, which brings the
* doubling gain back towards 2 from the OTA's finite gain at 85 C and lifts
* the reference by as much.
xcap1a t1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.01 l=11.01
xcap1b t1 b1 sky130_fd_pr__cap_mim_m3_1 w=11.01 l=11.01
* sampling bandwidth limit: 60 kohm with 0.5 pF (30 ns) keeps the OTA's
* wideband noise off the sample
xr1m t1 t1m vssa sky130_fd_pr__res_high_po w=0.69 l=126
xs1m t1m vmid s1m vdda vssa scn_tgtop
xs1x t1 x s1x vdda vssa scn_tg
xs1i b1 cin s1i vdda vssa scn_tg
xs1y b1 y s1y vdda vssa scn_tg

* C2, doubling and reference
xcap2a t2 b2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcap2b t2 b2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
* bandwidth limit as on C1
xr2m t2 t2m vssa sky130_fd_pr__res_high_po w=0.69 l=126
xs2m t2m vmid s2m vdda vssa scn_tgtop
xs2x t2 x s2x vdda vssa scn_tg
xs2i b2 cin s2i vdda vssa scn_tg
xs2y b2 y s2y vdda vssa scn_tg
xs2z b2 vmid s2z vdda vssa scn_tg
xs2p b2 vrefp s2p vdda vssa scn_tg
xs2n b2 vrefn s2n vdda vssa scn_tg

* CA, sampling in the 250 mV range
xcapa1 ta ba sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapa2 ta ba sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapa3 ta ba sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapa4 ta ba sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
* bandwidth limit as on C1, with half the resistance for twice the capacitance
xram ta tam vssa sky130_fd_pr__res_high_po w=0.69 l=63
xsam tam vmid sam vdda vssa scn_tgtop
xsax ta x sax vdda vssa scn_tg
xsai ba cin sai vdda vssa scn_tg
xsaz ba vmid saz vdda vssa scn_tg

* C3, hold; bottom plate on y for good
xcap3a t3 y sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcap3b t3 y sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
* bandwidth limit as on C1
xr3m t3 t3m vssa sky130_fd_pr__res_high_po w=0.69 l=126
xs3m t3m vmid s3m vdda vssa scn_tgtop
xs3x t3 x s3x vdda vssa scn_tg

* OTA reset
xsrst x y vmid srst vdda vssa scn_tee

* dummy units: two inside the core and a ring of twenty around it
xcapd1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd13 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd14 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd15 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd16 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd17 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd18 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd19 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd20 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd21 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcapd22 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
.ends sc_network
