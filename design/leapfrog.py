#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leapfrog.py          Leapfrog derivation and passive netlist generator
# ----------------------------------------------------------------------------

import argparse
import functools
import json
import math
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import linalg, optimize, signal

ROOT = Path(__file__).resolve().parent.parent
JSON_PATH = ROOT / "design" / "aaf_values.json"
SPICE_PATH = ROOT / "spice" / "aaf_passives.spice"
SCRIPT = "design/leapfrog.py"

# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

ORDER = 3
RIPPLE_DB = 0.4
STOP_DB = 42.0
GUARD_DB = 38.0
STOP_FROM_FP = 3.0

RANGES = {
    "10k": {"fp_hz": 10e3, "c0_f": 24e-12},
    "40k": {"fp_hz": 40e3, "c0_f": 6e-12},
}
SOURCE_OHM_PER_SIDE = 5e3

TONE_HZ = 1e3
TONE_AMPLITUDE_V = 0.5
SETTLE_ERROR_V = 1.0 / 2**10 / 2
RANGE_STEP = 4.0
SLOW_RC_FACTOR = 1.269

# RC product against nominal where the ready delay is sized. The ac bench
# puts both -3 dB frequencies of fast_hot_rc_slow about 27% low at code 13,
# the slowest of the five corners.
SETTLE_RC_FACTORS = {"tt": 1.0, "slow_cold": SLOW_RC_FACTOR, "fast_hot_rc_slow": 1.37}
SEARCH_LOW_HZ = 100.0
SEARCH_STEP_HZ = 25.0
SEARCH_FINE_HZ = 1.0
SETTLE_POINTS = 4001

# The worst phase is taken where the last ringing peak stands this far above
# the band. At the exact worst phase the peak only touches the band, and a
# few percent of difference between the equations and the transistors would
# drop it and cut the settling by half a ringing period.
PEAK_MARGIN = 0.1

# Every resistor is a string of identical units, a fixed part and five
# binary segments with the largest next to the fixed part. The nominal code
# puts 41 units in series, which is the derived value.
TRIM_BITS = 5
TRIM_NOMINAL_CODE = 13
TRIM_UNITS_FIXED = 28
TRIM_SEGMENT_UNITS = (16, 8, 4, 2, 1)
TRIM_TEMPS_C = (-20.0, 0.0, 27.0, 50.0, 85.0)

# All five gates on add at most this share of the code 0 value at slow_cold.
# It is half the 1% first used, because the gates' share of the value must
# spread by less than 0.5% over the five corners. With vcm at vdd/2 the
# spread at code 0 was 0.88% at 1% (1.05% at slow_cold_rc_fast against 0.17%
# at fast_hot_rc_slow) and is 0.38% at 0.5%, or 0.52% with vcm 50 mV higher.
GATE_BUDGET = 0.005
GATE_GRID_UM = 0.01

# Lag of each cell at code 13 against a plain chain of 41 units at 40 kHz,
# from the trim bench's block run at tt with the gates of GATE_BUDGET and no
# advance capacitor (lag_<cell>_code13_mrad). Most of it is the gates' own
# capacitance, and the bypassed segments and fixed wire loads add more on the
# longer units. A cap_mim_m3_1 across the fixed part cancels it.
TRIM_LAG_HZ = 40e3

# Share of that lag that the capacitor's phase advance cancels at code 13.
# The advance grows as 41 / (28 + code) while the gates hardly lag at code 0,
# so full cancelling left 16 to 18 mrad of advance there, which pulled the 40 kHz edge below the
# 10 kHz one (ratio 3.916 at code 0 at tt). Three quarters keeps the ripple
# at code 13 well inside its row and the ratio at code 0 near 3.94.
TRIM_ADVANCE_SHARE = 0.75

TRIM_LAG_MRAD = {
    "aaf_rin": 11.18,
    "aaf_r11": 11.69,
    "aaf_r12": 11.29,
    "aaf_r21": 11.53,
    "aaf_r23": 12.22,
    "aaf_r32": 11.01,
    "aaf_r33": 11.69,
}

# ----------------------------------------------------------------------------
# Kit data
# ----------------------------------------------------------------------------

# res_high_po at tt, from the kit's model card (sw_polycd = 0)
RES_WIDTH_UM = 0.35
RES_UNIT_MAX_OHM = 100e3
RES_SHEET_OHM = 325.0
RES_HEAD_SHEET_OHM = 345.8312
RES_BODY_DW_UM = -0.001
RES_NARROW_SLOPE = 0.0672
RES_NARROW_WIDTH_UM = 0.69
RES_LENGTH_EXTENSION_UM = 0.247
RES_HEAD_WIDTH_EXTENSION_UM = 0.1558
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0
TEMP_C = 27.0

# res_high_po 0.35 um wide at slow_cold (ss, high, -20 C) against tt and
# 27 C, from the kit in ngspice, the same for 12 um and 30 um units
RES_SLOW_COLD_FACTOR = 1.079

