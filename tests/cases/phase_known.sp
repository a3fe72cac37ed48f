enable edges at known times, measured as the phase generator timing bench measures
* Around phi2 (1.5 us to 2 us) each enable crosses half the supply at the
* time named in its source.

.param vdd=1.8 half={vdd/2}

* phi1 opens at 1.5 us: s1m early, s3x middle, s2y late
vs1m s1m 0 pwl(0 1.8 T1EOFF 1.8 {T1EOFF+0.2n} 0 T1EON 0 {T1EON+0.2n} 1.8)
vs3x s3x 0 pwl(0 1.8 T1MOFF 1.8 {T1MOFF+0.2n} 0)
vs2y s2y 0 pwl(0 1.8 T1LOFF 1.8 {T1LOFF+0.2n} 0)

* phi2 closes and opens: s3m early, s1x middle, s2p late
vs3m s3m 0 pwl(0 0 T2EON 0 {T2EON+0.2n} 1.8 T2EOFF 1.8 {T2EOFF+0.2n} 0)
vs1x s1x 0 pwl(0 0 1.55u 0 1.5502u 1.8 T2MOFF 1.8 {T2MOFF+0.2n} 0)
vs2p s2p 0 pwl(0 0 1.56u 0 1.5602u 1.8 T2LOFF 1.8 {T2LOFF+0.2n} 0)

MEASUREMENT
.end
