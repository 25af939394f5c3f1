# ----------------------------------------------------------------------------
# test_loopgain.py     Tian return ratio and phase margin figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopgain  # noqa: E402
from conftest import run_post  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_pole_loop(frequency, gain, first_hz, second_hz):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def analytic_margin(gain, first_hz, second_hz):
    frequency = np.logspace(0, 9, 200001)
    loop = two_pole_loop(frequency, gain, first_hz, second_hz)
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180.0 + np.degrees(np.angle(loop[index]))


def write_injections(folder, range_index, loop, loops, frequency):
    """Files as the stab bench writes them, with A = B = C = 0 and D = T/(1+T)."""
    voltage_columns, current_columns = [], []
    for gain in loops:
        d = gain / (1 + gain)
        zero = np.zeros_like(d)
        voltage_columns += [zero, d]
        current_columns += [zero, zero]
    for kind, columns, names in (("v", voltage_columns, "bd"), ("i", current_columns, "ac")):
        header = ["frequency"] + [name + str(n) for n in (1, 2, 3) for name in names for _ in (0, 1)]
        lines = [" ".join(header)]
        for row in range(len(frequency)):
            values = [frequency[row]]
            for column in columns:
                values += [column[row].real, column[row].imag]
            lines.append(" ".join(f"{value:.10e}" for value in values))
        (folder / f"stab_rng{range_index}_{loop}_{kind}.dat").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- ngspice known answer


def test_tian_against_ideal_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, (b_re, b_im, d_re, d_im) = read_wrdata(tmp_path / "tian_v.dat", "frequency", 4)
    _, (a_re, a_im, c_re, c_im) = read_wrdata(tmp_path / "tian_i.dat", "frequency", 4)
    loop = loopgain.tian(a_re + 1j * a_im, b_re + 1j * b_im, c_re + 1j * c_im, d_re + 1j * d_im)

    s = 2j * np.pi * frequency
    thevenin = 2e3 / (1 + s * 2e3 * 10e-9)
    load = 1 / (1 / 5e3 + s * 20e-9)
    expected = 1000 / (1 + s * 1e3 * 1.59e-6) / (1 + s * 2e3 * 10e-9) * load / (thevenin + load)
    assert np.allclose(loop, expected, rtol=1e-3)

    unity, margin = loopgain.phase_margin(frequency, loop)
    _, expected_margin = loopgain.phase_margin(frequency, expected)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 0 < margin < 90


def test_single_injection_would_differ():
    # The loaded break is what makes both injections necessary
    frequency = np.logspace(1, 7, 121)
    s = 2j * np.pi * frequency
    load = 1 / (1 / 5e3 + s * 20e-9)
    thevenin = 2e3 / (1 + s * 2e3 * 10e-9)
    assert np.max(np.abs(load / (thevenin + load) - 1)) > 0.1


# ---------------------------------------------------------------- phase margin


def test_two_pole_margin():
    frequency = np.logspace(0, 9, 901)
    loop = two_pole_loop(frequency, 1e4, 10.0, 1e5)
    unity, margin = loopgain.phase_margin(frequency, loop)
    assert margin == pytest.approx(analytic_margin(1e4, 10.0, 1e5), abs=0.5)
    assert unity == pytest.approx(78.6e3, rel=0.02)


def test_margin_sign_follows_second_pole():
    frequency = np.logspace(0, 9, 901)
    _, wide = loopgain.phase_margin(frequency, two_pole_loop(frequency, 1e4, 10.0, 1e6))
    _, narrow = loopgain.phase_margin(frequency, two_pole_loop(frequency, 1e4, 10.0, 1e4))
    assert wide > 70 > narrow > 0


def test_loop_below_unity_fails():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequency, two_pole_loop(frequency, 0.5, 10.0, 1e5))


def test_loop_never_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequency, two_pole_loop(frequency, 1e6, 1e5, 1e6))


# ---------------------------------------------------------------- worst over integrators and ranges


@pytest.mark.parametrize("weak_range", [0, 1])
@pytest.mark.parametrize("weak_integrator", [0, 2])
def test_worst_margin_is_picked(tmp_path, weak_range, weak_integrator):
    frequency = np.logspace(2, 9, 351)
    strong = two_pole_loop(frequency, 1e4, 1e3, 1e8)
    weak = two_pole_loop(frequency, 1e4, 1e3, 5e6)
    for range_index in (0, 1):
        for loop in loopgain.LOOPS:
            loops = [strong, strong, strong]
            if range_index == weak_range and loop == "dm":
                loops[weak_integrator] = weak
            write_injections(tmp_path, range_index, loop, loops, frequency)
    report = loopgain.stab_report(tmp_path)
    _, weak_margin = loopgain.phase_margin(frequency, weak)
    _, strong_margin = loopgain.phase_margin(frequency, strong)
    assert report["pm_dm_deg"] == pytest.approx(weak_margin, abs=1e-6)
    assert report["pm_cm_deg"] == pytest.approx(strong_margin, abs=1e-6)
    range_name = ("10k", "40k")[weak_range]
    assert report[f"pm_dm_int{weak_integrator + 1}_{range_name}_deg"] == pytest.approx(weak_margin, abs=1e-6)


# ---------------------------------------------------------------- bad input


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.stab_report(tmp_path)


def test_garbled_file_fails(tmp_path):
    frequency = np.logspace(2, 9, 71)
    loops = [two_pole_loop(frequency, 1e4, 1e3, 1e8)] * 3
    for range_index in (0, 1):
        for loop in loopgain.LOOPS:
            write_injections(tmp_path, range_index, loop, loops, frequency)
    path = tmp_path / "stab_rng1_cm_i.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loopgain.stab_report(tmp_path)


def test_command_fails_on_empty_folder(tmp_path):
    done = run_post("loopgain.py", tmp_path)
    assert done.returncode == 1
    assert "missing data file" in done.stderr
    assert " = " not in done.stdout
