.. ---------------------------------------------------------------------------
.. datasheet.rst        Vetleap anti-aliasing filter datasheet
.. ---------------------------------------------------------------------------

=================================================
Vetleap third-order elliptic anti-aliasing filter
=================================================

1. Description
==============

Vetleap is a fully differential third-order elliptic low-pass filter on
SKY130 that sits in front of a 10-bit SAR converter sampling at 200 kS/s in
the sensor hub of a wearable patch. It is an active-RC leapfrog of a doubly
terminated LC ladder with 0.4 dB ripple and 42 dB stopband attenuation. The
capacitor across the ladder's series inductor becomes capacitive
cross-coupling between the outer integrators, which places a transmission
zero at 3.46 times the passband edge. The pin ``rng`` selects a 10 kHz or a
40 kHz passband edge by switching every integrating and coupling capacitor
by exactly 4:1 while the resistors stay fixed. A 5-bit code on the static
pins ``trim[4:0]`` scales every resistor by one factor and so sets the
absolute edge. A small logic block,
aaf_ctrl, raises a ready flag once the output has settled after power-up,
power-down release or a range change.

The signal path is drawn below for one side. Each integrator sums the
inputs on its left, and a minus sign is a crossed pair of wires.

::

                    +---------+
  in   --- Rin  --->|         |
  y1   --- R11  -->(-)        |
  y2   --- R12  -->(-)  INT1  |----> y1
  y3   --- Cc13 --->|         |
                    +---------+
                    +---------+
  y1   --- R21  --->|         |
  y3   --- R23  -->(-)  INT2  |----> y2
                    +---------+
                    +---------+
  y2   --- R32  --->|         |
  y3   --- R33  -->(-)  INT3  |----> y3 ---> out (converter, 4 pF)
  y1   --- Cc31 --->|         |
                    +---------+

  rng, pd ---> banks, op-amps, bias          clk, rst_n, rng, pd ---> aaf_ctrl ---> ready
  trim[4:0] ---> aaf_trimdrv ---> every resistor

Each integrator is a two-stage Miller op-amp with an NMOS input pair and
continuous-time resistive common-mode feedback, an integrating bank of
cap_mim_m3_1 units switched by low-threshold transmission gates, and chains
of res_high_po units, each with five binary segments that low-threshold
gates bypass while their trim bit is 0. The analog path never waits on the clock.

2. Pins
=======

The pins are listed in the following table. The source resistance and the
load belong to the design: Rin is the derived input resistance less the
source's 5 kOhm per side, and INT3 is compensated for 4 pF per side.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Pin
     - Type
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     -
   * - inp, inn
     - analog input
     - common mode at vcm, 1 Vpp differential nominal
     - from a source of 5 kOhm per side
   * - outp, outn
     - analog output
     - common mode at vcm
     - to the converter's sampling network, 4 pF per side
   * - vcm
     - analog input
     - vdd/2, within 50 mV
     - common-mode reference, loads gates only
   * - ibias
     - current input
     - 2 uA into the pin
     - bias, switched to vss in power-down
   * - rng
     - CMOS input
     - 1 selects 40 kHz, 0 selects 10 kHz
     - asynchronous to clk
   * - pd
     - CMOS input
     - 1 powers the filter down
     - asynchronous to clk
   * - trim[4:0]
     - CMOS input, static
     - code 0 to 31, 13 nominal
     - scales every resistor by (28 + code) / 41
   * - clk
     - CMOS input
     - at most 1 MHz
     - aaf_ctrl only
   * - rst_n
     - CMOS input
     - 0 resets aaf_ctrl
     - asynchronous assertion
   * - ready
     - CMOS output
     - 1 when the output has settled
     - see section 5

3. Operating conditions
=======================

The filter is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Nominal
     - Maximum
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - vcm
     - vdd/2 - 50 mV
     - vdd/2
     - vdd/2 + 50 mV
   * - Source resistance per side
     -
     - 5 kOhm
     -
   * - Load per side
     -
     - 4 pF
     -
   * - Bias current into ibias
     -
     - 2 uA
     -
   * - clk frequency
     -
     -
     - 1 MHz

Every characteristic is judged at the five corners in the following table.
The last two set the passives against the transistors. Mismatch figures
take 30 fixed seeds at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 32

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - slow_cold_rc_fast
     - ss
     - 1.62 V
     - -20 C
     - low
   * - fast_hot_rc_slow
     - ff
     - 1.98 V
     - 85 C
     - high