# Transmission gate of nfet_01v8_lvt (L 0.15) and pfet_01v8_lvt (L 0.35,
# GATE_P_TO_N times as wide), on-resistance times the nfet width at ss,
# 1.62 V and -20 C, from the kit in ngspice with 7 um and wider nfets (a
# 1 um gate is 30% worse). vdd/2 + 50 mV is the worst point of the vcm
# range, where the nfet's body effect leaves it nearly off.
GATE_RON_OHM_UM = 10.15e3
GATE_P_TO_N = 2.0

# cap_mim_m3_1 at tt, and the sides that the kit's generator draws
MIM_DENSITY_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15
MIM_SIDE_MIN_UM = 2.0
MIM_SIDE_MAX_UM = 30.0

RES_MODEL = "sky130_fd_pr__res_high_po"
TRIM_LEAF = "aaf_rtrim"
TRIM_PORTS = "a b vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0"
CHAINS = [
    ("aaf_rin", "Gin"),
    ("aaf_r11", "G11"),
    ("aaf_r12", "G12"),
    ("aaf_r21", "G21"),
    ("aaf_r23", "G23"),
    ("aaf_r32", "G32"),
    ("aaf_r33", "G33"),
]
# The kit's MIM generator stops at 30 um a side, so an integrating group is
# four units. A coupling group split four ways would shrink to 5 um, where the
# edge term weighs more, so it stays one unit.
BANKS = [
    ("aaf_cint", None,   4, "aaf_intbank"),
    ("aaf_cc13", "Cc13", 1, "aaf_bank"),
    ("aaf_cc31", "Cc31", 1, "aaf_bank"),
]

# Switch widths of each aaf_bank cell in um: series NMOS, series PMOS,
# shorting NMOS, shorting PMOS. The integrating groups' 5/10 um series gates
# settle 6 pF in 10 ns at slow_cold. A coupling unit is 14 to 26 times
# smaller, so its series gates are cut to 12 kOhm (Cc13) and 6 kOhm (Cc31)
# at vcm and slow_cold, about 3 ns for either unit. Narrow gates keep the
# diffusion and strips of an off unit away from the virtual ground.
BANK_SWITCHES = {
    "aaf_cc13": (1.0, 2.0, 0.5, 1.0),
    "aaf_cc31": (2.0, 4.0, 0.5, 1.0),
}
SWITCH_PARAMETERS = ("w_series_n", "w_series_p", "w_short_n", "w_short_p")

# ----------------------------------------------------------------------------
# Ladder synthesis
# ----------------------------------------------------------------------------


def prototype(order=ORDER, ripple_db=RIPPLE_DB, stop_db=STOP_DB):
    """Elliptic prototype as ascending real polynomials, wp = 1."""
    zeros, poles, gain = signal.ellipap(order, ripple_db, stop_db)
    numerator = np.real(gain * np.poly(zeros))[::-1]
    denominator = np.real(np.poly(poles))[::-1]
    return numerator, denominator


def _mirror(coeffs):
    return coeffs * (-1.0) ** np.arange(len(coeffs))


def _trim(coeffs, tol=1e-9):
    coeffs = np.array(coeffs, dtype=float)
    scale = max(np.max(np.abs(coeffs)), 1.0)
    coeffs[np.abs(coeffs) < tol * scale] = 0.0
    return np.trim_zeros(coeffs, "b")


def reflection_numerator(numerator, denominator):
    """F(s) with E(s)E(-s) - P(s)P(-s) = F(s)F(-s), reflection zeros on the jw axis."""
    order = len(denominator) - 1
    if order % 2 == 0:
        raise ValueError("only odd orders are handled")
    product = poly.polysub(poly.polymul(denominator, _mirror(denominator)),
                           poly.polymul(numerator, _mirror(numerator)))
    even = _trim(product)[::2]
    roots = np.sort(np.real(poly.polyroots(even)))
    if abs(roots[-1]) > 1e-6:
        raise ValueError("an odd-order prototype must reflect fully at DC")

    # Double roots split by rounding, so each pair is averaged.
    reflection = np.array([0.0, 1.0])
    for index in range(0, order - 1, 2):
        square = -0.5 * (roots[index] + roots[index + 1])
        reflection = poly.polymul(reflection, [square, 0.0, 1.0])
    return math.sqrt(abs(even[-1])) * reflection


def synthesize_ladder(numerator, denominator):
    """Shunt C1, series L2 parallel C2, shunt C3, between 1-ohm terminations."""
    reflection = reflection_numerator(numerator, denominator)
    top = _trim(poly.polyadd(denominator, reflection))
    bottom = _trim(poly.polysub(denominator, reflection))
    if len(top) < len(bottom):
        top, bottom = bottom, top

    # Partial shunt C1 leaves a zero of admittance at the transmission zero
    zero = float(np.max(np.abs(np.roots(numerator[::-1]).imag)))
    s_zero = 1j * zero
    c1 = float(np.real(poly.polyval(s_zero, top) / poly.polyval(s_zero, bottom) / s_zero))
    remainder = poly.polysub(top, poly.polymul([0.0, c1], bottom))
    quotient, _ = poly.polydiv(remainder, [zero ** 2, 0.0, 1.0])

    # Tank L2 parallel C2 from the impedance pole at the zero
    inverse_c2 = poly.polyval(s_zero, bottom) / (s_zero * poly.polyval(s_zero, quotient))
    c2 = 1.0 / float(np.real(inverse_c2))
    l2 = 1.0 / (zero ** 2 * c2)

    # Shunt C3 and load
    rest = poly.polysub(bottom, poly.polymul([0.0, 1.0 / c2], quotient))
    constant, _ = poly.polydiv(rest, [zero ** 2, 0.0, 1.0])
    c3 = quotient[1] / constant[0]
    load = quotient[0] / constant[0]
    return {"C1": c1, "L2": l2, "C2": c2, "C3": float(c3), "RS": 1.0, "RL": float(1.0 / load)}


