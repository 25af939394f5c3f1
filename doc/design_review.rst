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
       corner, the ready_delay rows hold it below the delay, and
       ctrl_bench runs the ready logic around the model with the clock
       stopped, at 1 MHz and at 100 kHz, with the planted fault that
       leaves ready set on a range change
     - yes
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
     - model_edge and model_2edge rows, and model_coupling_step on the
       coupling banks
     - yes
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
present state, lettered to keep them apart from the numbered findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24

   * - No.
     - Failing case
     - Fix
     - State
   * - A
     - A short pd pulse leaves most of the signal charge in place, so the
       release settling can pass where a long power-down with a DC input
       would leave ready high about 10 mV short of the final value.
     - The startup bench holds pd from a fully discharged operating point
       with a 0.5 V differential input, releases it, and prints the common
       mode and the differential settling in both ranges.
     - bench built. In a whole ``signoff run`` on the schematic it
       measured 97 us in the 40 kHz range at slow_cold, so a 102 us count
       has no margin. The counts of aaf_ctrl (600 and 160 clk cycles) are
       sized from the worst of the five corners, as section 5 of the
       Vetleap README gives.
   * - B
     - No clk frequency is stated, so the ready count has no defined delay.
     - The maximum clk frequency goes into the port table and datasheet,
       and the counts, the logic bench and the flow use it.
     - done: 1 MHz at most, in the README's pin table and the datasheet,
       and used by the counts, ctrl_bench and the flow's constraints
   * - C
     - Every bench keeps 4 pF connected, so recovery from the converter's
       sampling network being reconnected is never tested.
     - The sample bench replaces the fixed load by 4 pF per side behind
       transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, cleared to
       vcm between samples, at 200 kS/s with a 1.25 us acquisition window
       and a 0.5 V differential input in both ranges.
     - covered by the project rows sample_error and sample_recovery at
       every corner

3. Review of the first circuit
==============================

