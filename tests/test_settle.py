# ----------------------------------------------------------------------------
# test_settle.py       Settling figures of the start-up and range benches
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from conftest import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402


VCM = 0.9
SUPPLY = 1.8
QUIET = (2e-6, 0.0)
RELEASES = [case for _, case in settle.RELEASE_CASES]
CHANGES = {case[0]: case for case in settle.RANGE_CASES}

# Tone case, its record's end, and the derivation's corner and direction
TONE_CASES = {
    "range_tone_rc_slow":         (1e-3,    "fast_hot_rc_slow",  "falling"),
    "range_tone_rc_nominal":      (900e-6,  "tt",                "falling"),
    "range_40k_tone_rc_slow":     (560e-6,  "fast_hot_rc_slow",  "rising"),
    "range_40k_tone_rc_nominal":  (470e-6,  "tt",                "rising"),
}
QUICK_TONES = {name: 4e-6 if direction == "falling" else 2e-6
               for name, (_, _, direction) in TONE_CASES.items()}


def both_reports(folder):
    """Figures of the start-up and range benches from one folder of records."""
    return {**settle.startup_report(folder), **settle.range_report(folder)}


def write_record(path, time, columns, names=None):
    names = ["time"] + (names or [f"v{n}" for n in range(len(columns))])
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{value:.10e}" for value in [time[row]] + [column[row] for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def decay(time, start, amplitude, constant):
    return np.where(time < start, amplitude, amplitude * np.exp(-(time - start) / constant))


def write_case(folder, case, time, common, differential=((2e-6, 0.0),) * 3, final=0.0, release=None):
    """One record of the start-up bench.

    common and differential give each integrator's decay as (constant,
    amplitude); final is a differential level that every output settles to.
    A run from zero has every node scaled by a ramp that reaches 1 at the event."""
    name, file, start, from_zero, _ = case
    envelope = np.minimum(time / start, 1.0) if from_zero else np.ones_like(time)
    nodes = {settle.VCM: np.full_like(time, VCM)}
    for (integrator, positive, negative), (cm_constant, cm_amplitude), (dm_constant, dm_amplitude) \
            in zip(settle.OUTPUTS, common, differential):
        cm = decay(time, start, cm_amplitude, cm_constant)
        dm = final + decay(time, start, dm_amplitude, dm_constant)
        if release is not None and integrator == 3:
            dm = 0.5 - decay(time, start, 0.5, release)
        nodes[positive] = VCM + cm + dm / 2
        nodes[negative] = VCM + cm - dm / 2
    if name in RELEASES:
        nodes["v(pd)"] = np.where(time < start + 20e-9, SUPPLY, 0.0)
        nodes["v(vdd)"] = np.full_like(time, SUPPLY)
    names = list(settle.RAMP_NODES) if from_zero else list(nodes)
    columns = [envelope * nodes.get(node, np.full_like(time, 1.8)) for node in names]
    write_record(folder / file, time, columns, names)


def rng_level(time, change, start_level, end_level):
    return np.where(time < change + 20e-9, start_level, end_level) * SUPPLY


def write_range(folder, file, time, output, rng):
    write_record(folder / file, time, [output, rng, np.full_like(time, SUPPLY)], list(settle.RANGE_NODES))


def write_ranges(folder, range_constant, up_constant, down_amplitude=0.2, up_amplitude=0.1,
                 tone_constants=None):
    """The range-down run, its reference and the range-up run under 1 kHz, and the tone cases.

    The range-down run is in the 40 kHz range until its change, and up to
    then its output is the 40 kHz response, which is the range-up reference."""
    _, down_file, down_reference, down_change, _ = CHANGES["range_1k"]
    _, up_file, _, up_change, _ = CHANGES["range_40k_1k"]
    time = np.linspace(0, 1.85e-3, 3701)
    tone_10k = 0.3 * np.sin(2 * np.pi * 1e3 * time)
    tone_40k = 0.31 * np.sin(2 * np.pi * 1e3 * time + 0.1)
    write_range(folder, down_reference, time, tone_10k, rng_level(time, 0, 0, 0))
    down = np.where(time < down_change, tone_40k,
                    tone_10k + decay(time, down_change, down_amplitude, range_constant))
    write_range(folder, down_file, time, down, rng_level(time, down_change, 1, 0))

    up_time = np.linspace(0, 700e-6, 3501)
    up_40k = 0.31 * np.sin(2 * np.pi * 1e3 * up_time + 0.1)
    up_10k = 0.3 * np.sin(2 * np.pi * 1e3 * up_time)
    up = np.where(up_time < up_change, up_10k, up_40k + decay(up_time, up_change, up_amplitude, up_constant))
    write_range(folder, up_file, up_time, up, rng_level(up_time, up_change, 0, 1))

    for name, constant in {**QUICK_TONES, **(tone_constants or {})}.items():
        write_tone_case(folder, name, constant)


