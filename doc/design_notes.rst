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

Run time of the converter decks
-------------------------------

The whole DC-level decks passed signoff's 30-minute time-out on a clean
clone. ngspice tightens trtol from 7 to 1 in any deck with XSPICE devices,
and the sequencer's bridges are such devices. One conversion of
``dc_levels_1v`` at tt (11.6 µs) was run four ways through ``signoff sim``
with the held residue of each of the nine cycles printed: as it was
(266 s), with KLU (202 s), with ``xtrtol=7`` (159 s), and with both
(124 s). KLU moved nothing that was printed. ``xtrtol=7`` left the code at
415 and moved the held residues by at most 0.1 mV up to cycle 4, a
difference that then doubles each cycle to 1.6 mV in cycle 9, which is
6 µV or less referred to the input. The converter decks now share
``benches/converter_harness.spice``, which sets both options.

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

Noise of the 250 mV range
-------------------------

The row ``noise_250m`` (at most 120 µV, estimate) is worked in attempts, each
recorded here with its figures.

*Attempt 1, first cut.* The estimate was 115 to 155 µV on the schematic,
highest at ff, 85 °C (sampling 51, transfer 104, hold 88, amplify 53 µV).
Per-device ``.noise`` of the transfer at tt, 85 °C put 397 µV rms on C3, led
by the input pair. Halving the loop bandwidth with a larger Miller capacitor
was estimated to leave about 0.5 LSB unsettled and was not simulated.

*Attempt 2, sampling bandwidth.* The per-device split was repeated at ff,
85 °C for the hold as well as the transfer. In the hold, the nulling
resistor (249 µV at y), the second-stage sink (220 µV) and the tail
(198 µV) came close to the input pair (333 µV). These are wideband terms.
Above the loop's crossover the Miller capacitor ties n1 to out, the output
device acts as a diode, and the nulling resistor's noise reaches y with a
gain near one (Rz·gm6 ≈ 7). The sampling capacitors then see y through
nothing but the switch resistance, about 100 MHz of bandwidth. A larger
Miller capacitor lowers only the in-loop part, so the fix limits the
bandwidth of the sample instead. A 60 kΩ ``res_high_po`` now sits between
each top plate and its switch to VMID (s1m, s2m, sam, s3m), which gives a
30 ns time constant with 0.5 pF and leaves 16 time constants in a phase.
The resistors are outside every feedback loop, because the switches on x
connect to the top plates directly. On the schematic the estimate fell to
68.7 to 104.3 µV (ff, 85 °C: sampling 52, transfer 72, hold 45, amplify
31 µV), from ``signoff sim`` of ``noise`` at every corner. The phase margin
rose from 66° to 75.5° (worst, ff, 85 °C), because y no longer sees the
sampling capacitors directly, and ``settling`` read 0.015 LSB at ss against
0.0004 LSB before, still far inside 0.25 LSB.

The resistor was first placed on the VMID side of the switch. That moved
the held value of the settling bench's transfer by −11 mV at ff, because the
switch's channel charge could no longer leave through a stiff VMID and went
into the capacitor. On the capacitor side, VMID takes the charge, and the
held value moved by +1.2 to +1.9 mV over the three corners against +0.2 to
+6.1 mV without the resistors.

With the OTA and the network drawn and extracted, ``signoff run`` at commit
62a710c gives 66.5 to 100.8 µV (ff, 85 °C), so the row is met in this
second attempt. Extraction moved the estimate at ff, 85 °C from 104.3 to
100.8 µV, and the worst phase margin, always the reset configuration, from
75.5° (ff, 85 °C) to 74.0° (ss, −20 °C). ε from the residue bench stayed
within −0.19 % and +0.013 % over 20 samples at each corner.

Offset of the top-plate switches
--------------------------------

The offset of the first cut grew with the corner, from −0.3 codes at ss to
19.3 codes at ff in the 250 mV range, and the OTA's systematic offset was
near zero (y rested 0.07 mV from VMID in the reset at ff, 85 °C). The
growth comes from the top-plate switches. Their PMOS, sized for resistance
at VMID, carries more channel and overlap charge than the NMOS, and the
imbalance grows with the supply. With the sampling resistors in place the
mid-scale offset of ``make convert`` in the 250 mV range was +13, +4 and
+28 codes at tt, ss and ff, so the resistors made it worse. The resistors
now set the sampling bandwidth, so the switch's own resistance matters
little, and a smaller pair injects less. At 1/1.2 µm the offset was −22,
−24 and −14 codes, and at 3/3.6 µm, which the four top-plate switches now
use, it is −3, −10 and +9 codes.

