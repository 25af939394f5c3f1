#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# latch.py             Recovery figures of the all-low state bench
# ----------------------------------------------------------------------------

import sys

from measure import MeasureError, OUTPUT_NODES, VCM_NODE, data_dir, print_figures, read_named
from settle import CM_TOLERANCE, START_LEVEL, settle_time, worst_deviation

RANGES = (
    ("10k",  "latch_rng0.dat",  "latch_levels_rng0.txt"),
    ("40k",  "latch_rng1.dat",  "latch_levels_rng1.txt"),
)
FIRST_POINT = 1e-9


def read_levels(path):
    """Node and level of every .ic line, as the deck lists them."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasureError(f"{path}: missing list of set levels") from None
    levels = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            node, level = words[0], float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: expected a node and a level, found {line!r}") from None
        if len(words) != 2 or node in levels:
            raise MeasureError(f"{path}:{number}: expected one node and one level, found {line!r}")
        levels[node] = level
    if not levels:
        raise MeasureError(f"{path}: no set levels")
    return levels


def start_error(path, time, columns, levels):
    """Worst first-sample distance from its set level; a node off by more than START_LEVEL fails."""
    # With uic the record has no point at 0 s, so the first solved point
    # stands for the start and must come before the aid can move anything.
    if time[0] > FIRST_POINT:
        raise MeasureError(f"{path}: first point at {1e9 * time[0]:.3g} ns, "
                           f"later than {1e9 * FIRST_POINT:g} ns, so the set levels cannot be checked")
    worst = 0.0
    for node, level in levels.items():
        error = abs(float(columns[node][0]) - level)
        if error > START_LEVEL:
            raise MeasureError(f"{path}: {node} starts at {columns[node][0]:.4g} V, "
                               f"not at its set level of {level:.4g} V, so its initial condition was not taken or did not hold")
        worst = max(worst, error)
    return worst


def latch_report(folder):
    outputs = [node for _, positive, negative in OUTPUT_NODES for node in (positive, negative)]
    report, start_errors = {}, []
    for name, file, levels_file in RANGES:
        levels = read_levels(folder / levels_file)
        names = list(dict.fromkeys([VCM_NODE, *outputs, *levels]))
        time, columns = read_named(folder / file, "time", names)
        vcm = columns[VCM_NODE]
        common = [(columns[positive] + columns[negative]) / 2 - vcm for _, positive, negative in OUTPUT_NODES]
        deviation = worst_deviation(common)
        start_errors.append(start_error(folder / file, time, columns, levels))
        report[f"latch_peak_{name}_mv"] = 1e3 * float(max(deviation))
        report[f"latch_settle_{name}_us"] = 1e6 * settle_time(time, deviation, CM_TOLERANCE, float(time[0]))
    report["latch_settle_us"] = max(report[f"latch_settle_{name}_us"] for name, *_ in RANGES)
    report["latch_ic_error_mv"] = 1e3 * max(start_errors)
    return report


def main():
    return print_figures("latch.py", lambda: latch_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
