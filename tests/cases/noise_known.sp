capacitors of known kT/C noise, referred as the noise bench refers them
.param mode=1

vcol0 col0 0 dc 0.8 ac 1
rcol0 col0 0 1meg

* y rests at 0.8 V with 1 pF on it
vybias ybias 0 0.8
ry ybias y 10k
cy y 0 1p

* the plates that the bench reads: 0.5 pF on C1, C2 and C3, 1 pF on CA
.subckt plates
rb1 b1 0 10k
cb1 b1 0 0.5p
rt1 t1 0 1
rb2 b2 0 10k
cb2 b2 0 0.5p
rt2 t2 0 1
rba ba 0 10k
cba ba 0 1p
rta ta 0 1
rt3 t3 0 10k
ct3 t3 0 0.5p
.ends plates
xnet plates

MEASUREMENT
.end
