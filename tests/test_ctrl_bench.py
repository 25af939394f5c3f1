# ----------------------------------------------------------------------------
# test_ctrl_bench.py   Tests of the ready bench's log reader and delays
# ----------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_bench  # noqa: E402
import model  # noqa: E402

CLEAN = "checks = 24\nfailures = 0\n"
FAILED = ("FAIL range up: ready not low at once after rng rise at 9115.002 us\n"
          "checks = 24\nfailures = 1\n")


def test_clean_log():
    assert ctrl_bench.bench_figures(CLEAN) == {"checks": 24, "failures": 0}


def test_failure_is_counted():
    assert ctrl_bench.bench_figures(FAILED)["failures"] == 1


@pytest.mark.parametrize("text", [
    "",
    "checks = 24\n",
    "failures = 0\n",
    "checks = 24\nfailures = 2\nFAIL one\n",
    "checks = 1\nfailures = 1\nFAIL one\nchecks = 1\n",
    "checks = 0\nfailures = 1\nFAIL one\n",
])
def test_broken_logs_fail(text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.bench_figures(text)


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl_bench, "BINARY", tmp_path / "absent")
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.run(tmp_path, "tt", 1.0)


# ---------------------------------------------------------------- runs
# A stand-in binary echoes its arguments and prints a clean or failed log.

def fake_binary(folder, body):
    path = folder / "ctrl_bench"
    path.write_text("#!/bin/sh\necho \"args $*\"\n" + body)
    path.chmod(0o755)
    return path


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    params = tmp_path / "params"
    params.mkdir()
    for corner in ctrl_bench.CORNERS:
        (params / f"{corner}.txt").write_text("r_source 5000\n")
    monkeypatch.setattr(ctrl_bench, "PARAMS_DIR", params)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_every_corner_at_both_clocks(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(ctrl_bench, "BINARY", fake_binary(bench_folder, "echo 'checks = 7'\necho 'failures = 0'\n"))
    assert ctrl_bench.main() == 0
    assert capsys.readouterr().out == "checks = 70\nfailures = 0\n"
    logs = sorted(path.name for path in (bench_folder / "run").glob("*.log"))
    assert logs == sorted(f"ctrl_bench_{corner}_{clock:g}mhz.log"
                          for corner in ctrl_bench.CORNERS for clock in ctrl_bench.CLOCKS_MHZ)
    text = (bench_folder / "run/ctrl_bench_fast_hot_rc_slow_1mhz.log").read_text()
    assert "fast_hot_rc_slow.txt +clk_mhz=1 +aaf_noise=0" in text


def test_failure_at_one_corner_is_summed(bench_folder, monkeypatch, capsys):
    body = ('case "$*" in *"fast_hot_rc_slow.txt +clk_mhz=1 "*) echo "FAIL pd pulse: late"; f=1;; *) f=0;; esac\n'
            'echo "checks = 7"\necho "failures = $f"\n')
    monkeypatch.setattr(ctrl_bench, "BINARY", fake_binary(bench_folder, body))
    assert ctrl_bench.main() == 0
    assert capsys.readouterr().out == "checks = 70\nfailures = 1\n"


def test_missing_corner_file_fails(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(ctrl_bench, "BINARY", fake_binary(bench_folder, "echo 'checks = 7'\necho 'failures = 0'\n"))
    (ctrl_bench.PARAMS_DIR / "fast_hot_rc_slow.txt").unlink()
    assert ctrl_bench.main() == 1
    assert "fast_hot_rc_slow.txt: no model parameters" in capsys.readouterr().err


def test_crashed_run_fails(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(ctrl_bench, "BINARY", fake_binary(bench_folder, "echo 'checks = 7'\nexit 3\n"))
    assert ctrl_bench.main() == 1
    assert "exited with 3" in capsys.readouterr().err


def test_corners_are_the_locked_corners():
    limits = tomllib.loads((ROOT / "signoff/aaf.limits.toml").read_text())
    assert sorted(ctrl_bench.CORNERS) == sorted(corner["name"] for corner in limits["corner"])


@pytest.mark.parametrize("corner", ctrl_bench.CORNERS)
def test_committed_parameters_are_generated(corner):
    path = ROOT / "model/params" / f"{corner}.txt"
    assert path.read_text().splitlines()[0] == model.params_header(corner)


# ---------------------------------------------------------------- delays
# The counts of the RTL, the bench's stated delays and the rows that hold
# the transistor settling 20% below them must be one set of numbers.

def localparam(path, name):
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", path.read_text())
    assert match, f"{path.name}: no {name}"
    return int(match.group(1))


def test_delays_agree():
    rtl = ROOT / "rtl/aaf_ctrl.sv"
    bench = ROOT / "benches/ctrl_bench.sv"
    counts = {name: localparam(rtl, name) for name in ("COUNT_10K", "COUNT_40K")}
    assert counts == {name: localparam(bench, name) for name in counts}

    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/aaf.toml").read_text())["spec"]}
    highest_clk_mhz = 1.0
    margin = 1.2
    limits = {name: math.floor(count / highest_clk_mhz / margin) for name, count in counts.items()}
    assert rows["ready_delay_pd_10k"]["max"] == limits["COUNT_10K"]
    assert rows["ready_delay_range"]["max"] == limits["COUNT_10K"]
    assert rows["ready_delay_pd_40k"]["max"] == limits["COUNT_40K"]
    assert rows["ready_delay_range_40k"]["max"] == limits["COUNT_40K"]
