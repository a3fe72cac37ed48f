# pudcyc datasheet

pudcyc is a 10-bit cyclic analog-to-digital converter for the column readout of a CMOS image sensor on SKY130. One converter serves four pixel columns in turn and delivers one code every 10 µs (100 kS/s, so 25 kS/s for each column). It resolves 1.5 bits a cycle with redundant signed digits (RSD): two comparators at VMID ± Vref/4 decide each digit, and one OTA with a switched-capacitor network doubles the residue and subtracts the digit times Vref. Comparator and OTA offsets then become a digital offset of the code, and the linearity is set by the doubling error ε of the one stage.

You can choose between two input ranges at run time. The 1.0 V range serves bright scenes. The 250 mV range applies a gain of 4 while the sample is transferred, so a low-light signal is amplified before any later noise is added.

## Block diagram

```
 col0..col3 --> sc_network -- x --> ota(-) -- y --+--> comparator (hi) <-- vthp --+
 vrefp vrefn ->  C1 C2 CA C3        ota(+) <- vmid |                               ref_ladder <-- vrefp, vrefn
 vmid -------->  switches   <-- y -----------------+--> comparator (lo) <-- vthn --+
                   ^ 22 enables                    |        | cmp_hi, cmp_lo
               phase_gen <-- ph2 acq1 acq2 rlow dp dn csel[3:0] <-- sequencer <-- clk, rst_n, range_low
                                          strobe -----------+        +--> code[9:0], code_valid, code_col[1:0], code_range
```

| Block | Content |
|---|---|
| ota | Two-stage Miller OTA with an NMOS input pair, nulling resistor and current-mirror bias from `ibias` |
| sc_network | Column multiplexer, C1, C2, CA and C3 on cap_mim_m3_1 in a common-centroid array, transmission-gate switches with local drivers |
| phase_gen | Non-overlapping phases with early, middle and late copies, and the decoding of the 22 switch enables |
| ref_ladder | res_high_po divider for the decision levels VMID ± Vref/4 |
| comparator | Resistor-loaded preamplifier, StrongARM latch and set-reset latch, two of them |
| sequencer | Tick and cycle counters, column rotation, digit capture and RSD-to-binary correction |

## Pins

| Pin | Direction | Description |
|---|---|---|
| col0 to col3 | analog in | Column levels, 0.30 to 1.30 V (1.0 V range) or 0.675 to 0.925 V (250 mV range) |
| vmid | analog in | Mid-scale reference, 0.80 V |
| vrefp, vrefn | analog in | References, 1.30 V and 0.30 V (Vref = 0.50 V) |
| ibias | analog in | Bias current, 5 µA into the pin |
| clk | digital in | 4 MHz clock, one tick of 250 ns |
| rst_n | digital in | Asynchronous reset, active low |
| range_low | digital in | 1 selects the 250 mV range |
| code[9:0] | digital out | Conversion result, straight binary, 512 at VMID |
| code_valid | digital out | High from the second code after reset |
| code_col[1:0] | digital out | Column whose level gave the code |
| code_range | digital out | Range in which that level was sampled, 1 for 250 mV |
| vdda, vddd | supply | Analog and digital supplies |
| vssa | supply | Ground, also the substrate |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.62 | 1.80 | 1.98 | V |
| Temperature | −20 | 27 | 85 | °C |
| vmid | | 0.80 | | V |
| vrefp − vrefn (Vref) | | 0.50 | | V |
| ibias | | 5 | | µA |
| clk | | 4 | | MHz |
| Source impedance of each column | | | 5 | kΩ |
| Source impedance of vmid, vrefp, vrefn | | | 100 | Ω |

The converter benches drive every input through these source impedances, the clock with 2 ns edges through 50 Ω, and the bias current from 10 MΩ in parallel with 1 pF.

## Conversion

