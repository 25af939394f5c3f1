# ----------------------------------------------------------------------------
# test_settle.py       Settling figures of the start-up bench
# ----------------------------------------------------------------------------

import math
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
    names = list(settle.RAMP_NODES) if from_zero else list(nodes)
    columns = [envelope * nodes.get(node, np.full_like(time, 1.8)) for node in names]
    write_record(folder / file, time, columns, names)


def rng_level(time, change, start_level, end_level):
    return np.where(time < change + 20e-9, start_level, end_level) * SUPPLY


def write_range(folder, file, time, output, rng):
    write_record(folder / file, time, [output, rng, np.full_like(time, SUPPLY)], list(settle.RANGE_NODES))


def write_ranges(folder, range_constant, up_constant, down_amplitude=0.2, up_amplitude=0.1):
    """The range-down run, its reference and the range-up run under one tone.

    The range-down run is in the 40 kHz range until its change, and up to
    then its output is the 40 kHz response, which is the range-up reference."""
    (_, down_file, down_reference, down_change, _), (_, up_file, _, up_change, _) = settle.RANGE_CASES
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
    report = settle.startup_report(tmp_path)
    expected = 8e-6 * math.log(0.5 / settle.CM_TOLERANCE) * 1e6
    assert report["cm_settle_us"] == pytest.approx(expected, rel=2e-3)
    assert report[f"cm_settle_{settle.CASES[slow][0]}_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("integrator", [0, 1, 2])
@pytest.mark.parametrize("slow", [0, 2])
def test_slow_cm_decay_in_each_integrator(tmp_path, integrator, slow):
    constants = [2e-6] * len(settle.CASES)
    constants[slow] = 8e-6
    write_bench(tmp_path, constants, [20e-6, 40e-6], 30e-6, slow_integrator=integrator)
    report = settle.startup_report(tmp_path)
    expected = 8e-6 * math.log(0.5 / settle.CM_TOLERANCE) * 1e6
    assert report["cm_settle_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("integrator", [0, 1, 2])
@pytest.mark.parametrize("case", ["ramp_1us", "ramp_100us", "pd_pulse"])
def test_dm_settling_of_each_integrator(tmp_path, integrator, case):
    quiet_bench(tmp_path, dm_cases={case: (integrator, 6e-6)})
    report = settle.startup_report(tmp_path)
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
    report = settle.startup_report(tmp_path)
    expected = 6e-6 * math.log(0.2 / settle.START_DM_TOLERANCE) * 1e6
    assert report["dm_settle_ramp_1us_int2_us"] == pytest.approx(expected, rel=2e-3)


def test_release_runs_carry_no_dm_figure(tmp_path):
    quiet_bench(tmp_path)
    report = settle.startup_report(tmp_path)
    assert not any(key.startswith("dm_settle_pd_release") for key in report)


@pytest.mark.parametrize("constants", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_release_figures_follow_their_range(tmp_path, constants):
    write_bench(tmp_path, [2e-6] * len(settle.CASES), list(constants), 30e-6)
    report = settle.startup_report(tmp_path)
    for (name, _), constant in zip(settle.RELEASE_CASES, constants):
        expected = constant * math.log(0.5 / settle.DM_TOLERANCE) * 1e6
        assert report[f"settle_pd_{name}_us"] == pytest.approx(expected, rel=5e-3)


def test_range_change_against_reference(tmp_path):
    quiet_bench(tmp_path)
    report = settle.startup_report(tmp_path)
    expected = 30e-6 * math.log(0.2 / settle.DM_TOLERANCE) * 1e6
    assert report["settle_range_us"] == pytest.approx(expected, rel=5e-3)


def test_range_up_against_the_40k_run(tmp_path):
    quiet_bench(tmp_path)
    report = settle.startup_report(tmp_path)
    expected = 8e-6 * math.log(0.1 / settle.DM_TOLERANCE) * 1e6
    assert report["settle_range_40k_us"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("constants", [(30e-6, 8e-6), (8e-6, 30e-6)])
def test_range_figures_follow_their_edge(tmp_path, constants):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, *constants)
    report = settle.startup_report(tmp_path)
    assert report["settle_range_us"] == pytest.approx(
        constants[0] * math.log(0.2 / settle.DM_TOLERANCE) * 1e6, rel=5e-3)
    assert report["settle_range_40k_us"] == pytest.approx(
        constants[1] * math.log(0.1 / settle.DM_TOLERANCE) * 1e6, rel=5e-3)


def test_range_up_measured_from_its_edge(tmp_path):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, 30e-6, 8e-6, up_amplitude=-0.1)
    report = settle.startup_report(tmp_path)
    assert report["settle_range_40k_us"] == pytest.approx(8e-6 * math.log(200) * 1e6, rel=5e-3)


def test_unsettled_range_up_gives_its_whole_span(tmp_path):
    quiet_bench(tmp_path)
    write_ranges(tmp_path, 30e-6, 1.0)
    report = settle.startup_report(tmp_path)
    assert report["settle_range_40k_us"] == pytest.approx(200.0)


# ---------------------------------------------------------------- range edges


def rewrite_rng(path, level):
    time, columns = settle.read_named(path, "time", settle.RANGE_NODES)
    write_range(path.parent, path.name, time, columns["vout"], level(time))


@pytest.mark.parametrize("edge", [450e-6, 560e-6])
def test_range_up_at_another_time_fails(tmp_path, edge):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "startup_range_up.dat", lambda time: rng_level(time, edge, 0, 1))
    with pytest.raises(MeasureError, match="startup_range_up.dat: rng leaves"):
        settle.startup_report(tmp_path)


def test_range_falling_instead_of_rising_fails(tmp_path):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "startup_range_up.dat", lambda time: rng_level(time, 500e-6, 1, 0))
    with pytest.raises(MeasureError, match="leaves the 10 kHz range"):
        settle.startup_report(tmp_path)


