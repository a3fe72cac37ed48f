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
