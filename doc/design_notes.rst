.. ---------------------------------------------------------------------------
.. design_notes.rst     Design failures met and how each was fixed
.. ---------------------------------------------------------------------------

====================
Vetleap design notes
====================

Each entry gives a failure met while the filter was designed, its cause and
its fix. Every figure comes from the schematic with estimated wire loads,
from a ``signoff sim`` run of the named bench, unless another run is named.
A figure said to be extracted comes from the int1_loop bench of
``signoff/aaf_int1.toml`` on the extraction of the drawn INT1. The model
figures of section 6 come from the model bench, which compares the model
with the transistor filter (INT1 extracted, the rest schematic), and the
figures of section 7 come from the ready bench, which runs the RTL around
the model.

1. Circuit
==========

1.1 INT3 phase margin in the 10 kHz range
-----------------------------------------

The first run of the stab bench at tt gave 58.1 deg on the differential loop of INT3
in the 10 kHz range, against 60 deg. The four switched groups of the 10 kHz
range make the feedback factor at the virtual ground larger than in the
40 kHz range, because 24 pF of feedback then faces the same input
capacitance, so the loop crosses over higher and closer to the second pole
set by the 4 pF load. The nulling resistor was raised from about 8.4 kOhm to
about 11 kOhm, which puts its zero near 10 MHz, and the margin rose to
65.1 deg at tt.

1.2 Phase margin at the corners
-------------------------------

With the 11 kOhm nulling resistor a whole ``signoff run`` gave 56.6 deg for
INT2 at slow_cold and 57.6 deg for INT3 at fast_hot, both in the 10 kHz
range. INT2 carries no 4 pF load, and above the nulling zero its loop
flattens near unity, so its crossover moves out to 49 MHz. INT3 at fast_hot
has its second pole too close to crossover. One nulling resistor cannot
serve both loads, and the poly resistor moves the wrong way over the
corners: it is highest at slow_cold, where both stages' gm are highest, and
lowest at fast_hot, where gm2 is lowest, so the zero sat at 9.7 MHz and
16 MHz (computed from the operating points of those runs).

An nfet_01v8 (0.84/1) now sits across each nulling resistor with its gate at
vdd, so its gate-source voltage is the second stage's source-gate voltage
and its resistance falls as gm rises. The poly part was lengthened to about
14 kOhm, and the zero, computed in the same way, stays between 11 MHz and
14 MHz over the corners. The
second stage was widened to 60/0.35 with 40 uA per side for more gm2, and
the Miller capacitor grew to 1.82 pF. In the next whole ``signoff run`` the
worst margins became 69.9 deg (differential) and 58.9 deg (common mode), and
the power at tt rose from 536 uW to 590 uW.

1.3 One op-amp design for three loads
-------------------------------------

The plan splits the supply current as INT3 130 uA and INT1, INT2 55 uA each.
All three integrators use the same aaf_ota, sized for the 4 pF load of INT3,
so each draws about 100 uA and the filter 328 uA at tt (590 uW in the
power bench). This is
inside the 750 uW row, and INT1 and INT2 carry margin they do not need.

1.4 Common-mode loop broken at the CMFB input
---------------------------------------------

Breaking the common-mode loop at the CMFB pair gate in the stab bench at tt
gave a return ratio of
about -330 at 1 kHz, so the phase margin read from it was meaningless. With
the CMFB open, the path from the outputs through the integrating capacitors
to the input pair's tail is itself a positive loop with a gain above one,
and the CMFB loop is measured around an unstable remainder. The sense chains
were given their own ports (senp, senn), which every integrator ties to its
outputs, and the stab bench breaks the common mode at the op-amp outputs
with the sense ports on the far side. The break then cuts both paths, and
the margin at tt read 54.7 deg.

1.5 Bias mirror outputs 22% high
--------------------------------

The first bias tree set its 2.5 ratio with nf=2 against nf=5 on the same
width, and the two devices fell into different model bins, so each output
gave 6.09 uA instead of 5 uA in the single-cell check
(``benches/blocks/bias_check.sp``, run by hand in ngspice). The ratio is now
made with unit devices repeated by mult, which keeps one bin, and the same
check gives 4.96 uA at tt.

