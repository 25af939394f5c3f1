# ----------------------------------------------------------------------------
# test_leapfrog.py     Tests of the leapfrog derivation and its outputs
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import leapfrog  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def values():
    return leapfrog.derive()


@pytest.fixture(scope="module")
def model(values):
    return leapfrog.leapfrog_model(values["coefficients"])


# ----------------------------------------------------------------------------
# Expected table
# ----------------------------------------------------------------------------

TABLE = [
    (("ladder", "C1"), 1.4295),
    (("ladder", "C3"), 1.4295),
    (("ladder", "L2"), 1.0483),
    (("ladder", "C2"), 0.0795),
    (("nominal_ratio",), 1.179),
    (("scale", "y1"), 1.446),
    (("scale", "y2"), 1.100),
    (("scale", "y3"), 2.000),
    (("coefficients", "Gin"), 0.958),
    (("coefficients", "G11"), 0.663),
    (("coefficients", "G33"), 0.663),
    (("coefficients", "G12"), 0.871),
    (("coefficients", "G21"), 0.726),
    (("coefficients", "G23"), 0.525),
    (("coefficients", "G32"), 1.204),
    (("coefficients", "Cc13"), 0.0381),
    (("coefficients", "Cc31"), 0.0728),
    (("offset_gain", "int1"), 2.60),
    (("offset_gain", "int2"), 1.19),
    (("offset_gain", "int3"), 1.41),
    (("response", "stop_edge_fp"), 3.02),
    (("response", "zero_fp"), 3.46),
    (("response", "least_atten_from_3fp_db"), 41.4),
    (("response", "atten_38db_at_fp"), 2.86),
    (("poles", "slowest_real"), -0.315),
    (("poles", "slowest_imag"), 1.050),
    (("ranges", "10k", "tau_slowest_s"), 50.5e-6),
]


@pytest.mark.parametrize("keys, expected", TABLE, ids=[".".join(k) for k, _ in TABLE])
def test_table(values, keys, expected):
    item = values
    for key in keys:
        item = item[key]
    assert item == pytest.approx(expected, rel=0.005)