Load of the OTA's follower row
------------------------------

The first stand-in load of the OTA's own row (1.5 pF on out and 0.5 pF on
inn) missed 60° at ff, 85 °C (52.8°) on the schematic and extracted, while
the reset configuration of ``ota_loop`` with the real network read 67° or
more. The load had been guessed before the network was drawn. The row now
uses 0.5 pF on out, C3 as if it sat on y directly, and 0.2 pF on inn, which
covers the 120 to 169 fF that the drawn network puts on x.

Capacitance on x of the drawn network
-------------------------------------

The network's row on x first held the 151.8 fF of the schematic's
estimated wire loads. The drawn network with the sampling resistors puts
159 to 169 fF there, about 19 fF of it the bodies of the resistors on t1
and t2, which hang on x in the amplify configuration. The converter rows
are judged with this drawn network, and the row now holds 190 fF, which
leaves about 12 % to a redrawn layout.

Crossed corners
---------------

Each block's shortest bench (``ota_loop``, ``settling``,
``phase_gen_timing``, ``comparator_char`` and ``residue``) was run once, with
the OTA and the network extracted, at seven corners where process, supply,
temperature and passives pull apart (``make crossed``, corners in
``benches/crossed.toml``): ss at 1.62 V and 85 °C with high R and C, ff at
1.98 V and −20 °C with low R and C, ff at 1.62 V and 85 °C with low R and C,
ss at 1.62 V and −20 °C with low R and C, ff at 1.98 V and 85 °C with high R
and C, and sf and fs at 1.62 V and −20 °C. Every row of those benches was met
and no block stopped working. The closest were ``phase_delay`` at 14.81 ns
(limit 15) for ss with low R and C, ``phase_nonoverlap`` at 3.22 ns (limit 3)
for ff at −20 °C, and the reset-loop phase margin at 66.2° (limit 60) for ss
with low R and C. ε stayed between −0.22 % and −0.07 %. The largest cycle
offset, 16.8 mV at y, came at ff, 1.62 V and 85 °C, where the NMOS of the
top-plate switches has the least gate drive against its PMOS. The run, at
commit d64836f before CA's resistor was halved, took 814 s on a loaded
machine and is not part of CI.

Gain error of the 250 mV range at ss
------------------------------------

The first whole run with the drawn network read 1.85 LSB in
``dc_levels_250m`` at ss (limit 1.5), with a gain error of −1.0 % and codes
53 and 966 for the levels of codes 50 and 974. CA had one 60 kΩ resistor for
its four half units, so its sampling time constant was twice that of C1 and
C2, and at ss with high resistance it had not settled when its top-plate
switch opened: its top plate read 0.59 mV from VMID at the end of the
sample in the settling bench, where C1 and C2 were within 0.06 mV. CA's
resistor is now half as long (30 kΩ). ``make convert`` at ss in the 250 mV
range then gave codes 50 and 972 for the same two levels.

OTA offset of the drawn pair
----------------------------

The row ``ota_offset`` holds the OTA's input offset within ±3.7 mV at
3σ about the mean over 20 samples. With the first drawn OTA (pair 35/2.6,
mirror 90/1.2) σ was 1.29 mV and the bounds reached −4.46 mV at ss. A
200-seed run of a follower on the schematic gave σ = 1.15 mV, so the 20
fixed samples had drawn high, and the budget had no margin either way.
Splitting a device into fingers does not change its σ, because the kit
draws each finger's threshold with a spread that scales as 1/√(W·L) and
the fingers average back to the whole device's σ.

The pair is now 42/2.6 and the mirror 150/1.2, with the output device
widened to 112/0.5 so that it stays at twice the mirror's current
density. The 200-seed σ falls to 0.86 mV, and the 20 samples give
−1.97 to +2.11 mV at 3σ about the mean. A wider pair was tried
(70/2.6): its σ was lower still, but the gate capacitance on x took the
reset loop's phase margin below 60° at three of six corners. At 42 µm
the OTA's own follower margin at ff and 85 °C is 62.6°, so the pair
should grow no further at this length.

Bound on the doubling error
---------------------------

