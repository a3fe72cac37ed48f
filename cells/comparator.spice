* pudcyc comparator

.subckt comparator inp inn strobe out nbias vdda vssa

* preamp loads: 200 kohm, a gain of 8 at 1.7 uA a side, outputs 0.35 V below vdda
xloadp vdda drain_p vssa sky130_fd_pr__res_high_po w=0.35 l=213
xloadn vdda drain_n vssa sky130_fd_pr__res_high_po w=0.35 l=213

* low-threshold pair: leaves 0.16 V on the tail with both inputs at 0.675 V, ss, -20 C,
* and 16 um2 each give 1.9 mV of offset at 1 sigma
xinp drain_p inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn drain_n inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail: three quarters of the w=8 l=2 bias diode behind nbias. It draws 3.3 to 3.6 uA,
* below the ratio because its drain sits lower than the diode's, and so leaves room
* for the latch within 4 uA. It is one device because narrow units would not track
* the wide diode.
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 50 fF on each preamp output. The latch pulls these nodes down by 0.37 V as it
* fires, and the added capacitance cuts that to 0.14 V and the kick on y from 8 mV to 2 mV.
xkickp drain_p vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkickn drain_n vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* strongarm clock: minimum length for a fast start
xclock latch_tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch input pair: 2 um2 keeps its offset near 1 mV at the comparator input
xlatchp int_p drain_p latch_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchn int_n drain_n latch_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair: l=1 for matching, the decision still takes under 4 ns at ss
xcrossnp dec_p dec_n int_p vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossnn dec_n dec_p int_n vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspp dec_p dec_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspn dec_n dec_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while strobe is low: minimum size, a few fF each within 1 ns
xresetdp dec_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetdn dec_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetip int_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetin int_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Two inverters isolate each decision node from the set-reset latch. The latch's
* input capacitance depends on its state, and without them the comparator kept
* its last decision against 1 mV of overdrive.
xflagpp flag_p dec_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagnp flag_p dec_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagpn flag_n dec_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagnn flag_n dec_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivepp drive_p flag_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenp drive_p flag_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivepn drive_n flag_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenn drive_n flag_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch of two nand gates, minimum size; holds while both drives are high
xholdpp1 hold_p drive_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdpp2 hold_p hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnp1 hold_p drive_n stack_p vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnp2 stack_p hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdpn1 hold_n drive_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdpn2 hold_n hold_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnn1 hold_n drive_p stack_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnn2 stack_n hold_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter: drives a flip-flop input in the sequencer
xoutp out hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn out hold_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends comparator
