# pudcyc datasheet

pudcyc is a 10-bit cyclic analog-to-digital converter for the column readout of a CMOS image sensor on SKY130. One converter serves four pixel columns in turn and delivers one code every 10 µs (100 kS/s, so 25 kS/s for each column). It resolves 1.5 bits a cycle with redundant signed digits (RSD): two comparators at VMID ± Vref/4 decide each digit, and one OTA with a switched-capacitor network doubles the residue and subtracts the digit times Vref. Comparator and OTA offsets then become a digital offset of the code, and the linearity is set by the doubling error ε of the one stage.

You can choose between two input ranges at run time. The 1.0 V range serves bright scenes. The 250 mV range applies a gain of 4 while the sample is transferred, so a low-light signal is amplified before any later noise is added.

## Block diagram

```
 col0..col3 --> sc_network -- x --> ota(-) -- y --+--> comparator (hi) <-- vthp --+
 vrefp vrefn ->  C1 C2 CA C3        ota(+) <- vmid |                               ref_ladder <-- vrefp, vrefn
 vmid -------->  switches   <-- y -----------------+--> comparator (lo) <-- vthn --+
                   ^ 22 enables                    |        | cmp_hi, cmp_lo
               phase_gen <-- ph2 acq1 acq2 rlow dp dn csel[3:0] <-- sequencer <-- clk, rst_n, range_low, cal, cal_shift[2:0],
                                          strobe -----------+     |         average[1:0], pedestal[5:0]
                                                                  +--> code[9:0], code_valid, code_col[1:0], code_range,
                                                                       level[12:0], level_valid
```

| Block | Content |
|---|---|
| ota | Two-stage Miller OTA with an NMOS input pair, nulling resistor and current-mirror bias from `ibias` |
| sc_network | Column multiplexer, C1, C2, CA and C3 on cap_mim_m3_1 in a common-centroid array, transmission-gate switches with local drivers |
| phase_gen | Non-overlapping phases with early, middle and late copies, and the decoding of the 22 switch enables |
| ref_ladder | res_high_po divider for the decision levels VMID ± Vref/4 |
| comparator | Resistor-loaded preamplifier, StrongARM latch and set-reset latch, two of them |
| sequencer | Tick and cycle counters, column rotation, digit capture, RSD-to-binary correction, black-level trim and averaging |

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
| cal | digital in | 1 calibrates the black level of the current range with every group |
| cal_shift[2:0] | digital in | k, the weight 2^−k of each new calibration |
| average[1:0] | digital in | M = 2^average conversions of each column in a group, 1 to 8 |
| pedestal[5:0] | digital in | Codes added to level after the subtraction of the black level |
| code[9:0] | digital out | Conversion result, straight binary, 512 at VMID |
| code_valid | digital out | High from the second code after reset |
| code_col[1:0] | digital out | Column whose level gave the code |
| code_range | digital out | Range in which that level was sampled, 1 for 250 mV |
| level[12:0] | digital out | Trimmed and averaged result of a group, in 1/8 LSB |
| level_valid | digital out | High for one conversion with each new level |
| vdda, vddd | supply | Analog and digital supplies |
| vssa | supply | Ground, also the substrate |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.62 | 1.80 | 1.98 | V |
| Temperature | −20 | 27 | 85 | °C |
| vmid | | 0.80 | | V |
| vrefp − vrefn | | 1.00 | | V |
| ibias | | 5 | | µA |
| clk | | 4 | | MHz |
| Source impedance of each column | | | 5 | kΩ |
| Source impedance of vmid, vrefp, vrefn | | | 100 | Ω |
| Black level during a calibration, above code 0 | 34 | | | codes |

The converter benches drive every input through these source impedances, the clock with 2 ns edges through 50 Ω, and the bias current from 10 MΩ in parallel with 1 pF.

## Conversion

A conversion takes ten cycles of four clock ticks. In cycle 0 the OTA is reset as a unity-gain follower while the selected column is sampled onto C1 (1.0 V range) or onto C1, C2 and CA (250 mV range) for the first two ticks. The sample is then transferred onto y with a gain of 1 or 4. In each of cycles 1 to 9 the hold capacitor C3 keeps the last residue for two ticks while the comparators decide its digit, and C1 and C2 then double it and subtract the digit times Vref. The last digit is decided late in cycle 9. The sequencer forms S = ΣD(i)·2^(10−i) and outputs code = (S + 1024) >> 1.