A conversion takes ten cycles of four clock ticks. In cycle 0 the OTA is reset as a unity-gain follower while the selected column is sampled onto C1 (1.0 V range) or onto C1, C2 and CA (250 mV range) for the first two ticks. The sample is then transferred onto y with a gain of 1 or 4. In each of cycles 1 to 9 the hold capacitor C3 keeps the last residue for two ticks while the comparators decide its digit, and C1 and C2 then double it and subtract the digit times Vref. The last digit is decided late in cycle 9. The sequencer forms S = ΣD(i)·2^(10−i) and outputs code = (S + 1024) >> 1.

| Event | Time from the start of the conversion |
|---|---|
| Column sampled (keep its level steady) | 0 to 500 ns |
| Digits 1 to 9 registered | tick 1 of cycles 1 to 9 |
| Digit 10 strobed | 875 ns into cycle 9 |
| code, code_col, code_range and code_valid change | 10 µs, at the rising edge that starts the next conversion |

Each code therefore leaves one conversion time after its column was sampled, and it stays on the outputs for the next 10 µs. The columns are converted in the order 0, 1, 2, 3. `range_low` is read once a conversion, at the end of tick 0 of cycle 1, and selects the range of the next acquisition, so a code may still come from the old range for up to two conversions after you change it. Read `code_range` with every code instead of keeping track of the setting.

After `rst_n` is released the sequencer starts with column 0, and the first code is marked invalid with `code_valid` low. The OTA is reset in every acquisition, so an over-range column leaves nothing behind for the next one.

An input above the range reads 1023 and one below reads 0. The offset is not trimmed: it is reported in the table below, and a black-level trim in the digital domain is expected to remove it.

## Performance

The limits are those of the specification, and the rows below the specification's are the project's own. Each transistor-level figure is the worst over the typical (1.80 V, 27 °C), slow (1.62 V, −20 °C, high resistance and capacitance) and fast (1.98 V, 85 °C, low resistance and capacitance) corners, and noise and phase margin also cover −20 °C and 85 °C at each corner. The model's rows cover 20 fixed-seed mismatch samples at each of the three corners.

<!-- figures start -->
<!-- generated by scripts/datasheet_table.py; edit the script, not this table -->
Every figure below comes from the sign-off in `.ci/run` on a clean clone of commit 0f0aefc (2026-12-20, 58 minutes on 8 cores), which ended in `SIGNOFF PASS pudcyc`. "transistors" means the transistor-level benches with the OTA and the switched-capacitor network extracted from their layouts and the other blocks as schematics, "block decks" the transistor-level decks from which the model takes its parameters, and "model" the converter model with the block parameters of that corner and mismatch sample.

