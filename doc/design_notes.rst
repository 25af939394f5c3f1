.. ---------------------------------------------------------------------------
.. design_notes.rst     Design failures met and how each was fixed
.. ---------------------------------------------------------------------------

====================
Vetleap design notes
====================

Each entry gives a failure met while the filter was designed, its cause and
its fix. Every figure comes from the schematic with estimated wire loads,
from a ``signoff sim`` run of the named bench, unless another run is named.
Nothing here comes from the model or an extracted layout.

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
The guard is now written into each deck that needs it (ac, noise, stab).

4.4 Start-up fault on the op-amp alone
--------------------------------------

With the start-up aid tied off, an op-amp closed as a lossy integrator still
came up from a supply ramp, and the latched state showed only when it
started from that state. In the whole filter the same change takes the
output common mode 113 us to settle after a long power-down at slow_cold
(startup bench), so the planted fault is judged by the startup row.