# ----------------------------------------------------------------------------
# State-space models
# ----------------------------------------------------------------------------


def ladder_model(ladder):
    """M x' = A x + B vin for x = (V1, I2, V3)."""
    c1, l2, c2, c3 = ladder["C1"], ladder["L2"], ladder["C2"], ladder["C3"]
    mass = np.array([[c1 + c2, 0.0, -c2],
                     [0.0, l2, 0.0],
                     [-c2, 0.0, c3 + c2]])
    stiffness = np.array([[-1.0 / ladder["RS"], -1.0, 0.0],
                          [1.0, 0.0, -1.0],
                          [0.0, 1.0, -1.0 / ladder["RL"]]])
    drive = np.array([1.0 / ladder["RS"], 0.0, 0.0])
    return mass, stiffness, drive


def leapfrog_model(coeff):
    """Scaled integrator equations with C0 = 1 and wp = 1."""
    mass = np.array([[1.0, 0.0, -coeff["Cc13"]],
                     [0.0, 1.0, 0.0],
                     [-coeff["Cc31"], 0.0, 1.0]])
    stiffness = np.array([[-coeff["G11"], -coeff["G12"], 0.0],
                          [coeff["G21"], 0.0, -coeff["G23"]],
                          [0.0, coeff["G32"], -coeff["G33"]]])
    drive = np.array([coeff["Gin"], 0.0, 0.0])
    return mass, stiffness, drive


def state_response(model, omega):
    """Transfer from vin to every state, one row per state."""
    mass, stiffness, drive = model
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    result = np.empty((len(drive), len(omega)), dtype=complex)
    for index, w in enumerate(omega):
        result[:, index] = np.linalg.solve(1j * w * mass - stiffness, drive)
    return result


def system_matrix(model):
    mass, stiffness, drive = model
    return np.linalg.solve(mass, stiffness), np.linalg.solve(mass, drive)


def output_gain_db(model, omega, output=2):
    return 20.0 * np.log10(np.abs(state_response(model, omega)[output]))


# ----------------------------------------------------------------------------
# Scaling and coefficients
# ----------------------------------------------------------------------------

PEAK_GRID = np.concatenate(([0.0], np.logspace(-3, 2, 6001)))


def state_peaks(model):
    """Largest magnitude of each state over frequency, refined around the grid peak."""
    magnitude = np.abs(state_response(model, PEAK_GRID))
    peaks = []
    for state in range(magnitude.shape[0]):
        index = int(np.argmax(magnitude[state]))
        low = PEAK_GRID[max(index - 1, 0)]
        high = PEAK_GRID[min(index + 1, len(PEAK_GRID) - 1)]
        best = magnitude[state, index]
        if high > low:
            found = optimize.minimize_scalar(
                lambda w: -abs(state_response(model, w)[state, 0]),
                bounds=(low, high), method="bounded", options={"xatol": 1e-10})
            best = max(best, -found.fun)
        peaks.append(float(best))
    return np.array(peaks)


def scale_factors(ladder):
    """Each state scaled to the output's peak, which is 1 with k3 = 1 / max|V3|."""
    peaks = state_peaks(ladder_model(ladder))
    output_peak = 1.0
    return output_peak / peaks


def coefficients(ladder, scale):
    c1, l2, c2, c3 = ladder["C1"], ladder["L2"], ladder["C2"], ladder["C3"]
    k1, k2, k3 = scale
    return {
        "Gin": k1 / (ladder["RS"] * (c1 + c2)),
        "G11": 1.0 / (ladder["RS"] * (c1 + c2)),
        "G12": k1 / (k2 * (c1 + c2)),
        "Cc13": k1 * c2 / (k3 * (c1 + c2)),
        "G21": k2 / (k1 * l2),
        "G23": k2 / (k3 * l2),
        "G32": k3 / (k2 * (c3 + c2)),
        "G33": 1.0 / (ladder["RL"] * (c3 + c2)),
        "Cc31": k3 * c2 / (k1 * (c3 + c2)),
    }


# ----------------------------------------------------------------------------
# Response figures
# ----------------------------------------------------------------------------


def _crossing(model, level_db, low, high):
    return optimize.brentq(lambda w: output_gain_db(model, w)[0] - level_db, low, high,
                           xtol=1e-12)


