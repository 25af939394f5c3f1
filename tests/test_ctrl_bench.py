# ----------------------------------------------------------------------------
# test_ctrl_bench.py   Tests of the ready bench's log reader and delays
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_bench  # noqa: E402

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


# ---------------------------------------------------------------- delays
# The counts of the RTL, the bench's stated delays and the rows that hold
# the transistor settling below them must be one set of numbers.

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
    assert rows["ready_delay_pd_10k"]["max"] == counts["COUNT_10K"] / highest_clk_mhz
    assert rows["ready_delay_range"]["max"] == counts["COUNT_10K"] / highest_clk_mhz
    assert rows["ready_delay_pd_40k"]["max"] == counts["COUNT_40K"] / highest_clk_mhz