The first circuit that worked at three corners was reviewed again by
simulation at the corners and crossings that the specification's ranges
allow. The following table keeps its findings, numbered as in the review.
The column "now" says whether the cover runs on the present circuit. Where
a figure is given, it comes from a ``signoff sim`` run of the named bench
on the schematic, with the op-amp of the first circuit, unless the "now"
column names the five-corner ``signoff run signoff/aaf.toml`` at commit
b2b19cb, which ran the redesigned op-amp with INT1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 11
     - The fixture's nodesets acted as initial conditions in the startup
       bench's ``uic`` runs, so the ramps started from a precharged filter
       (y1p at 0.755 V while vdd was 1.8 mV) and the start-up aid was never
       needed.
     - serious
     - The nodesets moved into their own include, which the startup bench
       never reads. Its post script fails unless every saved node of a
       ``uic`` run starts within 5 mV of 0 V, and each integrator's
       differential output must settle within 10 mV of its final value
       after the ramps and the pd pulse.
     - startup and startup_dm rows at every corner, the planted fault that
       ties the aid off (startup row)
     - yes. In the run at b2b19cb the common mode settles within 2.28 us
       and the differential outputs within 0.87 us at every corner. With
       the redesigned op-amp the aid tied off seemed no longer caught,
       and a kick sink tied off, which leaves the aid on in normal
       operation, was planted beside it. Finding 17 traced this to a
       latch case that started from a state the circuit cannot hold, and
       the aid fault is caught again by startup_latch (design notes 1.11).
   * - 12
     - The CMFB balances on non-unit ratios, so the output common mode sits
       8.1 mV from vcm at slow_cold, and with mismatch it fills the 10 mV
       start-up band.
     - serious
     - CMFB on unit ratios with more loop gain in the redrawn op-amp. The
       offset bench prints the worst output common-mode error of the three
       integrators and both ranges.
     - cm_error (at most 2 mV, every corner), cm_error_mismatch (at most
       5 mV, 30 samples), the startup bench with 10 seeds at slow_cold in
       ``make crossings``
     - yes. cm_error 0.27 mV worst (fast_hot) and cm_error_mismatch
       4.27 mV worst (tt sample 15); the 10-seed startup case at slow_cold
       settles within 1.9 us in every seed (crossings record).
   * - 13
     - INT2 has 49.25 deg of differential margin at ff, 1.98 V, 85 C with
       slow passives, INT3 59.53 deg at ss, 1.62 V, -20 C with fast
       passives, and INT2's gain margin is 5.0 to 7.6 dB at every corner.
     - serious
     - Both corners are locked. Compensation whose zero does not follow the
       poly corner, in the redrawn op-amp. The stab bench instantiates the
       three integrators and prints every loop's gain margin.
     - stability_dm, stability_cm and stability_gm (at least 10 dB) at
       every corner
     - yes. stability_dm 65.6 deg, stability_cm 54.3 deg (both INT3,
       slow_cold_rc_fast) and stability_gm 11.7 dB (INT2, fast_hot). The
       nulling transistor is biased from a replica of the second stage, so
       no poly resistor sets the zero.
   * - 14
     - The main tail keeps 69 mV of Vds - Vdsat at slow_cold and the CMFB
       tails 44 to 46 mV, so a common mode 70 mV below vcm puts a tail in
       triode, and no bench moved vcm.
     - medium
     - At least 100 mV on every tail at the slow corners in the redrawn
       op-amp. vcm has a stated range of vdd/2 +- 50 mV, and the fixture's
       vcm_shift moves vcm and the source's common mode together.
     - function_gain_vcm and function_atten_vcm with vcm at both ends of
       its range, at slow_cold
     - yes. function rows met with vcm at both ends at slow_cold. The
       headroom itself (122 mV on the main tail and 121 mV on the CMFB tail
       at ss, 1.62 V, -20 C with vcm 50 mV low) comes from
       ``benches/blocks/ota_check.sp`` run by hand, not from a row.
   * - 15
     - The crossings need 412 us and 104 us after pd release and 264 us
       after a range change (ff, 1.98 V, -20 C, slow passives), more than
       the slow_cold figures that the ready delay was sized from.
     - medium
     - The delay covers the worst settling over the five corners at the
       highest clk with 20% margin, as stated in section 5 of the Vetleap
       README.
     - settle_pd and settle_range figures of the startup bench at every
       corner and crossing, held below the delay by the rows
       ready_delay_pd_10k, ready_delay_pd_40k and ready_delay_range
     - yes
   * - 16
     - Estimated loads on inner nets of the leaves can neither stay in a
       drawn cell nor move up, a 6 pF group drawn as four units fails LVS
       against one schematic unit, and the stab bench rebuilt INT1 from its
       parts, so it would never see the extraction.
     - serious
     - Each leaf is netlisted with and without its estimates, the groups
       are unit devices in the schematic, and the integrators have
       op-amp ports of their own. The stab bench instantiates aaf_int1,
       aaf_int2 and aaf_int3 and breaks their loops at those ports.
     - LVS and extraction of the drawn INT1; every bench that instantiates
       aaf_int1
     - yes. ``signoff run signoff/aaf_int1.toml`` ends SIGNOFF PASS (DRC
       zero, LVS matched, the wrong-group unit fault fails LVS), and every
       row of the filter runs with INT1 extracted.

4. Repairs of the benches and documents
=======================================