def response_figures(model):
    reference = output_gain_db(model, 0.0)[0]
    passband = np.linspace(0.0, 1.0, 4001)
    gain = output_gain_db(model, passband)
    ripple = float(np.max(gain) - np.min(gain))

    zero = float(np.min(np.abs(transmission_zeros(model))))

    stop_edge = _crossing(model, reference - STOP_DB, 1.0, zero * (1 - 1e-9))
    guard_edge = _crossing(model, reference - GUARD_DB, 1.0, stop_edge)
    f3db = _crossing(model, reference - 3.0, 1.0, stop_edge)

    # Above the zero the response has one hump, then falls as 1/s.
    upper = np.logspace(math.log10(zero * (1 + 1e-6)), 3, 4001)
    hump = int(np.argmax(output_gain_db(model, upper)))
    found = optimize.minimize_scalar(lambda w: -output_gain_db(model, w)[0],
                                     bounds=(upper[max(hump - 1, 0)], upper[hump + 1]),
                                     method="bounded", options={"xatol": 1e-10})
    stop_band = reference + found.fun
    from_edge = reference - output_gain_db(model, STOP_FROM_FP)[0]
    least = min(from_edge, stop_band)

    return {
        "dc_gain_db": float(reference),
        "ripple_db": ripple,
        "stopband_db": float(stop_band),
        "stop_edge_fp": float(stop_edge),
        "zero_fp": zero,
        "least_atten_from_3fp_db": float(least),
        "atten_38db_at_fp": float(guard_edge),
        "f3db_over_fp": float(f3db),
    }


def transmission_zeros(model, output=2):
    """Finite zeros of the output transfer, from the Rosenbrock pencil."""
    mass, stiffness, drive = model
    size = len(drive)
    pencil = np.zeros((size + 1, size + 1))
    pencil[:size, :size] = stiffness
    pencil[:size, size] = drive
    pencil[size, output] = 1.0
    weight = np.zeros_like(pencil)
    weight[:size, :size] = mass
    values = linalg.eigvals(pencil, weight)
    return values[np.isfinite(values)]


def slowest_pole(model):
    poles = np.linalg.eigvals(system_matrix(model)[0])
    return poles[np.argmin(np.abs(poles.real))], poles


# ----------------------------------------------------------------------------
# Offset and settling
# ----------------------------------------------------------------------------


def offset_gains(coeff, model):
    """DC output per volt of op-amp offset, one entry per integrator."""
    # The offset lifts the virtual ground, so it drives the integrator through
    # every resistor on that node, feedback resistor included.
    node_conductance = [coeff["Gin"] + coeff["G11"] + coeff["G12"],
                        coeff["G21"] + coeff["G23"],
                        coeff["G32"] + coeff["G33"]]
    _, stiffness, _ = model
    gains = []
    for index, conductance in enumerate(node_conductance):
        source = np.zeros(3)
        source[index] = conductance
        state = np.linalg.solve(stiffness, -source)
        gains.append(float(abs(state[2])))
    return gains


# Old edge over new edge, and the share of each state that the change keeps.
# Joining uncharged groups leaves every state at a quarter, while groups that
# leave take their charge and the rest keep their voltage.
DIRECTIONS = {
    "falling": (RANGE_STEP,        1.0 / RANGE_STEP),
    "rising":  (1.0 / RANGE_STEP,  1.0),
}


def switching_error(model, fp_hz, tone_hz, direction, rc_factor=1.0):
    """State error against the new range's steady state just after rng
    switches into the range of fp_hz, as a phasor of the tone."""
    try:
        step, kept = DIRECTIONS[direction]
    except KeyError:
        raise ValueError(f"direction {direction!r} is neither falling nor rising") from None
    before = state_response(model, tone_hz / (step * fp_hz) * rc_factor)[:, 0]
    after = state_response(model, tone_hz / fp_hz * rc_factor)[:, 0]
    return TONE_AMPLITUDE_V * (kept * before - after)


def _last_above(values, level):
    """Index of the last sample whose magnitude exceeds level, or None."""
    above = np.nonzero(np.abs(values) > level)[0]
    return int(above[-1]) if len(above) else None


def _band_exit(time, values, level):
    """Time at which |values| falls below level for good, interpolated."""
    index = _last_above(values, level)
    if index is None:
        return 0.0
    if index == len(time) - 1:
        raise ValueError("the settling record ends outside the band")
    high, low = abs(values[index]), abs(values[index + 1])
    return float(time[index] + (high - level) / (high - low) * (time[index + 1] - time[index]))