| Figure | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| 1.0 V range, six DC levels, error after offset and gain removal | at most 1.5 | 0.8189 | LSB | ff | 0.30861 | 0.8189 | transistors | met |
| 250 mV range, six DC levels, error after offset and gain removal | at most 1.5 | 0.45837 | LSB | tt | 0.39384 | 0.45837 | transistors | met |
| 1.0 V range, six DC levels, typical corner | at most 1 | 0.30861 | LSB | tt | 0.30861 | 0.30861 | transistors | met |
| 250 mV range, six DC levels, typical corner | at most 1 | 0.45837 | LSB | tt | 0.45837 | 0.45837 | transistors | met |
| 1.0 V range offset before any trim, reported only | no limit | 3.0005 | LSB | tt | -0.16643 | 8.1673 | transistors | measured (stretch) |
| 250 mV range offset before any trim, reported only | no limit | 4.6669 | LSB | tt | -1.1662 | 16.334 | transistors | measured (stretch) |
| 1.0 V range, largest absolute DNL, model with block parameters of each corner and mismatch sample | at most 0.6 | 0.25317 | LSB | tt sample 17 | 0.013626 | 0.25317 | model | met |
| 1.0 V range, largest absolute INL after endpoint offset and gain removal, model | at most 1.5 | 0.33313 | LSB | tt sample 17 | 0.013031 | 0.33313 | model | met |
| 1.0 V range, missing codes, model | at most 0 | 0 |  | tt sample 1 | 0 | 0 | model | met |
| 250 mV range, largest absolute DNL, model | at most 0.6 | 0.2521 | LSB | ff sample 20 | 0.013935 | 0.2521 | model | met |
| 250 mV range, largest absolute INL after endpoint offset and gain removal, model | at most 1.5 | 0.34885 | LSB | tt sample 17 | 0.013468 | 0.34885 | model | met |
| 250 mV range, missing codes, model | at most 0 | 0 |  | tt sample 1 | 0 | 0 | model | met |
| 250 mV range input-referred noise, estimate from .noise of the sampling and amplify phases | at most 120 | 102.21 | uV | ff temp=85 | 66.653 | 102.21 | transistors | met |
| amplify-phase residue error 350 ns after a 1.0 V step, in LSB of the 1.0 V range | at most 0.25 | 0.013574 | LSB | ss | 0.013574 | 0.013574 | transistors | met |
| OTA loop phase margin, worst of the hold, amplify and both transfer configurations | at least 60 | 68.393 | deg | ff temp=85 | 68.393 | 77.508 | transistors | met |
| total power at 100 kS/s from every supply and reference, sequencer included | at most 300 | 137.44 | uW | tt | 137.44 | 137.44 | transistors | met |
| 1.0 V range, largest code difference between the model without noise and the transistors on the six DC levels | at most 1 | 1 | LSB | tt | 1 | 1 | transistors and model | met |
| 250 mV range, largest code difference between the model without noise and the transistors on the six DC levels | at most 1 | 1 | LSB | tt | 0 | 1 | transistors and model | met |
| 1.0 V range SNDR of the model with noise, near-full-scale sine | at least 58 | 58.26 | dB | tt | 58.26 | 58.26 | model | met (stretch) |
| self-checking sequencer bench, codes that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | RTL, Icarus | met |
| conversions checked by the sequencer bench, both ranges | at least 2048 | 2101 |  | tt | 2101 | 2101 | RTL, Icarus | met |
| output bits that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL, Icarus | met |
| clock cycles after reset in which every output was checked | at least 40 | 70 |  | tt | 70 | 70 | RTL, Icarus | met |
| routing violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | OpenROAD flow | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 72.476 | ns | tt | 72.476 | 72.476 | OpenROAD flow | met |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.529 | ns | tt | 0.529 | 0.529 | OpenROAD flow | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 74.056 | ns | tt | 74.056 | 74.056 | OpenROAD flow | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.155 | ns | tt | 0.155 | 0.155 | OpenROAD flow | met |
| 1.0 V range, a column above full scale reads 1023 | at least 1023 | 1023 |  | tt | 1023 | 1023 | transistors | met |
| 1.0 V range, a column below zero scale reads 0 | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| 250 mV range, a column above full scale reads 1023 | at least 1023 | 1023 |  | tt | 1023 | 1023 | transistors | met |
| 250 mV range, a column below zero scale reads 0 | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| 250 mV range transfer of a full-scale input, error at the end of the phase, in LSB of the residue | at most 0.25 | 0.029893 | LSB | ff | 0.00058654 | 0.029893 | transistors | met |
| time between the last switch of one phase opening and the first of the next closing | at least 3 | 3.6276 | ns | ff | 3.6276 | 7.0743 | transistors | met |
| top-plate switches open before the switches on x | at least 1 | 1.282 | ns | ff | 1.282 | 2.6581 | transistors | met |
| switches on x open before every bottom-plate switch, so no signal charge is trapped on x | at least 1 | 1.4363 | ns | ff | 1.4363 | 2.8656 | transistors | met |
| ph2 edge to the first switch of the new phase closing | at most 15 | 14.811 | ns | ss | 8.1779 | 14.811 | transistors | met |
| strobe to decision with 1 mV of overdrive, worst of both comparators and signs | at most 30 | 2.4458 | ns | tt | 1.4277 | 2.4458 | transistors | met |
| wrong decisions of the characterisation sequence | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| largest distance of y from VMID in the frozen noise configurations; the noise estimate is void beyond it | at most 50 | 18.608 | mV | ss temp=85 | 0.268 | 18.608 | transistors | met |
| OTA input offset, 3 sigma about the mean over mismatch, within the plan's budget | at least -3.7, at most 3.7 | 2.1079 | mV | ff, 3sigma of 20 samples | -1.9662 | 2.1079 | block decks | met |
| OTA systematic offset, the mean over mismatch, reported only | no limit | 0.08625 | mV | tt, mean of 20 samples | 0.012905 | 0.17306 | block decks | measured (stretch) |
| larger distance of the two comparator decision levels, with the ladder, from VMID +- Vref/4 | at most 36 | 4.749 | mV | ff sample 3 | 0.054 | 4.749 | block decks | met |
| doubling error epsilon of y = 2(1 + epsilon)y from held residues over +-0.5 V and every digit; DNL is near epsilon * 2^8, so 0.6 LSB needs 0.23 % | at least -0.23, at most 0.23 | -0.10183 | % | tt sample 17 | -0.10183 | 0.04152 | block decks | met |
| distance of the inputs of codes 50 and 974 from the clip, offsets included, worse of both ranges and ends | at least 0 | 23.91 | codes | ff sample 20 | 23.91 | 49.52 | model | met |
| doubling error epsilon of the drawn blocks at the typical corner without mismatch | at least -0.23, at most 0.23 | -0.059816 | % | tt | -0.059816 | -0.059816 | block decks | met |
<!-- figures end -->

