# Vetleap

Vetleap is a fully differential third-order elliptic low-pass anti-aliasing
filter on SKY130 for the sensor hub of a wearable patch. It is an active-RC
leapfrog of a doubly terminated LC ladder with 0.4 dB ripple, in which the
capacitor across the series inductor becomes capacitive cross-coupling
between the outer integrators. The pin `rng` selects a 10 kHz passband edge
(body sounds) or a 40 kHz edge (bio-impedance) by switching every
integrating and coupling capacitor by exactly 4:1, so the poles and the
notch move together while the resistors stay fixed. The filter drives the
4 pF sampling network of a 10-bit SAR converter.

## Block diagram

One side of the differential path is drawn. A term with a minus sign is a
crossed pair of wires, and the coupling capacitors Cc13 and Cc31 switch
with the range like the integrating banks.

```
                  +--------------------- R12 (-y2) ----------------------+
                  |  +--- R11 (-y1) ---+                                  |
                  v  v                 |                                  |
  in ---Rin---> [ INT1 ]------ y1 -----+--- R21 (+y1) ---> [ INT2 ]-- y2 --+--- R32 (+y2) ---> [ INT3 ]---+--- y3 = out
                  ^                    |                     ^                                 ^  ^      |
                  |                    +-------------------- | ----- Cc31 (+y1) --------------+  |      |
                  |                                          +-------- R23 (-y3) ---------------- | -----+
                  |                                                               R33 (-y3) -----+      |
                  +------------------------------- Cc13 (+y3) -----------------------------------------+

  ibias --> [ aaf_bias ] --> 5 uA into each op-amp           rng, pd: static CMOS pins
```

## Results

The following table gives the figures of the whole filter on transistors.
They come from the schematic with estimated wire loads, since no block is
drawn yet, in one run of `signoff run signoff/aaf.toml` that ended
`SIGNOFF OPEN`. Each figure is the worst over the corners tt, slow_cold and
fast_hot, or over 30 mismatch samples at tt where the row says so, and the
tt column gives the typical corner alone.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| ripple_10k | at most 0.8 dB | 0.413 dB | 0.415 dB | fast_hot | met |
| ripple_40k | at most 0.8 dB | 0.473 dB | 0.487 dB | fast_hot | met |
| ripple_10k_mismatch | at most 0.8 dB | | 0.416 dB | tt, sample 19 of 30 | met |
| ripple_40k_mismatch | at most 0.8 dB | | 0.478 dB | tt, sample 26 of 30 | met |
| atten_10k, from 3 edges to 1 MHz | at least 38 dB | 41.47 dB | 41.24 dB | fast_hot | met |
| atten_40k, from 3 edges to 1 MHz | at least 38 dB | 41.73 dB | 41.55 dB | fast_hot | met |
| f3db_ratio | 3.92 to 4.08 | 4.008 | 4.010 | slow_cold | met |
| offset_mismatch, worse range | at most 10 mV | | 5.82 mV | tt, sample 11 of 30 | met |
| thd_40k, 1 kHz, 1 Vpp | at most -60 dB | -123.8 dB | -121.5 dB | slow_cold | met |
| noise_10k, 10 Hz to 40 kHz | at most 120 uVrms | 55.6 uVrms | 63.3 uVrms | fast_hot | met |
| noise_40k, 10 Hz to 40 kHz | at most 120 uVrms | 77.8 uVrms | 78.8 uVrms | fast_hot | met |
| power_10k, power_40k | at most 750 uW | 590 uW | 590 uW | tt | met |
| function_gain_typical, 1 kHz tone | at most 1 dB | 0.041 dB | 0.041 dB | tt | met |
| function_atten_typical, tone at 5 edges | at least 38 dB | 42.46 dB | 42.46 dB | tt | met |
| function_gain | at most 1 dB | 0.041 dB | 0.051 dB | slow_cold | met |
| function_atten | at least 38 dB | 42.46 dB | 41.84 dB | slow_cold | met |
| stability_dm | at least 60 deg | 71.0 deg | 69.9 deg | slow_cold | met |
| stability_cm | at least 45 deg | 62.9 deg | 58.9 deg | fast_hot | met |
| startup, output common mode within 10 mV | at most 50 us | 1.0 us | 14.2 us | slow_cold | met |
| sample_error, end of the 1.25 us acquisition (project row) | at most 0.5 mV | 0.055 mV | 0.055 mV | tt | met |
| sample_recovery, to 0.5 mV (project row) | at most 1250 ns | 129 ns | 137 ns | slow_cold | met |
| model_edge, model_2edge | at most 0.5 dB | | none | | pending, the model is not built |
| logic rows | | | none | | pending, aaf_ctrl is not built |
| f3db_10k_untrimmed, f3db_40k_untrimmed (stretch) | within 25% | -0.01% and +0.19% | +23.7% and +24.0% | fast_hot | met |
| ripple_10k_tight, ripple_40k_tight (stretch) | at most 0.5 dB | 0.413 and 0.473 dB | 0.415 and 0.487 dB | fast_hot | met |

The startup bench of the same run, on the same schematic, also prints how
long the differential output takes to settle within 0.5 mV, which the ready delay of aaf_ctrl will
have to cover. The following table gives those figures in us.

| Event | tt | slow_cold | fast_hot |
|---|---|---|---|
| pd released after a long power-down, 0.5 V DC input, 10 kHz range | 319 | 385 | 258 |
| pd released after a long power-down, 0.5 V DC input, 40 kHz range | 81 | 97 | 65 |
| range changed to 10 kHz under a 1 kHz, 1 Vpp tone | 199 | 245 | 130 |

Everything not built yet stands in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make typical` | Builds the leaf netlists and runs every bench at tt, then prints one results table (the main job) |
| `make test` | Checks that the derivation's generated files are current and runs the derivation and measurement tests |
| `make signoff` | Runs `signoff run signoff/aaf.toml`, every row at every corner and mismatch sample |
| `bash .ci/run` | What CI runs on a clean clone |

## Tools

The project needs ngspice 45, xschem, Python 3 with numpy, scipy and pytest,
the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine. `signoff` runs the benches at every corner and
holds each figure to the specification's limits. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the sources

| Path | Contents |
|---|---|
| `design/leapfrog.py` | Derivation of the ladder, the state equations, the scaling and every component value |
| `design/aaf_values.json`, `spice/aaf_passives.spice` | Generated by `design/leapfrog.py` |
| `xschem/` | Leaf cells aaf_ota (written by `aaf_ota_schematic.py`), aaf_bank and aaf_bias |
| `spice/` | Integrators aaf_int1, aaf_int2, aaf_int3 and the top level aaf_top, hand-written |
| `benches/` | ngspice benches, their measurement scripts and single-cell checks |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the derivation and the measurements, cases and planted faults |
| `doc/` | Review record and design notes |