def settling_cases(model, fp_hz, tones, direction="falling", rc_factor=1.0):
    """Settling of the output error to SETTLE_ERROR_V after rng switches
    into the range of fp_hz, one case for each tone: the slowest pair's
    envelope over every phase, and the settling at the worst phase with
    PEAK_MARGIN."""
    matrix, _ = system_matrix(model)
    pole, _ = slowest_pole(model)
    pole = complex(pole.real, abs(pole.imag))
    eigenvalues, vectors = np.linalg.eig(matrix)
    left = np.linalg.inv(vectors)
    upper = int(np.argmin(np.abs(eigenvalues - pole)))
    scale = 2 * math.pi * fp_hz / rc_factor

    # The error at a tone phase p is Re(v exp(jp)). Each mode's share has one
    # part turning with p and one against, and peaks where they line up.
    errors = [switching_error(model, fp_hz, tone, direction, rc_factor) for tone in tones]
    shares = [np.abs(vectors[2]) * (np.abs(left @ error) + np.abs(left @ np.conj(error))) for error in errors]

    # One record for every tone, long enough that no tone's modes together
    # can leave the band after its end
    span = max(math.log(max(len(share) * item / SETTLE_ERROR_V, 1.0)) / (-value.real * scale)
               for share in shares for item, value in zip(share, eigenvalues))
    time = np.linspace(0.0, 1.05 * span + 1e-9, SETTLE_POINTS)
    modes = vectors[2][:, None] * np.exp(np.outer(eigenvalues, time * scale))

    cases = []
    for tone, error, share in zip(tones, errors, shares):
        # Only the slowest pair is kept, as an envelope, so this bound does
        # not depend on where its ringing crosses zero.
        amplitude = float(share[upper])
        envelope = max(math.log(amplitude / SETTLE_ERROR_V), 0.0) / (-pole.real * scale) if amplitude else 0.0

        # With every mode the output error at phase p is c(t) cos p - s(t) sin p,
        # whose largest value over p is hypot(c, s).
        # Summed by hand: a threaded BLAS product of this size stalls on a
        # busy machine.
        cosine = np.real(np.sum((left @ np.real(error))[:, None] * modes, axis=0))
        sine = np.real(np.sum((left @ np.imag(error))[:, None] * modes, axis=0))
        peak = _last_above(np.hypot(cosine, sine), (1 + PEAK_MARGIN) * SETTLE_ERROR_V)
        peak = 0 if peak is None else peak
        phase = math.atan2(-sine[peak], cosine[peak])
        cases.append({
            "tone_hz": float(tone),
            "settle_s": _band_exit(time, cosine * math.cos(phase) - sine * math.sin(phase), SETTLE_ERROR_V),
            "envelope_s": envelope,
            "initial_error_v": amplitude,
            # Phase of the sine at the rng edge, for a tone written as
            # sin(2 pi f t); the opposite phase settles alike.
            "edge_phase_deg": math.degrees(phase + math.pi / 2) % 180.0,
        })
    return cases


def settling_time(model, fp_hz, rc_factor=1.0, tone_hz=TONE_HZ, direction="falling"):
    """Settling after rng switches into the range of fp_hz under one tone."""
    return settling_cases(model, fp_hz, [tone_hz], direction, rc_factor)[0]


def worst_tone(model, fp_hz, direction, rc_factor=1.0, highest_hz=None):
    """The tone up to the 40 kHz range's edge that settles slowest after rng
    switches into the range of fp_hz, at its worst phase."""
    highest_hz = RANGES["40k"]["fp_hz"] if highest_hz is None else highest_hz
    if not SEARCH_LOW_HZ < highest_hz:
        raise ValueError(f"no tones between {SEARCH_LOW_HZ:g} Hz and {highest_hz:g} Hz")

    def slowest(tones):
        cases = settling_cases(model, fp_hz, tones, direction, rc_factor)
        return max(cases, key=lambda case: case["settle_s"])

    # The settling jumps by half a ringing period from tone to tone, so the
    # best coarse tone's neighbourhood is searched on a fine grid.
    coarse = slowest(np.arange(SEARCH_LOW_HZ, highest_hz + SEARCH_STEP_HZ / 2, SEARCH_STEP_HZ))["tone_hz"]
    return slowest(np.arange(max(coarse - SEARCH_STEP_HZ, SEARCH_LOW_HZ),
                             min(coarse + SEARCH_STEP_HZ, highest_hz) + SEARCH_FINE_HZ / 2, SEARCH_FINE_HZ))


def worst_tones(model):
    """Worst tone of each rng direction at each RC factor of SETTLE_RC_FACTORS."""
    new_edges = {"falling": RANGES["10k"]["fp_hz"], "rising": RANGES["40k"]["fp_hz"]}
    return {corner: {"rc_factor": factor,
                     **{direction: worst_tone(model, edge, direction, factor)
                        for direction, edge in new_edges.items()}}
            for corner, factor in SETTLE_RC_FACTORS.items()}


# ----------------------------------------------------------------------------
# Kit sizing
# ----------------------------------------------------------------------------


def resistor_weff(width=RES_WIDTH_UM):
    return width + RES_BODY_DW_UM - RES_NARROW_SLOPE * max(RES_NARROW_WIDTH_UM - width, 0.0)


def resistor_unit_ohm(length, width=RES_WIDTH_UM, temp=TEMP_C):
    weff = resistor_weff(width)
    head = RES_HEAD_SHEET_OHM / (weff + RES_HEAD_WIDTH_EXTENSION_UM)
    delta = temp - RES_TNOM
    body = RES_SHEET_OHM * (length + RES_LENGTH_EXTENSION_UM) / weff
    return head + body * (1.0 + RES_TC1 * delta + RES_TC2 * delta ** 2)


