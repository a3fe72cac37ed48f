# pudcyc

pudcyc is a column-parallel cyclic ADC for the readout of a low-power CMOS image sensor on SKY130. It converts a correlated-double-sampled pixel level into a 10-bit code every 10 µs (100 kS/s), and one converter serves four pixel columns in turn. The converter resolves 1.5 bits a cycle with redundant signed digits (RSD), so comparator and OTA offsets become a digital offset and the linearity is set by the doubling error of one switched-capacitor stage. Two input ranges are offered: 1.0 V full scale, and 250 mV full scale with a gain of 4 applied while the sample is transferred, for low light. The sequencer also removes the converter's offset with a black level measured during calibration, one for each range, and can average 1 to 8 conversions of each column, so that the trimmed level leaves without a column pattern.

The whole converter is described at transistor level in hand-written SPICE on the sky130 kit, with the conversion sequencer in SystemVerilog. All five analog blocks (the OTA, the switched-capacitor network, the phase generator, the comparator and the reference ladder) are drawn by Magic scripts from the kit's device generators, pass DRC and LVS in their own configurations, and are simulated from their extracted layouts in every converter bench and in every block deck of the model. The phase generator, the comparator and the ladder are drawn within the stick's 40 µm width, and the OTA and the network keep their first layouts until the stick is assembled.

A behavioural model in Python (`model/`) takes the doubling error, the reference and acquisition gain errors, the offsets, the decision levels and the noise of each phase from block decks at every corner and mismatch sample, and gives the DNL, INL, missing codes and SNDR that transistor runs are too slow for. The same model, without noise, converts the DC-level benches' inputs and must agree with the transistors within one code. The model also runs the black-level calibration with its noise and gives the offset left after the trim and the noise of the averaged level. The sequencer has its own self-checking bench against separately written reference models of the conversion and of the trim and averaging, a reset test in Icarus, and a run through the stock OpenROAD flow on sky130hd. A transistor-level deck converts a black level, calibrates and averages at tt.

The datasheet, `doc/datasheet.md`, is the user guide: block diagram, pins, operating conditions, conversion timing, the trim and averaging modes, every figure with its limit and source, and the main curves.

## Results

`.ci/run` on a clean clone of commit 082e64c (2026-12-20, empty HOME, 8 cores) took 29 minutes and ended with `SIGNOFF PASS` for pudcyc and for each drawn block (comparator, ota, phase_gen, ref_ladder, sc_network), with all three planted faults of the converter and the network's layout fault caught. Every figure below comes from that run. Transistor figures have all five analog blocks extracted from their layouts, and model figures use the block parameters of each corner and mismatch sample. The corners are tt (1.80 V, 27 °C), ss (1.62 V, −20 °C, high resistance and capacitance) and ff (1.98 V, 85 °C, low resistance and capacitance). Noise and phase margin also run each corner at −20 °C and 85 °C, and the model's rows cover 20 fixed-seed mismatch samples at each corner. The datasheet has every row.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DC-level error, 1.0 V range (LSB) | 1.5, 1.0 at tt | 0.49 (0.45 at tt) | ff | transistors |
| DC-level error, 250 mV range (LSB) | 1.5, 1.0 at tt | 0.70 (0.31 at tt) | ff | transistors |
| Model against transistors on the DC levels (codes) | 1 | 1 | every corner | transistors and model |
| DNL, 1.0 V and 250 mV ranges (LSB) | 0.6 | 0.25 | ff sample 20 | model |
| INL, 1.0 V and 250 mV ranges (LSB) | 1.5 | 0.34 | ff sample 20 | model |
| Missing codes | 0 | 0 | | model |
| Input-referred noise, 250 mV range, estimate (µV rms) | 120 | 101.1 | ff, 85 °C | transistors |
| Noise of the level averaged over M = 4, 250 mV range, estimate (µV rms) | 60 | 52.0 | ff sample 14 | model |
| Amplify settling 350 ns after a 1.0 V step (LSB) | 0.25 at ss | 0.018 | ss | transistors |
| OTA loop phase margin, worst of five configurations (°) | 60 | 71.2 | ff, 85 °C | transistors |
| Power at 100 kS/s, sequencer and both modes included (µW) | 300 | 191.2 | tt | transistors, sequencer from gates and Liberty |
| Sequencer's own power (µW) | 40 | 29.5 | tt | gates, Liberty |
| SNDR, 1.0 V range, stretch (dB) | 58 | 59.0 | tt | model |
| Offset before trim (LSB) | reported | 8.8 (1.0 V), 17.5 (250 mV) | ff | transistors |
| Offset before trim at a black level of code 64, mean and σ over mismatch (LSB) | reported | −0.4 to 18.6, σ 10.1 to 10.3 (250 mV), 0.9 to 9.8, σ 6.3 to 6.5 (1.0 V) | ss to ff | model |
| Offset left after the trim at k = 7, mean ± 3σ (LSB) | ±0.2 | −0.19 to 0.15 (1.0 V), −0.16 to 0.18 (250 mV), σ 0.046 to 0.056 | ss, ff | model |
| Trim on the transistors: level errors, offset at the level nearest black | 0, ±1 LSB | 0, 0.00005 LSB | tt | transistors |
| OTA input offset, mean ± 3σ (mV) | ±3.7 | −3.55 to 3.61 | ff | block decks |
| Sequencer bench failures, codes and levels checked | 0, 2048, 2048 | 0 of 5608 codes and 2101 levels | | RTL, Icarus |
| Routing violations, setup and hold slack, slow and fast (ns) | 0, 0 | 0, 72.3 and 0.15 | | OpenROAD flow |

