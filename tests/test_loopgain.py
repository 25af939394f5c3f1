# ----------------------------------------------------------------------------
# test_loopgain.py     Tian return ratio and phase margin figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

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


def three_pole_loop(frequency, gain, first_hz, second_hz):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz) ** 2)


def analytic_gain_margin(gain, first_hz, second_hz):
    """Margin at the exact -180 deg frequency of three_pole_loop."""
    def excess(frequency):
        return np.arctan(frequency / first_hz) + 2 * np.arctan(frequency / second_hz) - np.pi
    at = brentq(excess, first_hz, 1e3 * second_hz)
    return -20 * np.log10(abs(three_pole_loop(at, gain, first_hz, second_hz)))


def write_operating_point(folder, range_index, integrators=(1, 2, 3), offsets=None):
    """One-row file as the stab bench writes it, outputs at vcm plus the given offsets."""
    offsets = offsets or {}
    names = ["v(vdd)", "op_vcm"] + [f"op_y{n}{side}" for n in integrators for side in "pn"]
    values = [1.8, 0.9] + [0.9 + offsets.get(name, 0.0) for name in names[2:]]
    (folder / f"stab_rng{range_index}_op.dat").write_text(
        " ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")


def write_bench(folder, frequency, loops, integrators=(1, 2, 3)):
    """Every file of the stab bench; loops maps (range index, loop) to one gain per integrator."""
    for range_index in (0, 1):
        write_operating_point(folder, range_index, integrators)
        for loop in loopgain.LOOPS:
            write_injections(folder, range_index, loop, loops[range_index, loop], frequency, integrators)


def write_injections(folder, range_index, loop, loops, frequency, integrators=(1, 2, 3)):
    """Files as the stab bench writes them, with A = B = C = 0 and D = T/(1+T)."""
    voltage_columns, current_columns = [], []
    for gain in loops:
        d = gain / (1 + gain)
        zero = np.zeros_like(d)
        voltage_columns += [zero, d]
        current_columns += [zero, zero]
    for kind, columns, names in (("v", voltage_columns, "bd"), ("i", current_columns, "ac")):
        header = ["frequency"] + [name + str(n) for n in integrators for name in names for _ in (0, 1)]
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


# ---------------------------------------------------------------- gain margin


def test_three_pole_gain_margin():
    frequency = np.logspace(2, 9, 281)
    loop = three_pole_loop(frequency, 1e3, 1e3, 1e6)
    margin = loopgain.gain_margin(frequency, loop)
    assert margin == pytest.approx(analytic_gain_margin(1e3, 1e3, 1e6), abs=0.05)
    # With a dominant pole the phase reaches -180 deg at the double pole, where |T| is 1/2
    assert margin == pytest.approx(6.0, abs=0.1)


def test_gain_margin_follows_loop_gain():
    frequency = np.logspace(2, 9, 281)
    low = loopgain.gain_margin(frequency, three_pole_loop(frequency, 1e3, 1e3, 1e6))
    high = loopgain.gain_margin(frequency, three_pole_loop(frequency, 2e3, 1e3, 1e6))
    assert low - high == pytest.approx(20 * np.log10(2), abs=0.05)


def test_phase_never_crossing_takes_last_point():
    frequency = np.logspace(2, 9, 281)
    loop = two_pole_loop(frequency, 1e4, 1e3, 1e7)
    assert np.min(loopgain.loop_phase(loop)) > -180
    margin = loopgain.gain_margin(frequency, loop)
    assert margin == pytest.approx(-20 * np.log10(abs(loop[-1])), abs=1e-9)
    assert margin > 40


def test_crossing_below_unity_gain_is_skipped():
    # Conditionally stable: the phase dips below -180 deg at high loop gain, then recovers
    frequency = np.logspace(0, 9, 361)
    s = 1j * frequency
    loop = 1e9 * (1 + s / 1e3) ** 2 / ((1 + s / 1.0) * (1 + s / 10.0) * (1 + s / 30.0)) \
        / (1 + s / 2e6) ** 2
    phase = loopgain.loop_phase(loop)
    unity, margin = loopgain.phase_margin(frequency, loop)
    assert margin > 0
    assert np.any((phase < -180) & (frequency < unity))
    gain = loopgain.gain_margin(frequency, loop)
    above = frequency > unity
    index = np.nonzero(above & (phase <= -180))[0][0]
    assert -20 * np.log10(abs(loop[index - 1])) <= gain <= -20 * np.log10(abs(loop[index]))
    assert gain == pytest.approx(22.5, abs=0.3)
    assert gain > 0


def test_unstable_loop_has_negative_gain_margin():
    frequency = np.logspace(2, 9, 281)
    loop = three_pole_loop(frequency, 1e5, 1e3, 1e6)
    assert loopgain.phase_margin(frequency, loop)[1] < 0
    margin = loopgain.gain_margin(frequency, loop)
    assert margin == pytest.approx(analytic_gain_margin(1e5, 1e3, 1e6), abs=0.05)
    assert margin < -30


def test_gain_margin_rejects_garbled_loop():
    frequency = np.logspace(2, 9, 281)
    loop = three_pole_loop(frequency, 1e3, 1e3, 1e6)
    loop[40] = np.nan
    with pytest.raises(MeasureError):
        loopgain.gain_margin(frequency, loop)