1.6 Bank switch resistance near its budget
------------------------------------------

The first series switches (nfet_01v8_lvt 4/0.15 with pfet_01v8_lvt 8/0.35)
measured 2.24 kOhm at slow_cold against 3 kOhm in the single-cell check
(``benches/blocks/bank_check.sp``, run by hand in ngspice with the ss models
at 1.62 V and -20 C). They were widened to 5 and 10 um, which gives
1.67 kOhm in the same check.

1.7 Output common mode on non-unit ratios
-----------------------------------------

The first CMFB balanced its tails (4.3/4) against the 8/4 mirror unit and
its diodes (4.95/2) against the 16/2 loads, so the output common mode sat
+8.1 mV from vcm at slow_cold and -5.0 mV at fast_hot, and the 16 kOhm
degeneration took most of the CM loop gain. Every tail, load, diode and
CMFB device is now built from one NMOS unit (24/1.5) and one PMOS unit
(20/2.5, two fingers), and the degeneration is gone. The op-amp alone
(``benches/blocks/ota_check.sp``, run by hand in ngspice with the kit's tt,
ss and ff sections) then sits 0.11 to 0.28 mV from vcm at tt, ss at -20 C
and ff at 85 C.

1.8 Tail headroom with standard-threshold devices
-------------------------------------------------

The first op-amp kept 69 mV of Vds - Vdsat on its main tail at slow_cold.
A redesign with nfet_01v8_lvt input and CMFB pairs had the headroom, but the
specification names nfet_01v8 and pfet_01v8 for the op-amp, so the pairs
went back to nfet_01v8. A scratch ngspice sweep of a pair at ss, 1.62 V,
-20 C with vcm 50 mV low gave 88 mV with a 96/2 pair and the 24/3 tail,
and 121 mV with a 192/1 pair and a tail of W/L 32. The NMOS unit became
24/1.5 (the same 36 um2 as before, with a lower Vdsat), and both pairs are
192/1 in eight fingers. ``ota_check.sp`` gives 122 mV on the main tail and
121 mV on the CMFB tail at ss and -20 C with vcm 50 mV low, and 162 mV at
vcm.

1.9 Gain margin of INT2
-----------------------

With the replica-biased nulling transistor (20/0.5 in the final cell) the
differential margins were far above 60 deg, but INT2, which carries no
external load, kept a shelf of loop gain above the zero. Once the bank's
bottom-plate estimate was brought down to the extracted value (1.10), the
stab bench on the schematic gave 8.1 dB of gain margin for INT2 at
fast_hot with a 14/0.5 nulling transistor. A 28/0.5 transistor lifted it
to 16 dB but dropped INT3's margin to 54.3 deg at slow_cold_rc_fast. The
final cell has 20/0.5 with two Miller units of 26 um (2.7 pF), which in the
same bench gives at least 12.1 dB (INT2, fast_hot) and 65.6 deg (INT3,
10 kHz range, slow_cold_rc_fast). The loop's unity-gain frequency fell to
5 to 8 MHz, so the 40 kHz ripple rose to about 0.52 dB against 0.47 dB.

1.10 Bottom-plate estimates four times too high
-----------------------------------------------

The banks estimated each MIM bottom plate at 0.1 fF/um2, 1.2 pF on every
integrator output, where Magic's extraction of INT1 gives about 0.3 pF. The
first op-amp relied on that load, and INT1's differential margin at
fast_hot_rc_slow fell from 75.0 deg with the estimates to 53.4 deg
extracted. The estimates are now 25 aF/um2 in the banks and on the Miller
capacitors, the value that the extraction gives, and the op-amp was
compensated again (1.9).

1.11 Start-up aid judged unneeded from a state that cannot hold
-----------------------------------------------------------------

