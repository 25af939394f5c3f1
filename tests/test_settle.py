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


def write_record(path, time, columns):
    names = ["time"] + [f"v{n}" for n in range(len(columns))]
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{value:.10e}" for value in [time[row]] + [column[row] for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def decay(time, start, amplitude, constant):
    return np.where(time < start, amplitude, amplitude * np.exp(-(time - start) / constant))


def write_bench(folder, cm_constants, release_constants, range_constant):
    """Every record of the start-up bench, each an exponential with a known settling time."""
    time = np.linspace(0, 700e-6, 14001)
    for (name, file, start), constant in zip(settle.CM_CASES, cm_constants):
        quiet = np.zeros_like(time)
        columns = [quiet, decay(time, start, 0.5, constant), quiet]
        if name.startswith("pd_release"):
            release = dict((case[1], case[2]) for case in settle.RELEASE_CASES)
            index = [case[1] for case in settle.RELEASE_CASES].index(file)
            columns.append(0.5 - decay(time, release[file], 0.5, release_constants[index]))
        write_record(folder / file, time, columns)

    range_time = np.linspace(0, 1.6e-3, 3201)
    tone = 0.3 * np.sin(2 * np.pi * 1e3 * range_time)
    write_record(folder / settle.RANGE_REFERENCE_FILE, range_time, [tone])
    write_record(folder / settle.RANGE_FILE, range_time,
                 [tone + np.where(range_time < 1e-3, 0, decay(range_time, 1e-3, 0.2, range_constant))])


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


@pytest.mark.parametrize("slow", range(len(settle.CM_CASES)))
def test_worst_cm_case_is_picked(tmp_path, slow):
    constants = [2e-6] * len(settle.CM_CASES)
    constants[slow] = 8e-6
    write_bench(tmp_path, constants, [20e-6, 40e-6], 30e-6)
    report = settle.startup_report(tmp_path)
    expected = 8e-6 * math.log(0.5 / settle.CM_TOLERANCE) * 1e6
    assert report["cm_settle_us"] == pytest.approx(expected, rel=2e-3)
    assert report[f"cm_settle_{settle.CM_CASES[slow][0]}_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("constants", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_release_figures_follow_their_range(tmp_path, constants):
    write_bench(tmp_path, [2e-6] * len(settle.CM_CASES), list(constants), 30e-6)
    report = settle.startup_report(tmp_path)
    for (name, _, _), constant in zip(settle.RELEASE_CASES, constants):
        expected = constant * math.log(0.5 / settle.DM_TOLERANCE) * 1e6
        assert report[f"settle_pd_{name}_us"] == pytest.approx(expected, rel=5e-3)


def test_range_change_against_reference(tmp_path):
    write_bench(tmp_path, [2e-6] * len(settle.CM_CASES), [20e-6, 40e-6], 30e-6)
    report = settle.startup_report(tmp_path)
    expected = 30e-6 * math.log(0.2 / settle.DM_TOLERANCE) * 1e6
    assert report["settle_range_us"] == pytest.approx(expected, rel=5e-3)


# ---------------------------------------------------------------- bad input


def test_missing_record_fails(tmp_path):
    write_bench(tmp_path, [2e-6] * len(settle.CM_CASES), [20e-6, 40e-6], 30e-6)
    (tmp_path / settle.RANGE_REFERENCE_FILE).unlink()
    with pytest.raises(MeasureError):
        settle.startup_report(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_bench(tmp_path, [2e-6] * len(settle.CM_CASES), [20e-6, 40e-6], 30e-6)
    path = tmp_path / settle.CM_CASES[0][1]
    lines = path.read_text().splitlines()
    lines[3] = "nan " + lines[3].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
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