def test_reference_leaving_its_range_fails(tmp_path):
    quiet_bench(tmp_path)
    rewrite_rng(tmp_path / "startup_range.dat", lambda time: rng_level(time, 600e-6, 1, 0))
    with pytest.raises(MeasureError, match="startup_range.dat: rng leaves the 40 kHz range at 600"):
        settle.startup_report(tmp_path)


def test_late_reference_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "startup_range.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[21:]) + "\n")
    with pytest.raises(MeasureError, match="does not span startup_range_up.dat"):
        settle.startup_report(tmp_path)


def test_every_range_record_is_written_by_the_deck():
    deck = (ROOT / "benches/startup.sp").read_text()
    for _, file, reference, _, _ in settle.RANGE_CASES:
        assert f"wrdata {file} vout v(rng) v(vdd)" in deck
        assert f"wrdata {reference} vout v(rng) v(vdd)" in deck


# ---------------------------------------------------------------- runs from zero


def test_start_level_is_printed(tmp_path):
    quiet_bench(tmp_path)
    report = settle.startup_report(tmp_path)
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
        settle.startup_report(tmp_path)


def test_few_millivolts_at_start_pass(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[1][1]
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "3.0e-03"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert settle.startup_report(tmp_path)["start_level_mv"] == pytest.approx(3.0)


# ---------------------------------------------------------------- bad input


def test_missing_record_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / settle.RANGE_REFERENCE_FILE).unlink()
    with pytest.raises(MeasureError):
        settle.startup_report(tmp_path)


@pytest.mark.parametrize("case", [0, 3])
def test_garbled_record_fails(tmp_path, case):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[case][1]
    lines = path.read_text().splitlines()
    lines[3] = "nan " + lines[3].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        settle.startup_report(tmp_path)


def test_missing_range_up_record_fails(tmp_path):
    quiet_bench(tmp_path)
    (tmp_path / "startup_range_up.dat").unlink()
    with pytest.raises(MeasureError, match="startup_range_up.dat"):
        settle.startup_report(tmp_path)


@pytest.mark.parametrize("node", ["vout", "v(rng)", "v(vdd)"])
def test_range_up_record_without_a_node_fails(tmp_path, node):
    quiet_bench(tmp_path)
    path = tmp_path / "startup_range_up.dat"
    path.write_text(path.read_text().replace(node, "v(other)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        settle.startup_report(tmp_path)


def test_garbled_range_up_record_fails(tmp_path):
    quiet_bench(tmp_path)
    path = tmp_path / "startup_range_up.dat"
    lines = path.read_text().splitlines()
    lines[2700] = lines[2700].split(" ", 1)[0] + " 0.1.2 1.8 1.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        settle.startup_report(tmp_path)


@pytest.mark.parametrize("node", ["v(xdut.vg2m)", "v(outp)"])
def test_missing_node_fails(tmp_path, node):
    quiet_bench(tmp_path)
    path = tmp_path / settle.CASES[0][1]
    path.write_text(path.read_text().replace(node, "v(other)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        settle.startup_report(tmp_path)


def test_event_outside_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        settle.settle_time(time, np.zeros_like(time), 0.01, 20e-6)


def test_command_fails_on_empty_folder(tmp_path):
    done = run_post("settle.py", tmp_path)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert " = " not in done.stdout