With the CMFB on unit ratios the start-up aid was once judged unneeded,
because the latch bench recovered within 2.9 us at slow_cold with the aid
tied off (schematic INT1, before the fix). That bench left every Miller node and INT1's drive nodes at 0 V. The nulling
transistor then joined each drive node to a discharged 2.7 pF Miller
capacitor, pulled it down and started the second stage by accident. In the
state that holds itself, each Miller node sits at its drive level, and from
there the op-amp without its aid stays latched at slow_cold: with the aid
tied off in a scratch copy, every output stayed at vss for the whole
100 us, against 1.86 us with the aid (``signoff sim signoff/aaf.toml latch
--corner slow_cold`` at commit 226a9ef, INT1 extracted). The aid is
needed and stays in every op-amp. The latch case now starts from the held
state (4.10), and the planted fault that ties the aid off is caught by the
startup_latch row.

2. Derivation
=============

2.1 Settling after a range change
---------------------------------

``design/leapfrog.py`` gives 309 us at nominal RC and 393 us with RC 1.269 times
nominal for the error to fall below 0.5 mV after the range changes to 10 kHz
under a 1 kHz, 1 Vpp tone. The plan gave 324 us and 411 us. The slowest pole
pair carries 0.600 of a unit step at the output, so its initial amplitude is
0.227 V and 50.56 us times ln(0.227 V / 0.5 mV) is 309 us. The plan's figures
are kept as the larger bound when the ready delay is sized.

3. Netlisting
=============

3.1 Parameters lost on the top cell
-----------------------------------

xschem writes the top cell's ``.subckt`` line as a comment and leaves the
cell's parameters off it, so aaf_bank, whose unit size is a parameter, had
no usable subcircuit. aaf_bank writes its own ``.subckt`` line with the
parameters, and the Makefile drops the commented pair where a cell has its
own line and restores it elsewhere.

4. Benches
==========

4.1 Range names read as numbers
-------------------------------

ngspice reads a control variable set to ``10k`` as the number 10000, so the
first ac bench wrote ``ac_10000.dat`` and its post script found no data. The
range names now carry a leading underscore (``_10k``), which stays text.

4.2 A vector named c
--------------------

In the Tian test deck a vector named ``c`` stood for ngspice's built-in
speed of light, so the current-injection file was never written. The
vectors are named with an index (``a1`` to ``d1``), as in the stab bench.

4.3 Operating-point guard in a sourced file
-------------------------------------------

The first guard on the integrator outputs was a command file sourced from
each deck, and ngspice read it as a netlist and dropped the loaded circuit.
The guard was then written into each deck, and now lives in the post
scripts, which fail a run whose outputs sit more than 20 mV from vcm.

4.4 Start-up fault on the op-amp alone
--------------------------------------

With the start-up aid tied off, an op-amp closed as a lossy integrator still
came up from a supply ramp, and the latched state showed only when it
started from that state. In the whole filter the same change takes the
output common mode 113 us to settle after a long power-down at slow_cold
(startup bench), so the planted fault is judged by the startup row.

4.5 Start-up ramps from a precharged filter
-------------------------------------------

The fixture's nodesets acted as initial conditions in the ``uic`` runs, so
at the first point of the 1 us ramp y1p sat at 0.755 V while vdd was
1.8 mV, and the startup figure was recovery from a precharge. The nodesets
moved to ``benches/aaf_nodeset.spice``, which the startup bench does not
include, and its post script fails a run unless every saved node starts
within 5 mV of 0.

4.6 A swept parameter named only in an include
----------------------------------------------

signoff refused ``at = {vcm_shift = ...}`` while only the included fixture
used the parameter. ``tran.sp`` now writes its source level with
``vcm_shift`` itself.

4.7 The first column of an operating-point file
-----------------------------------------------

``wrdata`` after an operating point writes whatever vector comes first as
its first column. The op-point files now carry copies named ``op_*``, and
the reader ignores that column.

4.8 Initial conditions on the extracted INT1
--------------------------------------------

The first latch bench set ``.ic`` on the drive nodes of all three op-amps.
In the five-corner run at commit b2b19cb INT1 was its flat extraction, so
``xdut.xint1.xota.drivep`` did not exist and every run stopped with an
``.ic`` syntax error. The extraction keeps the schematic's inner names
joined by an underscore, so the bench now reaches INT1's drive and Miller
nodes as ``xdut.xint1.xota_drivep`` and its siblings, without uic.

4.9 LVS reference beside the simulated leaves
---------------------------------------------

