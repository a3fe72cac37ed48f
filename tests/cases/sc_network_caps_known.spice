* stand-in network with known capacitors and ideal switches; each switch is
* a conductance of 1 S while its enable is above 0.9 V and 1 pS below, which
* ngspice linearises for .ac (its own sw element stays off in .ac)
* C1 = C1_FF fF, C2 = C2_FF fF, C3 = 400 fF, 20 fF from x to ground and
* 5 fF from t1 to ground, which is on x in the amplify configuration only

.subckt sc_network col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda vssa
cap1 t1 b1 C1_FFf
cap2 t2 b2 C2_FFf
cap3 t3 y 400f
cx x vssa 20f
ct1 t1 vssa 5f
bs1m t1 vmid i=v(t1,vmid)*(v(s1m) > 0.9 ? 1 : 1e-12)
bs1x t1 x i=v(t1,x)*(v(s1x) > 0.9 ? 1 : 1e-12)
bs1y b1 y i=v(b1,y)*(v(s1y) > 0.9 ? 1 : 1e-12)
bs2m t2 vmid i=v(t2,vmid)*(v(s2m) > 0.9 ? 1 : 1e-12)
bs2x t2 x i=v(t2,x)*(v(s2x) > 0.9 ? 1 : 1e-12)
bs2y b2 y i=v(b2,y)*(v(s2y) > 0.9 ? 1 : 1e-12)
bs2p b2 vrefp i=v(b2,vrefp)*(v(s2p) > 0.9 ? 1 : 1e-12)
bs3m t3 vmid i=v(t3,vmid)*(v(s3m) > 0.9 ? 1 : 1e-12)
bs3x t3 x i=v(t3,x)*(v(s3x) > 0.9 ? 1 : 1e-12)
rb1 b1 vssa 1g
rb2 b2 vssa 1g
rt1 t1 vssa 1g
rt2 t2 vssa 1g
rt3 t3 vssa 1g
.ends sc_network
