#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leapfrog.py          Leapfrog derivation and passive netlist generator
# ----------------------------------------------------------------------------

import argparse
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
SETTLE_ERROR_V = 0.5e-3
RANGE_STEP = 4.0
SLOW_RC_FACTOR = 1.269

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

# cap_mim_m3_1 at tt
MIM_DENSITY_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15

RES_MODEL = "sky130_fd_pr__res_high_po"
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


def settling_time(model, fp_hz, rc_factor=1.0):
    """Time for the output error to fall to SETTLE_ERROR_V after 40k to 10k."""
    matrix, _ = system_matrix(model)
    pole, _ = slowest_pole(model)
    pole = complex(pole.real, abs(pole.imag))
    eigenvalues, vectors = np.linalg.eig(matrix)
    left = np.linalg.inv(vectors)
    upper = int(np.argmin(np.abs(eigenvalues - pole)))

    # Joining uncharged groups leaves every state at a quarter. The error is
    # taken against the steady state of the new range, at the worst tone phase.
    phases = np.linspace(0.0, 2 * math.pi, 721)
    before = state_response(model, TONE_HZ / (RANGE_STEP * fp_hz) * rc_factor)[:, 0]
    after = state_response(model, TONE_HZ / fp_hz * rc_factor)[:, 0]
    worst = 0.0
    for phase in phases:
        rotation = TONE_AMPLITUDE_V * np.exp(1j * phase)
        error = np.real(before * rotation) / RANGE_STEP - np.real(after * rotation)
        modal = left @ error
        amplitude = 2.0 * abs(vectors[2, upper] * modal[upper])
        worst = max(worst, amplitude)

    # Only the slowest pair is kept, as an envelope, so the result is bounded
    # from above and does not depend on where its ringing crosses zero.
    decay = -pole.real * 2 * math.pi * fp_hz / rc_factor
    return math.log(worst / SETTLE_ERROR_V) / decay, worst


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


def resistor_chain(target):
    units = math.ceil(target / RES_UNIT_MAX_OHM - 1e-12)
    return units, resistor_unit_length(target / units)


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 in um."""
    return math.sqrt(capacitance / MIM_DENSITY_F_PER_UM2) - MIM_DW_UM


def mim_capacitance(width, length):
    return MIM_DENSITY_F_PER_UM2 * (width + MIM_DW_UM) * (length + MIM_DW_UM)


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
    settle_nominal, error_amplitude = settling_time(model, RANGES["10k"]["fp_hz"])
    settle_slow, _ = settling_time(model, RANGES["10k"]["fp_hz"], SLOW_RC_FACTOR)

    c0_wp = {name: r["c0_f"] * 2 * math.pi * r["fp_hz"] for name, r in RANGES.items()}
    if not math.isclose(c0_wp["10k"], c0_wp["40k"], rel_tol=1e-12):
        raise ValueError("ranges must share every resistor")
    unit_conductance = c0_wp["40k"]

    resistors = {}
    for cell, key in CHAINS:
        target = 1.0 / (coeff[key] * unit_conductance)
        if key == "Gin":
            target -= SOURCE_OHM_PER_SIDE
        units, length = resistor_chain(target)
        resistors[cell] = {
            "coefficient": key,
            "target_ohm": target,
            "units": units,
            "unit_ohm": target / units,
            "w_um": RES_WIDTH_UM,
            "l_um": length,
        }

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
                     "error_v": SETTLE_ERROR_V, "initial_error_v": error_amplitude,
                     "slow_rc_factor": SLOW_RC_FACTOR,
                     "range_change_10k_s": settle_nominal,
                     "range_change_10k_slow_s": settle_slow},
        "ranges": ranges,
        "source_ohm_per_side": SOURCE_OHM_PER_SIDE,
        "conductances_s": {key: coeff[key] * unit_conductance
                           for key in ("Gin", "G11", "G12", "G21", "G23", "G32", "G33")},
        "resistors": resistors,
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
        "* aaf_passives.spice      Resistor chains and capacitor banks",
        bar,
        f"* Generated by {SCRIPT}. Edit the script and rerun it, never this file.",
        "",
        _rule("resistor chains"),
        f"* res_high_po units w = {RES_WIDTH_UM} um, lengths for tt and {TEMP_C:g} C",
        "",
    ]
    summary = [["*", "cell", "target/kOhm", "units", "unit/kOhm", "l/um"]]
    for cell, item in values["resistors"].items():
        summary.append(["*", cell, _num(item["target_ohm"] / 1e3), str(item["units"]),
                        _num(item["unit_ohm"] / 1e3), _num(item["l_um"])])
    lines += _columns(summary)

    for cell, item in values["resistors"].items():
        units = item["units"]
        nodes = ["a"] + [f"n{i}" for i in range(1, units)] + ["b"]
        rows = []
        for index in range(units):
            rows.append([f"xr{index + 1}", nodes[index], nodes[index + 1], "sub", RES_MODEL,
                         f"w={RES_WIDTH_UM:g}", f"l={_num(item['l_um'])}"])
        lines += ["", f".subckt {cell} a b sub"] + _columns(rows) + [f".ends {cell}"]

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