def write_tone_case(folder, name, constant, amplitude=0.2, reference_range=None, ringing=None):
    """A tone case, its quadrature run and its reference, held in the range it
    enters unless reference_range says otherwise.

    Without ringing the case's error decays from amplitude and the quadrature
    run's is zero, so the worst phase is the case's own. With ringing (rad/s)
    the error after an edge at tone phase p is amplitude exp(-t/constant)
    cos(ringing t - p), whose envelope over p is the plain decay."""
    _, file, reference, change, after = CHANGES[name]
    tone, quadrature_file, quadrature_change = settle.TONE_CASES[name]
    time = np.linspace(0, TONE_CASES[name][0], 5201)
    new = 0.3 * np.sin(2 * np.pi * 8e3 * time)
    old = 0.31 * np.sin(2 * np.pi * 8e3 * time + 0.1)
    for record, edge, scale in ((file, change, 1.0), (quadrature_file, quadrature_change, 0.0)):
        delay = np.maximum(time - edge, 0.0)
        if ringing is None:
            error = scale * amplitude * np.exp(-delay / constant)
        else:
            error = amplitude * np.exp(-delay / constant) * np.cos(ringing * delay - 2 * np.pi * tone * edge)
        output = np.where(time < edge, old, new + error)
        write_range(folder, record, time, output, rng_level(time, edge, 1 - after, after))
    held = after if reference_range is None else reference_range
    write_range(folder, reference, time, new, rng_level(time, 0, held, held))


def write_bench(folder, cm_constants, release_constants, range_constant, slow_integrator=1,
                dm_cases=None, up_constant=8e-6):
    """Every record of the start-up bench, each an exponential with a known settling time.

    cm_constants gives each case's common-mode decay, placed on slow_integrator,
    and dm_cases maps a case to (integrator, constant) for a differential decay."""
    time = np.linspace(0, 700e-6, 3501)
    dm_cases = dm_cases or {}
    releases = dict(zip((case for _, case in settle.RELEASE_CASES), release_constants))
    for case, constant in zip(settle.CASES, cm_constants):
        common = [QUIET] * 3
        common[slow_integrator] = (constant, 0.5)
        differential = [QUIET] * 3
        if case[0] in dm_cases:
            integrator, dm_constant = dm_cases[case[0]]
            differential[integrator] = (dm_constant, 0.2)
        write_case(folder, case, time, common, differential, release=releases.get(case[0]))

    write_ranges(folder, range_constant, up_constant)


def quiet_bench(folder, **options):
    write_bench(folder, [2e-6] * len(settle.CASES), [20e-6, 40e-6], 30e-6, **options)


# ---------------------------------------------------------------- known answers


def test_exponential_settling_time():
    time = np.linspace(0, 100e-6, 100001)
    error = decay(time, 10e-6, 0.1, 5e-6)
    measured = settle.settle_time(time, error, 0.01, 10e-6)
    assert measured == pytest.approx(5e-6 * math.log(10), rel=1e-3)


def test_negative_error_counts_by_magnitude():
    time = np.linspace(0, 100e-6, 100001)
    error = -decay(time, 10e-6, 0.1, 5e-6)
    assert settle.settle_time(time, error, 0.01, 10e-6) == pytest.approx(5e-6 * math.log(10), rel=1e-3)


def test_settled_from_the_start_is_zero():
    time = np.linspace(0, 1e-3, 101)
    assert settle.settle_time(time, np.full_like(time, 1e-3), 0.01, 0.0) == 0.0


def test_unsettled_record_gives_whole_span():
    time = np.linspace(0, 100e-6, 101)
    assert settle.settle_time(time, np.full_like(time, 1.0), 0.01, 20e-6) == pytest.approx(80e-6)


