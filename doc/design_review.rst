Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification. Each finding below gives the case that
fails, its severity, the fix now in the design, and the test or run in this
project that covers it. A finding whose covering run is not built yet says so,
and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The OTA offset is not absorbed at the ends of the range. Top plates
       sample against VMID, so the transfer adds G·Vos, each hold Vos and each
       amplify 2·Vos, and the whole curve moves by (G + 4)·Vos at y. With
       10 mV the 250 mV range moves by 82 codes and the level at code 974
       reads 1023. The decision levels also move by 3·Vos.
     - serious
     - Offset budget (G + 4)·Vos ≤ 30 codes at 3σ (Vos ≤ 3.7 mV), input pair
       W·L ≥ 60 µm², the four top-plate switches of one size, 3·Vos in the
       decision-level budget.
     - ``dc_levels_1v`` and ``dc_levels_250m`` convert levels at codes 50 and
       974 and print ``lowest_code`` and ``highest_code``. The linearity
       bench prints ``range_margin_codes`` for every corner and mismatch
       sample, and the row ``range_margin`` holds it at zero or more.
   * - 2
     - An over-range conversion leaves charge on x for the next column,
       because x has no DC path and is no virtual ground while y is clipped.
       At 1.62 V a column at 1.35 V leaves −63 mV on x and the next column
       reads 6.6 LSB high.
     - serious
     - ``srst``, a tee switch from x to y whose middle node is held at VMID
       while open, resets the OTA as a follower in the sampling half of every
       acquisition. D(10) is strobed late in φ2 of cycle 9.
     - The DC-level decks run an over-range and an under-range conversion,
       each followed by levels on other columns, from reset with no initial
       conditions. ``ota_loop`` includes the reset configuration.
   * - 3
     - After a change of ``range_low`` one or two codes still leave in the old
       range, and no port says which.
     - minor
     - ``code_range`` leaves with every code.
     - ``seq_tb`` toggles ``range_low`` at random ticks and checks
       ``code_range`` of every conversion against the range in which it was
       sampled.
   * - 4
     - The settling budget used a 1.0 V amplify step, which does not occur in
       operation, and missed the 250 mV transfer at β ≈ 0.22.
     - minor
     - Both cases are budgeted. The 1.0 V amplify step stays the locked row.
     - ``settling`` prints ``error_lsb`` and ``transfer_error_lsb``.
   * - 5
     - The doubling error was budgeted with the mid-scale gain. At ±0.5 V
       residues 66 dB gives ε ≈ 0.46 % and DNL 0.58 LSB.
     - minor
     - Gain ≥ 72 dB at VMID ± 0.55 V.
     - ``ota_loop`` prints ``gain_hi_db`` and ``gain_lo_db``. The linearity
       bench takes ε from held residues over ±0.4 V and every digit, and
       the rows ``dnl_1v`` and ``dnl_250m`` hold the model's DNL.
   * - 6
     - The noise table had no flicker term, although Vos is not cancelled
       and flicker noise reaches the input like Vos.
     - minor
     - Flicker counted with the larger pair, total estimate 99 µV.
     - ``noise`` integrates from 10 Hz and prints each phase's contribution
       beside ``input_noise_uv``.
   * - 7
     - The last digit tolerates less than ±Vref/4: a code transition at a
       change of D(9) needs 2·t_hi − t_lo < Vref/4.
     - minor
     - Comparator offset ≤ 20 mV at 3σ, so each decision level stays within
       ±36 mV.
     - The residue deck finds both decision levels with the ladder in 20
       mismatch samples at tt, ss and ff, and the row ``decision_levels``
       holds each within ±36 mV. The model takes both levels of each
       sample, and its DNL rows hold the result.
   * - 8
     - At the end of φ2 the switches on x opened on the same late edge as
       the bottom-plate switches, so a bottom-plate switch could open first
       and leave signal-dependent charge on x (2 fC moves x by 2.9 mV, about
       0.9 LSB of DNL with the budgeted ε).
     - serious
     - ``phase_gen`` makes three copies of each phase. The top-plate
       switches and ``srst`` open on the early copy, the switches on x
       (``s1x``, ``s2x``, ``sax``, ``s3x``) on the middle copy, and every
       bottom-plate switch on the late copy. Every enable is two gates after
       its copy, so the order holds at the switches.
     - ``phase_gen_timing`` measures the order at every corner, and the
       rows ``phase_early_to_middle`` and ``phase_middle_to_late`` hold each
       step at 1 ns or more (1.28 ns and 1.44 ns at ff). The residue deck
       takes ε from one held value to the next with the enables in this
       order, and the row ``doubling_error`` holds it within ±0.23 % in 20
       mismatch samples at each corner.

