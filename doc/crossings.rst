.. ---------------------------------------------------------------------------
.. crossings.rst        Results of the runs at the corner crossings
.. ---------------------------------------------------------------------------

=========================
Vetleap corner crossings
=========================

The five sign-off corners take the supply, temperature, process and
passives to two ends together, plus the two corners with the passives set
against the transistors. The specification's ranges allow further
crossings, which are run once outside CI by ``make crossings``. Each block's
shortest benches (stab, startup, ac, tran, thd and noise) and the trim
search run once at every crossing, and the startup bench runs with 10 fixed mismatch seeds at
slow_cold, where the output common-mode error is largest. The corners are
defined in ``benches/crossings.toml``, which adds them to the sign-off
configuration. The tran bench also runs with vcm at both ends of its range,
because its vcm rows are judged wherever it runs.

1. Crossings
============

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 14 20

   * - Crossing
     - MOS
     - vdd
     - Temperature
     - Resistors and MIM
   * - fast_cold_low_supply
     - ff
     - 1.62 V
     - -20 C
     - low
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - slow_hot_rc_fast
     - ss
     - 1.62 V
     - 85 C
     - low
   * - fast_cold_rc_slow
     - ff
     - 1.98 V
     - -20 C
     - high

2. Results
==========

The figures below come from one run of ``make crossings CROSSING_JOBS=7``
at commit 20c6754, with INT1 extracted and the redesigned op-amp, in 18
minutes. Every binding row held at every crossing. The stretch rows missed:
ripple_40k_tight at all five crossings (0.549 to 0.645 dB against 0.5 dB),
and the untrimmed -3 dB error at fast_cold_low_supply (+29.5% and +29.7%)
and slow_hot_rc_fast (+31.3% and +31.5%). The following table gives the
main figures, the worst of both ranges where the bench prints one for each.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - fast_cold_low_supply
     - fast_cold_rc_slow
     - fast_hot_low_supply
     - slow_hot
     - slow_hot_rc_fast
   * - pm_dm_deg
     - 66.7
     - 74.1
     - 70.3
     - 73.7
     - 69.1
   * - gm_db
     - 15.7
     - 15.1
     - 15.4
     - 16.6
     - 16.1
   * - ripple_40k_db
     - 0.600
     - 0.549
     - 0.629
     - 0.587
     - 0.645
   * - f3db_10k_err_pct
     - +29.5
     - -23.5
     - +22.8
     - -22.4
     - +31.3
   * - thd_db
     - -119.2
     - -125.8
     - -117.2
     - -117.6
     - -117.3
   * - settle_pd_10k_us
     - 247.7
     - 418.2
     - 261.4
     - 413.2
     - 244.5

The settling after pd release reached 418 us (10 kHz range) and 117 us
(40 kHz range), and after a range change 268 us, all at
fast_cold_rc_slow. These are below the 485, 124 and 285 us of
fast_hot_rc_slow among the five corners, which the ready delay is sized
from. The startup bench with 10 mismatch seeds at slow_cold settled its
common mode within 1.9 us in every seed, with 391 us, 110 us and 251 us of
settling.

The trim bench ran at the five crossings, two runs at a time, with the
command that ``make crossings`` gives it, on the circuit of commit b7a03ef
(INT1 extracted, the trimmed resistors and the rest schematic). Every trim row held at every crossing. The
following table gives its main figures. The code 0 and 31 rows are judged
at tt only, and their figures here are for information.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - fast_cold_low_supply
     - fast_cold_rc_slow
     - fast_hot_low_supply
     - slow_hot
     - slow_hot_rc_fast
   * - trim_code
     - 24
     - 2
     - 24
     - 5
     - 28
   * - trim_edge (27 C, %)
     - 0.13
     - 2.06
     - 0.13
     - 0.90
     - 0.85
   * - trim_edge_temp (%)
     - 2.02
     - 4.17
     - 3.27
     - 3.83
     - 3.92
   * - trim_edge_table (%)
     - 0.34
     - 0.96
     - 1.28
     - 1.29
     - 0.34
   * - trim_ripple (dB)
     - 0.543
     - 0.424
     - 0.572
     - 0.567
     - 0.617
   * - trim_alias_atten (dB)
     - 42.6
     - 42.5
     - 42.6
     - 42.5
     - 42.6
   * - trim_dnl (step)
     - 0.025
     - 0.010
     - 0.031
     - 0.047
     - 0.059
   * - trim_ratio_code0
     - 3.950
     - 3.933
     - 3.950
     - 3.938
     - 3.954
   * - trim_ratio_code31
     - 4.017
     - 4.009
     - 4.017
     - 4.015
     - 4.023

fast_cold_rc_slow needs code 2, the lowest code that any corner or
crossing has used, and its edge error of 2.06% at 27 C is the largest,
because one step at code 2 is 3.4% of the value.


3. Results on the first circuit
===============================


