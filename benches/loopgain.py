#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py          Phase and gain margins from Tian injections
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_point, read_wrdata

INTEGRATORS = (1, 2, 3)
RANGES = (("10k", 0), ("40k", 1))
LOOPS = ("dm", "cm")
OP_LIMIT = 20e-3


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------


def tian(current_a, current_b, voltage_c, voltage_d):
    """Return ratio from the two injections.

    B and D come from the voltage injection, A and C from the current
    injection. The voltage source has its plus side on the amplifier input
    and the current source draws from that node, and C and D are its voltage."""
    a, b, c, d = (np.asarray(value, dtype=complex) for value in (current_a, current_b, voltage_c, voltage_d))
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def _checked(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasureError("loop gain needs matching frequency and gain arrays")
    if not (np.all(np.isfinite(loop)) and np.all(np.isfinite(frequency))):
        raise MeasureError("loop gain holds NaN or infinite values")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("loop gain frequencies must be positive and rising")
    return frequency, loop


def loop_phase(loop):
    """Phase in degrees, unwrapped from the first point, which sits near 0 for negative feedback."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360.0 * round(phase[0] / 360.0)


def _unity_index(frequency, magnitude):
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below unity")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")
    return below[0]


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop that starts above unity."""
    frequency, loop = _checked(frequency, loop)
    magnitude = np.abs(loop)
    upper = _unity_index(frequency, magnitude)

    # First crossing, interpolated on log scales
    low, high = np.log10(magnitude[upper - 1]), np.log10(magnitude[upper])
    fraction = low / (low - high)
    log_frequency = np.log10(frequency[upper - 1:upper + 1])
    crossing = 10.0 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))

    phase = loop_phase(loop)
    at_crossing = phase[upper - 1] + fraction * (phase[upper] - phase[upper - 1])
    return float(crossing), float(180.0 + at_crossing)


def gain_margin(frequency, loop):
    """Gain margin in dB at the first fall of the phase through -180 deg above unity gain.

    A loop whose phase stays above -180 deg to the end of the sweep is given
    its attenuation at the last point, which is the margin it would have if
    the phase crossed there. A loop with no phase margin is given the last
    crossing at or below its unity-gain frequency, so its margin is 0 dB or
    less."""
    frequency, loop = _checked(frequency, loop)
    magnitude_db = 20.0 * np.log10(np.abs(loop))
    unity, margin = phase_margin(frequency, loop)
    phase = loop_phase(loop)
    log_frequency = np.log10(frequency)
    upper = _unity_index(frequency, np.abs(loop))

    def crossing(index):
        fraction = (phase[index] + 180.0) / (phase[index] - phase[index + 1])
        at = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        gain = magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index])
        return 10.0 ** at, -float(gain)

    falls = [index for index in range(len(phase) - 1) if phase[index] > -180.0 >= phase[index + 1]]
    if margin > 0.0:
        for index in falls:
            if index >= upper - 1:
                at, result = crossing(index)
                if at > unity:
                    return result
        if magnitude_db[-1] >= 0.0:
            raise MeasureError(f"loop gain is back above unity at {frequency[-1]:g} Hz")
        return -float(magnitude_db[-1])

    for index in reversed(falls):
        at, result = crossing(index)
        if at <= unity * (1 + 1e-9):
            return result
    raise MeasureError("the phase is below -180 deg at unity gain but never falls through it")


# ----------------------------------------------------------------------------
# Stability bench files
# ----------------------------------------------------------------------------


def read_injections(folder, range_index, loop, integrators=INTEGRATORS):
    """Frequency and, for each integrator, the complex A, B, C, D."""
    paired = {}
    expected = 4 * len(integrators)
    for kind in ("v", "i"):
        name = f"stab_rng{range_index}_{loop}_{kind}.dat"
        frequency, columns = read_wrdata(folder / name, "frequency", expected, exact=True)
        paired[kind] = (frequency, [columns[2 * n] + 1j * columns[2 * n + 1] for n in range(2 * len(integrators))])
    if len(paired["v"][0]) != len(paired["i"][0]) or np.any(paired["v"][0] != paired["i"][0]):
        raise MeasureError(f"the two {loop} injections of range {range_index} have other frequencies")

    frequency = paired["v"][0]
    found = {}
    for position, integrator in enumerate(integrators):
        current_b, voltage_d = paired["v"][1][2 * position:2 * position + 2]
        current_a, voltage_c = paired["i"][1][2 * position:2 * position + 2]
        found[integrator] = (current_a, current_b, voltage_c, voltage_d)
    return frequency, found


def check_operating_point(folder, range_index, integrators=INTEGRATORS):
    """Largest distance of an integrator output from vcm, which must stay within OP_LIMIT."""
    names = ["op_vcm"] + [f"op_y{n}{side}" for n in integrators for side in "pn"]
    name = f"stab_rng{range_index}_op.dat"
    values = read_point(folder / name, names)
    worst = max(abs(values[output] - values["op_vcm"]) for output in names[1:])
    if worst > OP_LIMIT:
        raise MeasureError(f"{name}: an integrator output sits {1e3 * worst:.1f} mV from vcm, "
                           f"beyond {1e3 * OP_LIMIT:g} mV")
    return worst


def stab_report(folder, integrators=INTEGRATORS):
    report = {}
    for range_name, range_index in RANGES:
        report[f"op_dev_{range_name}_mv"] = 1e3 * check_operating_point(folder, range_index, integrators)

    for loop in LOOPS:
        phases, gains = [], []
        for range_name, range_index in RANGES:
            frequency, found = read_injections(folder, range_index, loop, integrators)
            for integrator, values in found.items():
                ratio = tian(*values)
                unity, margin = phase_margin(frequency, ratio)
                gain = gain_margin(frequency, ratio)
                report[f"ugf_{loop}_int{integrator}_{range_name}_mhz"] = unity / 1e6
                report[f"pm_{loop}_int{integrator}_{range_name}_deg"] = margin
                report[f"gm_{loop}_int{integrator}_{range_name}_db"] = gain
                phases.append(margin)
                gains.append(gain)
        report[f"pm_{loop}_deg"] = min(phases)
        report[f"gm_{loop}_db"] = min(gains)
    report["gm_db"] = min(report[f"gm_{loop}_db"] for loop in LOOPS)
    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def integrator_list(text):
    try:
        chosen = tuple(int(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of integrators") from None
    if not chosen or len(set(chosen)) != len(chosen) or not set(chosen) <= set(INTEGRATORS):
        raise argparse.ArgumentTypeError(f"{text!r}: integrators are {INTEGRATORS}, each once")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print loop margins from the stability bench's files.")
    parser.add_argument("--integrators", type=integrator_list, default=INTEGRATORS,
                        help="integrators held in the files, in column order (default 1,2,3)")
    args = parser.parse_args(argv)
    return print_figures("loopgain.py", lambda: stab_report(data_dir(), args.integrators))


if __name__ == "__main__":
    sys.exit(main())