INT1's LVS reference holds aaf_bank with its unit size written in, which
shadows the parameterised aaf_bank that the int1_loop bench needs for the
Cc31 bank. ``signoff sim --schematic`` on ``signoff/aaf_int1.toml`` fails
for this reason. Ordinary runs use the extraction and are not affected.

4.10 Latch case from a state the circuit cannot hold
----------------------------------------------------

The latch case set the outputs to vss and the drive nodes of INT2 and INT3
to vdd, but left their Miller nodes at 0 V (1.11). The bench now sets every
Miller node to its drive level in all three op-amps. INT2 and INT3 hold
their drive nodes at vdd. INT1's input pair sees the input's common mode,
and with its aid tied off its drive node settles 0.76 V below vdd at
slow_cold, where the all-low state holds. At tt and at the fast corners
that state does not hold even without the aid, and INT1 starts from the
same level with every node consistent. Without uic the operating point is
solved with the set nodes held, so the virtual grounds, CMFB and bias
start at their own levels. The bench writes each set level to a file, and
its post script fails unless every set node starts within a few mV of its
level, so an ``.ic`` that ngspice drops cannot pass unseen.

4.11 Range change on the fast phase of the tone
-----------------------------------------------

The startup bench lowered the range at 1 ms, on a zero crossing of its
1 kHz tone. The derivation at nominal RC gives 199 us to settle from that
phase against 309 us from a peak, so the bench read about a third short
(worst 285 us at fast_hot_rc_slow in the sign-off run at commit b404e70).
The range now falls on a peak of the tone, and the worst settling is
433 us at fast_hot_rc_slow (release run at commit 119461f, INT1
extracted), still within the 500 us that the row allows. The new range-up
case rises on a zero crossing, the slowest phase in that direction.

5. Layout
=========

5.1 Stale generated cells
-------------------------

Magic's gencell read back .mag files left in build/layout by an earlier
run, and devices were placed with point-sized outlines. The script clears
build/layout before it draws.

5.2 A helper named after a Magic command
----------------------------------------

A Tcl helper called ``snap`` replaced Magic's own command, which the kit's
generators call, and device placement broke. No helper takes the name of a
Magic command.

5.3 Generator DRC
-----------------

The unused gate contact of a MOS device alone broke met1.6 (minimum area),
so it is widened. Ring vias on two sides of a device collided at the
corner, so ring metal runs only on the rail side.

5.4 Integer division in Tcl
---------------------------

``expr {60/8}`` gave 7 um fingers, so the output devices were drawn 56 um
wide. LVS caught it, and the script divides in floating point.

5.5 vss joined only through the substrate
-----------------------------------------

The op-amp's vss strap ended above its rail. netgen still matched, but
signoff's LVS refused a device fed only through the substrate. The strap
now reaches the rail.

5.6 No via4 on a MIM top plate
------------------------------

Magic refuses a via4 over a MIM top plate, so the second unit of each
Miller pair is joined on metal4 around the first unit's edge, clear of its
bottom-plate side.

5.7 Unit leads beside the virtual ground
----------------------------------------

In the switch blocks the unit buses first ran next to the virtual-ground
bus and coupled 30.4 fF (p side) and 28.3 fF (n side) into C0 in the
40 kHz range only. With the bottom-plate bus between them this fell to
26.0 and 24.5 fF, and to 12.3 fF on each Cc13 bank, from 14.5 fF.

5.8 Rows laid out for the old widths
------------------------------------

When the op-amp moved to standard-threshold devices, its fingers doubled to
24 um, and with only the size table edited the rows overlapped (209 Magic
DRC errors). The rails and channels are now derived from the size table.
Two risers of different nets on one metal3 track merged without a DRC
error, a silent short that LVS found, so each net from the lower row has
its own track.

5.9 Cc13 switches sized for the integrating groups
--------------------------------------------------

The Cc13 banks of the drawn INT1 reused the switch columns of the 6 pF
integrating groups (series gates 5/10 um), and each unit riser ran 1.2 um
from the top riser. Each off unit then coupled 4 to 4.5 fF into the
virtual ground in the extraction, which adds to Cc13 in the 40 kHz range
only, and the in-place Cc13 was 971.1 fF against four times 254.7 fF (a
step of 3.812, 4.7% short of 4:1) in the tt parameter file that the model
bench wrote before the repair (INT1 extracted). The coupling-step row took
its figure from a lone schematic bank and read 0.0036%.

