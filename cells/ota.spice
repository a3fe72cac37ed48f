* pudcyc two-stage OTA

.subckt ota inp inn out ibias nbias vdda vssa

* bias diode, 5 uA from the bench at about 0.1 V over threshold
Xb ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 kohm to the comparator preamps, which keeps their kickback off the OTA mirrors
Xrb ibias nbias vssa sky130_fd_pr__res_high_po w=0.69 l=20

* tail at 4.2 times the diode, 20 uA into Cc
X5 tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=33.6 l=2 ad=9.744 as=9.744 pd=67.78 ps=67.78
* input pair, 109 um2 each for 0.74 mV of offset at 1 sigma, moderate inversion so GBW stays near 27 MHz at 17 V/us
* Widen it no further, because at l = 2.6 its gate capacitance costs phase margin
* quickly. At 45 um the follower margin at ff, 85 C is already down to about 61 deg.
X1 n1d inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=42 l=2.6 ad=12.18 as=12.18 pd=84.58 ps=84.58
X2 n1 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=42 l=2.6 ad=12.18 as=12.18 pd=84.58 ps=84.58

* Mirror load, standard threshold in weak inversion. It matches twice as
* well as the low-threshold PMOS, so 180 um2 holds its share of offset to
* 0.55 mV with the mirror pole near 17 MHz.
X3 n1d n1d vdda vdda sky130_fd_pr__pfet_01v8 w=150 l=1.2 ad=43.5 as=43.5 pd=300.58 ps=300.58
X4 n1 n1d vdda vdda sky130_fd_pr__pfet_01v8 w=150 l=1.2 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Output device at twice the mirror's current density, which makes up for
* its lower threshold at l = 0.5, so n1 rests at the mirror's voltage and
* the systematic offset stays near 0.1 mV. Weak inversion leaves it in
* saturation with out at 1.35 V at ss, 1.62 V and -20 C.
X6 out n1 vdda vdda sky130_fd_pr__pfet_01v8 w=112 l=0.5 ad=32.48 as=32.48 pd=224.58 ps=224.58
* sink at 7.5 times the diode, 38 uA for the falling slew into Cc and 1 pF
X7 out ibias vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6

* Miller capacitor and nulling resistor
* 7.2 kohm puts the zero near the reset loop's crossover
Xrz n1 nc vssa sky130_fd_pr__res_high_po w=1.41 l=30
* 1.27 pF with its bottom plate on out, where the plate's parasitic does no
* harm. At 24 um the follower kept only 60.6 deg at ff, 85 C once the MIM
* plates' coupling, which extraction counts twice, was taken out.
Xcc nc out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends ota