| Event | Time from the start of the conversion |
|---|---|
| Column sampled (keep its level steady) | 0 to 500 ns |
| Digits 1 to 9 registered | tick 1 of cycles 1 to 9 |
| Digit 10 strobed | 875 ns into cycle 9 |
| code, code_col, code_range and code_valid change | 10 µs, at the rising edge that starts the next conversion |

Each code therefore leaves one conversion time after its column was sampled, and it stays on the outputs for the next 10 µs. The columns are converted in the order 0, 1, 2, 3. `range_low` is read at the end of tick 0 of cycle 1 of the last conversion of a group (every conversion when M = 1) and selects the range of the next group, so a code may still come from the old range for up to two groups after you change it. Read `code_range` with every code instead of keeping track of the setting.

After `rst_n` is released the sequencer starts with a throwaway conversion of column 0, whose code is marked invalid with `code_valid` low. The OTA is reset in every acquisition, so an over-range column leaves nothing behind for the next one.

An input above the range reads 1023 and one below reads 0. The raw code is never trimmed, and its offset is reported in the table below. The trimmed result leaves on `level`.

## Black-level trim and averaging

The converter's offset is common to its four columns but differs from converter to converter, by several codes at 1σ, so an array of converters would print it as a column pattern. The sequencer removes it digitally. It keeps one black level B for each range, measured while `cal` is high and the sensor presents its black level on the columns (optical-black rows, or pixels held in reset), and subtracts it from every later result. Per-column offsets of the sensor's own column circuits are outside the converter and are left to the sensor's back end.

The results leave in groups. A group is M = 2^`average` conversions in a row of one column in one range, and m is the mean of their codes. The columns still follow in the order 0, 1, 2, 3, each for a whole group, so each column is converted at 25/M kS/s. For every group the sequencer outputs

level = clip(8·m − round(B) + 8·`pedestal`, 0, 8191)

in 1/8 LSB, formed in a 15-bit signed sum so that a white pixel cannot wrap to black. `level` and `level_valid` change at the same clock edge as the group's last code, so `code_col` and `code_range` at that edge name the column and range of the level. `level_valid` is high for the conversion time that follows, so with M = 1 it stays high. Averaging divides the converter's white noise by √M. Its low-frequency noise below about 25 kHz is common to the conversions of a group and is not reduced.

In a calibration group the level is formed with B as it was, and B then moves by a share 2^−k (k = `cal_shift`) of the difference: B ← B + round((8·m − B)·2^−k). B is held with seven fraction bits below 1/8 LSB, so a small offset change still moves it and noise does not ratchet it. The first calibration of a range after reset loads B directly and sets that range's loaded flag. Until a range is loaded, its level carries no subtraction. With k = 7 the black level settles in about 128 calibration groups, and its remaining error is near 0.05 LSB at 1σ, from the noise of the calibrations and from the rounding of B to 1/8 LSB.

| Register | Width | Reset state |
|---|---|---|
| B of the 1.0 V range | 20 bits, 2^−10 LSB | 0, not loaded |
| B of the 250 mV range | 20 bits, 2^−10 LSB | 0, not loaded |
| `cal`, `cal_shift`, `average` and `pedestal` of the group under way | 12 bits | all 0: M = 1, no calibration, k = 0, no pedestal |
| The same four modes sampled for the next group | 12 bits | all 0 |
| Range of the next group (`rlow`) and of the group under way | 1 bit each | 1.0 V range |
| `level`, `level_valid` | 13 bits, 1 bit | 0 |

`range_low`, `cal`, `cal_shift`, `average` and `pedestal` are sampled together at the end of tick 0 of cycle 1 of a group's last conversion, and govern the whole next group. A change at any other time waits for that point, so every group has one range and one mode. The first conversion after reset is a throwaway on column 0 in the 1.0 V range, whose code leaves with `code_valid` low. It forms no group, no calibration and no level, and the modes sampled in it govern the first group, which starts on column 1.

