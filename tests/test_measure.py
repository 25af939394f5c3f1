# ----------------------------------------------------------------------------
# test_measure.py      Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))

import leapfrog  # noqa: E402
import measure  # noqa: E402

DESIGN = json.loads((ROOT / "design" / "aaf_values.json").read_text())
RATIO = DESIGN["nominal_ratio"]
EDGES = {name: DESIGN["ranges"][name]["fp_hz"] for name in ("10k", "40k")}

# Corner frequencies of the third-order Butterworth cases
BUTTER_FC = {"10k": 11500.0, "40k": 48000.0}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def write_wrdata(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names).rstrip()]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *args],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return run, figures


def butterworth_db(frequency, corner):
    return -10.0 * np.log10(1.0 + (np.asarray(frequency) / corner) ** 6)


def butterworth_f3db(corner):
    return corner * (10 ** 0.3 - 1.0) ** (1.0 / 6.0)


def ac_folder(folder, corners, offsets=None):
    frequency = np.logspace(1, 6, 201)
    for name, corner in corners.items():
        write_wrdata(folder / f"ac_{name}.dat", ["frequency", "g"],
                     [frequency, butterworth_db(frequency, corner)])
    names = ["op_vcm", "op_y1p", "op_y1n", "op_y2p", "op_y2n", "op_y3p", "op_y3n"]
    for index, name in enumerate(("10k", "40k")):
        values = [0.9] + [0.9 + (offsets or {}).get((name, output), 0.0) for output in names[1:]]
        write_wrdata(folder / f"ac_rng{index}_op.dat", ["v(vdd)"] + names, [[1.8]] + [[value] for value in values])
    return folder


def tone_waveform(time, f0, stop_hz, amplitudes, phases=(0.0, 0.0)):
    return (amplitudes[0] * np.sin(2 * np.pi * f0 * time + phases[0])
            + amplitudes[1] * np.sin(2 * np.pi * stop_hz * time + phases[1]))


def tran_file(path, stop_hz, gain_db, stop_db, periods=2):
    """Tones with a start-up transient before the fitted periods."""
    step = 1.0 / (8 * stop_hz)
    time = np.arange(0.0, (periods + 0.5) * 1e-3 + step / 2, step)
    source = tone_waveform(time, 1e3, stop_hz, (0.5, 0.05))
    output = tone_waveform(time, 1e3, stop_hz,
                           (0.5 * 10 ** (gain_db / 20), 0.05 * 10 ** (stop_db / 20)),
                           (-0.3, 1.2))
    output = output + 0.2 * np.exp(-time / 2e-5) + 0.01
    write_wrdata(path, ["time", "v(inp,inn)", "v(outp,outn)"], [time, source, output])


# ----------------------------------------------------------------------------
# AC response
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["10k", "40k"])
def test_ac_butterworth_case(name):
    frequency, (gain,) = measure.read_wrdata(CASES / f"ac_butter_{name}.dat", "frequency", 1)
    figures = measure.ac_figures(frequency, gain, RATIO)
    corner = BUTTER_FC[name]
    f3db = butterworth_f3db(corner)
    edge = f3db / RATIO
    assert figures["f3db_hz"] == pytest.approx(f3db, rel=0.003)
    assert figures["edge_hz"] == pytest.approx(edge, rel=0.003)
    assert figures["ripple_db"] == pytest.approx(-butterworth_db(edge, corner), abs=0.02)
    assert figures["atten_db"] == pytest.approx(-butterworth_db(3 * edge, corner), abs=0.05)


