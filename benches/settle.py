#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py            Settling figures of the start-up bench
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_named

CM_TOLERANCE = 10e-3
START_DM_TOLERANCE = 10e-3
START_LEVEL = 5e-3

# Half an LSB of the 10-bit converter at 1 V differential full scale
DM_TOLERANCE = 1.0 / 2**10 / 2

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
RELEASE_NODES = ("v(pd)", "v(vdd)")

# Figure, record, reference record, time of the rng edge, and the range after
# it (1 for 40 kHz). The reference must hold that range over the whole record.
# The tone cases are the derivation's worst tones at the RC product of
# fast_hot_rc_slow and at nominal RC, and the 1 kHz cases stay.
RANGE_CASES = (
    ("range_tone_rc_slow",         "range_tone_rc_slow.dat",
     "range_tone_rc_slow_reference.dat",         401.04e-6,  0),
    ("range_tone_rc_nominal",      "range_tone_rc_nominal.dat",
     "range_tone_rc_nominal_reference.dat",      292.74e-6,  0),
    ("range_1k",                   "range.dat",
     "range_reference.dat",                      1.25e-3,    0),
    ("range_40k_tone_rc_slow",     "range_up_tone_rc_slow.dat",
     "range_up_tone_rc_slow_reference.dat",      357.49e-6,  1),
    ("range_40k_tone_rc_nominal",  "range_up_tone_rc_nominal.dat",
     "range_up_tone_rc_nominal_reference.dat",   260.96e-6,  1),
    ("range_40k_1k",               "range_up.dat",
     "range.dat",                                500e-6,     1),
)
RANGE_FILE, RANGE_REFERENCE_FILE, RANGE_CHANGE = RANGE_CASES[0][1:4]
RANGE_NODES = ("vout", "v(rng)", "v(vdd)")

# Tone case, tone frequency, and a second record whose rng edge falls a
# quarter period away, against the same reference. The error after an edge
# at tone phase p is c(t) cos p + s(t) sin p, so the two records give c and
# s, and hypot(c, s) bounds the error over every phase.
TONE_CASES = {
    "range_tone_rc_slow":         (7847.0,   "range_tone_rc_slow_quadrature.dat",         369.18e-6),
    "range_tone_rc_nominal":      (10750.0,  "range_tone_rc_nominal_quadrature.dat",      269.48e-6),
    "range_40k_tone_rc_slow":     (8810.0,   "range_up_tone_rc_slow_quadrature.dat",      385.87e-6),
    "range_40k_tone_rc_nominal":  (12069.0,  "range_up_tone_rc_nominal_quadrature.dat",   281.67e-6),
}

# The two edges must lie at least this far apart in phase, as a sine of the
# difference, or the split into c and s amplifies the simulation's own error
QUADRATURE_LEAST = 0.5

# Each ready row takes the worst case of the range that rng enters
RANGE_FIGURES = (
    ("range",      0),
    ("range_40k",  1),
)

# Static pins as a fraction of vdd, and the time an edge may take
PIN_EDGE = 1e-6
PIN_LOW = 0.1
PIN_HIGH = 0.9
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


def read_case(folder, file, from_zero, release=False):
    names = RAMP_NODES if from_zero else (VCM,) + tuple(name for _, p, n in OUTPUTS for name in (p, n))
    return read_named(folder / file, "time", names + (RELEASE_NODES if release else ()))


def startup_report(folder):
    report = {}
    records = {}

    # Runs from zero must start there, or a nodeset acted as an initial condition
    levels = []
    releases = [case for _, case in RELEASE_CASES]
    for name, file, start, from_zero, _ in CASES:
        time, nodes = read_case(folder, file, from_zero, name in releases)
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
        file, start = next(case[1:3] for case in CASES if case[0] == name)
        pd = nodes["v(pd)"] / supply_level(file, nodes["v(vdd)"])
        check_pin(file, "pd", time, pd, 1, end=start)
        check_pin(file, "pd", time, pd, 0, start=start + PIN_EDGE)
        output = nodes[OUTPUTS[-1][1]] - nodes[OUTPUTS[-1][2]]
        error = output - output[-1]
        if not np.any(np.abs(error[time >= start]) > DM_TOLERANCE):
            raise MeasureError(f"{file}: the output never leaves {1e3 * DM_TOLERANCE:.3g} mV "
                               f"of its final value after the release, so the release did not act")
        report[f"settle_pd_{range_name}_us"] = 1e6 * settle_time(time, error, DM_TOLERANCE, start)
    return report


