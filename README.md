# pudcyc

pudcyc is a column-parallel cyclic ADC for the readout of a low-power CMOS image sensor on SKY130. It converts a correlated-double-sampled pixel level into a 10-bit code every 10 µs (100 kS/s), and one converter serves four pixel columns in turn. The converter resolves 1.5 bits a cycle with redundant signed digits (RSD), so comparator and OTA offsets become a digital offset and the linearity is set by the doubling error of one switched-capacitor stage. Two input ranges are offered: 1.0 V full scale, and 250 mV full scale with a gain of 4 applied while the sample is transferred, for low light.

The whole converter is described at transistor level in hand-written SPICE on the sky130 kit, with the conversion sequencer in SystemVerilog. The OTA and the switched-capacitor network are drawn by Magic scripts from the kit's device generators, pass DRC and LVS, and are simulated from their extracted layouts in every converter bench. The phase generator, the comparators and the reference ladder are still schematics.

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

Every figure below comes from `signoff run signoff/pudcyc.toml` at commit 62a710c (2026-12-20, 29 minutes on 8 cores), with the OTA and the switched-capacitor network extracted from their layouts and the other blocks as schematics. The sequencer runs as RTL in the converter benches and as synthesised kit cells in the power bench. tt is 1.80 V and 27 °C, ss is 1.62 V and −20 °C with high resistance and capacitance, and ff is 1.98 V and 85 °C with low resistance and capacitance. Noise and phase margin also run each corner at −20 °C and 85 °C, and the table gives the worse of the two. Mismatch rows give the worst of 20 fixed-seed samples at each corner.

| Figure | Limit | tt | ss | ff | Met |
|---|---|---|---|---|---|
| DC-level error, 1.0 V range (LSB) | 1.0 at tt, 1.5 | 0.45 | 0.46 | 0.82 | yes |
| DC-level error, 250 mV range (LSB) | 1.0 at tt, 1.5 | 0.45 | 0.32 | 0.49 | yes |
| Offset before trim, 1.0 V range (LSB) | reported | 3.3 | −0.7 | 9.2 | |
| Offset before trim, 250 mV range (LSB) | reported | 5.3 | −1.5 | 17.8 | |
| Over-range and under-range codes | 1023 and 0 | 1023, 0 | 1023, 0 | 1023, 0 | yes |
| Input-referred noise, 250 mV range, estimate (µV rms) | 120 | 90.7 | 82.5 | 100.8 | yes |
| Amplify settling 350 ns after a 1.0 V step (LSB) | 0.25 at ss | | 0.016 | | yes |
| 250 mV transfer settling (LSB of the residue) | 0.25 | 0.004 | 0.0002 | 0.030 | yes |
| OTA loop phase margin, worst of five configurations (°) | 60 | 82.6 | 74.0 | 75.4 | yes |
| Power at 100 kS/s, sequencer included (µW) | 300 | 137.5 | | | yes |
| OTA input offset, mean ± 3σ (mV) | ±3.7 | −4.31 to 3.42 | −4.46 to 3.41 | −4.19 to 3.48 | no |
| Comparator decision level with the ladder, worst distance from ideal (mV) | 36 | 4.5 | 3.6 | 10.1 | yes |
| Doubling error ε, worst (%) | ±0.47 | −0.13 | −0.15 | −0.19 | yes |

The noise is an estimate from `.noise` of the sampling, transfer, hold and amplify configurations, because ngspice has no periodic noise analysis. The DC-level error is the largest distance of six conversions (at the centres of codes 50, 230, 410, 614, 794 and 974) from a least-squares line, after nine conversions from reset with an over-range and an under-range column among them. The OTA offset, the decision levels and ε come from one residue bench (`benches/residue.sp`) with the OTA, the network, the ladder and both comparators, the enables in their real order. The OTA offset misses the plan's budget with the drawn pair and stands in `signoff/pending`, with its analysis in the design notes.

The drawn blocks have configurations of their own, run at commit e57018a, whose layouts equal those of 62a710c:

| Block | DRC and LVS | Row | tt | ss | ff | Met |
|---|---|---|---|---|---|---|
| ota (`signoff/ota.toml`) | clean, matched | follower phase margin, at least 60° | 76.5 | 73.1 | 69.1 | yes |
| ota | | open-loop gain, at least 74 dB | 79.5 | 78.3 | 79.8 | yes |
| sc_network (`signoff/sc_network.toml`) | clean, matched | C2/C1 − 1, within ±0.1 % | 0.030 | 0.027 | 0.034 | yes |
| sc_network | | capacitance on x in the amplify configuration, at most 190 fF | 169 | 159 | 167 | yes |

`.ci/run` on a clean clone of commit 22b89f4 with an empty HOME took 28.6 minutes on 8 cores and gave the same figures. Each long bench's run time in that run, with every core busy, and the time-out that signoff gives it:

| Bench | Runs | Time of one run | Time-out |
|---|---|---|---|
| dc_levels_1v, dc_levels_250m | 3 each | 16.5 to 17.6 min | 60 min |
| power | 1 | 23.8 min | 60 min |
| residue | 60 (20 samples at each corner) | 41 to 75 s | 5 min |
| phase_gen_timing | 3 | 85 to 91 s | 30 min |
| comparator_char | 3 | 78 to 83 s | 30 min |
| ota_loop, settling, noise | 6, 3, 6 | 32 s or less | 30 min |

## Set up and run

On a machine with the project's tools (see below), these commands set up the project, convert one level on the transistors and print its code beside the ideal code, then run the project's tests:

```
bash scripts/setup.sh
make convert VIN=0.9 RANGE=1v CORNER=tt
make test
```

`make convert` runs two conversions from reset with every column at `VIN` and reports the second, valid one, with the OTA and the network extracted. `RANGE` is `1v` or `250m` and `CORNER` is `tt`, `ss` or `ff`. It takes five to eight minutes. `make bench-NAME CORNER=ss` runs one bench at one corner on the schematics. `make crossed` runs each block's shortest bench at seven crossed corners (results in `doc/design_notes.rst`), and `make plots` redraws the layout pictures. `make signoff` runs the whole sign-off (`signoff run signoff/pudcyc.toml`), which takes about 30 minutes on 8 cores. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. Items that are not met yet are listed in `signoff/pending`, and `make pending` prints them.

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
| sky130A kit in `$PDK_ROOT` | device models, device generators and standard cells |
| Magic and netgen | the layouts of the OTA and the network, their extraction and LVS (through `signoff`) |
| KLayout | DRC (through `signoff`) and the layout pictures |
| Python 3 with pytest | measurement scripts and the project's tests |
| `signoff` | the project's sign-off; only `SIGNOFF PASS` is signed off |

The tools come with the machine image; `scripts/setup.sh` installs the Debian and Python packages and checks that the rest is present.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test that covers each finding.
- `doc/design_notes.rst`: design failures met while the converter was built, with cause and fix, and the crossed corners.
- `doc/ota_layout.png` and `doc/sc_network_layout.png`: the drawn blocks, made by `make plots` from the layout scripts' GDS.

The RSD algorithm, its single-OTA implementation and its error terms follow *Low-Power Architectures for Single-Chip Digital Image Sensors* (S. Tanner, doctoral thesis, University of Neuchâtel, 2000), sections 3.5.2 to 3.5.4.
