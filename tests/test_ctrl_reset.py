# ----------------------------------------------------------------------------
# test_ctrl_reset.py   Log parser and run of the aaf_ctrl reset bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_reset  # noqa: E402


def count(name):
    return ctrl_reset.unknown_outputs((CASES / name).read_text())


# ---------------------------------------------------------------- known answers
def test_clean_log_has_no_unknown_output():
    assert count("ctrl_reset_clean.log") == 0


def test_x_on_ready_after_reset_counts_once():
    assert count("ctrl_reset_x_run.log") == 1


def test_z_on_ready_in_reset_counts():
    assert count("ctrl_reset_z_reset.log") == 1


# ---------------------------------------------------------------- unreadable logs
@pytest.mark.parametrize("name", ["ctrl_reset_empty.log", "ctrl_reset_garbled.log",
                                  "ctrl_reset_truncated.log", "ctrl_reset_high_in_reset.log"])
def test_bad_log_raises(name):
    with pytest.raises(ctrl_reset.ResetBenchError):
        count(name)


def test_log_without_reset_phase_raises():
    text = "sample run 12000 ready 0\nend of test\n"
    with pytest.raises(ctrl_reset.ResetBenchError):
        ctrl_reset.unknown_outputs(text)


# ---------------------------------------------------------------- runs
def run_script(folder, path=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_reset.py")],
                          capture_output=True, text=True, env=environment)


def test_missing_simulator_fails(tmp_path):
    done = run_script(tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_bench_runs_clean(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "unknown_outputs = 0\n"