Review of the first cut
-----------------------

The first cut, in which every block was a schematic, was reviewed against
the specification with its sign-off logs. Each finding below gives the case
that failed, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A clean clone ended in SIGNOFF FAIL, because all six DC-level runs
       passed signoff's 30-minute time-out. ngspice ran the decks at
       trtol=1, which it forces on decks with XSPICE devices.
     - serious
     - The converter decks share ``benches/converter_harness.spice`` with
       ``xtrtol=7`` and KLU, which halved a conversion with no code moved
       (design notes, run time of the converter decks). Each DC-level bench
       has ``minutes = 60``.
     - CI on a clean clone, with each DC-level run time in its closing note.
   * - 2
     - ``noise_250m`` read 155 µV at ff, 85 °C against 120 µV.
     - serious
     - A 60 kΩ resistor between each top plate and its VMID switch limits
       the bandwidth at which the sampling capacitors see the OTA's wideband
       noise (design notes, noise of the 250 mV range).
     - ``noise`` at every corner and both temperature ends, extracted, and
       ``transfer_settling``.
   * - 3
     - The reset configuration had the least phase margin (66.0° at ss,
       −20 °C) and was the most sensitive to capacitance on x, which the
       layout adds.
     - serious
     - The sampling resistors take C3 off y above a few MHz, which raised
       the reset margin. The OTA's own analog configuration holds its
       follower margin with the drawn network's load.
     - ``ota_loop`` on the extracted OTA and network, and
       ``follower_phase_margin`` in ``signoff/ota.toml``.
   * - 4
     - The planted OTA fault patched only the schematic, which stops being
       simulated once the OTA is drawn.
     - serious
     - The patch writes the same slip into ``cells/ota.spice`` and
       ``layout/ota.tcl`` and is rebuilt with ``make layout``. The new layout
       fault sits in the network's layout script and is caught by LVS.
     - The faults check of ``signoff/pudcyc.toml`` and of
       ``signoff/sc_network.toml``.
   * - 5
     - The offset ran from −0.3 to 19.3 codes in the 250 mV range, which
       with the OTA's 3σ offset brought the level at code 974 within one
       code of clipping at ff.
     - moderate
     - The top-plate switches to VMID are smaller (3/3.6 µm), so their
       injection is smaller, and their resistors send the rest of it to VMID.
       The offset now runs from −1.5 to 17.8 codes in the 250 mV range, and
       the range margin with the 3σ OTA offset is 1.3 codes at the upper end
       of that range at ff (design notes, offset of the top-plate switches).
     - ``dc_levels_1v`` and ``dc_levels_250m`` print ``offset_lsb``,
       ``lowest_code`` and ``highest_code`` at every corner.
   * - 6
     - Converting one level took half an hour, because the only way was the
       nine-conversion DC-level deck.
     - minor
     - ``make convert VIN=… RANGE=… CORNER=…`` converts one level in about
       five minutes and prints the code beside the ideal code.
     - Run by hand, not in CI.
   * - 7
     - The measurements of ``settling`` and ``phase_gen_timing`` and the
       worst-of-five choice of ``ota_loop`` had no known-answer tests.
     - minor
     - Tests on small circuits with known answers, in both orders wherever
       a worst is picked, and with missing inputs that must fail. The
       worst-of-five test found that ``compose`` read a negative margin
       wrongly, which is now fixed.
     - ``tests/test_settling_measure.py``,
       ``tests/test_phase_gen_timing_measure.py``,
       ``tests/test_ota_loop_worst.py``.