def resistor_unit_length(target, width=RES_WIDTH_UM, temp=TEMP_C):
    weff = resistor_weff(width)
    head = RES_HEAD_SHEET_OHM / (weff + RES_HEAD_WIDTH_EXTENSION_UM)
    delta = temp - RES_TNOM
    per_um = RES_SHEET_OHM / weff * (1.0 + RES_TC1 * delta + RES_TC2 * delta ** 2)
    return (target - head) / per_um - RES_LENGTH_EXTENSION_UM


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 in um."""
    return math.sqrt(capacitance / MIM_DENSITY_F_PER_UM2) - MIM_DW_UM


def mim_capacitance(width, length):
    return MIM_DENSITY_F_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

TRIM_CODES = range(1 << TRIM_BITS)


def trim_units(code):
    """Units in series at a code, bit k putting in the segment of 2**k units."""
    if code not in TRIM_CODES:
        raise ValueError(f"trim code {code} outside 0 to {TRIM_CODES[-1]}")
    bits = range(TRIM_BITS - 1, -1, -1)
    return TRIM_UNITS_FIXED + sum(units for bit, units in zip(bits, TRIM_SEGMENT_UNITS) if code >> bit & 1)


def trim_scale(code):
    return trim_units(code) / trim_units(TRIM_NOMINAL_CODE)


def gate_width(target):
    """nfet width of every gate of a resistor, in proportion to its conductance."""
    smallest = trim_scale(0) * target * RES_SLOW_COLD_FACTOR
    width = GATE_RON_OHM_UM * TRIM_BITS / (GATE_BUDGET * smallest)
    return round(math.ceil(width / GATE_GRID_UM - 1e-9) * GATE_GRID_UM, 6)


def advance_capacitance(target, lag_mrad, share=TRIM_ADVANCE_SHARE):
    """Capacitance across the fixed units whose phase advance, about w Rf^2 C / R,
    cancels share of lag_mrad at the nominal code."""
    if not (math.isfinite(lag_mrad) and lag_mrad > 0.0):
        raise ValueError(f"lag of {lag_mrad!r} mrad")
    if not 0.0 < share <= 1.0:
        raise ValueError(f"advance share of {share!r}")
    lag_s = 1e-3 * share * lag_mrad / (2 * math.pi * TRIM_LAG_HZ)
    fixed = trim_scale(0) * target
    return lag_s * target / fixed ** 2


def advance_side(capacitance):
    """Side of the square advance capacitor, within the kit generator's sides."""
    side = mim_side(capacitance)
    if not MIM_SIDE_MIN_UM <= side <= MIM_SIDE_MAX_UM:
        raise ValueError(f"an advance capacitor of {capacitance:g} F needs a side of {side:g} um")
    return side


def resistor_values(coeff, unit_conductance):
    resistors = {}
    units = trim_units(TRIM_NOMINAL_CODE)
    for cell, key in CHAINS:
        target = 1.0 / (coeff[key] * unit_conductance)
        if key == "Gin":
            target -= SOURCE_OHM_PER_SIDE
        unit = target / units
        if unit > RES_UNIT_MAX_OHM:
            raise ValueError(f"{cell}: a unit of {unit:g} ohm is too long")
        width = gate_width(target)
        side = advance_side(advance_capacitance(target, TRIM_LAG_MRAD[cell]))
        resistors[cell] = {
            "coefficient": key,
            "target_ohm": target,
            "units": units,
            "unit_ohm": unit,
            "w_um": RES_WIDTH_UM,
            "l_um": resistor_unit_length(unit),
            "gate_n_um": width,
            "gate_p_um": round(GATE_P_TO_N * width, 6),
            "lag_code13_mrad": TRIM_LAG_MRAD[cell],
            "advance_f": mim_capacitance(side, side),
            "advance_w_um": side,
            "advance_l_um": side,
        }
    return resistors


def f3db_over_fp(model):
    reference = output_gain_db(model, 0.0)[0]
    return _crossing(model, reference - 3.0, 0.5, 2.0)


def temperature_factor(coeff, resistors, temp_c):
    """Common resistance factor against 27 C that moves the edge as the
    resistors do at temp_c. The head of each unit has no temperature term,
    so a short unit drifts less than a long one."""
    scaled = dict(coeff)
    for item in resistors.values():
        length = item["l_um"]
        scaled[item["coefficient"]] /= resistor_unit_ohm(length, temp=temp_c) / resistor_unit_ohm(length)
    edge = f3db_over_fp(leapfrog_model(scaled)) / f3db_over_fp(leapfrog_model(coeff))
    return 1.0 / edge


def corrected_code(code_27c, factor):
    """Nearest code to the value that code_27c gives at 27 C, with every
    unit at factor times its 27 C value, held within the code range."""
    wanted = trim_units(code_27c) / factor - TRIM_UNITS_FIXED
    return min(max(math.floor(wanted + 0.5), TRIM_CODES[0]), TRIM_CODES[-1])