4. Characteristics
==================

The figures in this section come from one run of ``signoff run
signoff/aaf.toml --release`` at commit 119461f, after CI had passed on the
same commit, which ended ``SIGNOFF PASS`` with all 46 binding rows met and
all five planted faults caught. That run is of the filter before the trim
DAC, with untrimmed resistors. The trimmed filter at code 13 is given in
the results table of the README. Two of the four stretch rows are missed.
INT1 is its extracted layout in every bench, and INT2, INT3 and the bias
tree are schematics with estimated wire loads. Typical is tt, and minimum
and maximum are over the five corners, or over the 30 mismatch samples
where a figure is marked so. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 19 14

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - Passband ripple, 10 kHz range
     - 0.447
     - 0.460
     - 0.469
     - at most 0.8
     - dB
   * - Passband ripple, 40 kHz range
     - 0.557
     - 0.576
     - 0.610
     - at most 0.8
     - dB
   * - Passband ripple, mismatch, 10 / 40 kHz
     - 0.457 / 0.570
     -
     - 0.462 / 0.581
     - at most 0.8
     - dB
   * - Attenuation from 3 edges to 1 MHz, 10 kHz range
     - 40.9
     - 41.1
     - 41.3
     - at least 38
     - dB
   * - Attenuation from 3 edges to 1 MHz, 40 kHz range
     - 41.4
     - 41.6
     - 41.7
     - at least 38
     - dB
   * - Ratio of the -3 dB frequencies
     - 4.005
     - 4.007
     - 4.009
     - 3.92 to 4.08
     -
   * - -3 dB frequency against nominal, untrimmed, 10 kHz range
     - -27.5
     - -1.0
     - +38.5
     - within 25 (stretch)
     - %
   * - -3 dB frequency against nominal, untrimmed, 40 kHz range
     - -27.4
     - -0.8
     - +38.8
     - within 25 (stretch)
     - %
   * - Output offset, mismatch
     - 0.05
     -
     - 4.57
     - at most 10
     - mV
   * - THD, 1 kHz, 1 Vpp, 40 kHz range
     - -123.5
     - -122.0
     - -119.2
     - at most -60
     - dB
   * - Output noise 10 Hz to 40 kHz, 10 kHz range
     - 49.1
     - 55.4
     - 63.3
     - at most 120
     - uVrms
   * - Output noise 10 Hz to 40 kHz, 40 kHz range
     - 62.8
     - 78.5
     - 94.2
     - at most 120
     - uVrms
   * - Power with the bias current, either range
     -
     - 676
     -
     - at most 750 at tt
     - uW
   * - Gain error of a 1 kHz tone
     - 0.038
     - 0.044
     - 0.063
     - at most 1.0
     - dB
   * - Rejection of a tone at 5 edges
     - 42.3
     - 42.9
     - 57.3
     - at least 38
     - dB
   * - Differential loop phase margin
     - 66.2
     - 71.3
     - 81.7
     - at least 60
     - deg
   * - Common-mode loop phase margin
     - 54.4
     - 60.1
     - 68.2
     - at least 45
     - deg
   * - Gain margin (project row)
     - 11.7
     - 16.0
     - 17.4
     - at least 10
     - dB
   * - Common-mode start-up
     - 1.55
     - 1.72
     - 2.27
     - at most 50
     - us
   * - Common-mode recovery from the held all-low state (project row)
     - 1.02
     - 1.38
     - 1.86
     - at most 50
     - us
   * - Output common-mode error, corners / mismatch
     - 0.11 / 0.43
     - 0.15
     - 0.27 / 4.27
     - at most 2 / 5
     - mV
   * - Error at the end of the converter's acquisition
     - 0.104
     - 0.120
     - 0.120
     - at most 0.5
     - mV
   * - Model against transistors at the edge
     - 0.036
     - 0.040
     - 0.044
     - at most 0.5
     - dB
   * - Model against transistors at twice the edge
     - 0.017
     - 0.021
     - 0.023
     - at most 0.5
     - dB
   * - Coupling bank step in place against 4:1 (project row)
     - 0.50
     - 0.57
     - 0.66
     - at most 1
     - %
   * - Model output offset against transistors, 3 mismatch samples at tt (project row)
     - 0.002
     -
     - 0.005
     - at most 0.5
     - mV
   * - Model settling after pd release against transistors (project row)
     - 0.65
     - 0.97
     - 1.48
     - at most 5
     - %