Review of the corner, layout and model work
-------------------------------------------

Before the corner, layout and model work, the plan, the locked limits and
the first cut were reviewed once more by reading and arithmetic. The
numbers follow that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - A quieter mirror cannot bring ``noise_250m`` under 120 µV. At ff and
       85 °C the first cut's terms gave 155 µV, and even a noiseless mirror,
       sink, nulling resistor and tail leave about 124 µV.
     - serious
     - The per-device split showed wideband OTA noise reaching the sampling
       capacitors above the loop's crossover. A 60 kΩ resistor between each
       top plate and its VMID switch limits that bandwidth (design notes,
       noise of the 250 mV range). The larger Miller capacitor was not
       taken, because it lowers only the in-loop part.
     - ``noise`` at every corner and both temperature ends, extracted, and
       ``transfer_settling``.
   * - 9
     - A command bench that pastes a deck after ``$SIGNOFF_HEADER`` keeps
       the deck's own ``.param vdd=1.8`` and ``.lib … tt``, so its ss and ff
       runs silently simulate 1.80 V or the typical process.
     - serious
     - ``model/deck.py`` assembles every block deck as signoff assembles a
       plain deck: header, netlist, the body without models, cells and title,
       then the corner's parameters last. Every deck that it runs prints the
       supply it ran at (``ran_vdd``, ``ran_vddd``), and the command fails
       when that differs from ``$SIGNOFF_VDD`` or ``$SIGNOFF_VDDD``.
     - ``tests/test_deck_assembly.py`` runs a deck written for 1.8 V at
       1.62 V and at 1.98 V, and fails a deck with a fixed supply.
   * - 10
     - The CPU time of the DC-level commands, 61 linearity runs and three
       mismatch rows of 60 runs each came to 40 to 70 minutes on 8 cores.
     - serious
     - The converter decks run at ``xtrtol=7`` with KLU. The mismatch rows
       take their figures from the linearity bench, whose runs they share,
       and the residue deck left the sign-off. Every bench's time-out is at
       least twice its measured time.
     - CI on a clean clone, with each long bench's run time in its closing
       note.
   * - 11
     - A planted fault aimed at a DC-level row reruns six half-hour runs.
     - serious
     - Faults aim at short benches: ``phase_margin`` (``ota_loop``),
       ``doubling_error_typical`` (one linearity run at tt, no samples),
       ``sequencer_bench`` (``seq_tb``), and LVS for the layout fault.
     - The faults check in CI.
   * - 12
     - A fault that patches only the schematic of a drawn block changes
       nothing that is simulated.
     - serious
     - Each circuit fault in a drawn block writes one slip into its
       schematic and its layout script and is rebuilt with ``make layout``:
       the nulling resistor at a tenth of its length in the OTA, and one of
       C2's half units entered as a dummy in the network.
     - The faults check in CI.


Review of the black-level trim, averaging and floorplan
-------------------------------------------------------