def temperature_table(coeff, resistors):
    table = {"temps_c": list(TRIM_TEMPS_C), "resistance_ratio": {}, "offset": {}}
    for temp_c in TRIM_TEMPS_C:
        factor = temperature_factor(coeff, resistors, temp_c)
        table["resistance_ratio"][f"{temp_c:g}"] = factor
        table["offset"][f"{temp_c:g}"] = [corrected_code(code, factor) - code for code in TRIM_CODES]
    return table


@functools.lru_cache(maxsize=1)
def _nominal_resistors():
    numerator, denominator = prototype()
    ladder = synthesize_ladder(numerator, denominator)
    coeff = coefficients(ladder, scale_factors(ladder))
    unit_conductance = RANGES["40k"]["c0_f"] * 2 * math.pi * RANGES["40k"]["fp_hz"]
    return coeff, resistor_values(coeff, unit_conductance)


def temperature_code(code_27c, temp_c):
    """The code to apply at temp_c for a filter trimmed to code_27c at 27 C."""
    coeff, resistors = _nominal_resistors()
    return corrected_code(code_27c, temperature_factor(coeff, resistors, temp_c))


def trim_values(coeff, resistors):
    weights = [1 << bit for bit in range(TRIM_BITS - 1, -1, -1)]
    if list(TRIM_SEGMENT_UNITS) != weights:
        raise ValueError("the segments must be binary weighted, largest first")
    return {
        "bits": TRIM_BITS,
        "nominal_code": TRIM_NOMINAL_CODE,
        "base": trim_scale(0),
        "step": 1.0 / trim_units(TRIM_NOMINAL_CODE),
        "units_fixed": TRIM_UNITS_FIXED,
        "segment_units": list(TRIM_SEGMENT_UNITS),
        "scale": [trim_scale(code) for code in TRIM_CODES],
        "gate_widths_um": {cell: {"n": item["gate_n_um"], "p": item["gate_p_um"]}
                           for cell, item in resistors.items()},
        "lag_hz": TRIM_LAG_HZ,
        "advance_capacitors_f": {cell: item["advance_f"] for cell, item in resistors.items()},
        "temperature_table": temperature_table(coeff, resistors),
    }


# ----------------------------------------------------------------------------
# Derivation
# ----------------------------------------------------------------------------


def derive():
    numerator, denominator = prototype()
    ladder = synthesize_ladder(numerator, denominator)
    scale = scale_factors(ladder)
    coeff = coefficients(ladder, scale)
    model = leapfrog_model(coeff)
    figures = response_figures(model)
    pole, poles = slowest_pole(model)
    offsets = offset_gains(coeff, model)
    settle_nominal = settling_time(model, RANGES["10k"]["fp_hz"])
    settle_slow = settling_time(model, RANGES["10k"]["fp_hz"], SLOW_RC_FACTOR)

    c0_wp = {name: r["c0_f"] * 2 * math.pi * r["fp_hz"] for name, r in RANGES.items()}
    if not math.isclose(c0_wp["10k"], c0_wp["40k"], rel_tol=1e-12):
        raise ValueError("ranges must share every resistor")
    unit_conductance = c0_wp["40k"]

    resistors = resistor_values(coeff, unit_conductance)

    capacitors = {}
    for cell, key, units, bank in BANKS:
        ratio = 1.0 if key is None else coeff[key]
        group = ratio * RANGES["40k"]["c0_f"]
        side = mim_side(group / units)
        capacitors[cell] = {
            "ratio_to_c0": ratio,
            "bank": bank,
            "group_f": group,
            "units_per_group": units,
            "unit_f": mim_capacitance(side, side),
            "groups": 4,
            "c_40k_f": group,
            "c_10k_f": 4 * group,
            "w_um": side,
            "l_um": side,
        }
        if cell in BANK_SWITCHES:
            capacitors[cell]["switches_um"] = dict(zip(SWITCH_PARAMETERS, BANK_SWITCHES[cell]))

    ranges = {}
    for name, r in RANGES.items():
        ranges[name] = {
            "fp_hz": r["fp_hz"],
            "f3db_hz": r["fp_hz"] * figures["f3db_over_fp"],
            "c0_f": r["c0_f"],
            "tau_slowest_s": 1.0 / (-pole.real * 2 * math.pi * r["fp_hz"]),
        }

    return {
        "prototype": {"order": ORDER, "ripple_db": RIPPLE_DB, "stop_db": STOP_DB,
                      "numerator": numerator.tolist(), "denominator": denominator.tolist()},
        "ladder": ladder,
        "nominal_ratio": figures["f3db_over_fp"],
        "response": figures,
        "scale": {"y1": float(scale[0]), "y2": float(scale[1]), "y3": float(scale[2])},
        "coefficients": coeff,
        "poles": {"real": [float(p.real) for p in poles], "imag": [float(p.imag) for p in poles],
                  "slowest_real": float(pole.real), "slowest_imag": float(abs(pole.imag))},
        "offset_gain": {"int1": offsets[0], "int2": offsets[1], "int3": offsets[2]},
        "settling": {"tone_hz": TONE_HZ, "tone_amplitude_v": TONE_AMPLITUDE_V,
                     "error_v": SETTLE_ERROR_V, "initial_error_v": settle_nominal["initial_error_v"],
                     "slow_rc_factor": SLOW_RC_FACTOR,
                     "range_change_10k_s": settle_nominal["envelope_s"],
                     "range_change_10k_slow_s": settle_slow["envelope_s"],
                     "worst_tone": worst_tones(model)},
        "ranges": ranges,
        "source_ohm_per_side": SOURCE_OHM_PER_SIDE,
        "conductances_s": {key: coeff[key] * unit_conductance
                           for key in ("Gin", "G11", "G12", "G21", "G23", "G32", "G33")},
        "resistors": resistors,
        "trim": trim_values(coeff, resistors),
        "capacitors": capacitors,
    }


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------