def test_ladder_terminations(values):
    assert values["ladder"]["RS"] == pytest.approx(1.0, rel=1e-9)
    assert values["ladder"]["RL"] == pytest.approx(1.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Response of the scaled model
# ----------------------------------------------------------------------------


def test_model_matches_prototype(model):
    numerator, denominator = leapfrog.prototype()
    omega = np.logspace(-2, 2, 400)
    _, expected = signal.freqs(numerator[::-1], denominator[::-1], omega)
    computed = leapfrog.state_response(model, omega)[2]
    assert np.max(np.abs(computed - expected)) < 1e-9


def test_ripple_and_stopband(values):
    response = values["response"]
    assert response["dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert response["ripple_db"] == pytest.approx(0.4, abs=1e-3)
    assert response["stopband_db"] == pytest.approx(42.0, abs=0.01)


def test_stopband_by_sweep(model):
    omega = np.linspace(3.0, 100.0, 20001)
    least = -np.max(leapfrog.output_gain_db(model, omega))
    assert least == pytest.approx(41.4, abs=0.05)
    beyond = omega[omega >= 3.03]
    assert -np.max(leapfrog.output_gain_db(model, beyond)) >= 42.0 - 0.01


def test_every_state_peaks_with_output(model):
    peaks = leapfrog.state_peaks(model)
    assert peaks == pytest.approx([1.0, 1.0, 1.0], rel=1e-4)


def test_f3db_ratio(values, model):
    ratio = values["nominal_ratio"]
    assert ratio == pytest.approx(1.179, rel=0.005)
    assert leapfrog.output_gain_db(model, ratio)[0] == pytest.approx(-3.0, abs=1e-6)
    assert np.all(leapfrog.output_gain_db(model, np.linspace(0, ratio * 0.999, 500)) > -3.0)
    for name, item in values["ranges"].items():
        assert item["f3db_hz"] == pytest.approx(item["fp_hz"] * ratio, rel=1e-12)


# ----------------------------------------------------------------------------
# Offset and settling
# ----------------------------------------------------------------------------


def test_offset_gain_closed_form(values):
    g = values["coefficients"]
    loop = g["G11"] * g["G23"] / g["G21"] + g["G12"] * g["G33"] / g["G32"]
    expected = [
        (g["Gin"] + g["G11"] + g["G12"]) / loop,
        (g["G21"] + g["G23"]) * g["G11"] / g["G21"] / loop,
        (g["G32"] + g["G33"]) * g["G12"] / g["G32"] / loop,
    ]
    computed = [values["offset_gain"][f"int{i}"] for i in (1, 2, 3)]
    assert computed == pytest.approx(expected, rel=1e-9)


def _simulated_settling(model, fp_hz, rc_factor, tone_hz=1e3, rising=False, phases=24, span_us=700,
                        band=0.5e-3, sine_phases=None):
    """Settling time at each tone phase, by direct integration in 0.1 us steps.

    rng falls into the range of fp_hz unless rising, in which case it rises
    into it and the states keep their voltage. sine_phases gives the phase of
    the sine at the edge in degrees; otherwise phases cosine phases are even."""
    matrix, _ = leapfrog.system_matrix(model)
    scale = 2 * math.pi * fp_hz / rc_factor
    old_fp, kept = (fp_hz / 4, 1.0) if rising else (4 * fp_hz, 0.25)
    before = leapfrog.state_response(model, tone_hz / old_fp * rc_factor)[:, 0]
    after = leapfrog.state_response(model, tone_hz / fp_hz * rc_factor)[:, 0]
    if sine_phases is None:
        angles = np.linspace(0, 2 * math.pi, phases, endpoint=False)
    else:
        angles = np.radians(np.asarray(sine_phases, dtype=float) - 90.0)
    rotation = 0.5 * np.exp(1j * angles)
    error = np.real(np.outer(kept * before - after, rotation))
    step = linalg.expm(matrix * 0.1e-6 * scale)
    latest = np.zeros(len(angles))
    for tenth in range(1, 10 * span_us):
        error = step @ error
        latest[np.abs(error[2]) > band] = tenth * 0.1e-6
    return latest


def test_settling_bounds_simulation(values, model):
    settling = values["settling"]
    nominal = settling["range_change_10k_s"]
    slow = settling["range_change_10k_slow_s"]
    assert slow / nominal == pytest.approx(1.269, rel=0.01)
    for envelope, factor in ((nominal, 1.0), (slow, 1.269)):
        simulated = max(_simulated_settling(model, 10e3, factor, band=leapfrog.SETTLE_ERROR_V))
        half_ring = math.pi / (1.050 * 2 * math.pi * 10e3) * factor
        assert simulated <= envelope + 2e-6
        assert simulated >= envelope - half_ring


def test_settling_band_is_half_an_lsb(values):
    assert leapfrog.SETTLE_ERROR_V == pytest.approx(0.48828125e-3, rel=1e-12)
    assert values["settling"]["error_v"] == pytest.approx(0.48828e-3, rel=1e-5)


def test_switching_error_of_each_direction(model):
    # At DC both ranges settle to the same state. Falling leaves a quarter of
    # it, so three quarters are missing; rising keeps it whole.
    state = leapfrog.state_response(model, 0.0)[:, 0]
    falling = leapfrog.switching_error(model, 10e3, 0.0, "falling")
    rising = leapfrog.switching_error(model, 40e3, 0.0, "rising")
    assert falling == pytest.approx(-0.75 * 0.5 * state, abs=1e-12)
    assert np.max(np.abs(rising)) < 1e-12
    with pytest.raises(ValueError, match="neither falling nor rising"):
        leapfrog.switching_error(model, 10e3, 1e3, "down")


# Worst tone over the passband at nominal RC, from the search
SEARCH_TABLE = [
    ("falling", 10e3, 10750.0, 344.9e-6),
    ("rising",  40e3, 12069.0, 88.80e-6),
]


@pytest.mark.parametrize("direction, fp_hz, tone_hz, settle_s", SEARCH_TABLE)
def test_worst_tone_known_answer(model, direction, fp_hz, tone_hz, settle_s):
    found = leapfrog.worst_tone(model, fp_hz, direction)
    assert found["tone_hz"] == pytest.approx(tone_hz, rel=0.03)
    assert found["settle_s"] == pytest.approx(settle_s, rel=0.002)
    assert found["settle_s"] <= found["envelope_s"]
    assert found["settle_s"] > leapfrog.settling_time(model, fp_hz, 1.0, 1e3, direction)["settle_s"] + 30e-6
    assert 0.0 <= found["edge_phase_deg"] < 180.0


@pytest.mark.parametrize("direction, fp_hz, tone_hz, settle_s", SEARCH_TABLE)
def test_worst_tone_follows_the_rc_product(model, direction, fp_hz, tone_hz, settle_s):
    nominal = leapfrog.worst_tone(model, fp_hz, direction)
    slow = leapfrog.worst_tone(model, fp_hz, direction, 1.37)
    assert slow["tone_hz"] == pytest.approx(nominal["tone_hz"] / 1.37, rel=2e-3)
    assert slow["settle_s"] == pytest.approx(nominal["settle_s"] * 1.37, rel=1e-3)
    assert slow["edge_phase_deg"] == pytest.approx(nominal["edge_phase_deg"], abs=1.0)


@pytest.mark.parametrize("direction, fp_hz", [("falling", 10e3), ("rising", 40e3)])
def test_worst_tone_against_simulation(values, model, direction, fp_hz):
    corner = values["settling"]["worst_tone"]["fast_hot_rc_slow"]
    found, factor = corner[direction], corner["rc_factor"]
    span = int(1.2e6 * found["envelope_s"])
    sweep = np.arange(0.0, 180.0, 2.0)
    simulated = _simulated_settling(model, fp_hz, factor, found["tone_hz"], direction == "rising", span_us=span,
                                    band=leapfrog.SETTLE_ERROR_V,
                                    sine_phases=np.append(sweep, found["edge_phase_deg"]))
    at_phase, swept = simulated[-1], simulated[:-1]

    # The case itself, the envelope over every phase, and the worst phase
    # less the margin's share of the slowest time constant
    tau = 1.0 / (0.315 * 2 * math.pi * fp_hz) * factor
    assert at_phase == pytest.approx(found["settle_s"], abs=0.2e-6)
    assert max(swept) <= found["envelope_s"] + 2e-6
    assert at_phase >= max(swept) - tau * math.log(1 + leapfrog.PEAK_MARGIN) - 1e-6
    assert at_phase > np.median(swept)

    # Slower than the 1 kHz tone in the same direction, by direct integration too
    old = _simulated_settling(model, fp_hz, factor, 1e3, direction == "rising", 36, span,
                              band=leapfrog.SETTLE_ERROR_V)
    assert at_phase > max(old)


@pytest.mark.parametrize("direction, fp_hz", [("falling", 10e3), ("rising", 40e3)])
def test_worst_phase_keeps_its_last_peak(model, direction, fp_hz):
    # With a tenth less error the case settles about a tenth of a time
    # constant sooner, not half a ringing period sooner.
    found = leapfrog.worst_tone(model, fp_hz, direction)
    span = int(1.2e6 * found["envelope_s"])
    nominal, smaller = (_simulated_settling(model, fp_hz, 1.0, found["tone_hz"], direction == "rising",
                                            span_us=span, band=band, sine_phases=[found["edge_phase_deg"]])[0]
                        for band in (leapfrog.SETTLE_ERROR_V, 1.1 * leapfrog.SETTLE_ERROR_V))
    tau = 1.0 / (0.315 * 2 * math.pi * fp_hz)
    half_ring = 1.0 / (2 * 1.050 * fp_hz)
    assert nominal - smaller < tau * math.log(1.1) + 1e-6
    assert nominal - smaller < 0.5 * half_ring


def _fake_cases(peaks):
    """Settling made of Gaussian peaks over the tone, each (tone, height)."""
    def cases(model, fp_hz, tones, direction="falling", rc_factor=1.0):
        return [{"tone_hz": float(tone), "edge_phase_deg": 0.0,
                 "settle_s": max(height * math.exp(-((tone - centre) / 1500.0) ** 2) for centre, height in peaks)}
                for tone in tones]
    return cases


@pytest.mark.parametrize("peaks, expected", [
    (((3e3, 2.0), (30e3, 1.0)), 3e3),
    (((3e3, 1.0), (30e3, 2.0)), 30e3),
    (((3010.0, 1.0), (39990.0, 1.0 + 1e-4)), 39990.0),
    (((150.0, 1.0 + 1e-4), (20e3, 1.0)), 150.0),
])
def test_search_picks_the_worst_peak(monkeypatch, model, peaks, expected):
    monkeypatch.setattr(leapfrog, "settling_cases", _fake_cases(peaks))
    found = leapfrog.worst_tone(model, 10e3, "falling")
    assert found["tone_hz"] == pytest.approx(expected, abs=1.0)


def test_search_needs_a_band(model):
    with pytest.raises(ValueError, match="no tones"):
        leapfrog.worst_tone(model, 10e3, "falling", highest_hz=50.0)


def test_worst_tones_in_the_values(values):
    table = values["settling"]["worst_tone"]
    assert set(table) == set(leapfrog.SETTLE_RC_FACTORS)
    for corner, factor in leapfrog.SETTLE_RC_FACTORS.items():
        assert table[corner]["rc_factor"] == factor
        assert table[corner]["falling"]["settle_s"] > table[corner]["rising"]["settle_s"]
    assert table["fast_hot_rc_slow"]["falling"]["settle_s"] == max(
        item["falling"]["settle_s"] for item in table.values())


# ----------------------------------------------------------------------------
# Denormalised values
# ----------------------------------------------------------------------------


def test_resistor_targets(values):
    for cell, key in leapfrog.CHAINS:
        item = values["resistors"][cell]
        for name, rng in leapfrog.RANGES.items():
            target = 1.0 / (values["coefficients"][key] * rng["c0_f"] * 2 * math.pi * rng["fp_hz"])
            if key == "Gin":
                target -= 5e3
            assert item["target_ohm"] == pytest.approx(target, rel=1e-12)
        assert item["units"] == 41
        assert item["unit_ohm"] <= 100e3
        assert leapfrog.resistor_unit_ohm(item["l_um"]) * 41 == pytest.approx(
            item["target_ohm"], rel=1e-9)


def test_unit_length_by_hand():
    # 717.6 ohm of head and 994.96 ohm/um of body at 27 C, over l + 0.247 um
    length = leapfrog.resistor_unit_length(13429.1)
    assert length == pytest.approx((13429.1 - 717.6) / 994.96 - 0.247, rel=2e-4)
    assert leapfrog.resistor_unit_ohm(length) == pytest.approx(13429.1, rel=1e-12)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------


def test_trim_scale_table(values):
    trim = values["trim"]
    scale = trim["scale"]
    assert len(scale) == 32
    assert trim["nominal_code"] == 13
    assert scale[13] == 1.0
    assert scale[0] == pytest.approx(28 / 41, rel=1e-12)
    assert scale[31] == pytest.approx(59 / 41, rel=1e-12)
    steps = np.diff(scale)
    assert steps == pytest.approx(np.full(31, 1 / 41), rel=1e-9)
    assert trim["base"] == pytest.approx(28 / 41, rel=1e-12)
    assert trim["step"] == pytest.approx(1 / 41, rel=1e-12)
    for code, value in enumerate(scale):
        assert value == pytest.approx(trim["base"] + code * trim["step"], rel=1e-12)


def test_trim_units_by_bits():
    assert leapfrog.trim_units(0) == 28
    assert leapfrog.trim_units(0b10000) == 44
    assert leapfrog.trim_units(0b00001) == 29
    assert leapfrog.trim_units(0b01101) == 41
    assert leapfrog.trim_units(31) == 59


@pytest.mark.parametrize("code", [-1, 32, 13.5])
def test_trim_code_out_of_range(code):
    with pytest.raises(ValueError):
        leapfrog.trim_units(code)
    with pytest.raises(ValueError):
        leapfrog.temperature_code(code, 27.0)


def test_trim_interface(values):
    trim = values["trim"]
    assert trim["bits"] == 5
    assert trim["units_fixed"] == 28
    assert trim["segment_units"] == [16, 8, 4, 2, 1]
    assert set(trim["gate_widths_um"]) == {cell for cell, _ in leapfrog.CHAINS}
    table = trim["temperature_table"]
    for temp in (-20, 27, 85):
        assert temp in table["temps_c"]
        assert len(table["offset"][f"{temp:g}"]) == 32
    assert table["offset"]["27"] == [0] * 32


def test_gate_widths_follow_conductance(values):
    widths = values["trim"]["gate_widths_um"]
    products = []
    for cell, item in values["resistors"].items():
        assert widths[cell]["p"] == pytest.approx(2 * widths[cell]["n"], rel=1e-9)
        products.append(widths[cell]["n"] * item["target_ohm"])
    # Widths are rounded up to 10 nm, 0.2% of the narrowest
    assert max(products) / min(products) < 1.003
    # Unequal conductances give unequal widths, widest on the lowest value
    ordered = sorted(values["resistors"], key=lambda cell: values["resistors"][cell]["target_ohm"])
    assert ordered[0] == "aaf_r32" and ordered[-1] == "aaf_r23"
    assert widths["aaf_r32"]["n"] > widths["aaf_r23"]["n"] * 2.2


def test_gate_budget_by_hand(values):
    # 10.15 kOhm um per gate at slow_cold, five gates against 0.5% of 28/41
    # of the value, which is 1.079 times its tt value at slow_cold
    for cell, item in values["resistors"].items():
        width = values["trim"]["gate_widths_um"][cell]["n"]
        share = 5 * 10.15e3 / width / (28 / 41 * item["target_ohm"] * 1.079)
        assert 0.00497 < share <= 0.005


# ----------------------------------------------------------------------------
# Advance capacitors
# ----------------------------------------------------------------------------


def test_advance_capacitance_by_hand():
    # R32: 11.01 mrad at 40 kHz is 43.81 ns. Across 28/41 of 550.594 kOhm,
    # 376.02 kOhm, it takes 43.81 ns * 550.594 kOhm / (376.02 kOhm)^2.
    assert leapfrog.advance_capacitance(550594.0, 11.01, 1.0) == pytest.approx(170.6e-15, rel=1e-3)
    assert leapfrog.advance_capacitance(550594.0, 11.01, 0.75) == pytest.approx(127.95e-15, rel=1e-3)
    # Twice the lag needs twice the capacitor, and twice the value half of it
    assert leapfrog.advance_capacitance(550594.0, 22.02, 1.0) == pytest.approx(341.2e-15, rel=1e-3)
    assert leapfrog.advance_capacitance(1101188.0, 11.01, 1.0) == pytest.approx(85.3e-15, rel=1e-3)


def test_advance_side_by_hand():
    # 170.6 fF at 2 fF/um2 is 85.3 um2, a side of 9.236 um less 0.15 um
    assert leapfrog.advance_side(170.6e-15) == pytest.approx(9.086, abs=1e-3)
    assert leapfrog.mim_capacitance(9.086, 9.086) == pytest.approx(170.6e-15, rel=1e-3)


@pytest.mark.parametrize("lag", [0.0, -11.0, float("nan")])
def test_advance_needs_a_lag(lag):
    with pytest.raises(ValueError):
        leapfrog.advance_capacitance(550594.0, lag)


@pytest.mark.parametrize("share", [0.0, 1.5])
def test_advance_share_outside_range(share):
    with pytest.raises(ValueError):
        leapfrog.advance_capacitance(550594.0, 11.01, share)


@pytest.mark.parametrize("capacitance", [8e-15, 2e-12])
def test_advance_outside_the_generator(capacitance):
    # 8 fF needs 1.85 um and 2 pF 31.5 um, outside 2 um to 30 um
    with pytest.raises(ValueError):
        leapfrog.advance_side(capacitance)


def test_advance_capacitors_in_the_values(values):
    capacitors = values["trim"]["advance_capacitors_f"]
    assert set(capacitors) == {cell for cell, _ in leapfrog.CHAINS}
    assert values["trim"]["lag_hz"] == 40e3
    for cell, item in values["resistors"].items():
        expected = leapfrog.advance_capacitance(item["target_ohm"], leapfrog.TRIM_LAG_MRAD[cell])
        assert capacitors[cell] == pytest.approx(expected, rel=1e-9)
        assert item["advance_w_um"] == item["advance_l_um"]
        assert 2.0 <= item["advance_w_um"] <= 30.0
        assert leapfrog.mim_capacitance(item["advance_w_um"], item["advance_l_um"]) == pytest.approx(
            capacitors[cell], rel=1e-9)
    # The lowest value takes the largest capacitor
    assert max(capacitors, key=capacitors.get) == "aaf_r32"
    assert min(capacitors, key=capacitors.get) == "aaf_r23"


def _body_ratio(temp):
    # res_high_po body: tc1 0.514e-3, tc2 1.22e-6 about 30 C
    def factor(t):
        return 1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) ** 2
    return factor(temp) / factor(27)


def test_body_ratio_matches_kit_figures():
    assert _body_ratio(-20) == pytest.approx(0.979, abs=5e-4)
    assert _body_ratio(85) == pytest.approx(1.034, abs=5e-4)


@pytest.mark.parametrize("temp", [-20, 85])
def test_temperature_table_by_hand(values, temp):
    # Each unit holds about 717.6 ohm of head with no temperature term.
    # Gin sets the gain alone, so the edge follows the other six paths.
    ratios = []
    for cell, item in values["resistors"].items():
        if cell == "aaf_rin":
            continue
        head = 717.6 / item["unit_ohm"]
        ratios.append(head + (1 - head) * _body_ratio(temp))
    factor = float(np.mean(ratios))
    table = values["trim"]["temperature_table"]
    assert table["resistance_ratio"][f"{temp}"] == pytest.approx(factor, abs=2e-4)

    offsets = table["offset"][f"{temp}"]
    for code in range(32):
        wanted = (28 + code) / factor - 28
        nearest = min(max(math.floor(wanted + 0.5), 0), 31)
        if abs(wanted - math.floor(wanted) - 0.5) < 0.05:
            assert code + offsets[code] in (math.floor(wanted), math.ceil(wanted))
        else:
            assert code + offsets[code] == nearest, code
        assert leapfrog.temperature_code(code, temp) == code + offsets[code]


def test_temperature_code_direction_and_clamp():
    # Cold lowers every resistor, so the code rises, and hot the reverse
    assert leapfrog.temperature_code(13, -20) == 14
    assert leapfrog.temperature_code(13, 85) == 12
    assert leapfrog.temperature_code(13, 27) == 13
    assert leapfrog.temperature_code(31, -20) == 31
    assert leapfrog.temperature_code(0, 85) == 0
    assert leapfrog.temperature_code(30, -20) == 31
    assert leapfrog.temperature_code(1, 85) == 0


def test_capacitor_units(values):
    expected = {"aaf_cint": 1.0, "aaf_cc13": 0.0381, "aaf_cc31": 0.0728}
    for cell, ratio in expected.items():
        item = values["capacitors"][cell]
        assert item["w_um"] == item["l_um"]
        units = item["units_per_group"]
        assert units * leapfrog.mim_capacitance(item["w_um"], item["l_um"]) == pytest.approx(
            ratio * 6e-12, rel=0.005)
        assert item["c_10k_f"] == pytest.approx(4 * item["c_40k_f"], rel=1e-12)


def test_capacitor_units_fit_the_generator(values):
    # The kit's MIM generator draws at most 30 um a side.
    assert values["capacitors"]["aaf_cint"]["units_per_group"] == 4
    assert values["capacitors"]["aaf_cint"]["w_um"] == pytest.approx(27.236, abs=0.01)
    for item in values["capacitors"].values():
        assert 5.0 < item["w_um"] <= 30.0


def test_resistor_cells_in_ngspice(values, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the resistor cells"
    assert SKY130_LIB.is_file(), f"{SKY130_LIB} is missing"
    leaves = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("aaf_rtrim", "aaf_trimdrv")]
    for leaf in leaves:
        assert leaf.is_file(), f"{leaf} is missing (make netlists)"

    # Each cell from 0.9 V into an ammeter at 0.8 V at codes 0, 13 and 31, at
    # tt and 27 C, and at code 13 and 40 kHz beside a plain chain of 41 units
    cells = [cell for cell, _ in leapfrog.CHAINS]
    lines = ["* trimmed resistor check", f".lib {SKY130_LIB} tt"]
    lines += [f".include {leaf}" for leaf in leaves]
    lines += [f".include {ROOT / 'spice' / 'aaf_passives.spice'}", ".temp 27",
              ".param code = 13", "vdd vdd 0 1.8", "vlow b 0 0.8",
              "xdrv vdd 0 p4 p3 p2 p1 p0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aaf_trimdrv"]
    for bit in range(5):
        lines.append(f"vp{bit} p{bit} 0 {{1.8*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}")
    for cell in cells:
        lines += [f"v{cell} n{cell} b dc 0.1 ac 1",
                  f"x{cell} n{cell} e{cell} vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 {cell}",
                  f"ve{cell} e{cell} b 0",
                  f"vplain{cell} m{cell} b dc 0.1 ac 1",
                  f"vq{cell} q{cell} b 0"]
        nodes = [f"m{cell}"] + [f"m{cell}_{index}" for index in range(1, 41)] + [f"q{cell}"]
        lines += [f"xplain{cell}_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po "
                  f"w=0.35 l={values['resistors'][cell]['l_um']:g}" for index in range(41)]
    lines += [".control", "set num_threads=1"]
    for code in (0, 13, 31):
        lines += [f"alterparam code = {code}", "reset", "op"]
        for cell in cells:
            lines += [f"let r = 0.1 / abs(i(ve{cell}))", f'echo "{cell} {code} $&r"']
        if code == 13:
            lines.append("ac lin 1 40k 40k")
            for cell in cells:
                lines += [f"let ratio = i(vq{cell}) / i(ve{cell})",
                          "let re = real(ratio)", "let im = imag(ratio)", f'echo "{cell} ac $&re $&im"']
    lines += [".endc", ".end"]
    deck = tmp_path / "cells.sp"
    deck.write_text("\n".join(lines) + "\n")

    # The kit scales each resistor's parasitic capacitors by m = 0.5, which
    # ngspice drops on a subcircuit unless it reads the kit as the benches do.
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for cell in cells:
        simulated = {}
        for code in (0, 13, 31):
            found = re.search(rf"^{cell} {code} (\S+)$", run.stdout, re.MULTILINE)
            assert found, f"no resistance for {cell} at code {code}\n{run.stdout}"
            simulated[code] = float(found.group(1))
        # Two gates on add well under 0.2% at tt
        assert simulated[13] == pytest.approx(values["resistors"][cell]["target_ohm"], rel=0.003)
        assert simulated[0] / simulated[13] == pytest.approx(28 / 41, rel=0.003)
        assert simulated[31] / simulated[13] == pytest.approx(59 / 41, rel=0.003)

        # The advance capacitor cancels three quarters of the gates' lag of
        # about 11 mrad
        found = re.search(rf"^{cell} ac (\S+) (\S+)$", run.stdout, re.MULTILINE)
        assert found, f"no 40 kHz current for {cell}\n{run.stdout}"
        lag_mrad = 1e3 * math.atan2(float(found.group(2)), float(found.group(1)))
        assert 1.5 < lag_mrad < 4.5, f"{cell} lags {lag_mrad:.2f} mrad at code 13"


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------


def test_generated_files_up_to_date():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "leapfrog.py"), "--check"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr


def test_check_detects_stale_file(tmp_path, monkeypatch):
    stale_json = tmp_path / "aaf_values.json"
    stale_spice = tmp_path / "aaf_passives.spice"
    stale_json.write_text(leapfrog.JSON_PATH.read_text().replace("1.42952", "1.42953", 1))
    stale_spice.write_text(leapfrog.SPICE_PATH.read_text())
    monkeypatch.setattr(leapfrog, "ROOT", tmp_path)
    monkeypatch.setattr(leapfrog, "JSON_PATH", stale_json)
    monkeypatch.setattr(leapfrog, "SPICE_PATH", stale_spice)
    assert leapfrog.main(["--check"]) == 1
    assert leapfrog.main([]) == 0
    assert leapfrog.main(["--check"]) == 0


def test_generated_headers(values):
    document = json.loads(leapfrog.JSON_PATH.read_text())
    assert "design/leapfrog.py" in document["generated_by"]
    assert document["nominal_ratio"] == pytest.approx(values["nominal_ratio"], rel=1e-5)
    head = leapfrog.SPICE_PATH.read_text().splitlines()[:5]
    assert any("Generated by design/leapfrog.py" in line for line in head)