THD covers transistor distortion only, because the kit's res_high_po model
has no voltage coefficient and its cap_mim_m3_1 model is linear. The power
row is held at tt. For information, the power bench gives 585 uW at
slow_cold and 768 uW at fast_hot (``signoff sim signoff/aaf.toml power``
at commit 119461f, INT1 extracted). With vcm 50 mV away
from vdd/2 at slow_cold, the 1 kHz gain error is at most 0.057 dB and the rejection at
least 42.3 dB. The 40 kHz ripple misses the stretch goal of 0.5 dB, and the
untrimmed -3 dB frequency misses its stretch goal of 25% at the corners
where passives and transistors meet their opposite ends.

Each op-amp holds a start-up aid that turns its second stage on while the
output common mode sits near vss. The row ``Common-mode recovery from the
held all-low state`` starts every op-amp with its outputs at vss and its
drive and Miller nodes at vdd, so every second stage is fully off. Without
the aid the filter still comes back from that state, but only as INT1's
Miller node bleeds through its nulling transistor: with the aid tied off
as a planted fault the recovery took 1038.5 us at slow_cold and 74.4 us at
tt in the 10 kHz range, against 2.09 us and 1.58 us with the aid (latch
bench, INT1 extracted, on the trimmed filter before its advance capacitors).

The response of both ranges at the five corners is shown below.

.. image:: response_10k.png
.. image:: response_40k.png

The output noise density at tt, from the same run, is shown below.

.. image:: noise_density.png

The offset over the 30 mismatch samples is shown below.

.. image:: offset_histogram.png

5. Mode changes and ready timing
================================

Power-down turns off the bias tree and the three op-amps, and leaves the
capacitor groups connected. With the op-amps off, the resistor network
holds each state at its DC point for the applied input, and the filter
settles from there on release. With 0.5 V in at tt this point is -74 mV
on y1, -85 mV on y2 and +29 mV at the output (model bench at tt in the run
of section 4, transistor filter with INT1 extracted). A range change
connects or removes
uncharged groups. Going to the 10 kHz range leaves each state at a quarter
of its value, and the slowest pole pair (-0.315 +- j1.050 times the edge
frequency) then sets the settling. The analog path settles on its own, and
ready tells the converter when the output is within 0.488 mV (half an LSB
at 1 V differential full scale) of its final value.

ready falls at once, without a clock, when pd rises, when rst_n falls, and
on any edge of rng, including a glitch shorter than a clock period. It
rises after the count in the following table, which starts when the clear
has been released through a two-stage synchroniser. At the highest clk
every delay exceeds the worst transistor settling over the five corners by
at least 20%.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Range after the event
     - Count (clk cycles)
     - Delay at 1 MHz
     - Worst settling
     - At corner
   * - 10 kHz, after pd release
     - 600
     - 600 us
     - 488 us
     - fast_hot_rc_slow
   * - 10 kHz, after a range change
     - 600
     - 600 us
     - 499 us
     - fast_hot_rc_slow
   * - 40 kHz, after pd release
     - 160
     - 160 us
     - 124 us
     - fast_hot_rc_slow
   * - 40 kHz, after a range change
     - 160
     - 160 us
     - 128 us
     - fast_hot_rc_slow

The settling figures are those of the startup and range benches, on the
trimmed filter at
code 13, from the run of the README's results table, with 0.5 V DC in for
pd release and a 1 Vpp tone for a range change. The tone is 1 kHz, and the
tones that the derivation finds slowest in each direction at nominal RC
(10.75 kHz falling, 12.07 kHz rising) and at the RC of fast_hot_rc_slow
(7.85 kHz falling, 8.81 kHz rising), each run twice with its edge a quarter
period apart, which gives the settling at the slowest phase. The rows
ready_delay_pd_10k, ready_delay_pd_40k, ready_delay_range and
ready_delay_range_40k hold each settling below its delay divided by 1.2
(500 us and 133 us) at every corner. A slower clk lengthens the delay in
proportion and is always safe. The settling of the differential output
after each event is shown below against the ready delays.

.. image:: ready_settling.png

