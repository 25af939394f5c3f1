#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py         Table of the crossing runs' rows and figures
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
ROW = re.compile(r"^row (\S+), (.*)$")
LOGS = ("run.log", "post.log", "command.log")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def read_run(top, run):
    """Bench, corner, exit status, row lines and printed figures of one run.

    A run named BENCH-CORNER leaves BENCH-CORNER.log (what signoff sim
    printed), BENCH-CORNER.status (its exit code) and the folder BENCH-CORNER.
    Each simulation of the run, one for each corner or sample, has its own
    figures."""
    bench, _, corner = run.partition("-")
    folder = top / run
    log = top / f"{run}.log"
    status = top / f"{run}.status"
    if not corner or not log.is_file() or not status.is_file():
        raise CrossingError(f"{top / run}: no log or exit status for the run")
    code = status.read_text().strip()
    if not code.isdigit():
        raise CrossingError(f"{status}: exit status {code!r} is not a number")

    rows = [match.groups() for match in map(ROW.match, log.read_text().splitlines()) if match]
    figures = {}
    for simulation in sorted((folder / "spec" / bench).glob("*"), key=_natural):
        printed = {}
        for name in LOGS:
            path = simulation / name
            if path.is_file():
                for match in map(FIGURE.match, path.read_text().splitlines()):
                    if match:
                        printed[match.group(1)] = match.group(2)
        if printed:
            figures[simulation.name] = printed
    return bench, corner, int(code), rows, figures


def _natural(path):
    """Sort key that puts sample_2 before sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def collect(top):
    top = Path(top)
    names = sorted({path.stem for path in top.iterdir() if path.suffix in (".log", ".status") or path.is_dir()})
    runs = [read_run(top, name) for name in names]
    if not runs:
        raise CrossingError(f"{top}: no crossing runs")
    return runs


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def table(runs):
    lines = ["## Rows", "", "| Row | Bench | Corner | Result |", "|---|---|---|---|"]
    failed = []
    for bench, corner, code, rows, figures in runs:
        if not rows or not figures:
            lines.append(f"| (none) | {bench} | {corner} | no result, exit status {code} |")
            failed.append(f"{bench} at {corner}")
            continue
        for name, result in rows:
            lines.append(f"| {name} | {bench} | {corner} | {result} |")
            if not result.startswith("met"):
                failed.append(f"{name} at {corner}")
        if code != 0 and all(result.startswith("met") for _, result in rows):
            failed.append(f"{bench} at {corner}, exit status {code}")

    for bench in dict.fromkeys(run[0] for run in runs):
        columns = {}
        for name, _, _, _, figures in (run for run in runs if run[0] == bench):
            columns.update(figures)
        names = list(dict.fromkeys(figure for printed in columns.values() for figure in printed))
        lines += ["", f"## {bench}", "", "| Figure | " + " | ".join(columns) + " |",
                  "|---|" + "---|" * len(columns)]
        for figure in names:
            lines.append(f"| {figure} | " + " | ".join(columns[key].get(figure, "") for key in columns) + " |")
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the crossing runs into one table.")
    parser.add_argument("folder", type=Path, help="folder that holds one run folder for each bench and corner")
    parser.add_argument("--output", type=Path, required=True, help="Markdown table to write")
    args = parser.parse_args(argv)
    try:
        text, failed = table(collect(args.folder))
    except (CrossingError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    for item in failed:
        print(f"crossings.py: not met: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