The row ``doubling_error`` first held ε within ±0.47 %, the figure that the
specification gives for 0.6 LSB of DNL. That figure follows the thesis,
which writes the doubling as 2 + ε, while this project writes it as
2(1 + ε), so the same DNL comes from half the ε. The model's known-answer
tests showed it: ε = 0.25 % gives 0.62 LSB of DNL, near ε·2^8. The rows
``doubling_error`` and ``doubling_error_typical`` now hold ε within
±0.23 %, and the next note shows how the design was brought inside it.

Planted fault that moves ε
--------------------------

The first choice was the OTA's output device drawn at the minimum length
(0.15 µm for 0.5 µm), which gave ε = −0.41 % on the schematic. The OTA's
layout script places its gate contacts for the lengths it was written
for, so the shorter device shorted ``out`` to ``vdda`` and LVS, not the
model, caught the slip. The fault now enters one of C2's half units as an
inner dummy, in the schematic and in the network's array map alike, which
LVS matches and which gives ε = −24.9 % at tt.

Doubling error at ff with mismatch
----------------------------------

With the model's parameters taken from the phase generator and the drawn
core, ε was −0.12 % to −0.16 % without mismatch at tt and ff and −0.10 %
at ss, and the network's capacitor draw spread it by about ±0.1 %. The
worst of 60 samples reached −0.255 % (first OTA, ff sample 3) and then
−0.240 % (OTA with the larger pair, ff sample 20), which gave 0.63 LSB of
DNL against 0.6. The larger OTA raised the gain at ss by 1.2 dB and moved
ε without mismatch at ff from −0.153 % to −0.120 %, so the OTA's finite
gain at 85 °C set most of ε. The residue deck with behavioural enables had
read ε 0.1 % less negative, but its offsets missed the transistors' codes
by two codes, and the deck with the real phase generator matches them
within one.

C1's two half units are now drawn 11.01 µm square against 11.02 µm for
every other unit, so C2/C1 − 1 is +0.18 % by design (+0.21 % extracted).
That moves ε up by about half as much and the reference gain β by the
full amount, which the model showed to lower the DNL further. A trial
with C2's units drawn larger instead broke a metal3 spacing rule beside
the array's channel, so C1 was made smaller, which leaves every spacing
as it was. The network's own row ``c2_c1_ratio`` now holds the ratio
within ±0.1 % of the drawn +0.18 %. In the sign-off of commit 0f0aefc,
ε runs from −0.102 % to +0.042 % over the 60 samples and the model's
worst DNL is 0.25 LSB in either range.

Hold step and the last digit
----------------------------

The model first took D(10) from the value that C3 would hold after cycle 9.
The circuit strobes D(10) late in φ2 of cycle 9, on the amplify output, so
the model read one code apart at some code centres. The residue deck now
reads y 5 ns before each hold edge as well as at the end of each hold, and
the model decides D(10) on the last held value less the mean step between
the two (``voff_hold_mv``). At tt the step is 3.87 mV while the OTA offset
is 0.03 mV, so most of it is the charge of the hold switches, and at ff it
runs from 2.9 to 6.0 mV with the residue.

Spread of the trimmed offset
----------------------------

The first estimate of the black level's spread after a calibration at
k = 7 was 0.048 LSB (0.026 LSB of calibration noise, 0.036 LSB from rounding
B to 1/8 LSB). The model gave 0.055 LSB over 2000 seeds. The target of
each update, 8·m shifted by seven bits, has its seven low bits at zero, so
a rounded update at k = 7 stops anywhere within ±64 units (±1/16 LSB) of
the target, and B sits near the edges of its rounding to 1/8 LSB more
often than a uniform spread would. Three times 0.055 LSB leaves about
0.035 LSB of the ±0.2 LSB row for the mean of a corner. In the sign-off of
commit e313e9b σ ran from 0.036 to 0.062 LSB over the corners and ranges,
and the 1.0 V range at ff reached −0.181 to +0.193 LSB, so the row is met
with little margin there. Before the trim the same samples spread by σ of
3.5 to 5.9 codes.

Transistor run of the larger sequencer
--------------------------------------

