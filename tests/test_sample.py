# ----------------------------------------------------------------------------
# test_sample.py       Recovery figures of the sampling bench
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sample  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP      = 1e-9
JUMP      = -0.15
HALF_LSB  = 0.5e-3


def write_record(path, time, values):
    lines = ["time v0"]
    lines += [f"{moment:.12e} {value:.12e}" for moment, value in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def reference_tone(time):
    return 0.3 * np.sin(2 * np.pi * 1e3 * time) + 0.5


def sampled_error(time, constants, jump=JUMP, slope=0.0, outside=0.0):
    """Error that jumps at each reconnection and decays with its own time constant.

    slope adds a ramp from each reconnection, and outside is a level held
    while the capacitors are away, which no figure may see."""
    error = np.zeros_like(time)
    for number, constant in enumerate(constants, start=1):
        start = number * sample.PERIOD
        since = time - start
        window = (since >= 0.0) & (since <= sample.ACQUIRE)
        away = (since > sample.ACQUIRE) & (since < sample.PERIOD)
        error[window] = jump * np.exp(-since[window] / constant) + slope * since[window]
        error[away] = outside
    return error


def record_time(count):
    end = count * sample.PERIOD + sample.ACQUIRE + 0.25e-6
    return np.linspace(0.0, end, int(round(end / STEP)) + 1)


def figures(constants, **options):
    time = record_time(len(constants))
    reference_time = np.linspace(0.0, time[-1], 2001)
    output = reference_tone(time) + sampled_error(time, constants, **options)
    return sample.sample_figures(time, output, reference_time, reference_tone(reference_time))


def write_bench(folder, constants_10k, constants_40k):
    for (_, file, reference_file), constants in zip(sample.RANGES, (constants_10k, constants_40k)):
        time = record_time(len(constants))
        reference_time = np.linspace(0.0, time[-1], 2001)
        write_record(folder / file, time, reference_tone(time) + sampled_error(time, constants))
        write_record(folder / reference_file, reference_time, reference_tone(reference_time))


def recovery(constant, jump=JUMP):
    return constant * math.log(abs(jump) / HALF_LSB)


# ---------------------------------------------------------------- known answers


def test_exponential_recovery_from_reconnection():
    recoveries, errors = figures([20e-9, 20e-9, 20e-9])
    assert recoveries == pytest.approx([recovery(20e-9)] * 3, abs=0.2e-9)
    assert np.all(errors < 1e-9)


def test_recovery_is_independent_of_the_jump_sign():
    falling, _ = figures([30e-9], jump=-0.15)
    rising, _ = figures([30e-9], jump=0.15)
    assert falling[0] == pytest.approx(recovery(30e-9), abs=0.2e-9)
    assert rising[0] == pytest.approx(falling[0], abs=0.2e-9)


def test_error_is_read_at_the_end_of_the_window():
    slope = 0.2e-3 / sample.ACQUIRE
    _, errors = figures([20e-9, 20e-9], slope=slope)
    assert errors == pytest.approx([0.2e-3, 0.2e-3], rel=1e-6)


def test_error_is_a_magnitude():
    slope = -0.3e-3 / sample.ACQUIRE
    _, errors = figures([20e-9], jump=0.15, slope=slope)
    assert errors[0] == pytest.approx(0.3e-3, rel=1e-6)


def test_conversion_phase_is_ignored():
    recoveries, errors = figures([20e-9, 20e-9], outside=0.1)
    assert recoveries == pytest.approx([recovery(20e-9)] * 2, abs=0.2e-9)
    assert np.all(errors < 1e-9)


def test_unrecovered_sample_takes_the_whole_window():
    constant = 1e-6
    recoveries, errors = figures([constant])
    assert recoveries[0] == pytest.approx(sample.ACQUIRE)
    assert errors[0] == pytest.approx(abs(JUMP) * math.exp(-sample.ACQUIRE / constant), rel=1e-6)


def test_one_sample_for_each_closed_window():
    time = record_time(3)
    assert sample.reconnections(time) == pytest.approx([5e-6, 10e-6, 15e-6])
    assert len(sample.reconnections(time[time <= 15e-6 + sample.ACQUIRE / 2])) == 2


# ---------------------------------------------------------------- worst over the samples and ranges


@pytest.mark.parametrize("constants", [(20e-9, 40e-9, 20e-9), (40e-9, 20e-9, 20e-9),
                                       (20e-9, 20e-9, 40e-9)])
def test_samples_keep_their_order(constants):
    recoveries, _ = figures(list(constants))
    assert recoveries == pytest.approx([recovery(constant) for constant in constants], abs=0.2e-9)


@pytest.mark.parametrize("slow", ["10k", "40k"])
@pytest.mark.parametrize("slower", [[20e-9, 50e-9], [50e-9, 20e-9]])
def test_worst_range_is_picked(tmp_path, slow, slower):
    fast = [20e-9, 20e-9]
    write_bench(tmp_path, slower if slow == "10k" else fast, slower if slow == "40k" else fast)
    report = sample.sample_report(tmp_path)
    other = "40k" if slow == "10k" else "10k"
    assert report["sample_recover_ns"] == pytest.approx(1e9 * recovery(50e-9), abs=0.2)
    assert report[f"sample_recover_{slow}_ns"] == pytest.approx(1e9 * recovery(50e-9), abs=0.2)
    assert report[f"sample_recover_{other}_ns"] == pytest.approx(1e9 * recovery(20e-9), abs=0.2)


@pytest.mark.parametrize("late", ["10k", "40k"])
@pytest.mark.parametrize("unrecovered", [[20e-9, 1e-6], [1e-6, 20e-9]])
def test_worst_error_is_picked(tmp_path, late, unrecovered):
    constants = {"10k": [20e-9], "40k": [20e-9]}
    constants[late] = unrecovered
    write_bench(tmp_path, constants["10k"], constants["40k"])
    report = sample.sample_report(tmp_path)
    expected = 1e3 * abs(JUMP) * math.exp(-sample.ACQUIRE / 1e-6)
    assert report["sample_error_mv"] == pytest.approx(expected, rel=1e-6)
    assert report[f"sample_error_{late}_mv"] == pytest.approx(expected, rel=1e-6)
    assert report["sample_recover_ns"] == pytest.approx(1e9 * sample.ACQUIRE)


# ---------------------------------------------------------------- bad input


def test_missing_record_fails(tmp_path):
    write_bench(tmp_path, [20e-9], [20e-9])
    (tmp_path / sample.RANGES[1][2]).unlink()
    with pytest.raises(MeasureError):
        sample.sample_report(tmp_path)


DAMAGES = {
    "nan value":     (0, lambda lines: lines[:5] + [lines[5].split(" ", 1)[0] + " nan"] + lines[6:]),
    "cut last line": (1, lambda lines: lines[:-1] + [lines[-1].split(" ", 1)[0]]),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_record_fails(tmp_path, damage):
    write_bench(tmp_path, [20e-9], [20e-9])
    index, edit = DAMAGES[damage]
    path = tmp_path / sample.RANGES[index][1]
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        sample.sample_report(tmp_path)


def test_latched_filter_fails(tmp_path):
    write_bench(tmp_path, [20e-9], [20e-9])
    path = tmp_path / sample.RANGES[1][2]
    time = record_time(1)
    write_record(path, time, np.full_like(time, 1e-3))
    with pytest.raises(MeasureError, match="reference output"):
        sample.sample_report(tmp_path)


def test_record_without_a_closed_window_fails():
    time = np.linspace(0.0, sample.PERIOD + sample.ACQUIRE / 2, 1001)
    with pytest.raises(MeasureError):
        sample.sample_figures(time, np.zeros_like(time), time, np.zeros_like(time))


def test_short_reference_fails():
    time = record_time(2)
    reference_time = time[time < sample.PERIOD]
    with pytest.raises(MeasureError):
        sample.sample_figures(time, np.zeros_like(time), reference_time, np.zeros_like(reference_time))
