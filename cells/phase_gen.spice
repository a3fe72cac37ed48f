* pudcyc phase generator

* gates, minimum length; each enable drives a switch driver in the network
.subckt pg_inv a y vdda vssa
xn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pg_inv

.subckt pg_nand2 a b y vdda vssa
xn1 y a n1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pg_nand2

.subckt pg_nand3 a b c y vdda vssa
xn1 y a n1 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 n1 b n2 vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn3 n2 c vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xp3 y c vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pg_nand3

.subckt pg_nor2 a b y vdda vssa
xn1 y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xn2 y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 y a p1 vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xp2 p1 b vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
.ends pg_nor2

.subckt pg_and2 a b y vdda vssa
xnand a b yb vdda vssa pg_nand2
xinv yb y vdda vssa pg_inv
.ends pg_and2

.subckt pg_and3 a b c y vdda vssa
xnand a b c yb vdda vssa pg_nand3
xinv yb y vdda vssa pg_inv
.ends pg_and3

.subckt pg_buf a y vdda vssa
xi1 a ab vdda vssa pg_inv
xi2 ab y vdda vssa pg_inv
.ends pg_buf

* delay cell: a minimum-length inverter into a MOS load, then a sharpening
* inverter. The slow edge is the PMOS charging m, which sets the spacing of
* the copies and the gap between the phases.
.subckt pg_dly a y vdda vssa wc=4.2
* 1 um so that a copy closes its switches well before the next copy would
* open them; at 0.42 um it added 2 ns to the close delay at ss
xn1 m a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Minimum length, since a 1 um channel made the delay 2.3 times longer at ss
* than at ff, -20 C, and 1 um wide, since a 0.42 um PMOS slows much more at
* ss than a wider one.
xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Most of the load is on the PMOS side, which cut the ss to ff ratio of the
* slow edge to about 1.5.
xcn vssa m vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp vdda m vdda vdda sky130_fd_pr__pfet_01v8 w={wc} l=8 ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58}
xi2 m y vdda vssa pg_inv
.ends pg_dly

.subckt phase_gen ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda vssa

* steering inversions
xiph2 ph2 ph2b vdda vssa pg_inv
xiacq1 acq1 acq1b vdda vssa pg_inv
xiacq2 acq2 acq2b vdda vssa pg_inv
xirlow rlow rlowb vdda vssa pg_inv

* phi1: early, middle, late; starts once phi2 late has been low for the gap
xnor1 ph2 g2 n1 vdda vssa pg_nor2
xb1e n1 p1e vdda vssa pg_buf
xd1m p1e p1m vdda vssa pg_dly
* late copies: their output gates add to the step, so a smaller load is enough
xd1l p1m p1l vdda vssa pg_dly wc=3.4
* gap cells, longer than the copies, for a gap of at least 3.5 ns at ff, -20 C
xg1a p1l g1a vdda vssa pg_dly wc=5.3
xg1b g1a g1 vdda vssa pg_dly wc=5.3

* phi2: early, middle, late
xnor2 ph2b g1 n2 vdda vssa pg_nor2
xb2e n2 p2e vdda vssa pg_buf
xd2m p2e p2m vdda vssa pg_dly
xd2l p2m p2l vdda vssa pg_dly wc=3.4
xg2a p2l g2a vdda vssa pg_dly wc=5.3
xg2b g2a g2 vdda vssa pg_dly wc=5.3

* phase inversions
xip1e p1e p1eb vdda vssa pg_inv
xip2e p2e p2eb vdda vssa pg_inv
xip2l p2l p2lb vdda vssa pg_inv

* Every enable is exactly two gates after its phase copy, so the
* early, middle and late spacing holds at the outputs.

* column mux, late
xac0 p1l csel0 c0 vdda vssa pg_and2
xac1 p1l csel1 c1 vdda vssa pg_and2
xac2 p1l csel2 c2 vdda vssa pg_and2
xac3 p1l csel3 c3 vdda vssa pg_and2

* C1
xb1m p1e s1m vdda vssa pg_buf
xb1x p2m s1x vdda vssa pg_buf
xa1i p1l acq1 s1i vdda vssa pg_and2
* s1y stays on from the transfer to the last residue
xn1y p2lb acq1 s1y vdda vssa pg_nand2

* C2; s2m stays on through the 1.0 V range transfer
xnk acq2 rlowb k2b vdda vssa pg_nand2
xn2mb p1eb k2b s2m vdda vssa pg_nand2
xa2x p2m k2b s2x vdda vssa pg_and2
xa2i p1l acq1 rlow s2i vdda vssa pg_and3
xa2y p1l acq1b s2y vdda vssa pg_and2
xodn dp dn dnone vdda vssa pg_nor2
xidn dnone dany vdda vssa pg_inv
xnzk acq2b dany zk vdda vssa pg_nand2
xnz2 p2l zk z2b vdda vssa pg_nand2
xnz1 p1l acq1 rlowb z1b vdda vssa pg_nand3
xnz z2b z1b s2z vdda vssa pg_nand2
xa2p p2l dp acq2b s2p vdda vssa pg_and3
xa2n p2l dn acq2b s2n vdda vssa pg_and3

* CA; sam and saz open only in the 250 mV range acquisition
xnam rlow acq2 p1eb sam vdda vssa pg_nand3
xaax p2m acq2 rlow sax vdda vssa pg_and3
xaai p1l acq1 rlow sai vdda vssa pg_and3
xnaz rlow acq1 p2lb saz vdda vssa pg_nand3

* C3 and reset
xn3m p2eb acq1b s3m vdda vssa pg_nand2
xa3x p1m acq1b s3x vdda vssa pg_and2
xarst p1e acq1 srst vdda vssa pg_and2
.ends phase_gen
