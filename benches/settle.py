#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py            Settling figures of the start-up bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_wrdata

CM_TOLERANCE = 10e-3
DM_TOLERANCE = 0.5e-3

# ---------------------------------------------------------------- records
# Data file, columns, and the time the event ends (ramp top or pd release)
CM_CASES = (
    ("ramp_1us",           "startup_ramp_1us.dat",          1e-6),
    ("ramp_100us",         "startup_ramp_100us.dat",        100e-6),
    ("pd_pulse",           "startup_pd_pulse.dat",          22e-6),
    ("pd_release_10k",     "startup_pd_release_rng0.dat",   20e-6),
    ("pd_release_40k",     "startup_pd_release_rng1.dat",   20e-6),
)
RELEASE_CASES = (
    ("10k",                "startup_pd_release_rng0.dat",   20e-6),
    ("40k",                "startup_pd_release_rng1.dat",   20e-6),
)
RANGE_FILE = "startup_range.dat"
RANGE_REFERENCE_FILE = "startup_range_reference.dat"
RANGE_CHANGE = 1e-3


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------


def settle_time(time, error, tolerance, start):
    """Time from start until |error| stays within tolerance to the record's end.

    A record that ends outside the tolerance gives the whole span after start,
    which is a lower bound and fails any row that it should."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(error, dtype=float))
    if tolerance <= 0.0:
        raise MeasureError("tolerance must be positive")
    if len(time) != len(error) or len(time) < 2:
        raise MeasureError("settling needs matching time and error arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise MeasureError("settling record holds NaN or infinite values")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"event at {start:g} s lies outside the record")

    after = time >= start
    outside = np.nonzero(after & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - start)

    # Crossing back into the band, interpolated
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - start, 0.0))


def worst_deviation(columns):
    """Largest magnitude over several error columns, sample by sample."""
    return np.max(np.abs(np.vstack(columns)), axis=0)


# ----------------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------------


def startup_report(folder):
    report = {}

    # Common mode of all three integrators
    for name, file, start in CM_CASES:
        time, columns = read_wrdata(folder / file, "time", 3)
        report[f"cm_settle_{name}_us"] = 1e6 * settle_time(time, worst_deviation(columns[:3]),
                                                           CM_TOLERANCE, start)
    report["cm_settle_us"] = max(report[f"cm_settle_{name}_us"] for name, _, _ in CM_CASES)

    # Differential output after a long power-down, against its final value
    for name, file, start in RELEASE_CASES:
        time, columns = read_wrdata(folder / file, "time", 4)
        output = columns[3]
        report[f"settle_pd_{name}_us"] = 1e6 * settle_time(time, output - output[-1],
                                                           DM_TOLERANCE, start)

    # Differential output after a range change, against the settled reference
    time, (output,) = read_wrdata(folder / RANGE_FILE, "time", 1)
    reference_time, (reference,) = read_wrdata(folder / RANGE_REFERENCE_FILE, "time", 1)
    if reference_time[-1] < time[-1] * (1 - 1e-9) or reference_time[0] > time[0]:
        raise MeasureError("the reference run does not span the range-change run")
    error = output - np.interp(time, reference_time, reference)
    report["settle_range_us"] = 1e6 * settle_time(time, error, DM_TOLERANCE, RANGE_CHANGE)
    return report


def main():
    return print_figures("settle.py", lambda: startup_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