With the trim and averaging the synthesised sequencer grew from 157 cells
(43 flip-flops) to more than 800 (139 flip-flops). A deck that loaded the
kit's models with ``.lib`` had printed nothing after 10 minutes and held
4 GB, while the same deck through signoff's header started its transient
after about 75 s and held 6 GB. Its run time grows with the number of
devices, not with their activity: the first 10 µs after reset took 577 s
on one otherwise idle core, so the second conversion, the first one that
forms a level, needs about 20 minutes, and more under the sign-off's load.
Within the converter's deck the sequencer's edges would also set the time
step of the analog blocks. The power bench therefore takes the converter
from the transistors, with the sequencer as RTL, and the sequencer's share
from its gate activity over the second conversion (Icarus with the kit's
cell models) weighed with the kit's typical Liberty in OpenSTA, which runs
in seconds. The report counts no power on nets that ports drive, so the
clock net's load of 0.26 pF is added as C·V²·f (3.4 µW).

The sequencer's transistor deck, ``make deck-power_sequencer``, stays as a
cross-check. Its tolerances were measured on the first 3 µs after reset of
the old netlist against reltol = 1e-4 alone (4.20 µW, 138 s): reltol = 1e-3
gave 4.29 µW in 98 s, reltol = 3e-3 gave 5.33 µW, trtol = 3 gave 5.09 µW,
and reltol = 1e-3 with abstol = 1e-10 and chgtol = 1e-13 gave 3.74 µW in
46 s, 11 % low. reltol = 1e-4 with abstol = 1e-10 and chgtol = 1e-13 gave
4.33 µW in 68 s, which the deck keeps. Device bypass and ``noopiter`` took
4.2 µs of the new netlist from 274 s to 217 s and moved its power from
13.109 µW to 13.129 µW.

On the 832-cell netlist of commit e313e9b the transistor deck gave
12.67 µW over the second conversion (level formed at its last edge, 39
minutes on one core beside the sign-off), against 29.5 µW from the gate
activity and the Liberty in the power bench. Most of the difference is the
flip-flops' internal power, which the Liberty gives as about 0.17 µW for
each flip-flop at 4 MHz, so the bench's figure is the conservative one.

Width of a cosimulated port
---------------------------

With the trim's 14 new outputs the sequencer's cosimulated output vector
grew to 39 bits, and ngspice then hung in an endless loop at the first
step. The Icarus side of ``d_cosim`` carries at most 32 bits a port, so the
wrapper now has two output vectors, ``out_vec`` (25 bits, as before) and
``level_vec`` (14 bits), whose nodes follow each other in the harness.

Double-counted MIM plate capacitance
------------------------------------

Magic's sky130A rules extract the coupling of a MIM's metal4 top-plate
wiring to its metal3 bottom plate besides the ``cap_mim_m3_1`` device,
whose model already holds the capacitance between the plates. A lone
11.02 µm unit drawn by the kit's generator extracts 11.41 fF between its
plates, about 4.6 % of the device, and the same plates drawn without the
MIM layers extract the same coupling. Ratios of equal units are not
affected, but a lone capacitor is overstated, and the OTA's 24 µm Miller
capacitor carried 51.1 fF of it.

``make mim-check`` extracts the OTA and the network, takes each MIM's
lone-unit coupling out of the extracted netlists with
``scripts/mim_uncount.py`` and runs ``ota_follower`` and ``ota_loop`` at ff,
85 °C. With the 24 µm capacitor the follower read 60.6° (extracted, without
the double count), against 62.6° in the sign-off's netlist. A nulling
resistor of 8.6 kΩ in place of 7.2 kΩ lifted the follower to 64.1° at ff
but dropped it to 45.5° at ss, −20 °C, so the resistor was kept. The Miller capacitor is now drawn 25 µm square (1.27 pF), and
``make mim-check`` reads 63.9° for the follower and 69.4° for the worst
loop of ``ota_loop`` without the double count, with every block extracted
and each MIM's plate coupling taken out of the OTA, the network, the ladder
and the comparators. The
OTA's own sign-off reads 65.9° with Magic's netlist, and the settling row
at ss moved from 0.014 to 0.018 LSB.

Step at the hold edge
---------------------

Each residue moves by a few millivolts between the end of its amplify phase
and the hold that follows, and the move depends on the residue and on the
digit. ``make deck-hold_trace`` converts two chains of the residue deck and
reads x and y after every enable edge around six hold edges. With every
block extracted, x sits within 0.1 mV of its virtual ground until the
middle edge at the end of φ2, where ``s1x`` and ``s2x`` open, and 0.5 ns
later it floats 4.1 to 8.9 mV below VMID. The later edges (the reference
switch, ``s1m`` and ``s2m``) move the floating x by up to 0.8 mV more, and
``s3x`` then hands that charge to C3, which moves y by 2.4 to 5.9 mV. The
middle edge therefore makes most of the step, and its dependence on the
residue and on the digit is already in the charge that it leaves on x. The
likely cause is that the channel charge of ``s1x`` and ``s2x`` splits
between x and the top plates of C1 and C2 by the impedance behind each
plate, which is y behind C1 and the reference switch in use behind C2, so
that the split follows the residue and the digit.

