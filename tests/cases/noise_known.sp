capacitors of known kT/C noise, referred as the noise bench refers them
.param vdd=1.8
.csparam vdd={vdd}

vdda vdda 0 {vdd}
vcol0 col0 0 dc 0.8 ac 1
rcol0 col0 0 1meg

* y rests at 0.8 V behind 1 Mohm with 1 pF, a corner of 159 kHz, so a
* known share of its noise lies below the split
vybias ybias 0 0.8
ry ybias y 1meg
cy y 0 1p

* enables that the bench sets, each on a load of its own
vc0 c0 0 0
rc0 c0 0 1meg noisy=0
vc1 c1 0 0
rc1 c1 0 1meg noisy=0
vc2 c2 0 0
rc2 c2 0 1meg noisy=0
vc3 c3 0 0
rc3 c3 0 1meg noisy=0
vs1m s1m 0 0
rs1m s1m 0 1meg noisy=0
vs1x s1x 0 0
rs1x s1x 0 1meg noisy=0
vs1i s1i 0 0
rs1i s1i 0 1meg noisy=0
vs1y s1y 0 0
rs1y s1y 0 1meg noisy=0
vs2m s2m 0 0
rs2m s2m 0 1meg noisy=0
vs2x s2x 0 0
rs2x s2x 0 1meg noisy=0
vs2i s2i 0 0
rs2i s2i 0 1meg noisy=0
vs2y s2y 0 0
rs2y s2y 0 1meg noisy=0
vs2z s2z 0 0
rs2z s2z 0 1meg noisy=0
vs2p s2p 0 0
rs2p s2p 0 1meg noisy=0
vs2n s2n 0 0
rs2n s2n 0 1meg noisy=0
vsam sam 0 0
rsam sam 0 1meg noisy=0
vsax sax 0 0
rsax sax 0 1meg noisy=0
vsai sai 0 0
rsai sai 0 1meg noisy=0
vsaz saz 0 0
rsaz saz 0 1meg noisy=0
vs3m s3m 0 0
rs3m s3m 0 1meg noisy=0
vs3x s3x 0 0
rs3x s3x 0 1meg noisy=0
vsrst srst 0 0
rsrst srst 0 1meg noisy=0

* the plates that the bench reads: 0.5 pF on C1, C2 and C3, 1 pF on CA
.subckt plates
rb1 b1 0 10k
cb1 b1 0 0.5p
rt1 t1 0 1 noisy=0
rb2 b2 0 10k
cb2 b2 0 0.5p
rt2 t2 0 1 noisy=0
rba ba 0 10k
cba ba 0 1p
rta ta 0 1 noisy=0
rt3 t3 0 10k
ct3 t3 0 0.5p
.ends plates
xnet plates

MEASUREMENT
.end