| Event | Time |
|---|---|
| Modes sampled | 1.25 µs into the last conversion of a group |
| Group's column sampled | 0 to 500 ns into each of its M conversions |
| `level` and `level_valid` change | with the group's last code, 10 µs after its last sample |

Place the black level at least 34 codes above code 0 in both ranges. A column whose raw code is clipped at 0 cannot be trimmed, and 34 codes cover the lowest mean offset (near 0 at ss), three times its spread between converters (about 31 codes in the 250 mV range, from the model's 20 mismatch samples of each corner) and three times the noise. Set `pedestal` high enough that the dark noise is not clipped at level 0, such as 8 codes.

## Performance

The limits are those of the specification, and the rows below the specification's are the project's own. Each transistor-level figure is the worst over the typical (1.80 V, 27 °C), slow (1.62 V, −20 °C, high resistance and capacitance) and fast (1.98 V, 85 °C, low resistance and capacitance) corners, and noise and phase margin also cover −20 °C and 85 °C at each corner. The model's rows cover 20 fixed-seed mismatch samples at each of the three corners.

<!-- figures start -->
<!-- generated by scripts/datasheet_table.py; edit the script, not this table -->
Every figure below comes from the sign-off in `.ci/run` on a clean clone of commit 082e64c (2026-12-20, 29 minutes on 8 cores), which ended in `SIGNOFF PASS pudcyc`. "transistors" means the transistor-level benches with all five analog blocks (the OTA, the switched-capacitor network, the phase generator, the comparators and the reference ladder) extracted from their layouts, "block decks" the transistor-level decks from which the model takes its parameters, and "model" the converter model with the block parameters of that corner and mismatch sample.

| Figure | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |
|---|---|---|---|---|---|---|---|---|
| 1.0 V range, six DC levels, error after offset and gain removal | at most 1.5 | 0.49458 | LSB | ff | 0.44667 | 0.49458 | transistors | met |
| 250 mV range, six DC levels, error after offset and gain removal | at most 1.5 | 0.7027 | LSB | ff | 0.30843 | 0.7027 | transistors | met |
| 1.0 V range, six DC levels, typical corner | at most 1 | 0.44688 | LSB | tt | 0.44688 | 0.44688 | transistors | met |
| 250 mV range, six DC levels, typical corner | at most 1 | 0.30843 | LSB | tt | 0.30843 | 0.30843 | transistors | met |
| 1.0 V range offset before any trim, reported only | no limit | 3.3338 | LSB | tt | -0.33291 | 8.834 | transistors | measured (stretch) |
| 250 mV range offset before any trim, reported only | no limit | 6.0005 | LSB | tt | -1.1662 | 17.5 | transistors | measured (stretch) |
| 1.0 V range, largest absolute DNL, model with block parameters of each corner and mismatch sample | at most 0.6 | 0.25206 | LSB | ff sample 20 | 0.0025243 | 0.25206 | model | met |
| 1.0 V range, largest absolute INL after endpoint offset and gain removal, model | at most 1.5 | 0.33938 | LSB | ff sample 20 | 0.0032062 | 0.33938 | model | met |
| 1.0 V range, missing codes, model | at most 0 | 0 |  | tt sample 1 | 0 | 0 | model | met |
| 250 mV range, largest absolute DNL, model | at most 0.6 | 0.25206 | LSB | ff sample 20 | 0.0025244 | 0.25206 | model | met |
| 250 mV range, largest absolute INL after endpoint offset and gain removal, model | at most 1.5 | 0.33938 | LSB | ff sample 20 | 0.0032062 | 0.33938 | model | met |
| 250 mV range, missing codes, model | at most 0 | 0 |  | tt sample 1 | 0 | 0 | model | met |
| 250 mV range input-referred noise, estimate from .noise of the sampling and amplify phases | at most 120 | 101.14 | uV | ff temp=85 | 66.556 | 101.14 | transistors | met |
| amplify-phase residue error 350 ns after a 1.0 V step, in LSB of the 1.0 V range | at most 0.25 | 0.018387 | LSB | ss | 0.018387 | 0.018387 | transistors | met |
| OTA loop phase margin, worst of the hold, amplify and both transfer configurations | at least 60 | 71.171 | deg | ff temp=85 | 71.171 | 80.344 | transistors | met |
| total power at 100 kS/s from every supply and reference, sequencer included | at most 300 | 191.21 | uW | tt | 191.21 | 191.21 | transistors, sequencer from gates and Liberty | met |
| 1.0 V range, largest code difference between the model without noise and the transistors on the six DC levels | at most 1 | 1 | LSB | tt | 1 | 1 | transistors and model | met |
| 250 mV range, largest code difference between the model without noise and the transistors on the six DC levels | at most 1 | 1 | LSB | tt | 0 | 1 | transistors and model | met |
| 1.0 V range SNDR of the model with noise, near-full-scale sine | at least 58 | 59.03 | dB | tt | 59.03 | 59.03 | model | met (stretch) |
| self-checking sequencer bench, codes that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | RTL, Icarus | met |
| conversions checked by the sequencer bench, both ranges | at least 2048 | 5608 |  | tt | 5608 | 5608 | RTL, Icarus | met |
| output bits that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL, Icarus | met |
| clock cycles after reset in which every output was checked | at least 40 | 124 |  | tt | 124 | 124 | RTL, Icarus | met |
| routing violations of the sequencer after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | OpenROAD flow | met |
| worst setup slack at the slow corner with a 5% derate | at least 0 | 72.321 | ns | tt | 72.321 | 72.321 | OpenROAD flow | met |
| worst hold slack at the slow corner with a 5% derate | at least 0 | 0.429 | ns | tt | 0.429 | 0.429 | OpenROAD flow | met |
| worst setup slack at the fast corner with a 5% derate | at least 0 | 73.974 | ns | tt | 73.974 | 73.974 | OpenROAD flow | met |
| worst hold slack at the fast corner with a 5% derate | at least 0 | 0.149 | ns | tt | 0.149 | 0.149 | OpenROAD flow | met |
| 1.0 V range, a column above full scale reads 1023 | at least 1023 | 1023 |  | tt | 1023 | 1023 | transistors | met |
| 1.0 V range, a column below zero scale reads 0 | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| 250 mV range, a column above full scale reads 1023 | at least 1023 | 1023 |  | tt | 1023 | 1023 | transistors | met |
| 250 mV range, a column below zero scale reads 0 | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| 250 mV range transfer of a full-scale input, error at the end of the phase, in LSB of the residue | at most 0.25 | 0.02984 | LSB | ff | 0.00080603 | 0.02984 | transistors | met |
| time between the last switch of one phase opening and the first of the next closing | at least 3 | 3.6599 | ns | ff temp=85 | 3.6599 | 6.3205 | transistors | met |
| top-plate switches open before the switches on x | at least 1 | 1.3804 | ns | ff temp=85 | 1.3804 | 2.3062 | transistors | met |
| switches on x open before every bottom-plate switch, so no signal charge is trapped on x | at least 1 | 1.4223 | ns | ff temp=85 | 1.4223 | 2.4269 | transistors | met |
| ph2 edge to the first switch of the new phase closing | at most 15 | 13.86 | ns | ss temp=-20 | 8.0099 | 13.86 | transistors | met |
| strobe to decision with 1 mV of overdrive, worst of both comparators and signs | at most 30 | 3.7956 | ns | ss | 1.6147 | 3.7956 | transistors | met |
| wrong decisions of the characterisation sequence | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| outputs between 10 % and 90 % of vdda from 30 ns after a strobe's rise to its fall, 16 strobes including 0 and +-5 uV of overdrive | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| time for which both inputs of the set-reset latch are low together, its forbidden state | at most 0 | 0 | ns | tt | 0 | 0 | transistors | met |
| largest rise of a decision node above vdda as the strobe falls | at most 100 | 76.057 | mV | ff | 68.231 | 76.057 | transistors | met |
| largest distance of y from VMID in the frozen noise configurations; the noise estimate is void beyond it | at most 50 | 18.608 | mV | ss temp=85 | 0.268 | 18.608 | transistors | met |
| OTA input offset, 3 sigma about the mean over mismatch, within the plan's budget | at least -3.7, at most 3.7 | 3.6109 | mV | ff, 3sigma of 20 samples | -3.5493 | 3.6109 | block decks | met |
| OTA systematic offset, the mean over mismatch, reported only | no limit | 0.059075 | mV | tt, mean of 20 samples | -0.0143 | 0.14515 | block decks | measured (stretch) |
| larger distance of the two comparator decision levels, with the ladder, from VMID +- Vref/4 | at most 36 | 6.641 | mV | ff sample 4 | 0.275 | 6.641 | block decks | met |
| doubling error epsilon of y = 2(1 + epsilon)y from held residues over +-0.5 V and every digit; DNL is near epsilon * 2^8, so 0.6 LSB needs 0.23 % | at least -0.23, at most 0.23 | -0.10131 | % | ff sample 5 | -0.10131 | 0.046896 | block decks | met |
| distance of the inputs of codes 50 and 974 from the clip, offsets included, worse of both ranges and ends | at least 0 | 12.928 | codes | ff sample 20 | 12.928 | 49.683 | model | met |
| doubling error epsilon of the drawn blocks at the typical corner without mismatch | at least -0.23, at most 0.23 | -0.038384 | % | tt | -0.038384 | -0.038384 | block decks | met |
| trimmed and averaged levels checked by the sequencer bench against its reference | at least 2048 | 2101 |  | tt | 2101 | 2101 | RTL, Icarus | met |
| 250 mV range, offset left after calibration at k = 7 with the model's noise, mean +- 3 sigma, model | at least -0.2, at most 0.2 | 0.17545 | LSB | ff, 3sigma of 20 samples | -0.16196 | 0.17545 | model | met |
| 1.0 V range, offset left after calibration at k = 7 with the model's noise, mean +- 3 sigma, model | at least -0.2, at most 0.2 | -0.18887 | LSB | ss, 3sigma of 20 samples | -0.18887 | 0.14621 | model | met |
| 250 mV range, offset before the trim at a black level of code 64, mean over mismatch, reported only, model | no limit | 6.5073 | LSB | tt, mean of 20 samples | -0.41277 | 18.553 | model | measured (stretch) |
| 250 mV range, offset before the trim, mean +- 3 sigma over mismatch, reported only, model | no limit | -23.87 | LSB | tt, 3sigma of 20 samples | -31.169 | 49.035 | model | measured (stretch) |
| 1.0 V range, offset before the trim at a black level of code 64, mean over mismatch, reported only, model | no limit | 4.5101 | LSB | tt, mean of 20 samples | 0.8526 | 9.7511 | model | measured (stretch) |
| 1.0 V range, offset before the trim, mean +- 3 sigma over mismatch, reported only, model | no limit | -14.39 | LSB | tt, 3sigma of 20 samples | -18.64 | 29.053 | model | measured (stretch) |
| 250 mV range, input-referred noise of the level averaged over M = 4, an estimate from the noise deck's .noise figures, model | at most 60 | 51.996 | uV | ff sample 14 | 34.628 | 51.996 | model | met |
| largest difference between level and 8 (code - black code) + 8 pedestal, transistors, 250 mV range | at most 0 | 0 | 1/8 LSB | tt | 0 | 0 | transistors | met |
| level_valid readings that are wrong, transistors | at most 0 | 0 |  | tt | 0 | 0 | transistors | met |
| offset left at the level nearest black after the trim, transistors, 250 mV range | at least -1, at most 1 | 5.12e-05 | LSB | tt | 5.12e-05 | 5.12e-05 | transistors | met |
| the sequencer's own power with both modes and its clock input, gate activity of the synthesised cells with the typical Liberty | at most 40 | 29.5 | uW | tt | 29.5 | 29.5 | gates, Liberty | met |
<!-- figures end -->

The power at tt is 129.0 µW from vdda, 32.7 µW for VMID, VREFP, VREFN and the bias current, each counted as drawn from vdda (|I|·VDDA), and 29.5 µW for the sequencer with its clock input. The sequencer's share comes from its gate activity in the second conversion after reset, weighed with the kit's typical Liberty, and its own transistor deck gave 12.7 µW for the same conversion, so the figure is conservative.

The noise is an estimate from `.noise` of the sampling, transfer, hold and amplify configurations, each frozen in one switch setting, because ngspice has no periodic noise analysis. Each phase is integrated from 100 kHz, and the OTA's noise from 10 Hz to 100 kHz, which is the same in every phase of one 10 µs conversion, is added as an offset would be, (G + 4)/G times its value at the OTA's input. The model's SNDR, trim residual and averaged noise use the same figures, including the 1.0 V range's own sampling and transfer configurations.

## Curves

The DNL and INL of the model at the worst corner and mismatch sample of the run above, in both ranges:

![DNL and INL of the model](linearity.png)

The model's output spectrum for a −0.5 dBFS sine in the 1.0 V range at the typical corner, with noise:

![Output spectrum of the model](spectrum.png)

The noise estimate of each phase above 100 kHz in the 250 mV range, and the OTA's noise below 100 kHz added coherently, each referred to the input, at each corner and temperature end:

![Noise by phase](noise.png)

The drawn OTA and switched-capacitor network (the network's capacitor array is a 4 × 8 array of half units with a ring of dummies, C1 and C2 cross-coupled at its centre):

![OTA layout](ota_layout.png)

![Switched-capacitor network layout](sc_network_layout.png)

The comparator (36.7 µm by 73.6 µm), with its input pair in ABBA order between dummies, the interleaved strips of its two loads, and the latch and set-reset logic mirrored about the centre line:

![Comparator layout](comparator_layout.png)

The reference ladder (36.2 µm by 108.5 µm), eight segments and two dummies side by side in one ring, with each tap's decoupling capacitor beside it:

![Reference ladder layout](ref_ladder_layout.png)

The phase generator (37.7 µm by 61.9 µm), its gates and delay cells in six rows under vertical metal3 tracks, the steering inputs at the top edge and the 22 enables at the bottom edge:

![Phase generator layout](phase_gen_layout.png)

## Model

The behavioural model in `model/` follows *Low-Power Architectures for Single-Chip Digital Image Sensors*, section 3.5.4, with the doubling written as 2(1 + ε):

| Step | Equation |
|---|---|
| Acquisition | y0 = G·(1 + δ)·(vin − VMID) + Voff1 + (G + 1)·n, with G = 1 or 4 |
| Residue cycle k = 1 to 9 | y(k) = 2·(1 + ε)·y(k−1) − D(k)·(1 + β)·Vref + Voff2 + 3·n |
| Digits 1 to 9 | D(k) = +1 above the high decision level, −1 below the low one, else 0, decided on y(k−1) |
| Digit 10 | decided on the amplify output of cycle 9, y(9) − Vhold − n |
| Code | code = (ΣD(i)·2^(10−i) + 1024) >> 1 |
| Group | m = (code1 + … + codeM)/M |
| Level | level = clip(8·m − round(B) + 8·pedestal, 0, 8191) |
| Calibration | B ← B + round((8·m − B)·2^−k), in units of 2^−10 LSB |

y is the held value at the end of each hold, and n the OTA's low-frequency noise, drawn once a conversion (its part below 25 kHz once a group), which enters like an OTA offset. White noise is added to y0 and to every y(k). Every parameter is taken from block decks at the run's corner and mismatch sample: δ and Voff1 of each range from two acquisitions, ε, β and Voff2 from a least-squares fit over held residues from −0.5 V to +0.5 V with every digit, the hold step Vhold from the same residues, both decision levels from a search with the comparators and the ladder, and the noise of each phase from the noise deck. The residue deck runs the OTA, the network, the phase generator, the ladder and both comparators with the sequencer's outputs from sources. DNL and INL come from every code transition, found by bisection on the model. With the doubling written this way the largest DNL is near ε·2^8, so 0.6 LSB asks for |ε| below 0.23 %.

The trim residual is the model's offset left at a black level of code 64 after more than 1024 calibrations at k = 7 with noise, the noise-averaged code of the black input less round(B)/8. The averaged noise is the input-referred noise of the level with M = 4 in the 250 mV range, from the noise figures with the low-frequency part below 25 kHz left unaveraged.