A fit of the six steps as offset, residue and digit terms gives the step's
share of the doubling error and of the reference gain β, from
``make deck-hold_trace`` at each corner with every block extracted. The
last column comes from the same deck with the phase generator and the
comparator as schematics, before they were drawn, so the drawn phase
generator changes the shares little.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Per volt of residue (mV)
     - ε share (%)
     - β share (%)
     - ε share, schematics (%)
   * - ss
     - 2.69
     - −0.60
     - −0.060
     - +0.025
     - −0.063
   * - tt
     - 3.95
     - −0.88
     - −0.088
     - +0.080
     - −0.106
   * - ff
     - 5.09
     - −1.33
     - −0.133
     - +0.180
     - −0.151

The hold step is part of every held residue, so the residue deck's ε and β
already include it, and so do the model's DNL and INL rows. Its share is of
the size of the 0.1 % by which ε moved when the residue deck's enables first
came from the phase generator instead of ideal sources, which points to the
edges of the phase generator as the mechanism of that move.

Comparator near zero overdrive
------------------------------

With the cross-coupled pair at l = 1 µm the StrongARM latch sat with both
decision nodes near 0.6 V, where its NMOS barely conduct, and a few µV at
the input took 23 to 33 ns to resolve at ss. Both inputs of the NAND
set-reset latch were low for that whole time, its forbidden state. The pair
is now at minimum length, which resolves the same inputs in about 3 ns, and
each side's drive gate sets the latch only while the other decision node is
still high, so the two latch inputs are never low together.
``comparator_char`` strobes 0 and ±5 µV at both taps and holds the outputs
clean from 30 ns after each strobe to its fall, and the time both latch
inputs spend low at zero. The first circuit gave 53 to 129 ns of that
overlap in the same bench at ss, although its outputs had settled by 30 ns
in that run, so the overlap row, not the glitch row, is the one that finds
the old circuit every time.

Comparator overshoot
--------------------

As the strobe fell, the losing decision node and the inner nodes rose fast
and coupled through the gate area of the l = 1 µm pair into the held node,
which only a minimum reset device clamped, so it reached 0.25 V above vdda.
The minimum-length pair and 1 µm reset devices on the decision nodes bring
it to 42 mV on the schematic and 68 to 76 mV extracted.

Imbalance of the drawn latch
----------------------------

The first drawn comparator decided one way whatever its input, because its
decision nodes carried 15.9 fF and 17.9 fF of wiring, and with this latch
1 fF on one node moves the threshold by about 1 mV at the input. Every
mirrored pair of nets is now drawn as mirror images: the two nets of a pair
share a track height, each decision node has a spine on each side joined
by a metal4 bridge, and the ring taps sit on the outer sides. The two
nodes now differ by 0.07 fF. The tail drawn as two 3 µm fingers gave 15 %
less preamp current, because the narrow fingers fall in another model bin,
so it is one 6 µm finger as in the schematic.

Mirror placement of the ladder's capacitors
-------------------------------------------

The first ladder layout put the mirrored decoupling capacitor 16.05 µm too
low, because Magic's ``sideways`` moves the instance as well as flipping
it. The script now measures the flipped instance and moves it onto the
mirror image of the other one.

Delay cell of the drawn phase generator
---------------------------------------

The first delay cell, a 1 µm long inverter into a MOS load, was 2.2 to 2.3
times slower at ss than at ff, −20 °C, because its long channels make the
current depend steeply on the supply and the threshold. Its close delay at
ss was already 14.9 ns against 15, so the cells could not be lengthened for
the ff margins. The cell now has a minimum-length inverter, a 1 µm charging
PMOS and most of its load on the PMOS side, which brings the ratio of the
slow edge to about 1.5. A 0.42 µm charging PMOS gave 2.2 to 2.4, and a
0.42 µm discharging NMOS added 2 ns to the close delay at ss in the
acquisition, where a middle copy closes the first switch. The extracted gap
came out about 0.6 ns longer than the schematic's, so the final sizes were
set on the extracted layout.