def range_report(folder):
    report = {}

    # Differential output after a range change, against a run held in the new range
    changes = {}
    for name, file, reference_file, change, after in RANGE_CASES:
        time, error = range_error(folder, file, reference_file, change, after)
        changes[name] = (time, error, change)
        report[f"settle_{name}_us"] = 1e6 * settle_time(time, error, DM_TOLERANCE, change)

    # Worst tone phase, from the record at the derivation's phase and one a
    # quarter period away
    for name, (tone, file, change) in TONE_CASES.items():
        reference_file, after = next((case[2], case[4]) for case in RANGE_CASES if case[0] == name)
        time, error = range_error(folder, file, reference_file, change, after)
        derived = report[f"settle_{name}_us"]
        quadrature = 1e6 * settle_time(time, error, DM_TOLERANCE, change)
        worst, phase = worst_phase(changes[name], (time, error, change), tone, file)
        report[f"settle_{name}_derived_us"] = derived
        report[f"settle_{name}_quadrature_us"] = quadrature
        report[f"settle_{name}_us"] = max(worst, derived, quadrature)
        report[f"phase_{name}_deg"] = phase

    for figure, after in RANGE_FIGURES:
        report[f"settle_{figure}_us"] = max(report[f"settle_{name}_us"]
                                            for name, *_, level in RANGE_CASES if level == after)
    return report


def range_error(folder, file, reference_file, change, after):
    """Time and output error of a range change against a run held in the new range."""
    time, output, rng = range_record(folder / file)
    reference_time, reference, reference_rng = range_record(folder / reference_file)
    if reference_time[-1] < time[-1] * (1 - 1e-9) or reference_time[0] > time[0]:
        raise MeasureError(f"{reference_file} does not span {file}")
    check_range(reference_file, reference_time, reference_rng, after, end=time[-1])
    check_range(file, time, rng, 1 - after, end=change)
    check_range(file, time, rng, after, start=change + PIN_EDGE)
    return time, output - np.interp(time, reference_time, reference)


def worst_phase(first, second, tone, file):
    """Settling at the worst tone phase, and that phase as the sine's phase
    at the edge in degrees, from two records of one tone whose edges fall at
    different phases. Each record is (time, error, edge)."""
    (time, error, edge), (other_time, other_error, other_edge) = first, second
    phases = 2 * np.pi * tone * np.array([edge, other_edge])
    if abs(math.sin(phases[1] - phases[0])) < QUADRATURE_LEAST:
        raise MeasureError(f"{file}: its edge lies {math.degrees(phases[1] - phases[0]) % 180:.1f} deg "
                           f"from the other record's in tone phase, too close to split the error")

    # Both errors on the time after their own edge, up to the shorter record
    span = min(time[-1] - edge, other_time[-1] - other_edge)
    after = np.concatenate([[0.0], time[(time > edge) & (time - edge <= span)] - edge])
    errors = np.vstack([np.interp(edge + after, time, error),
                        np.interp(other_edge + after, other_time, other_error)])
    split = np.array([[math.cos(phase), math.sin(phase)] for phase in phases])
    cosine, sine = np.linalg.solve(split, errors)

    # Past the envelope's last exit no phase leaves the band, and at that
    # time one phase reaches the envelope.
    envelope = np.hypot(cosine, sine)
    settled = settle_time(after, envelope, DM_TOLERANCE, 0.0)
    index = int(np.argmin(np.abs(after - settled)))
    phase = math.degrees(math.atan2(sine[index], cosine[index])) % 180.0
    return 1e6 * settled, phase


def supply_level(file, supply):
    if np.any(supply <= 0.0):
        raise MeasureError(f"{file}: vdd is not up")
    return supply


def range_record(path):
    """Time, differential output and rng as a fraction of vdd."""
    time, columns = read_named(path, "time", RANGE_NODES)
    return time, columns["vout"], columns["v(rng)"] / supply_level(path.name, columns["v(vdd)"])


def check_pin(file, pin, time, level, state, start=None, end=None, labels=("low", "high")):
    """A static pin, as a fraction of vdd, must hold one state over [start, end) of a record."""
    span = np.ones(len(time), dtype=bool)
    if start is not None:
        span &= time >= start
    if end is not None:
        span &= time < end
    if not np.any(span):
        raise MeasureError(f"{file}: no samples between the {pin} edges")
    held = level[span] > PIN_HIGH if state else level[span] < PIN_LOW
    if not np.all(held):
        where = time[span][np.argmin(held)]
        raise MeasureError(f"{file}: {pin} is not {labels[state]} at {1e6 * where:.1f} us")


def check_range(file, time, rng, level, start=None, end=None):
    """rng must hold one range over [start, end) of a record."""
    labels = tuple(f"in the {label} range" for label in RANGE_LABELS)
    check_pin(file, "rng", time, rng, level, start, end, labels)


REPORTS = {"startup": startup_report, "range": range_report}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in REPORTS:
        print(f"usage: settle.py {{{','.join(REPORTS)}}}", file=sys.stderr)
        return 2
    return print_figures("settle.py", lambda: REPORTS[argv[0]](data_dir()))


if __name__ == "__main__":
    sys.exit(main())
