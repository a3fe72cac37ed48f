* pudcyc comparator

.subckt comparator inp inn strobe out nbias vdda vssa

* preamp loads: 200 kohm, a gain of 8 at 1.7 uA a side. The outputs sit 0.34 V
* (ff) to 0.39 V (ss, inputs at 0.925 V) below vdda.
* Each load is drawn as twelve series strips, so the schematic holds twelve
* too, with the heads that the layout has. At 16.84 um the twelve heads and the
* shorter body give the resistance of one 213 um strip within 0.1 %.
xloadp1 vdda loadp_1 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp2 loadp_1 loadp_2 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp3 loadp_2 loadp_3 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp4 loadp_3 loadp_4 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp5 loadp_4 loadp_5 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp6 loadp_5 loadp_6 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp7 loadp_6 loadp_7 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp8 loadp_7 loadp_8 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp9 loadp_8 loadp_9 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp10 loadp_9 loadp_10 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp11 loadp_10 loadp_11 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadp12 loadp_11 drain_p vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn1 vdda loadn_1 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn2 loadn_1 loadn_2 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn3 loadn_2 loadn_3 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn4 loadn_3 loadn_4 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn5 loadn_4 loadn_5 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn6 loadn_5 loadn_6 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn7 loadn_6 loadn_7 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn8 loadn_7 loadn_8 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn9 loadn_8 loadn_9 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn10 loadn_9 loadn_10 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn11 loadn_10 loadn_11 vssa sky130_fd_pr__res_high_po w=0.35 l=16.84
xloadn12 loadn_11 drain_n vssa sky130_fd_pr__res_high_po w=0.35 l=16.84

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

* strongarm clock: minimum length for a fast start, in two halves that are
* drawn mirrored on the latch's centre line
xclockp latch_tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclockn latch_tail strobe vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch input pair: 2 um2 keeps its offset near 1 mV at the comparator input
xlatchp int_p drain_p latch_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchn int_n drain_n latch_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair: minimum length. At l=1 the gate area tied the latch for
* 30 ns with a few uV at the input, and coupled the rising nodes into the held
* one at the strobe's fall, 0.25 V above vdda.
xcrossnp dec_p dec_n int_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossnn dec_n dec_p int_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspp dec_p dec_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspn dec_n dec_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while strobe is low. The decision nodes' devices are 1 um wide to hold
* the high node at vdda while the other nodes rise at the strobe's fall.
xresetdp dec_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdn dec_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetip int_p strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xresetin int_n strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* An inverter isolates each decision node from the set-reset latch. The latch's
* input capacitance depends on its state, and without it the comparator kept
* its last decision against 1 mV of overdrive.
xflagpp flag_p dec_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagnp flag_p dec_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagpn flag_n dec_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xflagnn flag_n dec_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Each side sets the latch only while the other decision node is still high.
* Near zero overdrive both nodes fall together for a while, and two plain
* inverters then pulled both latch inputs low.
xdrivepp1 drive_p flag_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivepp2 drive_p dec_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenp1 drive_p flag_p gate_p vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenp2 gate_p dec_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivepn1 drive_n flag_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivepn2 drive_n dec_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenn1 drive_n flag_n gate_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivenn2 gate_n dec_p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
