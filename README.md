# Vetleap

Vetleap is a fully differential third-order elliptic low-pass anti-aliasing
filter on SKY130 for the sensor hub of a wearable patch. It is an active-RC
leapfrog of a doubly terminated LC ladder with 0.4 dB ripple, in which the
capacitor across the series inductor becomes capacitive cross-coupling
between the outer integrators. The pin `rng` selects a 10 kHz passband edge
(body sounds) or a 40 kHz edge (bio-impedance) by switching every
integrating and coupling capacitor by exactly 4:1, so the poles and the
notch move together while the resistors stay fixed. A 5-bit code on the
static pins `trim[4:0]` scales every resistor by one factor, which sets the
absolute edge against the spread of the RC product and leaves the shape,
the notch and the 4:1 ratio untouched. The filter drives the
4 pF sampling network of a 10-bit SAR converter, and a small logic block
raises a ready flag once the output has settled. The datasheet, with its
curves, the model and the ready timing, is `doc/datasheet.rst`.

## 1. Block diagram

One side of the differential path is drawn. Each integrator sums the inputs
listed on its left, and a minus sign is a crossed pair of wires. The
coupling capacitors Cc13 and Cc31 switch with the range like the
integrating banks.

```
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
  y3   --- R33  -->(-)  INT3  |----> y3 ---+---> out (converter)
  y1   --- Cc31 --->|         |            |
                    +---------+          4 pF
                                           |
                                          vss

  vcm   ---> common-mode reference of the three op-amps (gates only)
  ibias ---> aaf_bias mirror tree ---> 5 uA into each op-amp
  rng   ---> every integrating and coupling bank
  trim[4:0] ---> aaf_trimdrv ---> t, tb ---> every resistor (aaf_rtrim)
  pd    ---> aaf_bias and the three op-amps
  clk, rst_n, rng, pd ---> aaf_ctrl ---> ready
```

## 2. Pins

The filter has the pins in the following table. The source resistance and
the load are part of the design: Rin is the derived input resistance less
the source's 5 kOhm per side, and INT3 is compensated for 4 pF per side.

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| inp, inn | analog input | common mode at vcm, 1 Vpp differential nominal | from a source of 5 kOhm per side |
| outp, outn | analog output | common mode at vcm | to the converter's sampling network, 4 pF per side |
| vcm | analog input | vdd/2, range vdd/2 - 50 mV to vdd/2 + 50 mV | driven by the converter, loads gates only |
| ibias | current input | 2 uA sourced into the pin | from the chip's bias generator, switched to vss in power-down |
| rng | CMOS input, static | 1 selects the 40 kHz range, 0 the 10 kHz range | |
| pd | CMOS input, static | 1 powers the filter down | |
| trim[4:0] | CMOS input, static | code 0 to 31, 13 nominal | scales every resistor by (28 + code) / 41, see section 5 |
| clk | CMOS input | at most 1 MHz | clock of aaf_ctrl only |
| rst_n | CMOS input | 0 resets aaf_ctrl | asserted asynchronously |
| ready | CMOS output | 1 once the output is within 0.488 mV (half an LSB at 1 V) of its final value | see section 6 |

## 3. Operating conditions

The filter is specified over the conditions in the following table.

| Quantity | Minimum | Nominal | Maximum |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| vcm | vdd/2 - 50 mV | vdd/2 | vdd/2 + 50 mV |
| Source resistance, per side | | 5 kOhm | |
| Load, per side | | 4 pF | |
| Bias current into ibias | | 2 uA | |

Every row is judged at the five corners in the following table. The last
two set the passives against the transistors, because the nulling
resistor's poly part follows the resistor corner while the second stage's
gm follows the MOS corner. Mismatch rows take 30 fixed seeds at tt.

| Corner | MOS | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -20 C | high |
| fast_hot | ff | 1.98 V | 85 C | low |
| slow_cold_rc_fast | ss | 1.62 V | -20 C | low |
| fast_hot_rc_slow | ff | 1.98 V | 85 C | high |

The remaining crossings of these ranges are run outside CI by
`make crossings`, and their results are recorded in `doc/crossings.rst`.

## 4. Results

