#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_reset.py        Unknown outputs of the aaf_ctrl reset bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "benches" / "ctrl_reset.sv", ROOT / "rtl" / "aaf_ctrl.sv")
TOP = "ctrl_reset"
TIMEOUT_S = 120

SAMPLE = re.compile(r"^sample (reset|run) (\d+) (\w+) ([01xXzZ])$")
END = "end of test"
PHASES = ("reset", "run")


class ResetBenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------


def unknown_outputs(text):
    """Number of outputs that showed x or z in any sample of the log.

    The log must hold samples in reset and after it, and end with the
    bench's closing line, so a run that stopped early is never counted."""
    seen = {phase: 0 for phase in PHASES}
    unknown = set()
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("error:"):
            raise ResetBenchError(f"line {number}: {line}")
        if line == END:
            ended = True
            continue
        if not line.startswith("sample"):
            continue
        if ended:
            raise ResetBenchError(f"line {number}: sample after the end of the test")
        match = SAMPLE.match(line)
        if not match:
            raise ResetBenchError(f"line {number}: unreadable sample {line!r}")
        phase, _, name, value = match.groups()
        seen[phase] += 1
        if value in "xXzZ":
            unknown.add(name)

    missing = [phase for phase in PHASES if not seen[phase]]
    if missing:
        raise ResetBenchError(f"no samples in phase {', '.join(missing)}")
    if not ended:
        raise ResetBenchError(f"the log does not end with {END!r}")
    return len(unknown)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------


def run(command, folder, log_name):
    """Run one tool into folder/log_name; its output is kept for the record."""
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ResetBenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetBenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetBenchError(f"{tool} is not on the path")
    for source in SOURCES:
        if not source.is_file():
            raise ResetBenchError(f"{source}: missing source")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
        folder, "iverilog.log")
    if not image.is_file():
        raise ResetBenchError(f"iverilog wrote no {image}")
    output = run(["vvp", "-n", str(image)], folder, f"{TOP}.log")
    return unknown_outputs(output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_reset")
    try:
        count = run_bench(folder.resolve())
    except (ResetBenchError, OSError) as error:
        print(f"ctrl_reset.py: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