def test_late_excursion_counts():
    time = np.linspace(0, 100e-6, 10001)
    error = np.where((time > 60e-6) & (time < 70e-6), 0.05, 0.0)
    assert settle.settle_time(time, error, 0.01, 10e-6) == pytest.approx(60e-6, abs=0.05e-6)


# ---------------------------------------------------------------- worst over the cases


@pytest.mark.parametrize("slow", range(len(settle.CASES)))
def test_worst_cm_case_is_picked(tmp_path, slow):
    constants = [2e-6] * len(settle.CASES)
    constants[slow] = 8e-6
    write_bench(tmp_path, constants, [20e-6, 40e-6], 30e-6)
    report = both_reports(tmp_path)
    expected = 8e-6 * math.log(0.5 / settle.CM_TOLERANCE) * 1e6
    assert report["cm_settle_us"] == pytest.approx(expected, rel=2e-3)
    assert report[f"cm_settle_{settle.CASES[slow][0]}_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("integrator", [0, 1, 2])
@pytest.mark.parametrize("slow", [0, 2])
def test_slow_cm_decay_in_each_integrator(tmp_path, integrator, slow):
    constants = [2e-6] * len(settle.CASES)
    constants[slow] = 8e-6
    write_bench(tmp_path, constants, [20e-6, 40e-6], 30e-6, slow_integrator=integrator)
    report = both_reports(tmp_path)
    expected = 8e-6 * math.log(0.5 / settle.CM_TOLERANCE) * 1e6
    assert report["cm_settle_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("integrator", [0, 1, 2])
@pytest.mark.parametrize("case", ["ramp_1us", "ramp_100us", "pd_pulse"])
def test_dm_settling_of_each_integrator(tmp_path, integrator, case):
    quiet_bench(tmp_path, dm_cases={case: (integrator, 6e-6)})
    report = both_reports(tmp_path)
    expected = 6e-6 * math.log(0.2 / settle.START_DM_TOLERANCE) * 1e6
    assert report["dm_settle_us"] == pytest.approx(expected, rel=2e-3)
    assert report[f"dm_settle_{case}_int{integrator + 1}_us"] == pytest.approx(expected, rel=2e-3)
    others = [value for key, value in report.items()
              if key.startswith("dm_settle_") and key not in ("dm_settle_us", f"dm_settle_{case}_int{integrator + 1}_us")]
    assert len(others) == 8 and max(others) < 1.0


def test_dm_settles_to_its_final_value(tmp_path):
    time = np.linspace(0, 700e-6, 3501)
    quiet_bench(tmp_path)
    case = settle.CASES[0]
    write_case(tmp_path, case, time, [QUIET] * 3, [QUIET, (6e-6, 0.2), QUIET], final=0.03)
    report = both_reports(tmp_path)
    expected = 6e-6 * math.log(0.2 / settle.START_DM_TOLERANCE) * 1e6
    assert report["dm_settle_ramp_1us_int2_us"] == pytest.approx(expected, rel=2e-3)


def test_release_runs_carry_no_dm_figure(tmp_path):
    quiet_bench(tmp_path)
    report = both_reports(tmp_path)
    assert not any(key.startswith("dm_settle_pd_release") for key in report)


@pytest.mark.parametrize("constants", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_release_figures_follow_their_range(tmp_path, constants):
    write_bench(tmp_path, [2e-6] * len(settle.CASES), list(constants), 30e-6)
    report = both_reports(tmp_path)
    for (name, _), constant in zip(settle.RELEASE_CASES, constants):
        expected = constant * math.log(0.5 / settle.DM_TOLERANCE) * 1e6
        assert report[f"settle_pd_{name}_us"] == pytest.approx(expected, rel=5e-3)


def test_range_change_against_reference(tmp_path):
    quiet_bench(tmp_path)
    report = both_reports(tmp_path)
    expected = 30e-6 * math.log(0.2 / settle.DM_TOLERANCE) * 1e6
    assert report["settle_range_us"] == pytest.approx(expected, rel=5e-3)


def test_range_up_against_the_40k_run(tmp_path):
    quiet_bench(tmp_path)
    report = both_reports(tmp_path)
    expected = 8e-6 * math.log(0.1 / settle.DM_TOLERANCE) * 1e6
    assert report["settle_range_40k_us"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("constants", [(30e-6, 8e-6), (8e-6, 30e-6)])
def test_range_figures_follow_their_edge(tmp_path, constants):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, *constants)
    report = both_reports(tmp_path)
    assert report["settle_range_us"] == pytest.approx(
        constants[0] * math.log(0.2 / settle.DM_TOLERANCE) * 1e6, rel=5e-3)
    assert report["settle_range_40k_us"] == pytest.approx(
        constants[1] * math.log(0.1 / settle.DM_TOLERANCE) * 1e6, rel=5e-3)


def test_range_up_measured_from_its_edge(tmp_path):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, 30e-6, 8e-6, up_amplitude=-0.1)
    report = both_reports(tmp_path)
    assert report["settle_range_40k_us"] == pytest.approx(8e-6 * math.log(200) * 1e6, rel=5e-3)


def test_unsettled_range_up_gives_its_whole_span(tmp_path):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, 30e-6, 1.0)
    report = both_reports(tmp_path)
    assert report["settle_range_40k_us"] == pytest.approx(200.0)


def test_band_is_half_an_lsb():
    assert settle.DM_TOLERANCE == pytest.approx(0.48828125e-3, rel=1e-12)


def band_time(constant, amplitude=0.2):
    return 1e6 * constant * math.log(amplitude / settle.DM_TOLERANCE)


@pytest.mark.parametrize("slow", ["rc_slow", "rc_nominal", "1k"])
def test_row_takes_the_worst_case_of_its_direction(tmp_path, slow):
    quiet_bench(tmp_path)
    down = {"rc_slow": 20e-6, "rc_nominal": 25e-6, "1k": 30e-6}
    up = {"rc_slow": 3e-6, "rc_nominal": 4e-6, "1k": 8e-6}
    down[slow], up[slow] = 40e-6, 12e-6
    write_ranges(tmp_path, down["1k"], up["1k"],
                 tone_constants={"range_tone_rc_slow": down["rc_slow"], "range_tone_rc_nominal": down["rc_nominal"],
                                 "range_40k_tone_rc_slow": up["rc_slow"], "range_40k_tone_rc_nominal": up["rc_nominal"]})
    report = both_reports(tmp_path)
    up_amplitude = 0.1 if slow == "1k" else 0.2
    assert report["settle_range_us"] == pytest.approx(band_time(40e-6), rel=5e-3)
    assert report["settle_range_40k_us"] == pytest.approx(band_time(12e-6, up_amplitude), rel=5e-3)
    assert report["settle_range_1k_us"] == pytest.approx(band_time(down["1k"]), rel=5e-3)
    assert report["settle_range_40k_1k_us"] == pytest.approx(band_time(up["1k"], 0.1), rel=5e-3)


def test_tone_cases_measured_from_their_own_edges(tmp_path):
    quiet_bench(tmp_path)
    constants = dict(zip(TONE_CASES, (6e-6, 7e-6, 5e-6, 3e-6)))
    write_ranges(tmp_path, 30e-6, 8e-6, tone_constants=constants)
    report = both_reports(tmp_path)
    for name, constant in constants.items():
        assert report[f"settle_{name}_us"] == pytest.approx(band_time(constant), rel=5e-3)


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_tone_reference_in_the_wrong_range_fails(tmp_path, name):
    quiet_bench(tmp_path)
    after = CHANGES[name][4]
    write_tone_case(tmp_path, name, 4e-6, reference_range=1 - after)
    label = settle.RANGE_LABELS[after]
    with pytest.raises(MeasureError, match=f"{CHANGES[name][2]}: rng is not in the {label} range"):
        both_reports(tmp_path)


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_missing_tone_reference_fails(tmp_path, name):
    quiet_bench(tmp_path)
    (tmp_path / CHANGES[name][2]).unlink()
    with pytest.raises(MeasureError, match=CHANGES[name][2]):
        both_reports(tmp_path)


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_worst_phase_known_answer(tmp_path, name):
    quiet_bench(tmp_path)
    ringing = 2 * np.pi * 20e3
    write_tone_case(tmp_path, name, 12e-6, ringing=ringing)
    report = both_reports(tmp_path)
    worst = report[f"settle_{name}_us"]
    assert worst == pytest.approx(band_time(12e-6), rel=2e-3)
    runs = report[f"settle_{name}_derived_us"], report[f"settle_{name}_quadrature_us"]
    assert max(runs) <= worst and min(runs) < worst - 0.5

    # The worst phase is the one whose ringing peaks as the envelope leaves the band
    phase = math.degrees(ringing * worst * 1e-6) % 180.0
    assert min(abs(report[f"phase_{name}_deg"] - phase), 180 - abs(report[f"phase_{name}_deg"] - phase)) < 1.0


@pytest.mark.parametrize("apart", [70.0, -110.0, 135.0])
def test_worst_phase_from_any_two_phases(apart):
    tone, constant, amplitude, ringing = 10e3, 20e-6, 0.2, 2 * np.pi * 30e3
    time = np.linspace(0, 800e-6, 16001)
    records = []
    for edge in (300e-6, 300e-6 + apart / 360 / tone):
        delay = np.maximum(time - edge, 0.0)
        error = amplitude * np.exp(-delay / constant) * np.cos(ringing * delay - 2 * np.pi * tone * edge)
        records.append((time, np.where(time < edge, 0.0, error), edge))
    worst, _ = settle.worst_phase(records[0], records[1], tone, "case")
    assert worst == pytest.approx(1e6 * constant * math.log(amplitude / settle.DM_TOLERANCE), rel=2e-3)


@pytest.mark.parametrize("apart", [0.0, 180.0, 20.0])
def test_edges_too_close_in_phase_fail(apart):
    tone = 10e3
    time = np.linspace(0, 800e-6, 1601)
    records = [(time, np.zeros_like(time), edge) for edge in (300e-6, 300e-6 + apart / 360 / tone)]
    with pytest.raises(MeasureError, match="too close"):
        settle.worst_phase(records[0], records[1], tone, "case")


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_missing_quadrature_record_fails(tmp_path, name):
    quiet_bench(tmp_path)
    quadrature = settle.TONE_CASES[name][1]
    (tmp_path / quadrature).unlink()
    with pytest.raises(MeasureError, match=quadrature):
        both_reports(tmp_path)


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_quadrature_edge_elsewhere_fails(tmp_path, name):
    quiet_bench(tmp_path)
    _, quadrature, edge = settle.TONE_CASES[name]
    after = CHANGES[name][4]
    rewrite_rng(tmp_path / quadrature, lambda time: rng_level(time, edge + 20e-6, 1 - after, after))
    with pytest.raises(MeasureError, match=f"{quadrature}: rng is not in the"):
        both_reports(tmp_path)


def deck_setting(deck, record, name):
    """Value of the last alterparam of name before the deck writes record."""
    before = deck[:deck.index(f"wrdata {record} ")]
    values = re.findall(rf"^alterparam {name} = (\S+)$", before, flags=re.MULTILINE)
    assert values, f"no alterparam {name} before {record}"
    scale = {"m": 1e-3, "u": 1e-6, "k": 1e3}
    value = values[-1]
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def deck_length(deck, record):
    """Stop time of the last tran before the deck writes record."""
    before = deck[:deck.index(f"wrdata {record} ")]
    value = re.findall(r"^tran \S+ (\S+)", before, flags=re.MULTILINE)[-1]
    scale = {"m": 1e-3, "u": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


@pytest.mark.parametrize("name", list(TONE_CASES))
def test_tone_cases_follow_the_derivation(name):
    _, corner, direction = TONE_CASES[name]
    deck = (ROOT / "benches" / "range.sp").read_text()
    worst = json.loads((ROOT / "design" / "aaf_values.json").read_text())["settling"]["worst_tone"]
    expected = worst[corner][direction]
    _, record, reference, change, _ = CHANGES[name]
    tone = deck_setting(deck, record, "ftone")
    assert deck_setting(deck, reference, "ftone") == tone
    assert tone == pytest.approx(expected["tone_hz"], rel=1e-3)
    assert deck_setting(deck, record, "trng") == pytest.approx(change, rel=1e-9)

    # The record outlasts the slowest settling of its direction by 20%, so
    # one that never settles reads longer than the row allows
    slowest = worst["fast_hot_rc_slow"][direction]["settle_s"]
    assert deck_length(deck, record) - change > 1.2 * slowest
    assert deck_length(deck, reference) == deck_length(deck, record)

    # The quadrature run moves the edge a quarter period, away from the record's end
    tone_hz, quadrature_record, quadrature_change = settle.TONE_CASES[name]
    assert tone_hz == tone
    assert deck_setting(deck, quadrature_record, "ftone") == tone
    assert deck_setting(deck, quadrature_record, "trng") == pytest.approx(quadrature_change, rel=1e-9)
    shift = (quadrature_change - change) * tone
    assert shift == pytest.approx(-0.25 if direction == "falling" else 0.25, abs=1e-3)
    assert deck_length(deck, quadrature_record) == deck_length(deck, record)
    assert deck_length(deck, record) - quadrature_change > 1.2 * slowest

    # The edge lies on the worst phase, after three whole periods
    periods = change * tone
    assert periods >= 3
    phase = (360.0 * periods - expected["edge_phase_deg"]) % 180.0
    assert min(phase, 180.0 - phase) < 1.0


# ---------------------------------------------------------------- range edges


def rewrite_rng(path, level):
    time, columns = settle.read_named(path, "time", settle.RANGE_NODES)
    write_range(path.parent, path.name, time, columns["vout"], level(time))


@pytest.mark.parametrize("edge", [450e-6, 560e-6])
def test_range_up_at_another_time_fails(tmp_path, edge):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "range_up.dat", lambda time: rng_level(time, edge, 0, 1))
    with pytest.raises(MeasureError, match="range_up.dat: rng is not in the"):
        both_reports(tmp_path)


def test_range_falling_instead_of_rising_fails(tmp_path):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "range_up.dat", lambda time: rng_level(time, 500e-6, 1, 0))
    with pytest.raises(MeasureError, match="is not in the 10 kHz range"):
        both_reports(tmp_path)