The same review found faults in the measurements and the README that hid
or misstated results. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 20 8

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - The offset and power benches had no operating-point guard, and a
       latched filter, with every output at vss, gives an offset near 0 and
       passes the offset row.
     - serious
     - The offset, power and noise post scripts fail unless every
       integrator output stays within 20 mV of vcm in the measured window
       or at the operating point. The stab guard moved into its post
       script too.
     - tests of the guards with a latched filter and with one output off
       vcm
     - yes
   * - The worse-range pick of offset, power and noise was deck arithmetic
       with no test.
     - medium
     - The decks write data files, and tested post scripts pick the worse
       range and exit non-zero on missing or garbled data.
     - known-answer tests with unequal ranges in both orders
     - yes
   * - The start-up tests placed the slow decay in one integrator only, and
       the worst common-mode margin was never tested in both orders.
     - minor
     - Tests with the slow decay in each integrator in turn, and with the
       weak common-mode and differential loops in INT1 and INT3 of either
       range.
     - the settle and loop-gain tests
     - yes
   * - The op-amp schematic carried the CMFB ratios, compensation and tail
       sizes that findings 12 to 14 fault.
     - serious
     - The op-amp is redrawn by hand in xschem by signal flow, and its
       generator script is gone.
     - the rows of findings 12 to 14, and LVS of the drawn INT1 against it
     - yes
   * - The README's block diagram left R33 unconnected, drifted between
       columns and showed neither vcm nor the 4 pF load. It had no pin or
       operating-condition table, quoted THD without its limits, and keyed
       results by merged rows.
     - minor
     - Redrawn diagram, pin and operating-condition tables, results keyed
       by row name with the run that made them, the THD caveat and one
       statement of the ready delay's basis.
     - reading
     - yes

5. Review of the drawn and modelled filter
==========================================