The figures below come from one run of ``make crossings`` at commit
1a05c99, on the schematic with estimated wire loads and the op-amp of the
first circuit. It took 46 minutes with two runs at a time, and
``build/crossings.md`` holds every row and every printed figure. The
following table gives the main figures at each crossing. The gain margin,
the ready-delay figures and the -3 dB error are the worst of both ranges
where the bench prints one for each.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - fast_cold_low_supply
     - fast_hot_low_supply
     - slow_hot
     - slow_hot_rc_fast
     - fast_cold_rc_slow
   * - pm_dm_deg (at least 60)
     - 60.51
     - 67.21
     - 74.35
     - 65.51
     - 74.42
   * - pm_cm_deg (at least 45)
     - 54.94
     - 56.99
     - 69.29
     - 55.15
     - 68.83
   * - gm_db (at least 10)
     - 10.16
     - 8.38
     - 6.91
     - 8.94
     - 7.36
   * - cm_settle_us (at most 50)
     - 1.01
     - 0.94
     - 1.18
     - 1.04
     - 1.06
   * - dm_settle_us (at most 50)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - settle_pd_10k_us
     - 243.9
     - 257.4
     - 408.3
     - 240.8
     - 413.5
   * - settle_pd_40k_us
     - 61.8
     - 71.0
     - 103.0
     - 66.7
     - 104.1
   * - settle_range_us
     - 122.5
     - 129.8
     - 261.1
     - 120.8
     - 264.8
   * - ripple_10k_db (at most 0.8)
     - 0.412
     - 0.414
     - 0.411
     - 0.413
     - 0.411
   * - ripple_40k_db (at most 0.8)
     - 0.476
     - 0.490
     - 0.478
     - 0.497
     - 0.460
   * - atten_10k_db (at least 38)
     - 41.32
     - 41.30
     - 41.56
     - 41.29
     - 41.60
   * - atten_40k_db (at least 38)
     - 41.62
     - 41.66
     - 41.90
     - 41.68
     - 41.84
   * - f3db_ratio (3.92 to 4.08)
     - 4.009
     - 4.009
     - 4.010
     - 4.010
     - 4.007
   * - f3db error, % (stretch, within 25)
     - +31.3
     - +24.4
     - -21.8
     - +33.1
     - -22.8
   * - gain_error_db (at most 1)
     - 0.037
     - 0.037
     - 0.054
     - 0.038
     - 0.054
   * - stop_atten_db (at least 38)
     - 49.41
     - 46.55
     - 41.95
     - 50.38
     - 41.97
   * - thd_db (at most -60)
     - -121.2
     - -118.7
     - -118.9
     - -118.7
     - -127.7
   * - noise_10k_uvrms (at most 120)
     - 53.7
     - 63.6
     - 58.2
     - 63.6
     - 49.1
   * - noise_40k_uvrms (at most 120)
     - 64.8
     - 79.0
     - 91.8
     - 76.4
     - 77.4

With vcm 50 mV below and above vdd/2 the gain error and the stop-tone
rejection moved by less than 0.001 dB and 0.01 dB at every crossing. THD
covers transistor distortion only, because the kit's resistor and MIM
models add none.

The startup bench with 10 mismatch seeds at slow_cold gave the figures in
the following table. A record that never settles is given its whole span
after the event (680 us after a release, 200 us in the ramp runs).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Seed
     - cm_settle_us (at most 50)
     - dm_settle_us (at most 50)
   * - nominal
     - 1.52
     - 0
   * - 1
     - 1.50
     - 0.80
   * - 2
     - 680
     - 0.63
   * - 3
     - 200
     - 0.62
   * - 4
     - 680
     - 0.81
   * - 5
     - 680
     - 0
   * - 6
     - 680
     - 0
   * - 7
     - 680
     - 0
   * - 8
     - 1.65
     - 0.80
   * - 9
     - 680
     - 0
   * - 10
     - 680
     - 0

4. Rows missed
==============

The run missed the following rows. Each is listed against the review
finding that covers it, and ``make crossings`` is run again on the final
circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Where and how far
     - Cause
   * - stability_gm
     - INT2 in the 10 kHz range at four crossings: 6.91 dB at slow_hot,
       7.36 dB at fast_cold_rc_slow, 8.38 dB at fast_hot_low_supply and
       8.94 dB at slow_hot_rc_fast. fast_cold_low_supply gave 10.16 dB.
     - compensation of the first op-amp (review finding 13)
   * - startup_mismatch_slow_cold
     - 8 of the 10 seeds never bring every integrator's common mode within
       10 mV of vcm
     - output common-mode error of the first op-amp's CMFB (review finding
       12)
   * - f3db_10k_untrimmed, f3db_40k_untrimmed (stretch)
     - +31.0% and +31.3% at fast_cold_low_supply, +32.7% and +33.1% at
       slow_hot_rc_fast
     - fast passives with a MOS corner that narrows the poly width; the
       rows gate nothing and the trim DAC is later work

The settling after pd release and after a range change is longest at
fast_cold_rc_slow (413.5 us, 104.1 us and 264.8 us), longer than at
slow_cold in the sign-off corners. The ready delay is sized from the five
sign-off corners as stated in section 5 of the Vetleap README, so these
figures show the margin that its 20% must also cover.
