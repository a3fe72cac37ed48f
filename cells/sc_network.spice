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

* C1, feedback
xcap1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xs1m t1 vmid s1m vdda vssa scn_tg
xs1x t1 x s1x vdda vssa scn_tg
xs1i b1 cin s1i vdda vssa scn_tg
xs1y b1 y s1y vdda vssa scn_tg

* C2, doubling and reference
xcap2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xs2m t2 vmid s2m vdda vssa scn_tg
xs2x t2 x s2x vdda vssa scn_tg
xs2i b2 cin s2i vdda vssa scn_tg
xs2y b2 y s2y vdda vssa scn_tg
xs2z b2 vmid s2z vdda vssa scn_tg
xs2p b2 vrefp s2p vdda vssa scn_tg
xs2n b2 vrefn s2n vdda vssa scn_tg

* CA, two units sampling in the 250 mV range
xcapa1 ta ba sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcapa2 ta ba sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsam ta vmid sam vdda vssa scn_tg
xsax ta x sax vdda vssa scn_tg
xsai ba cin sai vdda vssa scn_tg
xsaz ba vmid saz vdda vssa scn_tg

* C3, hold; bottom plate on y for good
xcap3 t3 y sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xs3m t3 vmid s3m vdda vssa scn_tg
xs3x t3 x s3x vdda vssa scn_tg

* OTA reset
xsrst x y vmid srst vdda vssa scn_tee

* dummy units of the array
xcapd1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcapd2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcapd3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* estimated wire loads, removed once the block is drawn
cwx x vssa 40f
cwy y vssa 60f
cwcin cin vssa 30f
cwt1 t1 vssa 10f
cwt2 t2 vssa 10f
cwta ta vssa 15f
cwt3 t3 vssa 10f
cwb1 b1 vssa 8f
cwb2 b2 vssa 8f
cwba ba vssa 15f
cwc0 c0 vssa 20f
cwc1 c1 vssa 20f
cwc2 c2 vssa 20f
cwc3 c3 vssa 20f
cws1m s1m vssa 20f
cws1x s1x vssa 20f
cws1i s1i vssa 20f
cws1y s1y vssa 20f
cws2m s2m vssa 20f
cws2x s2x vssa 20f
cws2i s2i vssa 20f
cws2y s2y vssa 20f
cws2z s2z vssa 20f
cws2p s2p vssa 20f
cws2n s2n vssa 20f
cwsam sam vssa 20f
cwsax sax vssa 20f
cwsai sai vssa 20f
cwsaz saz vssa 20f
cws3m s3m vssa 20f
cws3x s3x vssa 20f
cwsrst srst vssa 20f
.ends sc_network
