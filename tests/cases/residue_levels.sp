comparators with known decision levels, searched as the decision-level deck searches
* y follows VMID with an offset, as the OTA follower does, and each output
* is high while y is past its level, and a little below ground otherwise.

.param vdd=1.8
.csparam vdd={vdd}

vmid_s vmid_s 0 0.8
rmid vmid_s vmid 100
by y 0 v = v(vmid) + OFFSET
bhi cmp_hi 0 v = v(y) > LEVEL_HI ? {vdd} : -20u
blo cmp_lo 0 v = v(y) < LEVEL_LO ? {vdd} : -20u

.control
set num_threads=1
MEASUREMENT
.endc
.end
