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

