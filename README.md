# pudcyc

pudcyc is a column-parallel cyclic ADC for the readout of a low-power CMOS image sensor on SKY130. It converts a correlated-double-sampled pixel level into a 10-bit code every 10 µs (100 kS/s), and one converter serves four pixel columns in turn. The converter resolves 1.5 bits a cycle with redundant signed digits (RSD), so comparator and OTA offsets become a digital offset and the linearity is set by the doubling error of one switched-capacitor stage. Two input ranges are offered: 1.0 V full scale, and 250 mV full scale with a gain of 4 applied while the sample is transferred, for low light.

The whole converter is described at transistor level in hand-written SPICE on the sky130 kit, with the conversion sequencer in SystemVerilog. The OTA and the switched-capacitor network are drawn by Magic scripts from the kit's device generators, pass DRC and LVS, and are simulated from their extracted layouts in every converter bench. The phase generator, the comparators and the reference ladder are schematics.

A behavioural model in Python (`model/`) takes the doubling error, the reference and acquisition gain errors, the offsets, the decision levels and the noise of each phase from block decks at every corner and mismatch sample, and gives the DNL, INL, missing codes and SNDR that transistor runs are too slow for. The same model, without noise, converts the DC-level benches' inputs and must agree with the transistors within one code. The sequencer has its own self-checking bench against a separately written reference model, a reset test in Icarus, and a run through the stock OpenROAD flow on sky130hd.

The datasheet, `doc/datasheet.md`, is the user guide: block diagram, pins, operating conditions, conversion timing, every figure with its limit and source, and the main curves.

## Results

`.ci/run` on a clean clone of commit 0f0aefc (2026-12-20, empty HOME, 8 cores) took 58 minutes and ended with `SIGNOFF PASS pudcyc`, `SIGNOFF PASS ota` and `SIGNOFF PASS sc_network`, with all three planted faults of the converter and the network's layout fault caught. Every figure below comes from that run. Transistor figures have the OTA and the switched-capacitor network extracted from their layouts and the other blocks as schematics, and model figures use the block parameters of each corner and mismatch sample. The corners are tt (1.80 V, 27 °C), ss (1.62 V, −20 °C, high resistance and capacitance) and ff (1.98 V, 85 °C, low resistance and capacitance). Noise and phase margin also run each corner at −20 °C and 85 °C, and the model's rows cover 20 fixed-seed mismatch samples at each corner. The datasheet has every row.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DC-level error, 1.0 V range (LSB) | 1.5, 1.0 at tt | 0.82 (0.31 at tt) | ff | transistors |
| DC-level error, 250 mV range (LSB) | 1.5, 1.0 at tt | 0.46 | tt | transistors |
| Model against transistors on the DC levels (codes) | 1 | 1 | every corner | transistors and model |
| DNL, 1.0 V and 250 mV ranges (LSB) | 0.6 | 0.25 | tt sample 17, ff sample 20 | model |
| INL, 1.0 V and 250 mV ranges (LSB) | 1.5 | 0.35 | tt sample 17 | model |
| Missing codes | 0 | 0 | | model |
| Input-referred noise, 250 mV range, estimate (µV rms) | 120 | 102.2 | ff, 85 °C | transistors |
| Amplify settling 350 ns after a 1.0 V step (LSB) | 0.25 at ss | 0.014 | ss | transistors |
| OTA loop phase margin, worst of five configurations (°) | 60 | 68.4 | ff, 85 °C | transistors |
| Power at 100 kS/s, sequencer included (µW) | 300 | 137.4 | tt | transistors |
| SNDR, 1.0 V range, stretch (dB) | 58 | 58.3 | tt | model |
| Offset before trim (LSB) | reported | 8.2 (1.0 V), 16.3 (250 mV) | ff | transistors |
| OTA input offset, mean ± 3σ (mV) | ±3.7 | −1.97 to 2.11 | ss, ff | block decks |
| Sequencer bench failures, codes checked | 0, 2048 | 0 of 2101 | | RTL, Icarus |
| Routing violations, setup and hold slack, slow and fast (ns) | 0, 0 | 0, 72.5 and 0.16 | | OpenROAD flow |

The drawn blocks' own configurations in the same run:

| Block | DRC and LVS | Row | Worst | Met |
|---|---|---|---|---|
| ota (`signoff/ota.toml`), 5171 µm² | clean, matched | follower phase margin, at least 60° | 62.6 at ff, 85 °C | yes |
| ota | | open-loop gain, at least 74 dB | 79.1 at ss, −20 °C | yes |
| sc_network (`signoff/sc_network.toml`), 17506 µm² | clean, matched | C2/C1 − 1, within ±0.1 % of the drawn +0.18 % | 0.204 to 0.214 % | yes |
| sc_network | | capacitance on x in the amplify configuration, at most 190 fF | 169 | yes |

Each long bench's run time in that run, with every core busy, and the time-out that signoff gives it:

| Bench | Runs | Time of one run | Time-out |
|---|---|---|---|
| dc_levels_1v, dc_levels_250m (transistors, then the block decks and the model) | 3 each | 21.0 to 21.7 min | 60 min |
| power | 1 | 14.2 min | 60 min |
| linearity | 61 | 2.0 to 3.3 min | 8 min |
| dynamic | 1 | 2.9 min | 8 min |
| seq_flow | 1 | 3.8 min | 30 min |
| phase_gen_timing, comparator_char | 3 each | 2.3 min or less | 30 min |
| ota_loop, settling, noise, seq_tb, seq_reset | 6, 3, 6, 1, 1 | 36 s or less | 30 min |

## Set up and run

On a machine with the project's tools (see below), these commands set up the project, convert one level on the transistors and print its code beside the ideal code, then run the project's tests:

```
bash scripts/setup.sh
make convert VIN=0.9 RANGE=1v CORNER=tt
make test
```

`make convert` runs two conversions from reset with every column at `VIN` and reports the second, valid one, with the OTA and the network extracted. `RANGE` is `1v` or `250m` and `CORNER` is `tt`, `ss` or `ff`. It takes five to eight minutes. Other targets:

| Target | What it runs |
|---|---|
| `make bench-NAME CORNER=ss` | one bench of the sign-off at one corner, on the schematics |
| `make deck-NAME CORNER=ss` | a plain deck alone, with the drawn blocks extracted: `dc_levels_1v_deck`, `dc_levels_250m_deck`, and the model's block decks `residue` and `decision_levels` |
| `make crossed` | each block's shortest bench and the linearity bench at seven crossed corners (results in `doc/design_notes.rst`) |
| `make signoff` | the whole sign-off, `signoff run signoff/pudcyc.toml`, about an hour on 8 cores |
| `make plots RUN=build/signoff/pudcyc` | the layout pictures and the datasheet's curves from a sign-off run's folders |
| `make pending` | the items that are not met yet, from `signoff/pending` |

`scripts/datasheet_table.py --run FOLDER --label TEXT` writes a sign-off run's figure table into the datasheet. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with its Icarus bridge (d_cosim) | every analog bench |
| Icarus Verilog 13 | the sequencer inside the benches, its self-checking bench and its reset test |
| Yosys with read_slang | the synthesised sequencer of the power bench |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the sequencer's layout and its slack at the slow and fast corners |
| sky130A kit in `$PDK_ROOT` | device models, device generators, standard cells and their Liberty |
| Magic and netgen | the layouts of the OTA and the network, their extraction and LVS (through `signoff`) |
| KLayout | DRC (through `signoff`) and the layout pictures |
| Python 3 with NumPy, pytest and Matplotlib | the model, measurement scripts, the project's tests and the datasheet's curves |
| `signoff` | the project's sign-off; only `SIGNOFF PASS` is signed off |

The tools come with the machine image; `scripts/setup.sh` installs the Debian and Python packages and checks that the rest is present.

## Documents

- `doc/datasheet.md`: the user guide and every figure, with its curves as PNG files beside it.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, with the test or run that covers each finding.
- `doc/design_notes.rst`: design failures met while the converter was built, with cause and fix, and the crossed corners.

The RSD algorithm, its single-OTA implementation and its error terms follow *Low-Power Architectures for Single-Chip Digital Image Sensors* (S. Tanner, doctoral thesis, University of Neuchâtel, 2000), sections 3.5.2 to 3.5.4.
