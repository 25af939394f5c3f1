# ----------------------------------------------------------------------------
# test_latch.py        Recovery figures of the all-low state bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import latch  # noqa: E402
from conftest import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VCM = 0.9
TIME = np.linspace(0.0, 100e-6, 2001)


def write_range(path, constants, start=-VCM):
    """vcm and six outputs; integrator k's common mode decays from start with constants[k]."""
    columns = [np.full_like(TIME, VCM)]
    for constant in constants:
        common = VCM + start * np.exp(-TIME / constant)
        columns += [common + 0.01, common - 0.01]
    names = ["time", "v(vcm)"] + [f"v(o{n})" for n in range(6)]
    lines = [" ".join(names)]
    for row, time in enumerate(TIME):
        lines.append(" ".join(f"{value:.10e}" for value in [time] + [column[row] for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def expected_us(constant):
    return 1e6 * constant * np.log(VCM / latch.CM_TOLERANCE)


def test_known_settling(tmp_path):
    write_range(tmp_path / "latch_rng0.dat", (2e-6, 4e-6, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    report = latch.latch_report(tmp_path)
    assert report["latch_settle_10k_us"] == pytest.approx(expected_us(4e-6), rel=0.01)
    assert report["latch_settle_40k_us"] == pytest.approx(expected_us(1e-6), rel=0.01)
    assert report["latch_start_10k_mv"] == pytest.approx(900.0, rel=1e-6)
    assert report["latch_settle_us"] == pytest.approx(expected_us(4e-6), rel=0.01)


def test_worst_range_in_both_orders(tmp_path):
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 5e-6))
    slow_40k = latch.latch_report(tmp_path)["latch_settle_us"]
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 5e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    slow_10k = latch.latch_report(tmp_path)["latch_settle_us"]
    assert slow_40k == pytest.approx(expected_us(5e-6), rel=0.01)
    assert slow_10k == pytest.approx(slow_40k, rel=1e-9)


def test_stuck_state_reads_the_whole_record(tmp_path):
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1.0, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    assert latch.latch_report(tmp_path)["latch_settle_us"] == pytest.approx(100.0, rel=1e-9)


def test_missing_and_garbled_records_fail(tmp_path):
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 1e-6))
    with pytest.raises(MeasureError):
        latch.latch_report(tmp_path)
    (tmp_path / "latch_rng1.dat").write_text("time v(vcm)\n0 0.9\n1e-6 oops\n")
    with pytest.raises(MeasureError):
        latch.latch_report(tmp_path)
    result = run_post("latch.py", tmp_path)
    assert result.returncode != 0
    assert "latch.py" in result.stderr