The power is 129.0 µW from vdda, 32.7 µW for the references and the bias current, each counted as drawn from vdda, and 29.5 µW for the sequencer. The sequencer's transistor deck (`make deck-power_sequencer`) gave 12.7 µW for the same conversion, so its Liberty figure is the conservative one (design notes, transistor run of the larger sequencer).

The drawn blocks' own configurations in the same run, each with DRC clean and LVS matched:

| Block | Width × height (µm) | Row | Worst | Met |
|---|---|---|---|---|
| ota (`signoff/ota.toml`) | 74.9 × 70.0 | follower phase margin, at least 60° | 65.9 at ff, 85 °C | yes |
| ota | | open-loop gain, at least 74 dB | 79.1 at ss, −20 °C | yes |
| sc_network (`signoff/sc_network.toml`) | 143.1 × 122.3 | C2/C1 − 1, within ±0.1 % of the drawn +0.18 % | 0.204 to 0.214 % | yes |
| sc_network | | capacitance on x in the amplify configuration, at most 190 fF | 169 | yes |
| comparator (`signoff/comparator.toml`) | 36.7 × 73.6 | decision with 1 mV of overdrive at 0.675 V and 0.925 V, at most 30 ns | 3.76 at ss | yes |
| ref_ladder (`signoff/ref_ladder.toml`) | 36.2 × 108.5 | taps' distance from VMID ± Vref/4 through 100 Ω, at most 5 mV | 0.18 at ff | yes |
| ref_ladder | | current from VREFP, 4 to 9 µA | 5.65 to 7.04 | yes |
| phase_gen (`signoff/phase_gen.toml`) | 37.7 × 61.9 | non-overlap with every enable loaded, at least 3 ns, also at ff, −20 °C | 3.67 at ff | yes |
| phase_gen | | steps between the early, middle and late copies, at least 1 ns | 1.39 at ff | yes |
| phase_gen | | ph2 edge to the first switch closed, at most 15 ns | 13.9 at ss | yes |

The comparator, the ladder and the phase generator each hold a width row at 40 µm. The OTA and the network are drawn again to that width when the stick is assembled. Without the MIM plate coupling that Magic's extraction counts besides each capacitor (design notes), `make mim-check` reads 63.9° for the follower and 69.4° for the worst loop of `ota_loop` at ff, 85 °C.

Each long bench's run time in that run, with every core busy, and the time-out that signoff gives it:

