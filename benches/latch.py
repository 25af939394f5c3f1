#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# latch.py             Recovery figures of the all-low state bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_wrdata
from settle import CM_TOLERANCE, settle_time, worst_deviation

RANGES = (("10k", "latch_rng0.dat"), ("40k", "latch_rng1.dat"))
NODES = 7


def common_modes(columns):
    """Output common mode of each integrator against vcm."""
    vcm, *outputs = columns
    return [(outputs[2 * k] + outputs[2 * k + 1]) / 2 - vcm for k in range(3)]


def latch_report(folder):
    report = {}
    for name, file in RANGES:
        time, columns = read_wrdata(folder / file, "time", NODES)
        deviation = worst_deviation(common_modes(columns))
        report[f"latch_start_{name}_mv"] = 1e3 * float(deviation[0])
        report[f"latch_settle_{name}_us"] = 1e6 * settle_time(time, deviation, CM_TOLERANCE, float(time[0]))
    report["latch_settle_us"] = max(report[f"latch_settle_{name}_us"] for name, _ in RANGES)
    return report


def main():
    return print_figures("latch.py", lambda: latch_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