The row now takes the in-place steps of Cc13 in the drawn INT1 and of Cc31
in INT3. The coupling banks have their own switch widths, which the
derivation writes into the bank parameters: series gates of 1/2 um for
Cc13's 228 fF units and 2/4 um for Cc31's 437 fF units, which settle a
unit in about 3 ns at slow_cold. A 0.3 um vss strip on metal2 runs between
each top riser and the next unit riser. Each off unit now couples 1.3 fF
into the virtual ground in the extraction at commit 37406e1, and the step is within 0.50% to 0.66% of 4:1 over
the five corners (``signoff sim signoff/aaf.toml model`` at each corner at
commit 37406e1, INT1 extracted). Cc31's step in the schematic INT3 is
within 0.02%.

The plan budgets the range switches at 3 kOhm at slow_cold, a figure set
for the 6 pF groups from a phase of at most 2 mrad per integrator. The
Cc13 series gate is 12.3 kOhm and Cc31's 6.1 kOhm at slow_cold (a
scratch ngspice operating point of the schematic gates at ss, 1.62 V and
-20 C, outside CI), but on the small units the time constant is 2.8 ns, which is 0.18 mrad at the
10 kHz edge on the switched part of Cc13 (the 40 kHz range has no switch
in the coupling path). This is below the integrating groups' own
0.59 mrad, so the phase budget holds.

6. Model
========

6.1 Stopband 0.4 dB above the transistors
-----------------------------------------

The first model bench took each integrating and coupling capacitance from
the bank cell simulated alone. At tt it agreed with the transistors within
0.04 dB at the edge but read 0.41 dB (10 kHz range) and 0.43 dB (40 kHz
range) high at twice the edge, and about 0.42 dB high across the stopband.
INT1's output was 5% low above the edge in both ranges. The cause is the
drawn INT1: its extraction adds 1.1 pF (4.7%) to C0 in the 10 kHz range and
0.31 pF (5.1%) in the 40 kHz range, and 57 fF and 26 fF to Cc13, mostly as
wiring between the output nets and the virtual grounds (284 fF from outn to
vgp in the extracted netlist). The bench now reads every integrator's own
capacitance in place, from the current into its virtual-ground port with
the main path driven and then with the coupling port driven, and the
errors fell to 0.04 dB and 0.02 dB at tt (``signoff sim signoff/aaf.toml
model --corner tt``, INT1 extracted).

The same readings showed that the drawn INT1's coupling ratio Cc13/C0
differed by 4.3% between the ranges, against 0.01% for INT3, which is a
schematic. The coupling-step row then held each bank's 4:1 step as a lone
schematic cell, so it could not see this (5.9).

6.2 A counter lost after a loop exit
------------------------------------

In the first tone runner, a counter incremented inside a ``while`` loop of a
timed ``initial`` block read 0 after the loop had been left by ``break``,
although every increment had been printed, so the runner reported an empty
tone list (Verilator 5.046). The loops now end on their own condition.

6.3 Spectrum tests skipped in CI
--------------------------------

The first CI run on a clean clone (commit b3bd88e) reported two tests
skipped, because they ran the spectrum runner only where ``make spectrum``
had already built it, and CI never does. A skipped check hides a missing
part, so the tests now fail without the runner, and ``make test`` builds it
first. The next CI run (commit 63813bb) ran all 322 tests.

6.4 Metal4 over each MIM counted as plate capacitance
-----------------------------------------------------

A scratch extraction of a lone 27.24 um MIM unit, with Magic and the
layout's own settings and outside CI, gives 65.4 fF between its plates beyond the device (10.5 fF for a
10.54 um Cc13 unit), from the
metal4 lead over the metal3 bottom plate inside the capacitor. In silicon
the top plate shields it. Every MIM of the drawn INT1 is therefore
simulated about 4.4% high, in both ranges alike, so the ratios hold and
INT1's unity-gain frequency reads about 4% low. Of the 0.31 pF once
quoted as wiring on INT1's C0 in the 40 kHz range (6.1), 0.26 pF is this
term, and the wiring proper is about 50 fF. The extraction is used as it stands,
which errs on the slow side, and the datasheet quotes the term wherever it
quotes an extracted capacitance.

