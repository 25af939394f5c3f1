# ----------------------------------------------------------------------------
# test_crossings.py    Table of the crossing runs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def write_run(top, bench, corner, status, rows, simulations):
    """A run folder as make crossings leaves it; simulations maps a folder name to figure lines."""
    run = top / f"{bench}-{corner}"
    for name, lines in simulations.items():
        folder = run / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Doing analysis at TEMP = 85.000000\n" + "\n".join(lines) + "\n")
        (folder / "post.log").write_text("")
    (top / f"{bench}-{corner}.log").write_text("".join(f"row {row}\n" for row in rows) + "Not a sign-off.\n")
    (top / f"{bench}-{corner}.status").write_text(f"{status}\n")


def collect(top):
    output = top.parent / "crossings.md"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), str(top), "--output", str(output)],
                          capture_output=True, text=True)
    return done, output.read_text() if output.is_file() else ""


def test_rows_and_figures_are_collected(tmp_path):
    top = tmp_path / "runs"
    top.mkdir()
    write_run(top, "stab", "slow_hot", 0, ["stability_dm, met on the schematic: 61.2 deg (at least 60) at slow_hot"],
              {"slow_hot": ["pm_dm_deg = 61.2", "gm_db = 11.5"]})
    write_run(top, "stab", "fast_cold_rc_slow", 0,
              ["stability_dm, met on the schematic: 64.0 deg (at least 60) at fast_cold_rc_slow"],
              {"fast_cold_rc_slow": ["pm_dm_deg = 64", "gm_db = 12.25"]})
    done, text = collect(top)
    assert done.returncode == 0, done.stderr
    assert "| stability_dm | stab | slow_hot | met on the schematic: 61.2 deg (at least 60) at slow_hot |" in text
    assert "| Figure | fast_cold_rc_slow | slow_hot |" in text
    assert "| gm_db | 12.25 | 11.5 |" in text
    assert "TEMP" not in text


def test_command_bench_figures_are_collected(tmp_path):
    # A command bench prints its figures into command.log, with no run.log
    top = tmp_path / "runs"
    top.mkdir()
    folder = top / "trim-slow_hot" / "spec" / "trim" / "slow_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim_code = 5\nripple_db = 0.567\n")
    (top / "trim-slow_hot.log").write_text("row trim_ripple, met on the schematic: 0.567 dB (at most 0.8) at slow_hot\n")
    (top / "trim-slow_hot.status").write_text("0\n")
    done, text = collect(top)
    assert done.returncode == 0, done.stderr
    assert "| trim_code | 5 |" in text
    assert "| ripple_db | 0.567 |" in text


def test_missed_row_is_recorded_and_fails(tmp_path):
    top = tmp_path / "runs"
    top.mkdir()
    write_run(top, "startup", "slow_cold", 1,
              ["startup, missed on the schematic: 123.8 us (at most 50) at slow_cold"],
              {"slow_cold": ["cm_settle_us = 123.8"]})
    done, text = collect(top)
    assert done.returncode == 1
    assert "missed on the schematic: 123.8 us" in text
    assert "not met: startup at slow_cold" in done.stderr


def test_run_without_figures_is_recorded_and_fails(tmp_path):
    top = tmp_path / "runs"
    top.mkdir()
    write_run(top, "thd", "slow_hot", 2, [], {})
    done, text = collect(top)
    assert done.returncode == 1
    assert "| (none) | thd | slow_hot | no result, exit status 2 |" in text


def test_missing_status_fails(tmp_path):
    top = tmp_path / "runs"
    top.mkdir()
    write_run(top, "ac", "slow_hot", 0, ["ripple_10k, met on the schematic: 0.4 dB (at most 0.8) at slow_hot"],
              {"slow_hot": ["ripple_10k_db = 0.4"]})
    (top / "ac-slow_hot.status").unlink()
    done, text = collect(top)
    assert done.returncode == 1
    assert "exit status" in done.stderr
    assert text == ""


def test_empty_folder_fails(tmp_path):
    top = tmp_path / "runs"
    top.mkdir()
    done, _ = collect(top)
    assert done.returncode == 1
    assert "no crossing runs" in done.stderr