The following table gives the figures of the whole filter, keyed by row
name, with trim at code 13 in every bench but the trim bench. They come
from the `signoff run signoff/aaf.toml` of CI on a clean clone of commit
b7a03ef, which ended `SIGNOFF PASS` with every binding row met and all six
planted faults caught. INT1 is its
extracted layout in every bench, and INT2, INT3, the bias tree, the trimmed
resistors and the trim driver are schematics with estimated wire loads. The model rows compare
the model with those netlists, and the logic rows come from the RTL,
Icarus and the OpenROAD flow. Each worst figure is over the five corners,
or over the mismatch samples at tt where the row has samples (30, and 3
for model_offset). The rows from model_coupling_step down are the
project's own.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| ripple_10k | at most 0.8 dB | 0.473 dB | 0.489 dB | fast_hot | met |
| ripple_40k | at most 0.8 dB | 0.648 dB | 0.716 dB | fast_hot | met |
| ripple_10k_mismatch | at most 0.8 dB |  | 0.477 dB | tt sample 3 | met |
| ripple_40k_mismatch | at most 0.8 dB |  | 0.654 dB | tt sample 22 | met |
| atten_10k | at least 38 dB | 41.2 dB | 41.0 dB | slow_cold_rc_fast | met |
| atten_40k | at least 38 dB | 41.9 dB | 41.7 dB | slow_cold_rc_fast | met |
| f3db_ratio | at least 3.92 and at most 4.08 | 4.024 | 4.030 | fast_hot | met |
| offset_mismatch | at most 10 mV |  | 4.42 mV | tt sample 27 | met |
| thd_40k | at most -60 dB | -121.1 dB | -112.9 dB | slow_cold_rc_fast | met |
| noise_10k | at most 120 uVrms | 55.6 uVrms | 63.5 uVrms | fast_hot | met |
| noise_40k | at most 120 uVrms | 78.9 uVrms | 94.8 uVrms | fast_hot_rc_slow | met |
| power_10k | at most 750 uW | 675.9 uW | 676.0 uW | tt | met |
| power_40k | at most 750 uW | 675.9 uW | 676.0 uW | tt | met |
| function_gain_typical | at most 1 dB | 0.0443 dB | 0.0443 dB | tt | met |
| function_atten_typical | at least 38 dB | 42.9 dB | 42.9 dB | tt | met |
| function_gain | at most 1 dB | 0.0443 dB | 0.0605 dB | slow_cold | met |
| function_atten | at least 38 dB | 42.9 dB | 42.2 dB | slow_cold | met |
| stability_dm | at least 60 deg | 71.2 deg | 66.1 deg | slow_cold_rc_fast | met |
| stability_cm | at least 45 deg | 59.4 deg | 53.7 deg | slow_cold_rc_fast | met |
| startup | at most 50 us | 1.86 us | 2.33 us | fast_hot_rc_slow | met |
| model_edge | at most 0.5 dB | 0.167 dB | 0.23 dB | fast_hot | met |
| model_2edge | at most 0.5 dB | 0.0805 dB | 0.117 dB | fast_hot | met |
| logic_bench | at most 0 | 0 | 0 | tt | met |
| logic_bench_checks | at least 20 | 700 | 700 | tt | met |
| logic_reset | at most 0 | 0 | 0 | tt | met |
| logic_route | at most 0 | 0 | 0 | tt | met |
| logic_setup | at least 0 ns | 3.3 ns | 3.3 ns | tt | met |
| logic_hold | at least 0 ns | 0.14 ns | 0.14 ns | tt | met |
| logic_derate | at least 5 % | 5 % | 5 % | tt | met |
| f3db_10k_untrimmed | at least -25 % and at most 25 % | -0.911 % | 38.2 % | slow_cold_rc_fast | missed (stretch) |
| f3db_40k_untrimmed | at least -25 % and at most 25 % | -0.325 % | 38.9 % | slow_cold_rc_fast | missed (stretch) |
| ripple_10k_tight | at most 0.5 dB | 0.473 dB | 0.489 dB | fast_hot | met (stretch) |
| ripple_40k_tight | at most 0.5 dB | 0.648 dB | 0.716 dB | fast_hot | missed (stretch) |
| model_coupling_step | at most 1 % | 0.568 % | 0.658 % | slow_cold_rc_fast | met |
| model_offset | at most 0.5 mV |  | 0.00961 mV | tt sample 1 | met |
| model_release | at most 5 % | 2.76 % | 3.05 % | fast_hot | met |
| model_params_current | at most 1 % | 0 % | 0 % | tt | met |
| stability_gm | at least 10 dB | 17.0 dB | 12.8 dB | fast_hot | met |
| startup_dm | at most 50 us | 0.683 us | 0.896 us | fast_hot | met |
| startup_latch | at most 50 us | 1.58 us | 2.09 us | slow_cold | met |
| ready_delay_pd_10k | at most 500 us | 355.5 us | 487.8 us | fast_hot_rc_slow | met |
| ready_delay_pd_40k | at most 133 us | 91.7 us | 124.1 us | fast_hot_rc_slow | met |
| ready_delay_range | at most 500 us | 367.6 us | 499.3 us | fast_hot_rc_slow | met |
| ready_delay_range_40k | at most 133 us | 94.3 us | 127.5 us | fast_hot_rc_slow | met |
| cm_error | at most 2 mV | 0.147 mV | 0.274 mV | fast_hot | met |
| cm_error_mismatch | at most 5 mV |  | 3.2 mV | tt sample 7 | met |
| function_gain_vcm | at most 1 dB |  | 0.0606 dB | slow_cold vcm_shift=0.05 | met |
| function_atten_vcm | at least 38 dB |  | 42.2 dB | slow_cold vcm_shift=0.05 | met |
| sample_error | at most 0.5 mV | 0.0791 mV | 0.0819 mV | slow_cold | met |
| sample_recovery | at most 1250 ns | 185.3 ns | 209.4 ns | fast_hot_rc_slow | met |
| trim_edge | at most 2.5 % | 0.911 % | 2.06 % | fast_hot_rc_slow | met |
| trim_edge_temp | at most 6 % | 0.911 % | 3.24 % | fast_hot | met |
| trim_edge_table | at most 2.5 % | 0.911 % | 2.15 % | fast_hot_rc_slow | met |
| trim_ripple | at most 0.8 dB | 0.648 dB | 0.648 dB | tt | met |
| trim_alias_atten | at least 41 dB | 42.4 dB | 42.4 dB | tt | met |
| trim_dnl | at most 0.5 step | 0.0209 step | 0.0851 step | slow_cold_rc_fast | met |
| trim_ripple_code0 | at most 0.8 dB | 0.465 dB | 0.465 dB | tt | met |
| trim_ripple_code31 | at most 0.8 dB | 0.573 dB | 0.573 dB | tt | met |
| trim_atten_code0 | at least 38 dB | 40.0 dB | 40.0 dB | tt | met |
| trim_atten_code31 | at least 38 dB | 41.2 dB | 41.2 dB | tt | met |
| trim_ratio_code0 | at least 3.92 and at most 4.08 | 3.941 | 3.941 | tt | met |
| trim_ratio_code31 | at least 3.92 and at most 4.08 | 4.014 | 4.014 | tt | met |

