#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_bench.py         Runs the aaf_ctrl testbench with the model
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/ctrl/ctrl_bench"
TIMEOUT_S = 900

# Committed model parameters of every corner, and the highest clk and a
# tenth of it. The noise is turned off, because the bench compares the
# filter with copies of itself that hold one range.
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_cold_rc_fast", "fast_hot_rc_slow")
CLOCKS_MHZ = (1.0, 0.1)
PARAMS_DIR = ROOT / "model/params"

FIGURE = re.compile(r"^(checks|failures) = (\d+)$")
FAIL = re.compile(r"^FAIL ")


class BenchError(Exception):
    pass


def bench_figures(text):
    """Checks and failures of one run, which must print both once and agree with its FAIL lines."""
    figures = {}
    listed = 0
    for line in text.splitlines():
        line = line.strip()
        if FAIL.match(line):
            listed += 1
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    for name in ("checks", "failures"):
        if name not in figures:
            raise BenchError(f"no {name} line")
    if figures["failures"] != listed:
        raise BenchError(f"{figures['failures']} failures counted, {listed} listed")
    if figures["checks"] < figures["failures"]:
        raise BenchError("more failures than checks")
    return figures


def run(folder, corner, clock_mhz):
    if not BINARY.is_file():
        raise BenchError(f"{BINARY}: not built (make ctrl-bench)")
    path = PARAMS_DIR / f"{corner}.txt"
    if not path.is_file():
        raise BenchError(f"{path}: no model parameters")
    command = [str(BINARY), f"+aaf_params={path}", f"+clk_mhz={clock_mhz:g}", "+aaf_noise=0"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{corner} at {clock_mhz:g} MHz: no result in {TIMEOUT_S} s") from None
    log = folder / f"ctrl_bench_{corner}_{clock_mhz:g}mhz.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{corner} at {clock_mhz:g} MHz: exited with {result.returncode}, see {log.name}")
    try:
        return bench_figures(result.stdout)
    except BenchError as error:
        raise BenchError(f"{log.name}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"checks": 0, "failures": 0}
    try:
        for corner in CORNERS:
            for clock_mhz in CLOCKS_MHZ:
                figures = run(folder, corner, clock_mhz)
                for name in totals:
                    totals[name] += figures[name]
    except BenchError as error:
        print(f"ctrl_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