The black-level trim, the averaging mode and the stick floorplan were
reviewed by reading, arithmetic and a small model of the black-level update
before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A black level held in 1/8 LSB and moved by a shifted difference has a
       dead band of 2^k − 1 units. At k = 7 a rise of 10 codes gives
       8m − B = 80, which shifts to 0, so B never moves, and under 0.42 codes
       of noise truncation ratchets B by −1.3 LSB.
     - serious
     - B carries seven fraction bits below 1/8 LSB (20 bits), the update
       rounds half up, and level subtracts B rounded to 1/8 LSB.
     - ``seq_tb`` against its own reference, with steps of the black level
       at k = 0 and k = 7. The rows ``trim_residual_250m`` and
       ``trim_residual_1v`` on the model over 20 samples at each corner.
   * - 14
     - Modes sampled once a conversion split a group. With M = 4 and
       ``range_low`` rising in the second conversion, one mean holds codes
       of both ranges (154 LSB wrong), and a change of ``average`` from 8 to
       2 with the group counter at 5 never ends the group.
     - serious
     - ``range_low``, ``cal``, ``cal_shift``, ``average`` and ``pedestal``
       are sampled together, only in the last conversion of a group, and
       govern the whole next group.
     - ``seq_tb`` changes every mode input and ``range_low`` at random ticks,
       inside groups too.
   * - 15
     - The first calibration after reset loads B from the invalid first
       conversion (column 0, 1.0 V range). With ``cal``, ``range_low`` and
       M = 4 from reset, B loads 77 LSB wrong and decays over about 120
       frames.
     - serious
     - The first conversion after reset forms no group, calibration or
       level. Each range has a loaded flag, set by its first calibration,
       and until then level carries no subtraction.
     - ``seq_tb`` with ``cal`` high from reset, and ``seq_reset`` on
       ``level`` and ``level_valid``.
   * - 16
     - A 40 µm stick does not hold the planned capacitor array. One active
       column of 14 units lengthens x and puts 185 to 207 fF on it against
       the network's 190 fF row.
     - serious
     - Two columns of half units with dummy rows at both ends, top-plate
       switches at the OTA end, at most 20 fF of wire on x.
     - Not built yet. The network keeps its present layout until the stick
       is assembled, and ``sc_network_caps`` will hold the redrawn array.
   * - 17
     - The power bench would outgrow its time-out. It took 14 minutes, about
       10 of them in the sequencer's transistors, and eight black levels of
       20 bits would multiply those.
     - serious
     - Two black levels instead of eight. The sequencer's 832 cells at
       transistor level still took 39 minutes for the two conversions that
       reach a level, so the power bench takes the converter from the
       transistors with the sequencer as RTL, and the sequencer's share from
       its gate activity with the kit's typical Liberty. The transistor deck
       of the sequencer is a make target whose result is in the design
       notes.
     - ``power`` (``benches/power.py``), 1.0 minute in CI with a time-out of
       10 minutes.
   * - 18
     - 40 µW is not plausible for eight black levels of 20 bits, because
       every flip-flop is clocked every tick.
     - moderate
     - Two black levels, loaded only by a calibration group.
     - ``power_sequencer`` at tt, 29.5 µW from the gate activity and the
       Liberty, and 12.7 µW from the transistor deck of the same conversion
       (design notes).
   * - 19
     - A 700 µm stick cannot hold the blocks. The network and the OTA alone
       take 567 µm at 40 µm width.
     - moderate
     - A length target of 900 µm, with two black levels.
     - Not built yet. The assembled stick's height row will hold it.
   * - 20
     - The pedestal cannot undo the converter's own clip. A column whose
       offset is −10 codes reads 0 for black and for every signal up to
       10 codes, so B = 0 and the stripe stays.
     - moderate
     - The black level must sit above code 0 in both ranges by the margin
       that row 35 gives (datasheet, operating conditions).
     - ``tests/test_trim_model.py`` converts a black level at that margin
       with the worst offset and noise and finds no conversion at code 0.
   * - 21
     - 8m − B + 8·pedestal spans −8184 to 8688, so a 14-bit sum wraps a white
       pixel (m = 1023, B = 0, pedestal = 63) to black.
     - minor
     - A 15-bit signed sum before the clip.
     - ``seq_tb`` drives both clip ends, and a slipped copy with a 14-bit
       sum fails it.

Review of the converter as built
--------------------------------