The ready logic is checked by the figures in the following table, from the
run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Result
     - Limit
   * - Self-checking bench around the model, failures
     - 0
     - 0
   * - Self-checks that ran
     - 700
     - at least 20
   * - Unknown outputs after reset (Icarus)
     - 0
     - 0
   * - Routing violations, stock OpenROAD flow, sky130hd
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - 3.30 ns
     - at least 0
   * - Worst hold slack, slow and fast corners
     - 0.140 ns
     - at least 0
   * - Timing derate
     - 5%
     - at least 5%

The bench runs the model with the committed parameter files of all five
corners, with its noise off, and with clk at 1 MHz and at 100 kHz. Its
cases are power-up, a pd pulse, range changes in both directions, range
changes during a count, pd during a count, an rng glitch of 0.3 clock
periods, reset during a count, an rng edge with the clock stopped and
power-up in the 40 kHz range. Ready must never be high while the output is
more than 0.488 mV from a copy of the model that never leaves the present
range, it must rise within the count plus four clock periods, and each
settling must come 20% inside the delay. The setup slack is set by a 10 ns
bound on the asynchronous inputs, and the slacks come from the flow's one extraction at nominal RC.
The routed block of the same run holds 108 cells in 871 um2 of cell
area.

6. Model
========

model/aaf_model.sv is a real-number SystemVerilog model of the filter for
chip simulations and for long records. Every voltage in it is differential.
For integrator k with virtual ground e, output y and input sources s, it
solves

::

  dy/dt = 2 pi GBW / A0 * (A0 (e - vos) - y)
  (C + Cc + Cp) de/dt = sum G (s - e) - C dy/dt + Cc dc/dt

where c is the far output on the coupling capacitor Cc, G is each input
chain's conductance (the source's 5 kOhm per side added to Rin) and Cp is
the capacitance of the virtual ground. A crossed pair enters as s = -y.
Each op-amp's output stops at the swing that the bench measures at the
corner, and each integrator adds a white noise voltage in series with its
main input. A range change conserves the charge of the groups that stay
connected. In power-down each state follows the resistor network's DC
point for the applied input, a fixed gain from vin to each state, and the
op-amps take over from there on release. The state is advanced by
fourth-order Runge-Kutta at a fixed 10 ns step, at which the fastest mode,
each op-amp loop near its unity-gain frequency, is resolved to a part in
1e4.

Its parameters are read from a file of ``name value`` lines given by the
plusarg ``+aaf_params=FILE`` or by the PARAMS parameter, and a missing,
short or unreadable file stops the simulation. The model bench writes that
file at every corner from its own simulations with the kit's models: each
chain's resistance, each bank's own capacitance in both ranges, and, for
each integrator in place with its real loads, the op-amp's DC gain, its
gain-bandwidth at the range's edge, its input capacitance, its output
swing, its input-referred noise from a ``.noise`` run of the block, and the
integrating and coupling capacitance read from the current into the
virtual-ground port. It also measures the held state in power-down and the
spread of the op-amp's input offset over 30 mismatch draws of the
schematic op-amp (0.66 mV sigma at every corner, model bench in the run of
section 4). INT1's values are those of its extraction, which
includes the metal4 term of section 7. The files for all five corners are
committed in model/params/ and are rewritten by ``make model-params``. The
row model_params_current fails when a committed file differs from the
bench's own figures by more than 1%.

The model is run with the plusargs in the following table. A value that
does not read as a number stops the run, and the offsets in use are
printed at the start.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plusarg
     - Effect
   * - ``+aaf_params=FILE``
     - Parameter file of the corner
   * - ``+aaf_noise=0``
     - Turns the noise off (on by default)
   * - ``+aaf_seed=N``
     - Seeds the noise and draws each op-amp's offset from the file's
       spread in place of its nominal offset
   * - ``+aaf_vosK_sigma=X``
     - Sets the offset of op-amp K (1 to 3) to X times the spread
   * - ``+aaf_vosK_mv=X``
     - Sets the offset of op-amp K in mV, for example a mismatch sample's

Later entries of the table override earlier ones. In a chip simulation the
model is instantiated as follows, with the converter sampling ``vout``.

::

  aaf_model filter (.vin(vin_diff), .rng(rng), .pd(pd), .vout(vout_diff));
  // simulator run: +aaf_params=model/params/tt.txt +aaf_seed=7

The model is linear up to its output limits. It leaves out slew rate,
distortion, flicker noise (its noise is white at the level of each range's
edge), the common mode, the supply and the bias, and the charge injected by
the range switches. Its op-amps start at once on pd release, and in
power-down its held state follows the input without delay.