def test_ac_elliptic_response():
    numerator, denominator = leapfrog.prototype()
    frequency = np.logspace(1, 6, 2001)
    omega = 2 * np.pi * frequency / (2 * np.pi * EDGES["10k"])
    response = np.polyval(numerator[::-1], 1j * omega) / np.polyval(denominator[::-1], 1j * omega)
    figures = measure.ac_figures(frequency, 20 * np.log10(np.abs(response)), RATIO)
    assert figures["edge_hz"] == pytest.approx(EDGES["10k"], rel=0.001)
    assert figures["ripple_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["atten_db"] == pytest.approx(41.4, abs=0.1)


def test_ac_reference_is_low_frequency_gain():
    frequency = np.logspace(1, 6, 201)
    gain = butterworth_db(frequency, 11500.0) - 6.0
    figures = measure.ac_figures(frequency, gain, RATIO)
    assert figures["f3db_hz"] == pytest.approx(butterworth_f3db(11500.0), rel=0.003)
    assert figures["atten_db"] == pytest.approx(-butterworth_db(3 * figures["edge_hz"], 11500.0),
                                                abs=0.05)


def test_ac_passband_peaking():
    frequency = np.logspace(1, 6, 201)
    bump = np.exp(-((np.log10(frequency) - np.log10(5e3)) / 0.15) ** 2)
    gain = butterworth_db(frequency, 11500.0) + 1.0 * bump
    figures = measure.ac_figures(frequency, gain, RATIO)
    assert figures["reference_db"] == pytest.approx(gain[0])
    assert figures["f3db_hz"] == pytest.approx(butterworth_f3db(11500.0), rel=0.003)

    dense = np.logspace(1, np.log10(figures["edge_hz"]), 20001)
    shape = (butterworth_db(dense, 11500.0)
             + np.exp(-((np.log10(dense) - np.log10(5e3)) / 0.15) ** 2))
    assert figures["ripple_db"] == pytest.approx(np.max(shape) - np.min(shape), abs=0.02)


@pytest.mark.parametrize("corners", [
    {"10k": 11500.0, "40k": 48000.0},
    {"10k": 12100.0, "40k": 46000.0},
])
def test_ac_cli_follows_each_range(tmp_path, corners):
    run, figures = run_cli(ac_folder(tmp_path, corners), "ac")
    assert run.returncode == 0, run.stderr
    for name, corner in corners.items():
        f3db = butterworth_f3db(corner)
        nominal = EDGES[name] * RATIO
        assert figures[f"f3db_{name}_hz"] == pytest.approx(f3db, rel=0.003)
        assert figures[f"f3db_{name}_err_pct"] == pytest.approx(100 * (f3db / nominal - 1), abs=0.3)
        edge = f3db / RATIO
        assert figures[f"ripple_{name}_db"] == pytest.approx(-butterworth_db(edge, corner), abs=0.02)
        assert figures[f"atten_{name}_db"] == pytest.approx(-butterworth_db(3 * edge, corner),
                                                          abs=0.05)
    expected = butterworth_f3db(corners["40k"]) / butterworth_f3db(corners["10k"])
    assert figures["f3db_ratio"] == pytest.approx(expected, rel=0.003)


# ----------------------------------------------------------------------------
# AC input errors
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name, output", [("10k", "op_y2n"), ("40k", "op_y3p")])
def test_ac_latched_operating_point_fails(tmp_path, name, output):
    ac_folder(tmp_path, BUTTER_FC, offsets={(name, output): -0.9})
    run, figures = run_cli(tmp_path, "ac")
    assert run.returncode != 0
    assert "900.0 mV from vcm" in run.stderr
    assert not figures


def test_ac_operating_point_is_printed(tmp_path):
    run, figures = run_cli(ac_folder(tmp_path, BUTTER_FC, offsets={("40k", "op_y1n"): 0.011}), "ac")
    assert run.returncode == 0, run.stderr
    assert figures["op_dev_40k_mv"] == pytest.approx(11.0, rel=1e-6)
    assert figures["op_dev_10k_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ac_missing_operating_point(tmp_path):
    ac_folder(tmp_path, BUTTER_FC)
    (tmp_path / "ac_rng0_op.dat").unlink()
    run, _ = run_cli(tmp_path, "ac")
    assert run.returncode != 0
    assert "ac_rng0_op.dat" in run.stderr


def test_ac_missing_file(tmp_path):
    ac_folder(tmp_path, BUTTER_FC)
    (tmp_path / "ac_40k.dat").unlink()
    run, _ = run_cli(tmp_path, "ac")
    assert run.returncode != 0
    assert "ac_40k.dat" in run.stderr


def test_ac_garbled_line(tmp_path):
    ac_folder(tmp_path, BUTTER_FC)
    path = tmp_path / "ac_10k.dat"
    lines = path.read_text().splitlines()
    lines[50] = " 3.1622777e+02 -1.2e-0x"
    path.write_text("\n".join(lines) + "\n")
    run, _ = run_cli(tmp_path, "ac")
    assert run.returncode != 0
    assert "ac_10k.dat:51" in run.stderr


def test_ac_short_sweep(tmp_path):
    ac_folder(tmp_path, BUTTER_FC)
    frequency = np.logspace(1, 5.7, 189)
    for name, corner in BUTTER_FC.items():
        write_wrdata(tmp_path / f"ac_{name}.dat", ["frequency", "g"],
                     [frequency, butterworth_db(frequency, corner)])
    run, _ = run_cli(tmp_path, "ac")
    assert run.returncode != 0
    assert "sweep ends" in run.stderr


@pytest.mark.parametrize("text, message", [
    (" frequency g\n", "two or more points"),
    (" frequency\n 1.0e1\n 1.0e2\n", "data columns"),
    (" frequency g\n 1.0e1 0.0\n 1.0e2 nan\n", "NaN"),
    (" frequency g\n 1.0e1 0.0\n 1.0e2\n", "fields"),
    (" 1.0e1 0.0\n 1.0e2 0.0\n", "header"),
    (" time g\n 1.0e1 0.0\n 1.0e2 0.0\n", "expected 'frequency'"),
    (" frequency g\n 1.0e2 0.0\n 1.0e1 0.0\n", "rise"),
    (" frequency g\n 1.0e1 0.0\n 1.0e1 0.0\n", "repeated"),
    ("", "empty"),
])
def test_read_rejects(tmp_path, text, message):
    path = tmp_path / "ac_10k.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, "frequency", 1)


def test_repeated_time_point(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text(" time v\n 0.0 1.0\n 1.0e-6 2.0\n 1.0e-6 3.0\n 2.0e-6 4.0\n")
    time, (values,) = measure.read_wrdata(path, "time", 1)
    assert list(time) == [0.0, 1.0e-6, 2.0e-6]
    assert list(values) == [1.0, 3.0, 4.0]


def test_ac_too_few_points():
    frequency = np.logspace(1, 6, 11)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.ac_figures(frequency, butterworth_db(frequency, 11500.0), RATIO)


def test_ac_without_rolloff():
    frequency = np.logspace(1, 6, 201)
    with pytest.raises(measure.MeasureError, match="3 dB"):
        measure.ac_figures(frequency, np.zeros_like(frequency), RATIO)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------


def test_thd_case_file(tmp_path):
    time, (output,) = measure.read_wrdata(CASES / "thd_h3.dat", "time", 1)
    assert measure.thd_db(time, output, 1e3, 4) == pytest.approx(-50.0, abs=0.01)

    # The first period holds a start-up transient
    assert measure.thd_db(time, output, 1e3, 5) > -45.0

    shutil.copy(CASES / "thd_h3.dat", tmp_path / "thd.dat")
    run, figures = run_cli(tmp_path, "thd", "--f0", "1000", "--periods", "4")
    assert run.returncode == 0, run.stderr
    assert figures["thd_db"] == pytest.approx(-50.0, abs=0.01)


@pytest.mark.parametrize("harmonic, level_db", [(2, -44.0), (3, -62.0), (10, -50.0)])
def test_thd_single_harmonic(harmonic, level_db):
    time = np.arange(0, 3e-3 + 0.5e-6, 1e-6)
    output = (0.5 * np.sin(2 * np.pi * 1e3 * time)
              + 0.5 * 10 ** (level_db / 20) * np.cos(2 * np.pi * harmonic * 1e3 * time))
    assert measure.thd_db(time, output, 1e3, 3) == pytest.approx(level_db, abs=0.01)


def test_thd_ignores_other_tones():
    time = np.arange(0, 2e-3 + 0.5e-6, 1e-6)
    output = np.sin(2 * np.pi * 1e3 * time) + 0.1 * np.sin(2 * np.pi * 13e3 * time)
    assert measure.thd_db(time, output, 1e3, 2) < -200.0


def test_thd_uneven_steps():
    steps = np.tile([0.4e-6, 1.1e-6, 0.7e-6, 1.8e-6], 1500)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    output = 0.5 * np.sin(2 * np.pi * 1e3 * time) + 0.5e-3 * np.sin(2 * np.pi * 2e3 * time)
    assert measure.thd_db(time, output, 1e3, 4) == pytest.approx(-60.0, abs=0.1)


def test_thd_too_few_periods(tmp_path):
    shutil.copy(CASES / "thd_h3.dat", tmp_path / "thd.dat")
    run, _ = run_cli(tmp_path, "thd", "--f0", "1000", "--periods", "6")
    assert run.returncode != 0
    assert "periods" in run.stderr


def test_thd_coarse_sampling():
    time = np.arange(0, 2e-3 + 0.5e-4, 1e-4)
    with pytest.raises(measure.MeasureError, match="samples"):
        measure.thd_db(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 2)


def test_thd_missing_file(tmp_path):
    run, _ = run_cli(tmp_path, "thd", "--f0", "1000", "--periods", "4")
    assert run.returncode != 0
    assert "thd.dat" in run.stderr


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------


def test_tone_gains_known_answer():
    stop_hz = 5 * EDGES["40k"]
    step = 1.0 / (8 * stop_hz)
    time = np.arange(0.0, 2.5e-3, step)
    source = tone_waveform(time, 1e3, stop_hz, (0.5, 0.05))
    output = tone_waveform(time, 1e3, stop_hz, (0.25, 0.05e-2), (0.4, -1.0))
    passband, stopband = measure.tone_gains(time, source, output, 1e3, stop_hz, 2)
    assert passband == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert stopband == pytest.approx(-40.0, abs=1e-6)


# Gain at 1 kHz and at the stop tone, per range, in dB
TONE_CASES = {
    "10k_worse_gain": {"10k": (-0.4, -45.0), "40k": (0.1, -40.0)},
    "40k_worse_gain": {"10k": (0.1, -40.0), "40k": (-0.4, -45.0)},
}


@pytest.mark.parametrize("case", list(TONE_CASES))
def test_tones_cli_worst_of_ranges(tmp_path, case):
    gains = TONE_CASES[case]
    for name, (gain_db, stop_db) in gains.items():
        tran_file(tmp_path / f"tran_{name}.dat", 5 * EDGES[name], gain_db, stop_db)
    run, figures = run_cli(tmp_path, "tones", "--f0", "1000", "--periods", "2")
    assert run.returncode == 0, run.stderr

    for name, (gain_db, stop_db) in gains.items():
        assert figures[f"gain_error_{name}_db"] == pytest.approx(abs(gain_db), abs=1e-3)
        assert figures[f"stop_atten_{name}_db"] == pytest.approx(gain_db - stop_db, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["stop_atten_db"] == pytest.approx(40.1, abs=1e-3)


def test_tones_report_orders():
    first = measure.tones_report({"10k": (-0.2, -50.0), "40k": (0.3, -39.0)})
    second = measure.tones_report({"10k": (0.3, -39.0), "40k": (-0.2, -50.0)})
    for report in (first, second):
        assert report["gain_error_db"] == pytest.approx(0.3)
        assert report["stop_atten_db"] == pytest.approx(39.3)


def test_tones_missing_stop_tone(tmp_path):
    for name in ("10k", "40k"):
        tran_file(tmp_path / f"tran_{name}.dat", 7 * EDGES[name], 0.0, -45.0)
    run, _ = run_cli(tmp_path, "tones", "--f0", "1000", "--periods", "2")
    assert run.returncode != 0
    assert "missing from the source" in run.stderr


def test_tones_missing_file(tmp_path):
    tran_file(tmp_path / "tran_10k.dat", 5 * EDGES["10k"], 0.0, -45.0)
    run, _ = run_cli(tmp_path, "tones", "--f0", "1000", "--periods", "2")
    assert run.returncode != 0
    assert "tran_40k.dat" in run.stderr


def test_tones_missing_column(tmp_path):
    for name in ("10k", "40k"):
        tran_file(tmp_path / f"tran_{name}.dat", 5 * EDGES[name], 0.0, -45.0)
    time, (source, _) = measure.read_wrdata(tmp_path / "tran_40k.dat", "time", 2)
    write_wrdata(tmp_path / "tran_40k.dat", ["time", "v(inp,inn)"], [time, source])
    run, _ = run_cli(tmp_path, "tones", "--f0", "1000", "--periods", "2")
    assert run.returncode != 0
    assert "data columns" in run.stderr


def test_tones_too_short(tmp_path):
    for name in ("10k", "40k"):
        tran_file(tmp_path / f"tran_{name}.dat", 5 * EDGES[name], 0.0, -45.0, periods=1)
    run, _ = run_cli(tmp_path, "tones", "--f0", "1000", "--periods", "2")
    assert run.returncode != 0
    assert "periods" in run.stderr