def test_reference_leaving_its_range_fails(tmp_path):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "range.dat", lambda time: rng_level(time, 600e-6, 1, 0))
    with pytest.raises(MeasureError, match="range.dat: rng is not in the 40 kHz range at 600"):
        both_reports(tmp_path)


def test_late_reference_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "range.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[21:]) + "\n")
    with pytest.raises(MeasureError, match="does not span range_up.dat"):
        both_reports(tmp_path)


def test_every_range_record_is_written_by_the_deck():
    deck = (ROOT / "benches/range.sp").read_text()
    for _, file, reference, _, _ in settle.RANGE_CASES:
        assert f"wrdata {file} vout v(rng) v(vdd)" in deck
        assert f"wrdata {reference} vout v(rng) v(vdd)" in deck


# ---------------------------------------------------------------- runs from zero


def test_start_level_is_printed(tmp_path):
    quiet_bench(tmp_path)
    report = both_reports(tmp_path)
    assert report["start_level_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", [0, 1])
@pytest.mark.parametrize("node", ["v(xdut.y1p)", "v(outn)", "v(vdd)"])
def test_precharged_start_fails(tmp_path, case, node):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[case][1]
    lines = path.read_text().splitlines()
    column = lines[0].split().index(node)
    fields = lines[1].split()
    fields[column] = "7.55e-01"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="starts at 755"):
        both_reports(tmp_path)