The bench compares the model with the whole transistor filter, simulated in
its own deck at the same corner, at the transistors' measured edge (their
-3 dB frequency divided by the nominal 1.1788) and at twice it. The
agreement is listed in section 4, and the curves at the five corners come
from the model bench in the run of section 4. Its transistor curves are
INT1's extraction with the rest as schematics.

.. image:: model_vs_transistors.png

Three more rows hold the model's other behaviour against the transistors.
In each of three mismatch samples at tt, the model run with that sample's
offsets (read from the same sample's transistor filter) gives the
transistors' output offset within 0.5 mV (model_offset). After pd release
with 0.5 V in, the envelope of its ringing error falls to 0.488 mV within
5% of the time that the transistors' envelope takes, at every corner
(model_release). The model's noise is white at the level of
each range's edge, so it leaves out the op-amps' flicker noise and
integrates to less than the noise bench's figure.

``make spectrum`` samples the model at 200 kS/s, 65536 points, with tones
on exact FFT bins, using the tt parameters with the noise off (commit
d5cd0bf). The results
are model figures and are listed in the following table. The model is
linear, so its spectrum shows the response and the aliasing, not
distortion.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case, 1 Vpp differential
     - 10 kHz range
     - 40 kHz range
   * - In-band tone near 1 kHz
     - -0.044 dBFS
     - -0.010 dBFS
   * - Out-of-band tone and its alias
     - 190 kHz to 10 kHz
     - 170 kHz to 30 kHz
   * - Alias level against the input
     - -49.4 dB
     - -45.2 dB

.. image:: model_spectrum.png

7. Layout of INT1
=================

INT1 is drawn in Magic by layout/aaf_int1.tcl with explicit coordinates. It
holds the op-amp in a guard ring with a common-centroid input quad and
interdigitated loads and CMFB pairs, a common-centroid array of the eight
integrating groups of both sides with a ring of dummy units, both Cc13
banks and their switches. ``signoff run signoff/aaf_int1.toml`` ended
``SIGNOFF PASS`` in the CI run at commit 119461f and again with
``--release`` on the same commit, with zero DRC errors, a matched LVS,
151,673 um2 and a worst differential loop margin of 76.3 deg
(slow_cold_rc_fast) on the extraction.

Magic's extraction counts the metal4 lead over each MIM's bottom plate as
capacitance between the plates, 65.4 fF per 27.24 um integrating unit
(4.4%) and 10.5 fF per 10.54 um Cc13 unit (4.6%), read from a scratch
extraction of a lone unit of each size outside CI. In silicon the top plate shields it. Every extracted
capacitance quoted for INT1 includes this term, so its MIMs are simulated
about 4.4% high in both ranges alike. The ratios hold, and INT1's
unity-gain frequency reads about 4% low.

The coupling banks have switches sized for their own units, and a vss
strip runs between each top riser and the next unit riser. In place, the
drawn Cc13 is 968.8 fF in the 10 kHz range and 243.6 fF in the 40 kHz
range at tt, a step within 0.57% of 4:1, and within 0.66% at every corner
(``signoff sim signoff/aaf.toml model`` at each corner at commit 37406e1,
INT1 extracted). The model_coupling_step row holds it within 1%. The
op-amp's leads still end about 190 um from the virtual-ground leads and
300 um from the output leads, and aaf_top joins them with ideal nodes.
They are redrawn with the op-amp cell of INT2 and INT3, and the item
stands in ``signoff/pending``.

.. image:: aaf_int1_layout.png

8. Corner crossings
===================

The crossings beyond the five corners (fast at 1.62 V at both temperature
ends, slow at 85 C with either passive corner, fast at 1.98 V and -20 C with
slow passives) were run once by ``make crossings`` at commit 20c6754, with
INT1 extracted and the rest as schematics. Every binding row held at every crossing. The 40 kHz ripple
reached 0.549 to 0.645 dB against the 0.5 dB stretch goal, and the
untrimmed -3 dB error reached +31.5% at slow_hot_rc_fast. The worst
settling after pd release was 418 us (10 kHz range) and 117 us (40 kHz
range), and after a range change 268 us, all below the ready delays. The
crossings were not run again after the coupling banks' switches were
resized and shielded (commit 0d12b9f).