6.5 A model without offset, noise or limits
-------------------------------------------

The first model took each op-amp's offset from a nominal run, about
1e-13 V, against 0.14 to 4.73 mV on transistors in the mismatch samples
(sign-off run at commit b404e70, INT1 extracted),
and it had no noise and no output limit. A chip simulation with it saw an
ideal filter. The model bench now measures each integrator's input offset
in the filter's own operating point, each integrator's input-referred
noise from a ``.noise`` run of its block and each op-amp's output swing at
the corner. The model adds the noise from a seeded generator
(``+aaf_seed=N``, off with ``+aaf_noise=0``) and clips each output at the
swing. The bench also measures the offset's spread over 30 mismatch draws
of the op-amp, and ``+aaf_seed=N`` draws each op-amp's offset from it,
while ``+aaf_vosK_sigma`` and ``+aaf_vosK_mv`` set one op-amp's offset. In a
mismatch sample the bench writes that sample's offsets to its own
parameter file, and the model_offset row compares the model's output
offset with the transistor filter's in the same sample.

6.6 Power-down that discharged the model
----------------------------------------

The first model set every state to zero in power-down. The transistor
filter does not do this: with the op-amps off, each output sits at the
resistor network's DC point for the applied input (y1 -74 mV, y2 -85 mV
and the output +29 mV with 0.5 V in at tt), and the release starts from
there. The model's release settled about 10% early (440 us against 485 us
at fast_hot_rc_slow, figures of finding 21 in the review record). The model bench now measures the held state as a gain
from the input to each state in power-down, the model holds that state,
and the model_release row compares its settling after release with the
transistors' at every corner. In the release run at commit 119461f the
model settles within 1.48% of the transistors at every corner and within
0.65% at fast_hot_rc_slow.

6.7 Garbled plusargs read as numbers
------------------------------------

Under Verilator, ``$sscanf`` with ``%f`` or ``%d`` reads the leading number
of a string and ignores the rest, so ``+aaf_seed=5x`` ran with seed 5 and
``+aaf_vos1_mv=1.2.3`` with 1.2 mV, without a word. The model now checks
each plusarg's text by hand and stops the run on any value that does not
read as a number from end to end.

6.8 Held-state test blind to a sign
-----------------------------------

The first tests of the held power-down state checked the output at the
instant of release, and a sign error planted in the held virtual grounds
passed them. A test now solves the release in the time domain from every
held state and compares the model's output with it at four times after
release.

7. Ready logic
==============

7.1 Checks at the instant of an edge
------------------------------------

The first ready bench (``python3 benches/ctrl_bench.py``, on the model)
reported one failure in every range-up case, 76 mV with the tt parameters
at 1 MHz, and ready falling on its own after an rng edge in the
glitch case. Both came from sampling in the same time step as the edge:
the watch compared the output with the new range's reference before the
clear had reached ready, and the wait for ready saw the old high value and
returned at once. The watch now runs a quarter nanosecond off every event,
and each wait for ready starts 1 ns after its event.

7.2 Ready delays checked at two corners only
--------------------------------------------

The ready bench ran the model with the tt and slow_cold parameter files,
while the worst transistor settling after pd release, 485 us of the 600 us
delay, comes at fast_hot_rc_slow. A count of 450 would have passed the
bench (finding 22 in the review record). The ready_delay rows also allowed settling up to the delay itself,
so the 20% margin was written down but never held. The model bench now
writes a parameter file at each of the five corners, which is committed
with a row that fails when a file no longer matches the bench's figures.
The ready bench runs every corner's file, and the ready_delay rows hold
each settling below the delay divided by 1.2. A transistor case raises rng
to the 40 kHz range under a 1 kHz tone, with its own row. With the 10 kHz
count cut to 450 in a scratch copy, the ready bench now fails on the
slow_cold and fast_hot_rc_slow files (``signoff sim signoff/aaf.toml
ctrl_bench`` at commit d5cd0bf).