The filter with INT1 drawn, the model and the ready logic was reviewed by
simulation at the five corners. The following table keeps its findings,
numbered as in the review. The figures in the failing cases come from
``signoff sim`` runs of the named bench at the commit before the repairs.
The column "now" gives the state after the repairs, with figures from the
run named in section 4 of the Vetleap README unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 17
     - The latch bench left every Miller node and INT1's drive nodes at
       0 V, a state that the circuit cannot hold. The nulling transistor
       pulled each drive node onto its discharged Miller capacitor and
       started the second stage by accident. Started from the held state
       with the aid tied off (schematic INT1, slow_cold, 40 kHz range),
       every output stayed at 0 V for 100 us. With the aid tied off in
       INT2 and INT3 only, as the schematic patch made it, INT1's aid
       restarted the filter in 44 us, inside the 50 us row.
     - serious
     - The latch case starts from the held state in all three op-amps,
       with the Miller nodes at the drive level, and reaches INT1's nets
       by their extracted names. Its post script fails unless every node
       set by ``.ic`` starts at its level. The aid fault ties the aid off
       in the schematic and in the layout script of INT1.
     - startup_latch at every corner, and the planted fault that ties
       the aid off (startup_latch)
     - yes. The held state of this row was still not held (27). From
       every drive and Miller node at vdd, with the aid tied off in the
       schematic and in the layout script, the filter recovers in
       1038.5 us at slow_cold and 74.4 us at tt (10 kHz range), against
       2.09 us and 1.58 us with the aid (``signoff sim signoff/aaf.toml
       latch``, INT1 extracted, design note 1.11).
   * - 18
     - model_coupling_step read 0.0036% from a lone schematic coupling
       bank. In INT1's extraction the 10 kHz Cc13 was 970.4 fF against
       four times 254.6 fF in the 40 kHz range (4.7%), because the Cc13
       units reused switches sized for the 6 pF groups and their risers
       ran 1.2 um from the top riser. No row held the in-place figure.
     - serious
     - The row takes the in-place steps of Cc13 in the drawn INT1 and of
       Cc31 in INT3. The Cc13 switches are sized for their 228 fF units
       with a vss shield between each top riser and its neighbouring unit
       riser, and the Cc31 switches for their 437 fF units.
     - model_coupling_step at every corner, and the planted coupling
       unit fault (atten_10k and model_coupling_step)
     - yes. The step is within 0.50% to 0.66% of 4:1 over the five
       corners (``signoff sim signoff/aaf.toml model`` at commit
       37406e1, INT1 extracted).
   * - 19
     - Magic counts the metal4 over each MIM as capacitance between its
       plates (65 fF per 27 um unit, about 4.4%), which the top plate
       shields in silicon. Of the 0.31 pF that was called wiring on INT1's
       C0 in the 40 kHz range, 0.26 pF is this term.
     - medium
     - The term is stated wherever an extracted capacitance is quoted and
       kept apart from wiring. Ratios hold because it scales with area.
     - reading
     - yes. Section 7 of the datasheet and design note 6.4.
   * - 20
     - INT1's op-amp ports sit about 190 um from its virtual-ground leads
       and 300 um from its output leads, and aaf_top joins them with
       ideal nodes, so about 200 um of virtual-ground wiring is in no
       layout and no extraction.
     - medium
     - The op-amp's leads end beside the virtual-ground and output leads
       inside the cell, so each join above is one via.
     - LVS and extraction of the redrawn INT1
     - open. The leads are redrawn with the op-amp cell of the drawn
       INT2 and INT3.
   * - 21
     - The model's offsets were about 1e-13 V, it had no noise and no
       output limit, and power-down set every state to zero, although the
       transistor states hold the resistor network's DC point for the
       applied input (y1 -74 mV, y2 -85 mV, output +29 mV with 0.5 V in at
       tt). Its pd release settled about 10% early (440 us against 485 us
       at fast_hot_rc_slow).
     - serious
     - Offsets per integrator from block runs with mismatch, output
       limits from the op-amp's swing, input-referred noise from
       ``.noise`` of each block, and a power-down that holds the passive
       network's DC point. The datasheet says what the model leaves out.
     - model_offset in mismatch samples at tt, model_release and
       model_params_current at every corner, and the model's tests
     - yes. Section 6 of the datasheet gives the figures and what
       the model leaves out.
   * - 22
     - ctrl_bench ran the model at the tt and slow_cold parameter files
       only, never compared with what the model bench measures. The worst
       settling, 485 us at fast_hot_rc_slow, never reached it, so a
       count of 450 would have passed. The rows allowed settling up to
       the delay itself, and no transistor bench raised rng.
     - medium
     - Parameter files at all five corners, with a row that fails when a
       committed file differs from the bench's own measurement. The ready
       bench runs every corner's file. The delay rows hold the settling
       below the delay divided by 1.2, and the startup bench raises rng
       under a tone.
     - ready_delay_pd_10k, ready_delay_pd_40k, ready_delay_range
       and ready_delay_range_40k at every corner, model_params_current,
       and logic_bench on every corner's file
     - yes. With the 10 kHz count cut to 450 in a scratch copy, the
       ready bench failed three checks on each of the slow_cold and
       fast_hot_rc_slow files at 1 MHz (``signoff sim signoff/aaf.toml
       ctrl_bench`` at commit d5cd0bf).
   * - 23
     - At slow_cold_rc_fast the 40 kHz edge is 38.8% high, and 160 kHz,
       which a converter at 200 kS/s folds onto the 40 kHz edge, is
       attenuated by only 38.6 dB. Shape and ratio hold.
     - medium
     - The trim DAC of section 9 of the Vetleap AAF architecture.
     - the trim bench and its rows
     - yes. After the search the least attenuation from 160 kHz to
       1 MHz in the 40 kHz range is at least 42 dB at every corner and
       crossing (section 4 of the README). The untrimmed edge stays a
       stretch row in ``signoff/pending``.


6. Review of the trim plan, the release and the next work
==========================================================

