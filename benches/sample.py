#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sample.py            Recovery figures of the sampling bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_wrdata
from settle import settle_time

TOLERANCE   = 0.5e-3
PERIOD      = 5e-6
ACQUIRE     = 1.25e-6
INPUT       = 0.5
INPUT_SLACK = 0.2
SLACK       = 1e-9

# ---------------------------------------------------------------- records
# Range, data file, and the reference run without the sampling switches
RANGES = (
    ("10k",  "sample_rng0.dat",  "sample_rng0_reference.dat"),
    ("40k",  "sample_rng1.dat",  "sample_rng1_reference.dat"),
)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------


def reconnections(time, period=PERIOD, acquire=ACQUIRE):
    """Every reconnection whose acquisition window ends inside the record.

    The capacitors are connected from the start, so the first reconnection
    comes one period in."""
    end = time[-1] + SLACK * period
    count = int(np.floor((end - acquire) / period))
    if count < 1:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the first acquisition window closes")
    return period * np.arange(1, count + 1)


def window(time, error, start, end):
    """The error from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, error)], error[inside],
                             [np.interp(end, time, error)]))
    return span, values


def sample_figures(time, output, reference_time, reference,
                   period=PERIOD, acquire=ACQUIRE, tolerance=TOLERANCE):
    """Recovery time and error at the end of the window, one pair for each sample.

    A sample still outside the tolerance when its window ends is given the
    whole window, a lower bound that fails any limit it should."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(time) != len(output) or len(reference_time) != len(reference):
        raise MeasureError("each record needs matching time and value arrays")
    if reference_time[0] > time[0] or reference_time[-1] < time[-1] * (1 - SLACK):
        raise MeasureError("the reference run does not span the sampled run")

    error = output - np.interp(time, reference_time, reference)
    recoveries = []
    errors = []
    for start in reconnections(time, period, acquire):
        span, values = window(time, error, start, start + acquire)
        recoveries.append(settle_time(span, values, tolerance, start))
        errors.append(abs(values[-1]))
    return np.array(recoveries), np.array(errors)


# ----------------------------------------------------------------------------
# Sampling bench
# ----------------------------------------------------------------------------


def check_level(reference, level=INPUT, slack=INPUT_SLACK):
    """Fail unless the reference run starts near the differential input.

    A filter latched with its outputs at vss would show the same flat output
    with and without the switches, and pass every figure."""
    if abs(reference[0] - level) > slack * level:
        raise MeasureError(f"the reference output starts at {reference[0]:g} V, "
                           f"not near the {level:g} V input")


def sample_report(folder):
    report = {}
    for name, file, reference_file in RANGES:
        time, (output,) = read_wrdata(folder / file, "time", 1)
        reference_time, (reference,) = read_wrdata(folder / reference_file, "time", 1)
        check_level(reference)
        recoveries, errors = sample_figures(time, output, reference_time, reference)
        report[f"sample_recover_{name}_ns"] = 1e9 * float(np.max(recoveries))
        report[f"sample_error_{name}_mv"] = 1e3 * float(np.max(errors))
    report["sample_recover_ns"] = max(report[f"sample_recover_{name}_ns"] for name, _, _ in RANGES)
    report["sample_error_mv"] = max(report[f"sample_error_{name}_mv"] for name, _, _ in RANGES)
    return report


def main():
    return print_figures("sample.py", lambda: sample_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