# ---------------------------------------------------------------- worst over integrators and ranges


def strong_and_weak(frequency):
    strong = three_pole_loop(frequency, 1e3, 1e3, 3e7)
    weak = three_pole_loop(frequency, 1e3, 1e3, 1e6)
    return strong, weak


@pytest.mark.parametrize("loop", ["dm", "cm"])
@pytest.mark.parametrize("weak_range", [0, 1])
@pytest.mark.parametrize("weak_integrator", [0, 2])
def test_worst_margin_is_picked(tmp_path, loop, weak_range, weak_integrator):
    frequency = np.logspace(2, 9, 281)
    strong, weak = strong_and_weak(frequency)
    loops = {(range_index, kind): [strong, strong, strong] for range_index in (0, 1) for kind in loopgain.LOOPS}
    loops[weak_range, loop] = [weak if n == weak_integrator else strong for n in range(3)]
    write_bench(tmp_path, frequency, loops)
    report = loopgain.stab_report(tmp_path)

    _, weak_phase = loopgain.phase_margin(frequency, weak)
    _, strong_phase = loopgain.phase_margin(frequency, strong)
    weak_gain = loopgain.gain_margin(frequency, weak)
    strong_gain = loopgain.gain_margin(frequency, strong)
    assert weak_phase < strong_phase - 10 and weak_gain < strong_gain - 10
    other = {"dm": "cm", "cm": "dm"}[loop]
    assert report[f"pm_{loop}_deg"] == pytest.approx(weak_phase, abs=1e-6)
    assert report[f"gm_{loop}_db"] == pytest.approx(weak_gain, abs=1e-6)
    assert report[f"pm_{other}_deg"] == pytest.approx(strong_phase, abs=1e-6)
    assert report[f"gm_{other}_db"] == pytest.approx(strong_gain, abs=1e-6)
    assert report["gm_db"] == pytest.approx(weak_gain, abs=1e-6)
    range_name = ("10k", "40k")[weak_range]
    assert report[f"gm_{loop}_int{weak_integrator + 1}_{range_name}_db"] == pytest.approx(weak_gain, abs=1e-6)


def test_one_integrator(tmp_path):
    frequency = np.logspace(2, 9, 281)
    strong, weak = strong_and_weak(frequency)
    loops = {(0, "dm"): [strong], (0, "cm"): [weak], (1, "dm"): [strong], (1, "cm"): [strong]}
    write_bench(tmp_path, frequency, loops, integrators=(1,))
    report = loopgain.stab_report(tmp_path, (1,))
    assert report["gm_cm_db"] == pytest.approx(loopgain.gain_margin(frequency, weak), abs=1e-6)
    assert "pm_dm_int2_10k_deg" not in report

    done = run_post("loopgain.py", tmp_path, "--integrators", "1")
    assert done.returncode == 0, done.stderr
    assert "gm_cm_int1_10k_db = " in done.stdout

    # Files of one integrator read as three fail, and the other way round
    with pytest.raises(MeasureError):
        loopgain.stab_report(tmp_path)
    write_bench(tmp_path, frequency, {key: [strong] * 3 for key in loops})
    with pytest.raises(MeasureError):
        loopgain.stab_report(tmp_path, (1,))


@pytest.mark.parametrize("text", ["0", "1,1", "4", "one", ""])
def test_bad_integrator_list_fails(tmp_path, text):
    done = run_post("loopgain.py", tmp_path, "--integrators", text)
    assert done.returncode != 0
    assert " = " not in done.stdout


# ---------------------------------------------------------------- operating-point guard


@pytest.mark.parametrize("output", ["op_y1p", "op_y3n"])
def test_output_away_from_vcm_fails(tmp_path, output):
    frequency = np.logspace(2, 9, 281)
    strong, _ = strong_and_weak(frequency)
    write_bench(tmp_path, frequency, {(r, kind): [strong] * 3 for r in (0, 1) for kind in loopgain.LOOPS})
    assert loopgain.stab_report(tmp_path)["op_dev_10k_mv"] == pytest.approx(0.0, abs=1e-6)
    write_operating_point(tmp_path, 1, offsets={output: -0.025})
    with pytest.raises(MeasureError, match="from vcm"):
        loopgain.stab_report(tmp_path)
    write_operating_point(tmp_path, 1, offsets={output: 0.015})
    assert loopgain.stab_report(tmp_path)["op_dev_40k_mv"] == pytest.approx(15.0, abs=1e-6)


def test_missing_operating_point_fails(tmp_path):
    frequency = np.logspace(2, 9, 281)
    strong, _ = strong_and_weak(frequency)
    write_bench(tmp_path, frequency, {(r, kind): [strong] * 3 for r in (0, 1) for kind in loopgain.LOOPS})
    (tmp_path / "stab_rng0_op.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        loopgain.stab_report(tmp_path)


# ---------------------------------------------------------------- bad input


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.stab_report(tmp_path)


def test_garbled_file_fails(tmp_path):
    frequency = np.logspace(2, 9, 71)
    loop = two_pole_loop(frequency, 1e4, 1e3, 1e8)
    write_bench(tmp_path, frequency, {(r, kind): [loop] * 3 for r in (0, 1) for kind in loopgain.LOOPS})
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