INT1 alone is signed off by `signoff run signoff/aaf_int1.toml`, which
ended `SIGNOFF PASS` in the same CI run, with zero DRC errors, a matched LVS,
151,673 um2 and a worst differential loop margin of 75.3 deg
(slow_cold_rc_fast, extracted). The planted faults each guard a part, and every one was
caught: the start-up aid tied off in every op-amp, in the schematic and in
INT1's layout script, fails startup_latch (1039.7 us at slow_cold, where
the filter recovers without the aid only as INT1's Miller node bleeds
down). The coupling unit left out of Cc31 in the 10 kHz range fails
atten_10k and model_coupling_step, the kick sink tied off fails startup,
the unit wired to the wrong group fails INT1's LVS, ready left set on a
range change fails logic_bench, and two bypass gates of the trimmed
resistor driven by each other's bits fail trim_dnl (2.005 steps).

The power rows are held at tt. For information, the power bench gives
585 uW at slow_cold and 768 uW at fast_hot (`signoff sim signoff/aaf.toml
power --corner C` at commit 119461f, INT1 extracted and the rest
schematic).

THD covers transistor distortion only. The kit's res_high_po model has its
voltage coefficient left out and its cap_mim_m3_1 model is linear, so
neither adds distortion in simulation.

Everything not built yet or not met stands in `signoff/pending`, which CI
prints.