The noise is an estimate from `.noise` of the sampling, transfer, hold and amplify configurations, each frozen in one switch setting, because ngspice has no periodic noise analysis. The model's SNDR uses the same estimate, with the 1.0 V range's sampling noise taken as twice the 250 mV range's in rms (a quarter of the capacitance samples) and its transfer noise at the 250 mV figure.

## Curves

The DNL and INL of the model at the worst corner and mismatch sample of the run above, in both ranges:

![DNL and INL of the model](linearity.png)

The model's output spectrum for a −0.5 dBFS sine in the 1.0 V range at the typical corner, with noise:

![Output spectrum of the model](spectrum.png)

The noise estimate of each phase in the 250 mV range, referred to the input, at each corner and temperature end:

![Noise by phase](noise.png)

The drawn OTA and switched-capacitor network (the network's capacitor array is a 4 × 8 array of half units with a ring of dummies, C1 and C2 cross-coupled at its centre):

![OTA layout](ota_layout.png)

![Switched-capacitor network layout](sc_network_layout.png)

## Model

The behavioural model in `model/` follows *Low-Power Architectures for Single-Chip Digital Image Sensors*, section 3.5.4, with the doubling written as 2(1 + ε):

| Step | Equation |
|---|---|
| Acquisition | y0 = G·(1 + δ)·(vin − VMID) + Voff1, with G = 1 or 4 |
| Residue cycle k = 1 to 9 | y(k) = 2·(1 + ε)·y(k−1) − D(k)·(1 + β)·Vref + Voff2 |
| Digit | D(k) = +1 above the high decision level, −1 below the low one, else 0 |
| Code | code = (ΣD(i)·2^(10−i) + 1024) >> 1 |

Every parameter is taken from block decks at the run's corner and mismatch sample: δ and Voff1 of each range from two acquisitions, ε, β and Voff2 from a least-squares fit over held residues from −0.4 V to +0.4 V with every digit, both decision levels from a search with the comparators and the ladder, and the noise of each phase from the noise deck. The residue deck runs the OTA, the network, the phase generator, the ladder and both comparators with the sequencer's outputs from sources. With the doubling written this way the largest DNL is near ε·2^8, so 0.6 LSB asks for |ε| below 0.23 %.
