.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings of the filter plan and their cover
.. ---------------------------------------------------------------------------

==========================
Vetleap plan review record
==========================

1. Findings
===========

The plan was reviewed before design work by reading it against the
specification, from three sides: ordinary operation, limits and mode
changes, and the budgets. The following table lists each failing case that
was shown, its severity, the fix carried into the design, and the bench or
test that covers it. The column "now" says whether that cover runs in the
present sign-off. The figures in the failing cases are estimates worked by
hand from the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 1
     - After a supply ramp at slow_cold every output can sit at vss, with
       every NMOS pair off and the PMOS loads holding the first-stage
       outputs at vdd. An operating point can converge into the same state.
     - serious
     - Start-up aid in each op-amp that sinks first-stage current while the
       output common mode is far below vcm. Small-signal benches start from
       nodesets at vcm and fail unless every integrator output is within
       20 mV of vcm.
     - startup bench (1 us and 100 us ramps, pd pulse, long power-down),
       operating-point guard in ac, noise and stab, and the planted fault
       that ties the aid off
     - yes
   * - 2
     - After a range change to 10 kHz the error decays with the slowest pole
       pair and, by the plan's estimate, needs 411 us to reach 0.5 mV at
       slow_cold, longer than a
       ready count sized at tt. A clocked clear of ready fails when the
       clock stops.
     - serious
     - ready falls asynchronously on pd and on any rng edge, and its count
       covers the slow_cold settling with 20% margin.
     - startup bench prints the settling after a range change at every
       corner; the ready logic and its bench come with aaf_ctrl
     - partly
   * - 3
     - The PMOS half of a pfet_01v8 transmission gate at vcm never conducts
       at 1.62 V, and the NMOS half is at threshold.
     - serious
     - Switches of nfet_01v8_lvt and pfet_01v8_lvt. The op-amp keeps an
       NMOS input pair.
     - ripple and f3db_ratio rows at slow_cold, THD at fast_hot
     - yes
   * - 4
     - One long resistor instance hides the lag of its distributed
       substrate capacitance, and a wide one adds to it, lifting the
       40 kHz ripple past 0.8 dB.
     - serious
     - Resistors are chains of res_high_po units 0.35 um wide of at most
       about 100 kOhm.
     - ripple rows at every corner
     - yes
   * - 5
     - Maximising the least attenuation from 3 fp gives C2 = 0.0807, 1.6%
       off the plan's 0.0795.
     - minor
     - 42.0 dB stopband attenuation is the stated design input.
     - derivation tests
     - yes
   * - 6
     - The model budget used 0.26 dB per % of RC error at 2 fp where the
       slope is 0.385 dB.
     - minor
     - Unity-gain frequencies to 0.3% and coupling ratios to 1% from block
       simulations, compared at the measured edge and twice it.
     - model_edge and model_2edge rows
     - no, the model is not built
   * - 7
     - A 7 MHz GBW floor gives 0.501 dB of 40 kHz ripple.
     - minor
     - GBW of at least 12 MHz with the real loads.
     - stab bench unity-gain frequencies, stretch ripple rows
     - yes
   * - 8
     - In power-down the 2 uA bias current with 100 MOhm across its source
       drives the ibias pin to about 200 V.
     - minor
     - Power-down routes ibias to vss through a switch.
     - startup bench prints the ibias pin voltage through a pd pulse
     - yes
   * - 9
     - At fast_hot a stopband tone at 4 fp lies only 4% inside the stopband.
     - minor
     - The function rows use a tone at 5 fp.
     - tran bench
     - yes
   * - 10
     - The supply-current items added to 242 uA, not 260 uA.
     - minor
     - INT3 130, INT1 55, INT2 55, bias tree 18, ibias 2 uA.
     - power rows
     - yes

2. Cases from a second reading
==============================

A second reading of the plan raised three more cases, again with figures
estimated by hand. They are listed in the following table with their
present state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24

   * - No.
     - Failing case
     - Fix
     - State
   * - 11
     - A short pd pulse leaves most of the signal charge in place, so the
       release settling can pass where a long power-down with a DC input
       would leave ready high about 10 mV short of the final value.
     - The startup bench holds pd from a fully discharged operating point
       with a 0.5 V differential input, releases it, and prints the common
       mode and the differential settling in both ranges.
     - bench built. In a whole ``signoff run`` on the schematic it
       measured 97 us in the 40 kHz range at slow_cold, so a 102 us count
       has no margin. The count comes with aaf_ctrl.
   * - 12
     - No clk frequency is stated, so the ready count has no defined delay.
     - The maximum clk frequency goes into the port table and datasheet,
       and the counts, the logic bench and the flow use it.
     - open with aaf_ctrl, listed as pending
   * - 13
     - Every bench keeps 4 pF connected, so recovery from the converter's
       sampling network being reconnected is never tested.
     - The sample bench replaces the fixed load by 4 pF per side behind
       transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, cleared to
       vcm between samples, at 200 kS/s with a 1.25 us acquisition window
       and a 0.5 V differential input in both ranges.
     - covered by the project rows sample_error and sample_recovery at
       every corner