## 5. Trim

Every resistor of the filter (Rin, R11, R12, R21, R23, R32 and R33, on each
side) is a trimmed cell, aaf_rtrim: a fixed chain of 28 res_high_po units
followed towards its virtual-ground end by segments of 16, 8, 4, 2 and 1
units, each bypassed by a low-threshold transmission gate while its bit of
`trim[4:0]` is 0. The resistor is (28 + code) / 41 of its derived value,
so code 13 gives the derived value, and the code spans 0.683 to 1.439
times it in steps of 2.44%. One driver, aaf_trimdrv, gives every cell the
trim bus and its complement. The gates are sized in proportion to each
resistor's conductance, so that all five on add at most 0.5% of its code 0
value at slow_cold. Their capacitance lags every path, and a cap_mim_m3_1
across each fixed chain (62 to 128 fF), outside the op-amp loops, cancels
three quarters of that lag at code 13.

The code is chosen once per part at 27 C: a successive approximation on
the 40 kHz range's -3 dB frequency, then the neighbouring code, keeping
the nearer one. Firmware can add the following table, which the derivation
generates from res_high_po's temperature terms, to the 27 C code.

| Temperature | Added to the 27 C code |
|---|---|
| -20 C | +1 (codes 0 to 30) |
| 0 C | 0 (codes 0 to 12), +1 (codes 13 to 30) |
| 27 C | 0 |
| 50 C | 0 (codes 0 to 14), -1 (codes 15 to 31) |
| 85 C | 0 (code 0), -1 (codes 1 to 19), -2 (codes 20 to 31) |

The trim bench runs this search at each corner and gave the following
figures in the run of section 4. Edge errors are the worse range's,
against 10 kHz and 40 kHz.

| Corner | Code | Edge at 27 C | Edge at the corner's temperature | With the table | Ripple | Attenuation 160 kHz to 1 MHz | DNL |
|---|---|---|---|---|---|---|---|
| tt | 13 | -0.91% | -0.91% | -0.91% | 0.648 dB | 42.4 dB | 0.021 |
| slow_cold | 5 | -0.90% | +1.15% | -1.93% | 0.490 dB | 42.5 dB | 0.064 |
| fast_hot | 24 | -0.10% | -3.24% | +1.28% | 0.561 dB | 42.6 dB | 0.021 |
| slow_cold_rc_fast | 28 | -0.85% | +1.56% | -0.51% | 0.585 dB | 42.6 dB | 0.085 |
| fast_hot_rc_slow | 2 | +2.06% | -1.87% | +2.15% | 0.454 dB | 42.5 dB | 0.018 |

The limits are 2.5%, 6%, 2.5%, 0.8 dB, 41 dB and 0.5 step. At tt, codes 0
and 31 give 0.465 and 0.573 dB of ripple, 40.0 and 41.2 dB of attenuation
from three times the edge, and ratios of 3.941 and 4.014. At the five
crossings the search holds every trim row (`doc/crossings.rst`), with
codes from 2 to 28.

## 6. Ready delay

aaf_ctrl (`rtl/aaf_ctrl.sv`) clears ready at once, without the clock, when
pd rises, when rst_n falls and on any edge of rng, and raises it after 600
clk cycles in the 10 kHz range or 160 in the 40 kHz range. At the highest
clk of 1 MHz these are 600 us and 160 us. They are sized from the worst
settling to 0.488 mV (half an LSB of the converter at 1 V differential
full scale) that the startup and range benches print over the five
corners, and the
ready_delay rows hold every corner's settling below the delay divided by
1.2 (500 us and 133 us), so the 20% margin is enforced. A range change is
run under a 1 kHz tone and under the tones that the derivation finds
slowest at nominal RC (10.75 kHz falling, 12.07 kHz rising) and at the RC
of fast_hot_rc_slow (7.85 kHz falling, 8.81 kHz rising), each twice with
its edge a quarter period apart, so that the bench takes the slowest phase.
The run of section 4 gave the following figures in us, the worst at
fast_hot_rc_slow, where the slow passives meet the fast transistors.