def _round(value, digits=6):
    if isinstance(value, dict):
        return {key: _round(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_round(item, digits) for item in value]
    if isinstance(value, float):
        return 0.0 if value == 0.0 else float(f"{value:.{digits}g}")
    return value


def render_json(values):
    document = {"generated_by": f"{SCRIPT}, do not edit; rerun python3 {SCRIPT}"}
    document.update(_round(values))
    return json.dumps(document, indent=2) + "\n"


def _num(value):
    return f"{value:#.6g}"


def _rule(title):
    return f"* {'-' * (74 - len(title) - 1)} {title}"


def _columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in rows]


def render_spice(values):
    bar = "* " + "-" * 74
    lines = [
        bar,
        "* aaf_passives.spice      Trimmed resistors and capacitor banks",
        bar,
        f"* Generated by {SCRIPT}. Edit the script and rerun it, never this file.",
        "",
        _rule("trimmed resistors"),
        f"* {TRIM_LEAF} cells of res_high_po units w = {RES_WIDTH_UM} um, lengths for tt and {TEMP_C:g} C.",
        f"* {TRIM_UNITS_FIXED} fixed units, then segments of "
        f"{', '.join(str(units) for units in TRIM_SEGMENT_UNITS)} units towards b, each",
        f"* bypassed while its bit is 0, so code {TRIM_NOMINAL_CODE} puts "
        f"{trim_units(TRIM_NOMINAL_CODE)} units in series.",
        "* A square cap_mim_m3_1 across the fixed units, bottom plate on a, cancels",
        f"* most of the gates' lag at code {TRIM_NOMINAL_CODE} by its phase advance.",
        "",
    ]
    summary = [["*", "cell", "target/kOhm", "units", "unit/kOhm", "l/um", "gate n/um", "gate p/um",
                "lag/mrad", "advance/fF", "side/um"]]
    for cell, item in values["resistors"].items():
        summary.append(["*", cell, _num(item["target_ohm"] / 1e3), str(item["units"]),
                        _num(item["unit_ohm"] / 1e3), _num(item["l_um"]),
                        _num(item["gate_n_um"]), _num(item["gate_p_um"]),
                        _num(item["lag_code13_mrad"]), _num(item["advance_f"] * 1e15), _num(item["advance_w_um"])])
    lines += _columns(summary)

    for cell, item in values["resistors"].items():
        lines += ["", f".subckt {cell} {TRIM_PORTS}",
                  f"xtrim {TRIM_PORTS} {TRIM_LEAF} l={_num(item['l_um'])} "
                  f"wn={_num(item['gate_n_um'])} wp={_num(item['gate_p_um'])} "
                  f"wc={_num(item['advance_w_um'])} lc={_num(item['advance_l_um'])}",
                  f".ends {cell}"]

    lines += [
        "",
        _rule("capacitor banks"),
        "* Square cap_mim_m3_1 units, one fixed and three switched groups",
        "",
    ]
    summary = [["*", "cell", "bank", "C/C0", "group/fF", "units", "10k range/fF", "side/um"]]
    for cell, item in values["capacitors"].items():
        summary.append(["*", cell, item["bank"], _num(item["ratio_to_c0"]), _num(item["group_f"] * 1e15),
                        str(item["units_per_group"]), _num(item["c_10k_f"] * 1e15), _num(item["w_um"])])
    lines += _columns(summary)

    for cell, item in values["capacitors"].items():
        switches = "".join(f" {name}={_num(width)}" for name, width in item.get("switches_um", {}).items())
        lines += ["", f".subckt {cell} vdd vss rng bot top",
                  f"xbank vdd vss rng bot top {item['bank']} w={_num(item['w_um'])} l={_num(item['l_um'])}{switches}",
                  f".ends {cell}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def outputs():
    values = derive()
    return {JSON_PATH: render_json(values), SPICE_PATH: render_spice(values)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive the leapfrog filter values.")
    parser.add_argument("--check", action="store_true",
                        help="fail if the generated files are out of date")
    args = parser.parse_args(argv)

    stale = []
    for path, text in outputs().items():
        current = path.read_text() if path.exists() else None
        if current == text:
            continue
        if args.check:
            stale.append(path.relative_to(ROOT))
        else:
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")

    if stale:
        for path in stale:
            print(f"out of date: {path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
