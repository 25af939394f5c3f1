#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py            Settling figures of the start-up bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_named

CM_TOLERANCE = 10e-3
START_DM_TOLERANCE = 10e-3
DM_TOLERANCE = 0.5e-3
START_LEVEL = 5e-3

# ---------------------------------------------------------------- nodes
VCM = "v(vcm)"
OUTPUTS = (
    (1,  "v(xdut.y1p)",  "v(xdut.y1n)"),
    (2,  "v(xdut.y2p)",  "v(xdut.y2n)"),
    (3,  "v(outp)",      "v(outn)"),
)
RAMP_NODES = (
    "v(vdd)", "v(vcm)", "v(ibias)", "v(rng)", "v(pd)", "v(inp)", "v(inn)",
    "v(xdut.vg1p)", "v(xdut.vg1m)", "v(xdut.vg2p)", "v(xdut.vg2m)", "v(xdut.vg3p)", "v(xdut.vg3m)",
    "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "v(outp)", "v(outn)",
)

# ---------------------------------------------------------------- records
# Case, data file, the time the event ends (ramp top or pd release), whether
# the run starts from zero (uic), and whether its differential input is zero
CASES = (
    ("ramp_1us",        "startup_ramp_1us.dat",         1e-6,   True,   True),
    ("ramp_100us",      "startup_ramp_100us.dat",       100e-6, True,   True),
    ("pd_pulse",        "startup_pd_pulse.dat",         22e-6,  False,  True),
    ("pd_release_10k",  "startup_pd_release_rng0.dat",  20e-6,  False,  False),
    ("pd_release_40k",  "startup_pd_release_rng1.dat",  20e-6,  False,  False),
)
RELEASE_CASES = (
    ("10k",  "pd_release_10k"),
    ("40k",  "pd_release_40k"),
)

# Figure, record, reference record, time of the rng edge, and the range after
# it (1 for 40 kHz). The reference must hold that range over the whole record.
RANGE_CASES = (
    ("range",      "startup_range.dat",     "startup_range_reference.dat",  1.25e-3, 0),
    ("range_40k",  "startup_range_up.dat",  "startup_range.dat",            500e-6,  1),
)
RANGE_FILE, RANGE_REFERENCE_FILE, RANGE_CHANGE = RANGE_CASES[0][1:4]
RANGE_NODES = ("vout", "v(rng)", "v(vdd)")
RNG_EDGE = 1e-6
RNG_LOW = 0.1
RNG_HIGH = 0.9
RANGE_LABELS = ("10 kHz", "40 kHz")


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


def start_level(nodes):
    """Largest magnitude of any node at the first sample of a run from zero."""
    return max(abs(float(values[0])) for values in nodes.values())


# ----------------------------------------------------------------------------
# Start-up bench
# ----------------------------------------------------------------------------


def read_case(folder, file, from_zero):
    names = RAMP_NODES if from_zero else (VCM,) + tuple(name for _, p, n in OUTPUTS for name in (p, n))
    return read_named(folder / file, "time", names)


def startup_report(folder):
    report = {}
    records = {}

    # Runs from zero must start there, or a nodeset acted as an initial condition
    levels = []
    for name, file, start, from_zero, _ in CASES:
        time, nodes = read_case(folder, file, from_zero)
        records[name] = (time, nodes)
        if from_zero:
            level = start_level(nodes)
            if level > START_LEVEL:
                raise MeasureError(f"{file}: a node starts at {1e3 * level:.1f} mV, "
                                   f"not within {1e3 * START_LEVEL:g} mV of 0")
            levels.append(level)
    report["start_level_mv"] = 1e3 * max(levels)

    # Common mode of all three integrators
    for name, _, start, _, _ in CASES:
        time, nodes = records[name]
        errors = [(nodes[p] + nodes[n]) / 2 - nodes[VCM] for _, p, n in OUTPUTS]
        report[f"cm_settle_{name}_us"] = 1e6 * settle_time(time, worst_deviation(errors),
                                                           CM_TOLERANCE, start)
    report["cm_settle_us"] = max(report[f"cm_settle_{name}_us"] for name, *_ in CASES)

    # Differential output of each integrator with no differential input
    settled = []
    for name, _, start, _, zero_input in CASES:
        if not zero_input:
            continue
        time, nodes = records[name]
        for integrator, p, n in OUTPUTS:
            output = nodes[p] - nodes[n]
            figure = 1e6 * settle_time(time, output - output[-1], START_DM_TOLERANCE, start)
            report[f"dm_settle_{name}_int{integrator}_us"] = figure
            settled.append(figure)
    report["dm_settle_us"] = max(settled)

    # Differential output after a long power-down, against its final value
    for range_name, name in RELEASE_CASES:
        time, nodes = records[name]
        start = next(case[2] for case in CASES if case[0] == name)
        output = nodes[OUTPUTS[-1][1]] - nodes[OUTPUTS[-1][2]]
        report[f"settle_pd_{range_name}_us"] = 1e6 * settle_time(time, output - output[-1],
                                                                 DM_TOLERANCE, start)

    # Differential output after a range change, against a run held in the new range
    for name, file, reference_file, change, after in RANGE_CASES:
        time, output, rng = range_record(folder / file)
        reference_time, reference, reference_rng = range_record(folder / reference_file)
        if reference_time[-1] < time[-1] * (1 - 1e-9) or reference_time[0] > time[0]:
            raise MeasureError(f"{reference_file} does not span {file}")
        check_range(reference_file, reference_time, reference_rng, after, end=time[-1])
        check_range(file, time, rng, 1 - after, end=change)
        check_range(file, time, rng, after, start=change + RNG_EDGE)
        error = output - np.interp(time, reference_time, reference)
        report[f"settle_{name}_us"] = 1e6 * settle_time(time, error, DM_TOLERANCE, change)
    return report


def range_record(path):
    """Time, differential output and rng as a fraction of vdd."""
    time, columns = read_named(path, "time", RANGE_NODES)
    supply = columns["v(vdd)"]
    if np.any(supply <= 0.0):
        raise MeasureError(f"{path.name}: vdd is not up")
    return time, columns["vout"], columns["v(rng)"] / supply


def check_range(file, time, rng, level, start=None, end=None):
    """rng must hold one range over [start, end) of a record."""
    span = np.ones(len(time), dtype=bool)
    if start is not None:
        span &= time >= start
    if end is not None:
        span &= time < end
    if not np.any(span):
        raise MeasureError(f"{file}: no samples between the range edges")
    held = rng[span] > RNG_HIGH if level else rng[span] < RNG_LOW
    if not np.all(held):
        where = time[span][np.argmin(held)]
        raise MeasureError(f"{file}: rng leaves the {RANGE_LABELS[level]} range at {1e6 * where:.1f} us")


def main():
    return print_figures("settle.py", lambda: startup_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