The trim plan was read for ordinary operation, limits and budgets, the
release by two readers with short runs, and the work after the trim by
one reader. The following table lists each failing case, its fix and its
cover. Findings 30 to 33, 37 and 38 concern the model, the op-amp cell and
the drawn resistors, which are later work listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 24
     - Gates sized for 1% hold about 70 fF when on, and at code 13 they
       lag every path by about 5.4 mrad at the 40 kHz edge, which would
       lift the ripple at fast_hot from 0.62 dB to about 0.73 dB.
     - serious
     - Segments ordered largest next to the fixed chain, gates sized in
       proportion to each resistor's conductance, phase advance where the
       ripple would exceed its row, and a ripple row at the searched code
       at every corner.
     - trim_ripple at every corner, trim_ripple_code0 and
       trim_ripple_code31 at tt, the stability rows, and the trim bench's
       lag per path at codes 0, 13 and 31
     - yes. With gates of 0.5% the lag was 11.0 to 12.2 mrad at code 13,
       and a capacitor across each fixed chain cancels three quarters of
       it (design note 1.13).
   * - 25
     - A successive approximation that keeps a bit while the edge is above
       nominal stops up to a whole step from it.
     - serious
     - The search simulates the neighbouring code at its end and keeps
       the nearer one.
     - trim_edge at every corner, and the tests of the search
     - yes
   * - 26
     - Automatic tuning against clk has no time reference, and its own
       errors equal the temperature drift that it would remove.
     - serious
     - Automatic tuning is left out. The static trim has a temperature
       row of 6% and a code table for temperature.
     - trim_edge_temp and trim_edge_table at every corner
     - yes
   * - 27
     - The latch case set INT1's drive and Miller nodes to a level typed
       in from one run, which INT1's extraction left at once, and its
       start check read 0 because the first point was a clamped operating
       point. The aid fault's figure was the record's length.
     - serious
     - Every op-amp starts with its drive and Miller nodes at vdd, under
       uic, with a start check on the first point and a record of 2 ms.
     - startup_latch at every corner, the latch tests, and the aid fault
     - yes. The aid fault recovers in 1038.5 us at slow_cold and 74.4 us
       at tt (design note 1.11).
   * - 28
     - The release block inherited tpd from an earlier block and its post
       script never read pd, so a release that never happened read 0 us.
     - medium
     - The block sets its own tpd, the record saves pd, and the post
       script requires pd high before and low after the release and fails
       a release whose error never leaves the band.
     - ready_delay_pd_10k and ready_delay_pd_40k, and the settle tests
     - yes. With tpd at 1 s in a scratch copy the post script failed
       (design note 4.12).
   * - 29
     - The ready rows saw a 1 kHz tone, not the slowest in-band input, and
       half an LSB at 1 V is 0.488 mV, not 0.5 mV.
     - medium
     - The derivation searches the tone's frequency and phase in both
       directions, and the range bench runs the worst tones at the
       worst phase with their references, in a band of 0.488 mV.
     - ready_delay_range and ready_delay_range_40k at every corner
     - yes. The worst case is 499.3 us against 500 us at
       fast_hot_rc_slow (design note 4.13).
   * - 34
     - Gates scaled to conductance cannot reach the 2 mrad lag budget
       while they add at most 1%.
     - serious
     - The lag is printed per path at codes 0, 13 and 31, and the ripple
       and stability rows judge it.
     - the trim bench's lag figures, trim_ripple and the stability rows
     - yes
   * - 35
     - A series resistor with an integrating group, aimed at the 0.5 dB
       stretch row, broke the 60 deg row.
     - serious
     - The phase advance comes from a capacitor across each fixed
       chain, outside the op-amp loops, sized for the ripple rows and the
       ratio at code 0, not for the stretch row.
     - stability_dm, stability_cm, stability_gm and int1_pm_dm at every
       corner
     - yes
   * - 36
     - A drift check over the first half microsecond of the latch case
       fails on every normal run, because the working aid moves the set
       nodes by about 1 V within 0.5 us.
     - serious
     - The check takes the first point only, 1 ps after the start, and
       the state's evolution with the aid fault is recorded once.
     - the latch tests and startup_latch
     - yes
