#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopgain.py          Phase margins from Tian loop-gain injections
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, data_dir, print_figures, read_wrdata

INTEGRATORS = (1, 2, 3)
RANGES = (("10k", 0), ("40k", 1))
LOOPS = ("dm", "cm")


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


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop that starts above unity."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasureError("loop gain needs matching frequency and gain arrays")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain holds NaN or infinite values")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below unity")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")

    # First crossing, interpolated on log scales
    upper = below[0]
    low, high = np.log10(magnitude[upper - 1]), np.log10(magnitude[upper])
    fraction = low / (low - high)
    log_frequency = np.log10(frequency[upper - 1:upper + 1])
    crossing = 10.0 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))

    # Phase unwrapped from the first point, which sits near 0 for negative feedback
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[0] / 360.0)
    at_crossing = phase[upper - 1] + fraction * (phase[upper] - phase[upper - 1])
    return float(crossing), float(180.0 + at_crossing)


def read_injections(folder, range_index, loop):
    """Frequency and, for each integrator, the complex A, B, C, D."""
    paired = {}
    for kind in ("v", "i"):
        frequency, columns = read_wrdata(folder / f"stab_rng{range_index}_{loop}_{kind}.dat",
                                         "frequency", 4 * len(INTEGRATORS))
        if len(columns) != 4 * len(INTEGRATORS):
            raise MeasureError(f"stab_rng{range_index}_{loop}_{kind}.dat: "
                               f"{len(columns)} columns, {4 * len(INTEGRATORS)} expected")
        paired[kind] = (frequency, [columns[2 * n] + 1j * columns[2 * n + 1] for n in range(2 * len(INTEGRATORS))])
    if len(paired["v"][0]) != len(paired["i"][0]) or np.any(paired["v"][0] != paired["i"][0]):
        raise MeasureError(f"the two {loop} injections of range {range_index} have other frequencies")

    frequency = paired["v"][0]
    found = {}
    for position, integrator in enumerate(INTEGRATORS):
        current_b, voltage_d = paired["v"][1][2 * position:2 * position + 2]
        current_a, voltage_c = paired["i"][1][2 * position:2 * position + 2]
        found[integrator] = (current_a, current_b, voltage_c, voltage_d)
    return frequency, found


# ----------------------------------------------------------------------------
# Stability bench
# ----------------------------------------------------------------------------


def stab_report(folder):
    report = {}
    for loop in LOOPS:
        margins = []
        for range_name, range_index in RANGES:
            frequency, found = read_injections(folder, range_index, loop)
            for integrator, values in found.items():
                unity, margin = phase_margin(frequency, tian(*values))
                report[f"ugf_{loop}_int{integrator}_{range_name}_mhz"] = unity / 1e6
                report[f"pm_{loop}_int{integrator}_{range_name}_deg"] = margin
                margins.append(margin)
        report[f"pm_{loop}_deg"] = min(margins)
    return report


def main():
    return print_figures("loopgain.py", lambda: stab_report(data_dir()))


if __name__ == "__main__":
    sys.exit(main())