The converter as first signed off was reviewed by reading it and by small
independent models of its arithmetic and its run times.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - ε was fitted over held residues of ±0.4 V only, while the
       ``doubling_error`` row and the datasheet say ±0.5 V, where the OTA's
       gain is lowest.
     - moderate
     - The residue deck's chains start at VMID ∓ 0.125 V, so with the digits
       −1, 0, +1 the held residues reach ±0.5 V. At tt ε moved from −0.060 %
       to −0.031 %, at ss from −0.005 % to +0.012 % and at ff from −0.011 %
       to −0.041 % (extracted OTA and network, no mismatch), well inside the
       row's ±0.23 %.
     - ``doubling_error``, ``doubling_error_typical`` and the DNL rows.
   * - 23
     - The model decided D(10) on a held residue, but the circuit strobes it
       late in φ2 of cycle 9, on the amplify output. An independent
       charge-balance model at A = 4000 with 4 mV of offset read one code
       apart at 13 of 1024 code centres.
     - minor
     - The residue deck measures the step of y at each hold edge, which the
       model takes as ``voff_hold_mv`` and removes from its last held value
       before the last decision.
     - A known-answer test in ``tests/test_model.py`` against a hand-written
       charge-balance converter, which the old form fails.
   * - 24
     - DNL read from 64 points a code is coarse. A true DNL of 0.196 LSB read
       0.204, and a code 0.0076 LSB wide was counted missing.
     - minor
     - Every transition is found by bisection on the model to 1e-7 LSB, and
       a code is missing only when its width is zero.
     - ``tests/test_model.py``, where the narrow code now counts as present.
   * - 25
     - The model took the 1.0 V range's transfer noise at the 250 mV figure.
     - minor
     - The noise deck has 1.0 V sampling and transfer configurations, which
       set ``noise_acquisition_1v_uv``.
     - ``noise`` and ``tests/test_block_figures.py``.
   * - 26
     - Noise below about 100 kHz is the same in every cycle of a conversion,
       but each phase was added as independent power, 102.2 µV at ff, 85 °C
       where a coherent sum of the part below 100 kHz gives about 107 µV.
     - minor
     - Each phase is integrated above 100 kHz, and the OTA's noise from
       10 Hz to 100 kHz is added as an offset with the factor (G + 4)/G that
       an offset carries to the input. The model draws it once a conversion,
       and its part below 25 kHz once a group.
     - ``noise`` at every corner and both temperature ends, and the
       averaged-noise row.
   * - 27
     - CI's run time. The power bench, listed first, started 50 minutes into
       the run, because signoff starts benches in the order of the rows that
       name them, locked rows first. The 61 linearity runs took 198 CPU
       minutes.
     - moderate
     - The residue deck runs with device bypass and a 20 ns largest step,
       and the decision search with shorter runs, which moved ε by at most
       0.015 % and the offsets by at most 0.11 mV. The power bench no longer
       simulates the sequencer's transistors (row 17), so it takes a minute
       wherever it starts. The longest runs, the DC-level decks, are named
       by the first locked rows and start first.
     - The clean-clone CI run of commit e974364: 31 minutes on 8 cores,
       DC-level runs 9.8 to 10.9 minutes starting at once, linearity runs
       0.9 to 1.7 minutes, power 1.0 minute, trim 8.2 minutes.
   * - 28
     - ``make convert VIN=abc`` ran into a fatal ngspice error.
     - minor
     - ``make convert`` checks that VIN is a number of volts from 0 to 1.98
       before anything is built or simulated.
     - ``tests/test_convert_input.py``.

Review of the drawn OTA and network
-----------------------------------

