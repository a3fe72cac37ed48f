two-pole follower with a known loop gain, probed as the follower bench probes
* vmid - inn drives a 1 kHz pole. The second pole is set by the output
* resistance, the load resistor on inn and the capacitance on both sides.

.param gain1=GAIN1 pole2=POLE2

vmid vmid 0 0.8
gfirst 0 n1 vmid inn 1m
rfirst n1 0 {gain1 * 1k}
cfirst n1 0 {1 / (6.283185307 * 1k * gain1 * 1k)}
gsecond 0 out n1 0 1m
rsecond out 0 2k
cout out 0 {1 / (6.283185307 * 1k * pole2) - 0.5p}
rload inn vmid 2k
cinn inn 0 0.5p

vloop out inn dc 0 ac 0
iloop 0 out dc 0 ac 0

.control
save out vloop#branch
MEASUREMENT
.end
