Design notes
============

Each entry is a design failure met while the converter was built, with its
cause and its fix.

Switch resistance at VMID
-------------------------

A standard-threshold transmission gate of 2 µm and 4 µm measured 28 kΩ at
VMID at ss, 1.62 V and −20 °C, because both devices see only 0.82 V of gate
drive there. The switches now use ``nfet_01v8_lvt`` (5/0.15) and
``pfet_01v8_lvt`` (6/0.35), which give 1.74 kΩ against the 2 kΩ target. Every
off switch on x has VMID on both sides, so the higher leakage of the
low-threshold devices causes no droop there.

Phase generator delay cell
--------------------------

The first delay cell had three inversions, so the middle and late copies
came out inverted and ``s3x`` rose while φ1 fell. The cell is now a
long-channel inverter into a MOS load followed by one sharpening inverter.

Noise integration
-----------------

The first noise deck took the square root of ``onoise_total`` and reported
mV. ngspice already integrates ``onoise_total`` to a root-mean-square
voltage, so the deck now uses it as it is.

Simulator tolerance
-------------------

With ngspice's default reltol of 1e-3 the held residue of the settling bench
moved by 4 mV against a run at 1e-4, which is four codes at y. reltol=1e-4
agrees with 1e-5 within 0.1 mV, so every bench now runs at 1e-4
(``[spice] options`` in ``signoff/pudcyc.toml``). The DC-level decks first
used a print step of 0.5 ns, which ngspice also takes as the largest time
step; a 20 ns step halved their run time.

Operating point of x in the small-signal benches
------------------------------------------------

x has no DC path, so the loop and noise benches give it one from y. 1 Tohm
lost to the leakage of the off low-threshold switches, and the OTA saturated
with y at 0 V at tt and 1.97 V at ff, 85 °C. The first noise estimates of
the transfer, hold and amplify phases were made in that state and meant
nothing. Both benches now use 1 Gohm (noiseless in the noise bench), and the
noise bench prints ``y_shift_mv``, the largest distance of y from VMID, which
a row holds below 50 mV.

Comparator hysteresis
---------------------

The first comparator kept its previous decision against 1 mV of overdrive,
because the set-reset latch loaded the StrongARM outputs with a
state-dependent capacitance. Two inverters now buffer each latch output.

Flip-flops of the synthesised sequencer
---------------------------------------

At ngspice's default trtol of 7 the kit's flip-flops lost their state at
transistor level, the tick counter's top bit missed an edge and the codes
read 0 or 512. The power bench sets trtol=1, which ngspice already applies on
its own to decks with XSPICE devices.

Noise above the limit (open)
----------------------------

The noise estimate of the 250 mV range is 115 to 155 µV against 120 µV
(highest at ff, 85 °C). Per-device ``.noise`` of the 250 mV transfer at tt,
85 °C puts 397 µV rms on C3, led by the input pair (216 µV and 181 µV), the
PMOS mirror (132 µV and 115 µV), the second-stage sink (122 µV), the nulling
resistor (100 µV) and the tail (92 µV), so the OTA's thermal noise over its
closed-loop bandwidth sets the figure, at about twice the plan's estimate.
Halving the bandwidth with a larger Miller capacitor would bring the noise
near 110 µV, but a hand estimate from the present margin (0.0003 LSB left at
the end of the 250 mV transfer at ss) says about 0.5 LSB would then be left
unsettled. Neither was simulated. The fix belongs to the OTA's corner work:
less transconductance in the mirror and the sink for the same current, and
then the bandwidth that settling still allows.