A rebuild of the phase generator from the kit's standard cells, placed and
routed by the stock flow, met its timing rows but extracted to about 1,400
transistors against 232, and made the model's residue deck 5.6 times slower
(356 s against 63 s at tt), which the converter's CI cannot afford. Its
delays were inverters into the gates of 16-finger inverters, because the
kit's delay cells slow by 2.3 to 2.6 times from ff, −20 °C to ss, and
``dlygate4sd3`` stopped ngspice at ss with a model-check error on its
0.42 µm ``pfet_01v8_hvt``. The drawn block keeps the hand-sized gates, and the residue deck
with it extracted takes 1.19 times as long as with its schematic.

What extraction of the last three blocks moved
----------------------------------------------

The comparator, the ladder and the phase generator are now drawn and
simulated extracted with the OTA and the network. Each pair of figures
below comes from the same deck with the blocks' schematics and with their
extracted layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Run
   * - Decision levels against VMID ± Vref/4 at tt, ss and ff (mV), high
       and low
     - −0.25, −0.35, −0.15 and +0.26, +0.18, +0.35
     - +0.27, +0.18, +0.37 and −0.22, +0.20, −0.13
     - ``decision_levels`` of ``benches/convert.toml``, whose search
       resolves 0.5 mV
   * - Comparator decision with 1 mV of overdrive at tt, ss and ff (ns)
     - 0.60, 1.02, 0.43
     - 2.22, 3.80, 1.61
     - ``comparator_char``
   * - Kickback at y at tt, ss and ff (mV), and what is left when the
       comparators are read (mV)
     - 2.27, 1.83, 3.26 and 0.08, 0.08, 0.06
     - 2.55, 2.43, 3.92 and 0.10, 0.10, 0.09
     - ``comparator_char``
   * - Non-overlap at tt, ss, ff and ff at −20 °C (ns)
     - 3.75, 5.28, 3.20, 3.33
     - 4.44, 6.34, 3.67, 3.84
     - ``phase_gen_loaded`` of ``signoff/phase_gen.toml``
   * - ph2 edge to the first switch closed, same corners (ns)
     - 7.89, 10.96, 6.57, 6.64
     - 9.81, 13.89, 8.03, 8.10
     - ``phase_gen_loaded``

The wiring of the drawn phase generator lengthens every delay, so its
sizes were set on the extracted layout, and the schematic with the same
sizes has thinner margins than the layout. Moves of the decision levels
stay within the search's step, far inside the ±36 mV that the last digit
tolerates.

On the DC-level decks, the sign-off of commit e974364 (OTA and network
drawn, the other blocks schematics) read errors of 0.31 to 0.82 LSB in the
1.0 V range and 0.39 to 0.46 LSB in the 250 mV range, with offsets before
the trim of −0.17 to +8.17 and −1.17 to +16.33 codes from ss to ff. The
CI run of commit 082e64c, with all five blocks extracted, the 25 µm Miller
capacitor and the mended comparator, reads 0.45 to 0.49 LSB and 0.31 to
0.70 LSB, with offsets of −0.33 to +8.83 and −1.17 to +17.50 codes, and the
model still agrees with the transistors within one code at every corner.
The power at tt rose from 186.0 µW to 191.2 µW, all of the 5.2 µW from
vdda.

Spread of the offset between converters
---------------------------------------

The sign-off's 20 fixed-seed mismatch samples are drawn device by device in
netlist order, so every change of a netlist ahead of the OTA's devices gives
the OTA a new draw. With the comparator, the ladder and the phase generator
drawn, the OTA's offset over the 20 samples has σ = 1.16 mV (CI run of
commit 082e64c), where the earlier sign-off's draw had 0.65 mV. The same
residue deck with the comparator, the ladder and the phase generator as
schematics, run with 20 samples at tt, gave σ = 1.0 mV, and 200 seeds of the OTA alone
had given 0.86 mV, so the OTA's offset is near 0.9 to 1.0 mV at 1σ and the
new draw is a high one. The row ``ota_offset`` reads −3.55 to +3.61 mV
against ±3.7 mV, and the offset before the trim spreads by σ = 10.1 to
10.3 codes in the 250 mV range. The black level that the datasheet asks of
the sensor rose from 24 to 34 codes above code 0, which covers the lowest
mean offset of a corner, three times this draw's spread and three times
the noise (``tests/test_trim_model.py``).
