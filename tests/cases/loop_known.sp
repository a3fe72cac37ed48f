two-pole loop with a known phase margin, probed as the OTA loop bench probes
* A0 = 1000 through two poles; the output is fed back to the inverting input.

.param gain0=1000 pole1=1k pole2=POLE2

vmid vmid 0 0.8
gfirst 0 n1 vmid x 1m
rfirst n1 0 {gain0*1k}
cfirst n1 0 {1/(6.283185307*pole1*gain0*1k)}
gsecond 0 yo n1 0 1m
rsecond yo 0 1k
csecond yo 0 {1/(6.283185307*pole2*1k)}

vprobe yo y dc 0 ac 0
iprobe 0 yo dc 0 ac 0
rfeed y x 1m

.control
MEASUREMENT
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