def test_few_millivolts_at_start_pass(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[1][1]
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "3.0e-03"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert both_reports(tmp_path)["start_level_mv"] == pytest.approx(3.0)


# ---------------------------------------------------------------- power-down release


def rewrite_column(path, node, values):
    time, columns = settle.read_named(path, "time", [node])
    header, *rows = path.read_text().splitlines()
    index = header.split().index(node)
    lines = [header]
    for row, value in zip(rows, values(time)):
        fields = row.split()
        fields[index] = f"{value:.10e}"
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case", [3, 4])
def test_pd_never_falling_fails(tmp_path, case):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[case][1]
    rewrite_column(path, "v(pd)", lambda time: np.full_like(time, SUPPLY))
    with pytest.raises(MeasureError, match=f"{path.name}: pd is not low at 21.2 us"):
        both_reports(tmp_path)


@pytest.mark.parametrize("fall", [0.0, 10e-6])
def test_pd_low_before_the_release_fails(tmp_path, fall):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[3][1]
    rewrite_column(path, "v(pd)", lambda time: np.where(time < fall, SUPPLY, 0.0))
    with pytest.raises(MeasureError, match=f"{path.name}: pd is not high at {1e6 * fall:.1f} us"):
        both_reports(tmp_path)


def test_late_pd_edge_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[4][1]
    rewrite_column(path, "v(pd)", lambda time: np.where(time < 30e-6, SUPPLY, 0.0))
    with pytest.raises(MeasureError, match="pd is not low at 21.2 us"):
        both_reports(tmp_path)


@pytest.mark.parametrize("case", [3, 4])
@pytest.mark.parametrize("rise", [100e-6, 690e-6])
def test_pd_high_again_after_the_release_fails(tmp_path, case, rise):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[case][1]
    rewrite_column(path, "v(pd)", lambda time: np.where((time < 20e-6) | (time >= rise), SUPPLY, 0.0))
    with pytest.raises(MeasureError, match=f"{path.name}: pd is not low at {1e6 * rise:.1f} us"):
        both_reports(tmp_path)


@pytest.mark.parametrize("case", [3, 4])
def test_release_that_never_leaves_the_band_fails(tmp_path, case):
    # A held output that already sits at its final value gives no settling
    # to measure, as when pd never falls.
    time = np.linspace(0, 700e-6, 3501)
    quiet_bench(tmp_path)
    write_case(tmp_path, settle.CASES[case], time, [QUIET] * 3)
    with pytest.raises(MeasureError, match="never leaves"):
        both_reports(tmp_path)


@pytest.mark.parametrize("node", ["v(pd)", "v(vdd)"])
def test_release_record_without_pd_fails(tmp_path, node):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[3][1]
    path.write_text(path.read_text().replace(node, "v(other)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        both_reports(tmp_path)


def test_release_deck_sets_its_own_power_down():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    block = deck[deck.index("foreach rv 0 1"):deck.index("wrdata startup_pd_release_rng")]
    assert "alterparam tpd = 20u" in block
    assert settle.CASES[3][2] == pytest.approx(20e-6)
    assert "v(pd) v(vdd)" in deck[deck.index("wrdata startup_pd_release_rng"):].splitlines()[0]


# ---------------------------------------------------------------- bad input


def test_missing_record_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / settle.RANGE_REFERENCE_FILE).unlink()
    with pytest.raises(MeasureError):
        both_reports(tmp_path)


@pytest.mark.parametrize("case", [0, 3])
def test_garbled_record_fails(tmp_path, case):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[case][1]
    lines = path.read_text().splitlines()
    lines[3] = "nan " + lines[3].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        both_reports(tmp_path)


def test_missing_range_up_record_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / "range_up.dat").unlink()
    with pytest.raises(MeasureError, match="range_up.dat"):
        both_reports(tmp_path)


@pytest.mark.parametrize("node", ["vout", "v(rng)", "v(vdd)"])
def test_range_up_record_without_a_node_fails(tmp_path, node):
    quiet_bench(tmp_path)
    path = tmp_path / "range_up.dat"
    path.write_text(path.read_text().replace(node, "v(other)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        both_reports(tmp_path)


def test_garbled_range_up_record_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "range_up.dat"
    lines = path.read_text().splitlines()
    lines[2700] = lines[2700].split(" ", 1)[0] + " 0.1.2 1.8 1.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        both_reports(tmp_path)


@pytest.mark.parametrize("node", ["v(xdut.vg2m)", "v(outp)"])
def test_missing_node_fails(tmp_path, node):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[0][1]
    path.write_text(path.read_text().replace(node, "v(other)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        both_reports(tmp_path)


def test_event_outside_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        settle.settle_time(time, np.zeros_like(time), 0.01, 20e-6)


@pytest.mark.parametrize("bench", ["startup", "range"])
def test_command_fails_on_empty_folder(tmp_path, bench):
    done = run_post("settle.py", tmp_path, bench)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("arguments", [[], ["ramp"], ["startup", "range"]])
def test_command_needs_one_bench(tmp_path, arguments):
    quiet_bench(tmp_path)
    done = run_post("settle.py", tmp_path, *arguments)
    assert done.returncode == 2
    assert " = " not in done.stdout


def test_each_bench_reads_its_own_records(tmp_path):
    quiet_bench(tmp_path)
    ranges = {file for _, record, reference, _, _ in settle.RANGE_CASES for file in (record, reference)}
    ranges |= {case[1] for case in settle.TONE_CASES.values()}
    moved = tmp_path / "range"
    moved.mkdir()
    for file in ranges:
        (tmp_path / file).rename(moved / file)
    startup = run_post("settle.py", tmp_path, "startup")
    assert startup.returncode == 0, startup.stderr
    assert "settle_pd_10k_us = " in startup.stdout
    assert "settle_range" not in startup.stdout
    changes = run_post("settle.py", moved, "range")
    assert changes.returncode == 0, changes.stderr
    assert "settle_range_us = " in changes.stdout
    assert "cm_settle" not in changes.stdout
