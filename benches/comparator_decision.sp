pudcyc comparator decision time
.include ../cells/comparator.spice

.param vdd=1.8
.param overdrive=1m
.param level_hi=0.925
.param level_lo=0.675
.csparam vdd={vdd}

* supply and bias
vdda vdda 0 {vdd}
ibias_s 0 nbias 5u
rbias nbias 0 10meg
cbias nbias 0 1p
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inputs
* The level moves while the strobe is low, so that every measured strobe
* turns the output over: low, rise and fall near 0.925 V, rise and fall
* near 0.675 V.
vin in_s 0 pwl(
+ 0 {level_hi-overdrive}
+ 0.80u {level_hi-overdrive} 0.82u {level_hi+overdrive}
+ 1.30u {level_hi+overdrive} 1.32u {level_hi-overdrive}
+ 1.80u {level_hi-overdrive} 1.82u {level_lo+overdrive}
+ 2.30u {level_lo+overdrive} 2.32u {level_lo-overdrive} )
vref ref_s 0 pwl(
+ 0 {level_hi} 1.80u {level_hi} 1.82u {level_lo} )
rin in_s inp 2k
cin inp 0 0.5p
rref ref_s inn 20k
cref inn 0 0.5p

* strobe every 500 ns, high for 250 ns
vstrobe strobe_s 0 pulse(0 {vdd} 0.5u 2n 2n 248n 500n)
rstrobe strobe_s strobe 50

xdut inp inn strobe out nbias vdda 0 comparator
cout out 0 5f

.control
set num_threads=1
save strobe out inp inn
tran 10p 2.8u 0 50p

* time each decision from the strobe's rise
let half = vdd/2
meas tran rise_hi trig v(strobe) val=$&half rise=1 td=1u targ v(out) val=$&half rise=1 td=1u
meas tran fall_hi trig v(strobe) val=$&half rise=1 td=1.5u targ v(out) val=$&half fall=1 td=1.5u
meas tran rise_lo trig v(strobe) val=$&half rise=1 td=2u targ v(out) val=$&half rise=1 td=2u
meas tran fall_lo trig v(strobe) val=$&half rise=1 td=2.5u targ v(out) val=$&half fall=1 td=2.5u
compose delays values $&rise_hi $&fall_hi $&rise_lo $&fall_lo
let decision_ns = vecmax(delays)*1e9

* read every decision 125 ns after its strobe
compose expect values 0 1 0 1 0
let decision_errors = 0
let k = 0
while k < 5
  let t_read = k*500n + 625n
  meas tran read find v(out) at=$&t_read
  let decision_errors = decision_errors + abs((read gt half) - expect[k])
  let k = k + 1
end

echo "decision_ns = $&decision_ns"
echo "decision_errors = $&decision_errors"
.endc

.end