The converter with the OTA and the network drawn and the other blocks as
schematics was reviewed against its sign-off logs and by small runs of its
own. Each finding below gives the case that failed, its severity, the fix
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Magic's extraction counts the coupling between a MIM's plates besides
       the device, 11.41 fF on a lone 11.02 µm unit (4.6 %), and 51 fF of
       the OTA's 24 µm Miller capacitor. Without it the follower margin at
       ff, 85 °C was 60.6°.
     - moderate
     - The Miller capacitor is drawn 25 µm square. A longer nulling
       resistor was tried first and lost the margin at ss, −20 °C.
     - ``make mim-check`` takes each MIM's lone-unit coupling out of the
       extracted blocks and runs ``ota_follower`` and ``ota_loop``
       at ff, 85 °C: 63.9° and 69.4°, with every other block extracted and
       its MIMs corrected alike.
       ``tests/test_mim_uncount.py`` covers the removal, with a lone unit
       extracted by Magic.
   * - 30
     - At ff and −20 °C with every switch driver loaded, the non-overlap was
       3.18 ns and the steps between the copies 1.13 ns and 1.24 ns, while
       ``phase_gen_timing`` loaded 6 of the 22 enables with 25 fF, drove the
       steering inputs from ideal sources, timed no acquisition edge and
       ran at 85 °C only at ff.
     - moderate
     - The delay cells have a minimum-length inverter and a load on the
       PMOS side, whose delay moves 1.5 times from ff, −20 °C to ss against
       2.3 times, and the gap cells are longer. The bench loads every
       enable with its driver, its switch and 550 µm of metal2, drives
       ph2 and the steering inputs through a gate, and times nine edges of
       residue cycles and both acquisitions.
     - ``phase_gen_timing`` at every corner at −20 °C and 85 °C, and the
       block's own rows at ff, −20 °C in ``signoff/phase_gen.toml``, both
       extracted. ``tests/test_phase_gen_timing_measure.py`` checks the
       measurement on edges at known times, an overlap, swapped copies and
       missing edges.
   * - 31
     - At a few µV of overdrive the StrongARM latch took up to 33 ns to
       decide, with both inputs of its set-reset latch low together, and
       its decision nodes rose 0.25 V above vdda as the strobe fell. No
       bench strobed an overdrive between 0 and 0.1 mV.
     - minor
     - Minimum-length cross-coupled pair, 1 µm reset devices on the
       decision nodes, and drive gates that set the latch only while the
       other decision node is high.
     - ``comparator_char`` strobes 0 and ±5 µV at both taps, and the rows
       ``comparator_glitches``, ``comparator_set_reset_overlap`` and
       ``comparator_overshoot`` hold the outputs, the latch inputs and the
       overshoot at every corner, extracted.
       ``tests/test_comparator_char_measure.py`` plants a glitch, an overlap
       and an overshoot in a known-answer case.
   * - 32
     - ε moved by about 0.1 % when the residue deck's enables first came
       from the phase generator, and the mechanism was not traced.
     - moderate
     - Traced to the middle edge at the end of φ2, where ``s1x`` and
       ``s2x`` leave 4 to 9 mV on the floating x. ``s3x`` hands that charge
       to C3 as a step of 2.4 to 5.9 mV on y that depends on the residue
       and the digit. With the drawn phase generator the step carries
       −0.06 % to −0.13 % of ε and up to +0.18 % of β, which the residue
       deck and the model already include.
     - ``make deck-hold_trace`` and the design note on the step at the hold
       edge.
   * - 33
     - ``layout/sc_network.tcl`` said that the couplings t1 to b2 and t2 to
       b1 cancel, but they extract at 1.61 fF and 1.42 fF, which adds
       +0.03 % to C2/C1.
     - minor
     - The comment gives the extracted couplings. The network is redrawn
       for the stick, where the two runs can be made equal.
     - ``sc_network_caps`` holds C2/C1 within ±0.1 % of the drawn +0.18 %.
   * - 34
     - Stale comments: the OTA's slew and zero, the comparator's preamp
       level, and step comments in the network's script that chained facts
       with colons and semicolons.
     - minor
     - The comments give the present values or no number, and the step
       comments are short labels.
     - Reading the files.
   * - 35
     - The datasheet asked for the black level at least 24 codes above
       code 0, from an offset spread of about 6 codes at 1σ in the 250 mV
       range. With the three blocks drawn, the sign-off's mismatch draw
       gives 10.1 to 10.3 codes, and a converter 3σ below the lowest mean
       would clip a black level of 24 codes at 0, where it cannot be
       trimmed.
     - minor
     - The datasheet asks for 34 codes, which cover the lowest mean offset,
       three times this spread and three times the noise. The plan's 24
       codes stand in ``signoff/pending`` as a finding in a document that
       the project does not edit.
     - ``tests/test_trim_model.py`` converts a black level of 34 codes
       200,000 times on the model with that worst offset and noise, and
       none reads 0.
   * - 36
     - The datasheet's operating conditions gave vrefp − vrefn as 0.50 V,
       which is Vref, and kept the black level at 24 codes.
     - minor
     - The rows read 1.00 V, as the pins need, and 34 codes.
     - Reading the datasheet against its pins and trim section.
