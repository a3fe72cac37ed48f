enable edges at known times, measured as the phase generator benches measure
* The test puts a stepped source on ph2 and on each enable below. Each step
* takes 0.2 ns, so it crosses mid-supply 0.1 ns after its named time.

.param vdd=1.8 half={vdd/2}

SOURCES

MEASUREMENT
.end
