* pudcyc converter core

.subckt adc_core col0 col1 col2 col3 vmid vrefp vrefn ibias
+ ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3 strobe
+ cmp_hi cmp_lo vdda vssa

xota vmid x y ibias nbias vdda vssa ota

xnet col0 col1 col2 col3 vmid vrefp vrefn x y
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda vssa sc_network

xphase ph2 acq1 acq2 rlow dp dn csel0 csel1 csel2 csel3
+ c0 c1 c2 c3 s1m s1x s1i s1y s2m s2x s2i s2y s2z s2p s2n
+ sam sax sai saz s3m s3x srst vdda vssa phase_gen

xladder vrefp vrefn vthp vthn vssa ref_ladder

* the low comparator is turned round, so cmp_lo is high below VTHN
xcmphi y vthp strobe cmp_hi nbias vdda vssa comparator
xcmplo vthn y strobe cmp_lo nbias vdda vssa comparator
.ends adc_core