| Bench | Runs | Time of one run | Time-out |
|---|---|---|---|
| dc_levels_1v, dc_levels_250m (transistors, then the block decks and the model) | 3 each | 9.2 to 10.6 min | 60 min |
| trim | 1 | 7.2 min | 40 min |
| seq_flow | 1 | 5.0 min | 30 min |
| comparator_char | 3 | 2.9 min | 30 min |
| linearity | 61 | 0.8 to 2.0 min | 8 min |
| power, dynamic | 1, 1 | 0.9 min | 10 min, 8 min |
| phase_gen_timing | 6 | 35 to 48 s | 30 min |
| ota_loop, settling, noise, seq_tb, seq_reset | 6, 3, 6, 1, 1 | 17 s or less | 30 min |

The project tests, which include a transistor run of the synthesised sequencer against its RTL, ran beside the sign-off and took 22.9 minutes, followed by the drawn blocks' own sign-offs on one core. The converter's sign-off ended 27.7 minutes after its start with the trim deck, which started once the linearity runs had freed a core, and its planted faults took 62 s more.

## Set up and run

On a machine with the project's tools (see below), these commands set up the project, convert one level on the transistors and print its code beside the ideal code, then run the project's tests:

```
bash scripts/setup.sh
make convert VIN=0.9 RANGE=1v CORNER=tt
make test
```

`make convert` runs two conversions from reset with every column at `VIN` and reports the second, valid one, with all five analog blocks extracted. `VIN` is a number of volts from 0 to 1.98, `RANGE` is `1v` or `250m` and `CORNER` is `tt`, `ss` or `ff`, and each is checked before anything runs. It takes three to eight minutes. Other targets:

| Target | What it runs |
|---|---|
| `make bench-NAME CORNER=ss` | one bench of the sign-off at one corner, on the schematics |
| `make deck-NAME CORNER=ss` | a plain deck alone, with the drawn blocks extracted: `dc_levels_1v_deck`, `dc_levels_250m_deck`, the model's block decks `residue` and `decision_levels`, `hold_trace`, which reads x and y after every enable edge around six hold edges, and `power_sequencer`, the sequencer's gates at transistor level over two conversions (about 40 minutes) |
| `make mim-check` | the OTA's follower and loop rows at ff, 85 °C with the MIM plate coupling that Magic counts besides each capacitor taken out of the extracted netlists |
| `make crossed` | each block's shortest bench and the linearity bench at seven crossed corners (results in `doc/design_notes.rst`) |
| `make signoff` | the whole sign-off, `signoff run signoff/pudcyc.toml`, about an hour on 8 cores |
| `make plots RUN=build/signoff/pudcyc` | the layout pictures and the datasheet's curves from a sign-off run's folders |
| `make pending` | the items that are not met yet, from `signoff/pending` |

`scripts/datasheet_table.py --run FOLDER --label TEXT` writes a sign-off run's figure table into the datasheet. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with its Icarus bridge (d_cosim) | every analog bench |
| Icarus Verilog 13 | the sequencer inside the benches, its self-checking bench, its reset test and the gate activity of the power bench |
| Yosys with read_slang | the synthesised sequencer of the power bench |
| OpenSTA (`sta`) | the sequencer's power from its gate activity and the kit's typical Liberty |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the sequencer's layout and its slack at the slow and fast corners |
| sky130A kit in `$PDK_ROOT` | device models, device generators, standard cells and their Liberty |
| Magic and netgen | the layouts of the five analog blocks, their extraction and LVS (through `signoff`) |
| KLayout | DRC (through `signoff`) and the layout pictures |
| Python 3 with NumPy, pytest and Matplotlib | the model, measurement scripts, the project's tests and the datasheet's curves |
| `signoff` | the project's sign-off; only `SIGNOFF PASS` is signed off |

The tools come with the machine image; `scripts/setup.sh` installs the Debian and Python packages and checks that the rest is present.

## Documents

- `doc/datasheet.md`: the user guide and every figure, with its curves as PNG files beside it.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, with the test or run that covers each finding.
- `doc/design_notes.rst`: design failures met while the converter was built, with cause and fix, and the crossed corners.

The RSD algorithm, its single-OTA implementation and its error terms follow *Low-Power Architectures for Single-Chip Digital Image Sensors* (S. Tanner, doctoral thesis, University of Neuchâtel, 2000), sections 3.5.2 to 3.5.4.
