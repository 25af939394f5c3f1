# ----------------------------------------------------------------------------
# test_plots.py        Readers and settling errors of the datasheet plots
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CORNERS = ("tt", "slow_cold")


# ---------------------------------------------------------------- data files

def test_record_known_answer():
    time, nodes = plots.read_record(CASES / "plots_release.dat", "time", ("v(outp)", "v(outn)"))
    assert time == pytest.approx([0.0, 1e-6, 2e-6, 3e-6])
    assert nodes["v(outp)"] - nodes["v(outn)"] == pytest.approx([0.6, 0.4, 0.1, 0.04])


def test_garbled_record_raises():
    with pytest.raises(plots.PlotError, match="2 fields"):
        plots.read_record(CASES / "plots_garbled.dat", "time", ("v(outp)",))


def test_missing_record_raises(tmp_path):
    with pytest.raises(plots.MissingInput):
        plots.read_record(tmp_path / "absent.dat", "time", ("v(outp)",))


def test_samples_in_order():
    values = plots.read_values(CASES / "plots_values.csv")
    offsets, unit = plots.sample_values(values, "offset_mismatch")
    assert offsets == pytest.approx([1.53636, 4.00722, 3.19748])
    assert unit == "mV"


def test_garbled_values_raise():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(CASES / "plots_values_garbled.csv")


def test_sample_gap_raises():
    values = [("offset_mismatch", "tt sample 1", 1.0, "mV"), ("offset_mismatch", "tt sample 3", 2.0, "mV")]
    with pytest.raises(plots.PlotError, match="not numbered"):
        plots.sample_values(values, "offset_mismatch")


# ---------------------------------------------------------------- settling error

def test_error_against_final():
    time, nodes = plots.read_record(CASES / "plots_release.dat", "time", ("v(outp)", "v(outn)"))
    after, error = plots.error_against_final(time, nodes["v(outp)"] - nodes["v(outn)"], 1e-6)
    assert after == pytest.approx([0.0, 1e-6, 2e-6])
    assert error == pytest.approx([0.36, 0.06, 0.0])


def test_error_against_reference():
    time = np.linspace(0.0, 4.0, 9)
    reference_time = np.linspace(0.0, 4.0, 3)
    after, error = plots.error_against_reference(time, 2.0 * time + 0.5, reference_time, 2.0 * reference_time, 2.0)
    assert after == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])
    assert error == pytest.approx([0.5] * 5)


def test_event_outside_record_raises():
    with pytest.raises(plots.PlotError, match="outside"):
        plots.error_against_final([0.0, 1.0], [1.0, 0.0], 1.0)


# ---------------------------------------------------------------- ready delays

def test_ready_delays(tmp_path):
    control = tmp_path / "aaf_ctrl.sv"
    control.write_text("  localparam int COUNT_10K = 500;\n  localparam int COUNT_40K = 125;\n")
    delays, _ = plots.ready_delays(control)
    assert delays == pytest.approx({"10k": 500e-6, "40k": 125e-6})

    control.write_text("  localparam int COUNT_10K = 500;\n")
    with pytest.raises(plots.PlotError, match="COUNT_40K"):
        plots.ready_delays(control)

    delays, _ = plots.ready_delays(tmp_path / "absent.sv")
    assert delays == pytest.approx({"10k": 600e-6, "40k": 160e-6})


# ---------------------------------------------------------------- plots

def test_model_plot(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for name in ("10k", "40k"):
            shutil.copy(CASES / "plots_model.dat", folder / f"model_vs_transistors_{name}.dat")
    (written,) = plots.plot_model(tmp_path / "spec", tmp_path, CORNERS)
    assert written.stat().st_size > 0


def test_missing_inputs_fail_unless_skipped(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    arguments = ["--run", str(tmp_path / "run"), "--out", str(tmp_path), "--gds", str(tmp_path / "absent.gds")]

    assert plots.main(arguments) == 1
    assert "model_vs_transistors: missing" in capsys.readouterr().err

    assert plots.main(arguments + ["--skip-missing"]) == 0
    assert "skipped model_vs_transistors" in capsys.readouterr().out
    assert not list(tmp_path.glob("*.png"))