| Event | tt | slow_cold | fast_hot | slow_cold_rc_fast | fast_hot_rc_slow | Delay |
|---|---|---|---|---|---|---|
| pd released after a long power-down, 0.5 V DC input, 10 kHz range | 356 | 392 | 288 | 232 | 488 | 600 |
| pd released after a long power-down, 0.5 V DC input, 40 kHz range | 92 | 110 | 74 | 66 | 124 | 160 |
| range lowered to 10 kHz under a 1 Vpp tone, slowest tone and phase | 368 | 436 | 294 | 241 | 499 | 600 |
| range raised to 40 kHz under a 1 Vpp tone, slowest tone and phase | 94 | 112 | 74 | 64 | 128 | 160 |

The range-down case at fast_hot_rc_slow meets its row by 0.7 us (499.3 us
against 500 us), so the 10 kHz delay has 20.2% margin there.

The ready bench (logic_bench) runs aaf_ctrl around the model with the
committed parameter files of all five corners, and fails a settling that
comes less than 20% inside its delay. With the 10 kHz count cut to 450 in
a scratch copy it failed on the slow_cold and fast_hot_rc_slow files
(`signoff sim signoff/aaf.toml ctrl_bench` at commit d5cd0bf).

## 7. Use

The main job and the tests are run by the first two commands in the
following table.

| Command | What it does |
|---|---|
| `make signoff` | Runs `signoff run signoff/aaf.toml`, every row at every corner and mismatch sample, with the model, the ready logic and every planted fault (the main job) |
| `make test` | Checks that the derivation's generated files are current and runs the tests of the derivation, the measurements, the model and the ready logic |
| `make typical` | Builds the leaf netlists, runs every bench at tt and prints one table of the rows, keyed by row name |
| `make crossings` | Runs the shortest benches and the trim search at the crossings beyond the five corners and writes `build/crossings.md` |
| `make layout` | Draws INT1 from `layout/aaf_int1.tcl` into `build/layout/aaf_int1.gds` |
| `make model`, `make ctrl-bench` | Build the model's tone runner and the ready bench under Verilator |
| `make model-params` | Runs the model bench at each of the five corners and rewrites `model/params/` |
| `make ctrl-reset`, `make ctrl-flow` | Run the reset test of aaf_ctrl under Icarus and its stock OpenROAD flow into `build/ctrl_flow` |
| `make plots` | Draws the datasheet's plots into `doc/` from the sign-off run in `build/signoff/aaf` and the INT1 layout |
| `make spectrum` | Samples the model at 200 kS/s with an in-band tone and an aliasing tone in each range, prints the levels and draws `doc/model_spectrum.png` |
| `bash .ci/run` | What CI runs on a clean clone (17 minutes on 8 cores at commit b7a03ef) |

## 8. Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Verilator 5,
Icarus Verilog, OpenROAD with the stock flow in `FLOW_HOME`, Python 3 with
numpy, scipy, matplotlib and pytest, the SKY130 kit under `PDK_ROOT`, and
`signoff`, the sign-off command
installed on the machine. `signoff` runs the benches at every corner and
holds each figure to the specification's limits. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## 9. Layout of the sources

The sources are arranged as in the following table.

| Path | Contents |
|---|---|
| `design/leapfrog.py` | Derivation of the ladder, the state equations, the scaling and every component value |
| `design/aaf_values.json`, `spice/aaf_passives.spice` | Generated by `design/leapfrog.py` |
| `xschem/` | Leaf cells aaf_ota, aaf_bank, aaf_intbank, aaf_bias, the trimmed resistor aaf_rtrim and the trim bus driver aaf_trimdrv, drawn in xschem |
| `layout/` | Magic Tcl script of the drawn INT1 and the script that plots it to `doc/aaf_int1_layout.png` |
| `spice/` | Integrators aaf_int1, aaf_int2, aaf_int3 and the top level aaf_top, hand-written |
| `benches/` | ngspice benches, their measurement scripts, the crossing configuration and single-cell checks |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the derivation and the measurements, cases and planted faults |
| `rtl/aaf_ctrl.sv` | Ready logic, synthesisable SystemVerilog |
| `model/` | Real-number model, its tone and spectrum runners, and its parameters at the five corners, generated by the model bench through `make model-params` |
| `flow/aaf_ctrl/` | Stock OpenROAD flow settings and constraints of aaf_ctrl |
| `doc/` | Datasheet, review record, crossing results, design notes, and `plots.py` with the plots that it draws |
