# pudcyc

pudcyc is a column-parallel cyclic ADC for the readout of a low-power CMOS image sensor on SKY130. It converts a correlated-double-sampled pixel level into a 10-bit code every 10 µs (100 kS/s), and one converter serves four pixel columns in turn. The converter resolves 1.5 bits a cycle with redundant signed digits (RSD), so comparator and OTA offsets become a digital offset and the linearity is set by the doubling error of one switched-capacitor stage. Two input ranges are offered: 1.0 V full scale, and 250 mV full scale with a gain of 4 applied while the sample is transferred, for low light.

The whole converter is described at transistor level in hand-written SPICE on the sky130 kit, with the conversion sequencer in SystemVerilog. This release is a first cut: every block is a schematic, and no block is drawn yet.

## Block diagram

```
 col0..col3 --> sc_network -- x --> ota(-) -- y --+--> comparator (hi) <-- vthp --+
 vrefp vrefn ->  C1 C2 CA C3        ota(+) <- vmid |                               ref_ladder <-- vrefp, vrefn
 vmid -------->  switches   <-- y -----------------+--> comparator (lo) <-- vthn --+
                   ^ 22 enables                    |        | cmp_hi, cmp_lo
               phase_gen <-- ph2 acq1 acq2 rlow dp dn csel[3:0] <-- sequencer <-- clk, rst_n, range_low
                                          strobe -----------+        +--> code[9:0], code_valid, code_col[1:0], code_range
```

A conversion is one acquisition cycle and nine residue cycles of four clock ticks each. In the acquisition the OTA is reset as a follower while the selected column is sampled, and the sample is then transferred onto y with a gain of 1 or 4. In each residue cycle the hold capacitor C3 keeps the last residue while two comparators at VMID ± Vref/4 decide the digit, and C1 and C2 double the residue and subtract the digit times Vref. The sequencer forms S = ΣD(i)·2^(10−i) and outputs code = (S + 1024) >> 1.

## Results

Every figure below is simulated on the schematic of every block (no block is drawn yet), with the sequencer as RTL in the converter benches and as synthesised kit cells in the power bench. They come from `signoff run signoff/pudcyc.toml` at commit 212b9b4 (2026-12-19), except power, which comes from `signoff sim signoff/pudcyc.toml power --corner tt --schematic` after the power bench moved to reltol 1e-3. tt is 1.80 V and 27 °C, ss is 1.62 V and −20 °C with high resistance and capacitance, and ff is 1.98 V and 85 °C with low resistance and capacitance. Noise and phase margin also run each corner at −20 °C and 85 °C, and the table gives the worse of the two.

| Figure | Limit | tt | ss | ff | Met |
|---|---|---|---|---|---|
| DC-level error, 1.0 V range (LSB) | 1.0 at tt, 1.5 | 0.0002 | 0.36 | 0.0002 | yes |
| DC-level error, 250 mV range (LSB) | 1.0 at tt, 1.5 | 0.00004 | 0.46 | 0.46 | yes |
| Offset before trim, 1.0 V range (LSB) | reported | 5.0 | −0.5 | 12.0 | |
| Offset before trim, 250 mV range (LSB) | reported | 8.0 | −0.3 | 19.3 | |
| Over-range and under-range codes | 1023 and 0 | 1023, 0 | 1023, 0 | 1023, 0 | yes |
| Input-referred noise, 250 mV range, estimate (µV rms) | 120 | 148 | 137 | 155 | no |
| Amplify settling 350 ns after a 1.0 V step (LSB) | 0.25 at ss | | 0.0004 | | yes |
| 250 mV transfer settling (LSB of the residue) | 0.25 | 0.004 | 0.0003 | 0.036 | yes |
| OTA loop phase margin, worst of five configurations (°) | 60 | 72.8 | 66.0 | 66.7 | yes |
| Power at 100 kS/s, sequencer included (µW) | 300 | 134.7 | | | yes |

Of the 134.7 µW, 120.6 µW is drawn from the analog supply (the OTA takes 58 µA), 9.5 µW from the references and the bias input, and 4.7 µW from the digital supply.

The DC-level error is the largest distance of six conversions (at the centres of codes 50, 230, 410, 614, 794 and 974) from a least-squares line, after nine conversions from reset with an over-range and an under-range column among them. The noise is an estimate from `.noise` of the sampling, transfer, hold and amplify configurations, because ngspice has no periodic noise analysis. Linearity (DNL, INL, missing codes), the model's agreement with the transistors and SNDR need the converter model, which is not built yet, and `signoff/pending` lists them with every other open item.

## Set up and run

On a machine with the project's tools (see below), these two commands set up the project and convert six DC levels of the 1.0 V range at the typical corner, then run the project's tests:

```
bash scripts/setup.sh && make bench-dc_levels_1v CORNER=tt
make test
```

`make signoff` runs the whole sign-off (`signoff run signoff/pudcyc.toml`), which takes about 25 minutes on 8 cores. `make bench-NAME CORNER=ss` runs one bench at one corner. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. Items that are not met yet are listed in `signoff/pending`, and `make pending` prints them.

## Ports

| Port | Direction | Description |
|---|---|---|
| col0 to col3 | analog in | Column levels, 0.30 to 1.30 V (1.0 V range) or 0.675 to 0.925 V (250 mV range) |
| vmid | analog in | Mid-scale reference, 0.80 V |
| vrefp, vrefn | analog in | References, 1.30 V and 0.30 V (Vref = 0.50 V) |
| ibias | analog in | Bias current, 5 µA into the pin |
| clk | digital in | 4 MHz clock, one tick 250 ns |
| rst_n | digital in | Asynchronous reset, active low |
| range_low | digital in | 1 selects the 250 mV range from the next conversion on |
| code[9:0] | digital out | Conversion result |
| code_valid | digital out | High from the second code after reset |
| code_col[1:0] | digital out | Column of the code |
| code_range | digital out | Range in which the code was sampled |
| vdda, vddd, vssa | supply | 1.62 to 1.98 V, −20 to 85 °C |

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with its Icarus bridge (d_cosim) | every bench |
| Icarus Verilog 13 | the sequencer inside the benches, and its tests |
| Yosys with read_slang | the synthesised sequencer of the power bench |
| sky130A kit in `$PDK_ROOT` | device models and standard cells |
| Python 3 with pytest | measurement scripts and the project's tests |
| `signoff` | the project's sign-off; only `SIGNOFF PASS` is signed off |

The tools come with the machine image; `scripts/setup.sh` installs the Debian and Python packages and checks that the rest is present.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test that covers each finding.
- `doc/design_notes.rst`: design failures met while the converter was built, with cause and fix.

The RSD algorithm, its single-OTA implementation and its error terms follow *Low-Power Architectures for Single-Chip Digital Image Sensors* (S. Tanner, doctoral thesis, University of Neuchâtel, 2000), sections 3.5.2 to 3.5.4.
