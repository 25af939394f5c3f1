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

1.11 Start-up aid and the all-low state
---------------------------------------

The aid was once judged unneeded, and later its fault was judged by the
length of the record, because the latch case started from states that the
circuit does not hold (4.10). From the deepest all-low state, with every
drive and Miller node at vdd, the filter does come back without the aid,
but slowly. INT1's input pair sees the input's common mode through Rin and
pulls its drive node down to 0.86 V within 100 us at slow_cold. Its second
stage stays off until the Miller node, which bleeds through the nulling
transistor at about 1.3 mV/us, has fallen to the drive level at about
700 us. INT2 and INT3 see only vss at their virtual grounds, so their drive
nodes stay at vdd until INT1's outputs rise, and then they follow within
30 us.

The following table gives the latch bench's recovery in each range, with
the aid working and with the startup_aid_open fault applied in a scratch
copy (aid gates tied to vss in aaf_ota and in INT1's layout script). Every
figure comes from ``signoff sim signoff/aaf.toml latch`` with INT1
extracted and a 2 ms record.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 20

   * - Corner
     - Range
     - With the aid (us)
     - Aid tied off (us)
   * - slow_cold
     - 10 kHz
     - 2.09
     - 1038.5
   * - slow_cold
     - 40 kHz
     - 2.09
     - 1005.5
   * - tt
     - 10 kHz
     - 1.57
     - 74.4
   * - tt
     - 40 kHz
     - 1.58
     - 39.7

At tt the 40 kHz range recovers within the 50 us row even without the aid,
so the fault is caught there by the 10 kHz range alone. The next table
follows the 10 kHz run at slow_cold with the aid tied off (positive side of
each node, in V).

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 14 14

   * - Time (us)
     - INT1 drive
     - INT1 Miller
     - INT2 drive
     - y1p
     - outp
   * - 0
     - 1.620
     - 1.620
     - 1.620
     - 0.000
     - 0.000
   * - 100
     - 0.862
     - 1.596
     - 1.620
     - 0.000
     - 0.000
   * - 300
     - 0.860
     - 1.330
     - 1.619
     - 0.000
     - 0.000
   * - 500
     - 0.857
     - 1.061
     - 1.617
     - 0.000
     - 0.000
   * - 700
     - 0.796
     - 0.798
     - 1.615
     - 0.001
     - 0.000
   * - 900
     - 0.568
     - 0.568
     - 1.616
     - 0.027
     - 0.000
   * - 1000
     - 0.524
     - 0.524
     - 0.769
     - 0.711
     - 0.000
   * - 1100
     - 0.523
     - 0.523
     - 0.523
     - 0.810
     - 0.810

The common modes of INT1, INT2 and INT3 come within 10 mV of vcm at 1010,
1038 and 1039 us. At tt the same sequence is faster: INT1's drive node is
at 1.06 V after 20 us, its Miller node reaches it by 50 us, and the three
integrators come back at 41, 61 and 75 us in the 10 kHz range. The aid
stays in every op-amp, and its fault is caught by the startup_latch row on
a measured recovery.

1.12 Trim gate resistance sized from a narrow device
-----------------------------------------------------

Each resistor's bypass gates were first sized from the on-resistance of a
1 um lvt gate at slow_cold, 13.0 kOhm um. Gates 7 um and wider measure
10.15 kOhm um at ss, 1.62 V and -20 C with vcm 50 mV above vdd/2, where the
nfet's body effect leaves it nearly off, so the first gates were 30%
wider than their budget needed. ``design/leapfrog.py`` now takes the
wide-gate figure.

1.13 Trim gates lag every path
------------------------------

With five gates allowed 1% of each resistor's code 0 value at slow_cold,
the two gates that are on at code 13 sit in the middle of the chain, and
their channel capacitance lagged every path by 5.7 to 6.9 mrad at 40 kHz
against a plain chain of 41 units (trim bench block run at tt). The lag is
below 0.1 mrad at code 0, where every segment node sits at the virtual
ground, and about 4 mrad at code 31. The 40 kHz ripple rose from 0.576 dB
to 0.705 dB at tt and from 0.61 dB to 0.756 dB at fast_hot (ac bench), and
the 10 kHz release settled 9% slower than the model, which takes each
resistor at its DC value (356.9 us against 323.4 us, model bench at tt). In
a scratch copy with every gate ten times narrower the model bench agreed
within 1.1%.

Halving the gate budget (1.14) doubled the lag to 11.0 to 12.2 mrad at
code 13, and without a phase advance the trim_ripple row failed at tt
with 0.822 dB. A cap_mim_m3_1 across each resistor's 28 fixed units,
bottom plate on the driven end, now gives a phase advance of about
w Rf^2 C / R outside the op-amp loops. Cancelling the whole lag at code 13
left 16 to 18 mrad of advance at code 0, since the advance grows as
41 / (28 + code) while the gates hardly lag there, and it pulled the 40 kHz edge down four times as
far as the 10 kHz edge: the ratio at code 0 fell to 3.916 against the
3.92 limit (trim bench at tt). The capacitor now cancels three quarters
of each cell's lag at code 13 (62 to 128 fF, squares of 5.4 to 7.8 um),
and the trim bench at tt gives 0.648 dB of ripple at code 13, ratios of
3.941 and 4.014 at codes 0 and 31, and the ac bench 0.716 dB at fast_hot.

1.14 Trim gate spread over the corners
--------------------------------------

At 1% the gates' share of each value at code 0 spread from 0.17% at
fast_hot_rc_slow to 1.0% at slow_cold_rc_fast, which pairs the slowest
gates with the lowest resistance, so the edge moved by up to 0.88% with
the corner, against the 0.5% that the plan allows (a scratch deck of the
seven cells through the kit's corners). The budget is now 0.5%, and the
spread is 0.38% at code 0 and 0.11% at code 13. With vcm 50 mV above
vdd/2 it is 0.52% at code 0. Leakage of the off gates at 85 C adds about
0.1% at every code.

2. Derivation
=============

2.1 Settling after a range change
---------------------------------

Half an LSB of the 10-bit converter at 1 V differential full scale is
0.488 mV, not 0.5 mV. With that band ``design/leapfrog.py`` gives 310.6 us
at nominal RC and 394.5 us with RC 1.269 times nominal after the range
changes to 10 kHz under a 1 kHz, 1 Vpp tone, as the envelope of the
slowest pole pair.

2.2 Worst tone for the ready delay
----------------------------------

A 1 kHz tone is not the slowest input after a range change. The derivation
now searches the tone from 100 Hz to the 40 kHz range's edge, on a 25 Hz
grid and then every 1 Hz around the slowest, and over every phase, in both
directions of rng. The settling jumps by half a ringing period at the phase
where the last ringing peak crosses the band, so each case is taken where
that peak stands 10% above the band. The worst tone scales with 1/RC, as
the following table of the derivation's cases shows.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 16 18 16

   * - RC product
     - Factor
     - rng falling (Hz)
     - Settling (us)
     - rng rising (Hz)
     - Settling (us)
   * - nominal
     - 1.0
     - 10750
     - 344.9
     - 12069
     - 88.8
   * - slow_cold
     - 1.269
     - 8471
     - 437.7
     - 9511
     - 112.7
   * - fast_hot_rc_slow
     - 1.37
     - 7847
     - 472.5
     - 8810
     - 121.7

A scan of every tone 2 Hz apart at nominal RC, outside CI, found the same
two tones within its step. The range bench runs the nominal and
fast_hot_rc_slow tones at every corner, each with its own reference run
held in the new range, and keeps the 1 kHz cases. Each ready row takes the
worst case of its direction.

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

4.10 Latch case from the deepest all-low state
----------------------------------------------

The latch case first left every Miller node at 0 V, so the nulling
transistor pulled each drive node down and started the second stage by
accident (1.11). It then set INT1's drive and Miller nodes 0.76 V below
vdd, a level typed in from one schematic run, which INT1's extraction left
at once. Because the run had no uic, the first point was the operating
point solved with those nodes held, and the start check read 0 whatever
happened.

Every op-amp, INT1's included, now starts with its outputs at vss and its
drive and Miller nodes at vdd, so every second stage is fully off. This is
at least as deep as any state that the filter reaches without the aid. The
run uses uic, so every node that is not set starts at 0 V. vdd is set as
well, because its source would otherwise step it at the first time point.
The deck writes every set node and level to a file, the first point lies
1 ps after the start, and the post script fails a run in which a set node's
first sample lies more than 5 mV from its level. Later drift is not judged,
because the working aid moves these nodes by about 1 V within 0.5 us. The
record lasts 2 ms, so the aid fault's figure is its recovery and not the
record's length.

The worst first sample was 0.45 mV from its level at tt and 0.25 mV at
slow_cold, both on INT2's drive node (latch bench, INT1 extracted). In a
scratch copy of the tt deck with the ``.ic`` line of INT1's Miller nodes
removed, xota_zerop started at 0.18 mV and the post script failed. With
INT2's drive node set to vss in its ``.ic`` line but still listed at vdd,
it started at -8.4 mV and the post script failed.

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

4.12 Power-down release that never released
-------------------------------------------

The release block took tpd = 20 us from the pd pulse block's alterparam,
and the post script never read pd. With tpd at the fixture's 1 s the filter
stays powered down, its output sits at its held point (+28.6 mV at tt) with
an error below 1 nV, and the settling read 0 us. The block now sets its own
tpd and the record saves pd and vdd. The post script fails unless pd is
above 0.9 vdd before the release and below 0.1 vdd from 1 us after it to
the end, and it fails a release whose error never leaves the band. In a
scratch copy of the tt deck with tpd at 1 s the pd check failed, and with
that check removed the band check failed.

4.13 Worst tone phase on the transistors
----------------------------------------

The derivation's phase (2.2) is not the slowest phase on the transistors.
Direct runs of the 7847 Hz case at fast_hot_rc_slow at twelve edge phases
settled in 481.7 us at the derivation's 52.9 deg and in 504.9 us at
140 deg, and the 10750 Hz case at tt in 353.8 us against 369.6 us at
150 deg (scratch decks of the startup bench before the trim's advance
capacitors of 1.13, INT1 extracted).

For a linear filter the error after an edge at tone phase p is
c(t) cos p + s(t) sin p, so two runs whose edges lie a quarter period
apart give c and s. The envelope hypot(c, s) bounds the error over every
phase, and its last exit from the band is the settling at the worst phase.
The range bench now repeats each tone case with its edge moved a quarter
period, and the post script prints the worst phase's settling, that phase,
and both runs' own figures. Over the twelve direct runs the two-run figure
agreed within 0.9 us, and after the advance capacitors a direct run at the
envelope's worst phase (156.6 deg) settled in 498.5 us against 499.5 us
from the envelope.

The following table gives the tone cases, first run in the startup bench
(INT1 extracted, trim at code 13), as the run at the derivation's phase,
the run a quarter period away, and the worst phase.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 14 14 14

   * - Corner
     - Case
     - Derived (us)
     - Quadrature (us)
     - Worst (us)
     - Phase (deg)
   * - tt
     - 7847 Hz falling
     - 338.1
     - 325.6
     - 338.6
     - 41.3
   * - tt
     - 10750 Hz falling
     - 353.4
     - 337.6
     - 367.6
     - 155.2
   * - tt
     - 8810 Hz rising
     - 88.3
     - 82.7
     - 89.9
     - 175.2
   * - tt
     - 12069 Hz rising
     - 92.7
     - 87.4
     - 94.3
     - 174.0
   * - fast_hot_rc_slow
     - 7847 Hz falling
     - 480.6
     - 459.5
     - 499.3
     - 156.6
   * - fast_hot_rc_slow
     - 10750 Hz falling
     - 441.3
     - 465.2
     - 466.7
     - 123.5
   * - fast_hot_rc_slow
     - 8810 Hz rising
     - 125.7
     - 118.7
     - 127.5
     - 178.2
   * - fast_hot_rc_slow
     - 12069 Hz rising
     - 125.0
     - 119.6
     - 125.0
     - 54.6

The 1 kHz cases read 318.2 us and 50.8 us at tt, and 433.6 us and 71.0 us
at fast_hot_rc_slow. ready_delay_range is met at fast_hot_rc_slow by
0.7 us (499.3 us against 500 us), and before the advance capacitors the same
case read about 505 us. ready_delay_range_40k reads 127.5 us against
133 us, and the release rows 487.8 us and 124.1 us.

4.14 Trim rows at the ends of the code range outside tt
-------------------------------------------------------

The trim bench ran codes 0 and 31 at tt only, since their rows are judged
there. ``signoff sim`` at any other corner then reported those six rows as
not measured and exited 1, so a crossing run of the bench read as failed
(trim bench at slow_hot through ``benches/crossings.toml``). Every corner
now runs and prints both ends, and the rows still judge them at tt alone.

4.15 Crossing table blind to a command bench
--------------------------------------------

``benches/crossings.py`` read the figures from each run's ngspice and post
logs, and a command bench such as trim prints its figures into its own
command log, so all five trim runs at the crossings read as giving no
result. The table now reads the command log too, and a test covers it.

4.16 Planted fault slowed by the tone cases
-------------------------------------------

The kick-sink fault is judged by the startup row, so signoff reran the
whole startup bench at the five corners one after another, and with the
fault every transient takes small steps. Once the startup bench also held
the range changes under the worst tones, twelve runs of up to 1 ms, the
fault took 12 minutes for each pair of corners, and the whole sign-off 45
minutes (``signoff run signoff/aaf.toml`` before the split). The range
changes now form a bench of their own, range, which feeds the two
ready_delay_range rows, and the startup bench keeps the ramps, the pd
pulse and the releases.

4.17 Resistor capacitance doubled outside signoff's settings
-------------------------------------------------------------

The kit's res_high_po places its capacitance to the body in two instances
with m = 0.5 each. A scratch deck of the trimmed cells run without
ngbehavior set to hsa, which signoff's runs set, read twice that
capacitance and 11.56 mrad of lag for Rin at code 13, against the trim
bench's 11.18 mrad. The derivation's ngspice test of the cells now sets
ngbehavior to hsa, and it takes each cell's current at the virtual-ground
end, since the current at the driven end carries the chain's own
capacitance.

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

6.9 Release settling judged on one ringing peak
-----------------------------------------------

model_release compared the times at which the model's and the
transistors' errors last left the band after a pd release. In the 10 kHz
range a ringing peak falls within a few percent of the 0.488 mV band 250
to 350 us after the release, and where the band lies between the two
peaks the times differ by half a ringing period. With the trim in place
the peaks stood at 0.490 mV and 0.486 mV at tt and the row read 8.5%
(353.5 us against 323.3 us), and 9.1% at slow_cold_rc_fast, where the
model's tail is 2% above the transistors' with or without the trim (model
bench). The row now compares the crossing of each record's
envelope, interpolated in log amplitude between the last peak above the
band and the next one, which moves by tau ln(1.01) for a 1% taller tail.
The crossing times are still printed beside it. With the final trim the
envelopes agree within 3.1% over the five corners, and the crossings
differ by up to 9.1% (``make model-params``, the model bench at each
corner).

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
