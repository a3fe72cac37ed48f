residue waveform with known settling errors, measured as the settling bench measures
* y holds at VMID - 0.5 V, steps by 1.0 V at 1.5 us and creeps up by 10 mV
* until 2.6 us, is reset to VMID at 3 us, and steps to 1.29 V at 3.5 us,
* creeping up by 10 mV until 4.5 us.

vy y 0 pwl(0 0.3 1.5u 0.3 1.52u 1.29 2.6u 1.3 3u 1.3 3.02u 0.8 3.5u 0.8 3.52u 1.29 4.5u 1.3 5u 1.3)
ry y 0 1meg

MEASUREMENT
.end
