#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py              Model parameters from blocks, against transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, RANGE_NAMES, ac_figures, load_design, print_figures  # noqa: E402
from settle import settle_time  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TONE_BINARY = ROOT / "build/model/aaf_tone"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
SPICE_TIMEOUT_S = 1200
MODEL_TIMEOUT_S = 600

SOURCE_OHM = 5000.0
OUTPUT_LIMIT = 20e-3
SWEEP_TONES = 41
HOLD_OHM = 2e6

# Power-down release, as in the startup bench
RELEASE_INPUT = 0.5
RELEASE_AT = 20e-6
RELEASE_SPAN = 700e-6
RELEASE_STEP = 0.2e-6
SETTLE_TOLERANCE = 1.0 / 2**10 / 2

PARAMS_DIR = ROOT / "model/params"

# Chains by parameter name, and the banks of every integrator
CHAINS = {
    "r_in": "aaf_rin", "r_11": "aaf_r11", "r_12": "aaf_r12", "r_21": "aaf_r21",
    "r_23": "aaf_r23", "r_32": "aaf_r32", "r_33": "aaf_r33",
}
BANKS = {"int": "aaf_cint", "13": "aaf_cc13", "31": "aaf_cc31"}
RANGE_INDEX = {"10k": 0, "40k": 1}
EDGE_HZ = {"10k": 10e3, "40k": 40e3}
RANGE_STEP = 4.0

# Every resistor cell takes the trim bus, which each deck's own driver holds
# at the nominal code
TRIM_CODE = 13
TRIM_BITS = 5
TRIM_BUS = "vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def netlist_cells(path):
    """Names of the subcircuits that the configured netlist defines."""
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    if not names:
        raise MeasureError(f"{path}: no subcircuit")
    return names


def inline(path, drop, seen=None):
    """A SPICE file with its includes in place and the dropped subcircuits left out."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
            continue
        if keyword == ".include" and len(words) > 1:
            lines.append(inline(path.parent / words[1].strip("'\""), drop, seen))
            continue
        lines.append(line)
    if skipping:
        raise MeasureError(f"{path}: a subcircuit has no .ends")
    return "\n".join(lines)


def deck_text(title, body, header, netlist, sources):
    drop = netlist_cells(netlist)
    parts = [title, f".include {header}", f".include {netlist}"]
    parts += [inline(source, drop) for source in sources]
    parts += [body, ".end", ""]
    return "\n".join(parts)


def run_spice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=SPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError(f"{NGSPICE}: not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: no result in {SPICE_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}, see {log.name}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return read_figures(result.stdout, deck.name)


def read_figures(text, label):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{label}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{label}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def need(figures, names, label):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{label}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def trim_driver():
    lines = [f"vtrim{bit} trim{bit} 0 {'{vdd}' if TRIM_CODE >> bit & 1 else '0'}"
             for bit in range(TRIM_BITS - 1, -1, -1)]
    lines.append("xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aaf_trimdrv")
    return lines


# ---------------------------------------------------------------- passives
# Each chain from vcm + 0.1 V into an ammeter at vcm. Each bank driven on its
# bottom plate with the top held at vcm (transfer), and on its top plate with
# the bottom held (top-plate parasitic), in both ranges.

def passives_body():
    lines = [
        ".param vcm_level = {vdd/2}",
        "vsup  vdd 0 {vdd}",
        "vcmx  vcm 0 {vcm_level}",
        "vlow  rlo 0 0",
        "vhigh rhi 0 {vdd}",
    ] + trim_driver()
    for name, cell in CHAINS.items():
        lines += [f"va_{name} a_{name} 0 {{vcm_level + 0.1}}",
                  f"x_{name} a_{name} b_{name} {TRIM_BUS} {cell}",
                  f"vb_{name} b_{name} vcm 0"]
    for name, cell in BANKS.items():
        for rv, rail in (("0", "rlo"), ("1", "rhi")):
            tag = f"{name}_{rv}"
            lines += [f"vbt_{tag} bt_{tag} 0 dc {{vcm_level}} ac 1",
                      f"xbt_{tag} vdd 0 {rail} bt_{tag} tt_{tag} {cell}",
                      f"vtt_{tag} tt_{tag} vcm 0",
                      f"vbp_{tag} bp_{tag} vcm 0",
                      f"xbp_{tag} vdd 0 {rail} bp_{tag} tp_{tag} {cell}",
                      f"vtp_{tag} tp_{tag} 0 dc {{vcm_level}} ac 1"]
    lines += [".control", "set num_threads=1", "op"]
    for name in CHAINS:
        lines += [f"let {name} = 0.1 / i(vb_{name})", f'echo "{name} = $&{name}"']
    for frequency, range_name in ((10e3, "10k"), (40e3, "40k")):
        rv = RANGE_INDEX[range_name]
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for name in BANKS:
            tag = f"{name}_{rv}"
            omega = 2 * math.pi * frequency
            lines += [
                f"let bank_c_{name}_{range_name} = imag(i(vtt_{tag})) / {omega:.9g}",
                f"let bank_g_{name}_{range_name} = real(i(vtt_{tag}))",
                f"let bank_top_{name}_{range_name} = -imag(i(vtp_{tag})) / {omega:.9g}",
                f'echo "bank_c_{name}_{range_name} = $&bank_c_{name}_{range_name}"',
                f'echo "bank_g_{name}_{range_name} = $&bank_g_{name}_{range_name}"',
                f'echo "bank_top_{name}_{range_name} = $&bank_top_{name}_{range_name}"',
            ]
    lines += [".endc"]
    return "\n".join(lines)


def passive_params(figures):
    """Chain resistances, and each bank's transfer and top-plate capacitance on its own."""
    chains = {}
    for name in CHAINS:
        (value,) = need(figures, [name], "passives")
        if value <= 0.0:
            raise MeasureError(f"passives: {name} = {value:g} ohm")
        chains[name] = value
    banks = {}
    top = {}
    for range_name in RANGE_NAMES:
        for name in BANKS:
            transfer, total = need(figures, [f"bank_c_{name}_{range_name}",
                                             f"bank_top_{name}_{range_name}"], "passives")
            if transfer <= 0.0 or total < transfer:
                raise MeasureError(f"passives: bank {name} in the {range_name} range reads "
                                   f"{transfer:g} F transfer and {total:g} F at its top plate")
            banks[f"c_{name}_{range_name}"] = transfer
            top[f"{name}_{range_name}"] = total - transfer
    return chains, banks, top


# ---------------------------------------------------------------- integrators
# Each integrator closed by its own bank with its real input chains, the
# stages that it drives and its coupling bank, every far end at vcm. Its
# inputs meet on a node of their own, so an ammeter on each side gives the
# current into the cell's virtual-ground port and another the current into
# the op-amp. A first run drives the main path and a second the coupling
# port. INT2 has no loop of its own at DC, so a noiseless 2 MOhm across its
# bank holds its operating point. A larger one lets a mismatch sample's
# offset drive it into its rail.

INTEGRATORS = {
    1: {"cell": "aaf_int1", "coupled": "13", "drive": "aaf_rin", "source_ohm": SOURCE_OHM,
        "inputs": [("aaf_r11", "self"), ("aaf_r12", "far")],
        "loads": ["aaf_r21", "aaf_cc31"]},
    2: {"cell": "aaf_int2", "coupled": None, "drive": "aaf_r21", "source_ohm": 0.0,
        "inputs": [("aaf_r23", "far"), ("feedback", "self")],
        "loads": ["aaf_r12", "aaf_r32"]},
    3: {"cell": "aaf_int3", "coupled": "31", "drive": "aaf_r32", "source_ohm": 0.0,
        "inputs": [("aaf_r33", "self")],
        "loads": ["aaf_r23", "aaf_cc13", "cload"]},
}
RUNS = ("main", "coupled")


def integrator_lines(k, spec):
    g, a, o, y, c, s, n = (f"g{k}", f"a{k}", f"o{k}", f"y{k}", f"c{k}", f"s{k}", f"n{k}")
    ports = f"vdd 0 ib{k} pd vcm rng {g}p {g}m {a}p {a}n {o}p {o}n {y}p {y}n"
    if spec["coupled"]:
        ports += f" {c}p {c}n"
    lines = [f"* integrator {k}", f"x{k} {ports} {spec['cell']}",
             f"vch{k}p {n}p {g}p 0", f"vch{k}n {n}m {g}m 0",
             f"vam{k}p {g}p {a}p 0", f"vam{k}n {g}m {a}n 0",
             f"vjo{k}p {o}p {y}p 0", f"vjo{k}n {o}n {y}n 0"]
    if spec["coupled"]:
        lines += [f"vcp{k}p {c}p 0 dc {{vcm_level}} ac {{acc/2}}",
                  f"vcp{k}n {c}n 0 dc {{vcm_level}} ac {{acc/2}} 180"]

    # Main path from a differential source
    lines += [f"vs{k}p {s}p 0 dc {{vcm_level + vdm*vdd/2}} ac {{acm/2}}",
              f"vs{k}n {s}n 0 dc {{vcm_level - vdm*vdd/2}} ac {{acm/2}} 180"]
    if spec["source_ohm"] > 0.0:
        lines += [f"rs{k}p {s}p {s}xp {spec['source_ohm']:g}", f"rs{k}n {s}n {s}xn {spec['source_ohm']:g}"]
        src_p, src_n = f"{s}xp", f"{s}xn"
    else:
        src_p, src_n = f"{s}p", f"{s}n"
    lines += [f"xd{k}p {src_p} {n}p {TRIM_BUS} {spec['drive']}", f"xd{k}n {src_n} {n}m {TRIM_BUS} {spec['drive']}"]

    # Other inputs, crossed where the state equations subtract
    for index, (cell, far) in enumerate(spec["inputs"]):
        name = f"xi{k}_{index}"
        if cell == "feedback":
            lines += [f"rf{k}p {y}p {n}m {HOLD_OHM:g} noisy=0", f"rf{k}n {y}n {n}p {HOLD_OHM:g} noisy=0"]
        elif far == "self":
            lines += [f"{name}p {y}p {n}m {TRIM_BUS} {cell}", f"{name}n {y}n {n}p {TRIM_BUS} {cell}"]
        else:
            lines += [f"{name}p vcm {n}m {TRIM_BUS} {cell}", f"{name}n vcm {n}p {TRIM_BUS} {cell}"]

    # Stages driven from this output
    for index, cell in enumerate(spec["loads"]):
        name = f"xl{k}_{index}"
        if cell == "cload":
            lines += [f"cl{k}p {y}p 0 4p", f"cl{k}n {y}n 0 4p"]
        elif cell.startswith("aaf_cc"):
            lines += [f"{name}p vdd 0 rng {y}p vcm {cell}", f"{name}n vdd 0 rng {y}n vcm {cell}"]
        else:
            lines += [f"{name}p {y}p vcm {TRIM_BUS} {cell}", f"{name}n {y}n vcm {TRIM_BUS} {cell}"]
    lines.append(f".nodeset v({y}p)={{vcm_level}} v({y}n)={{vcm_level}} "
                 f"v({g}p)={{vcm_level}} v({g}m)={{vcm_level}}")
    return lines


def echo_complex(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']


def integrators_body():
    lines = [
        ".param vcm_level = {vdd/2}",
        ".param rngv = 0",
        ".param acm = 1",
        ".param acc = 0",
        ".param vdm = 0",
        "vsup  vdd 0 {vdd}",
        "vcmx  vcm 0 {vcm_level}",
        "iib   vdd ibias 2u",
        "vpd   pd 0 0",
        "vrng  rng 0 {rngv*vdd}",
        "xbias vdd 0 ibias pd ib1 ib2 ib3 aaf_bias",
    ] + trim_driver()
    for k, spec in INTEGRATORS.items():
        lines += integrator_lines(k, spec)
    lines += [".control", "set num_threads=1"]
    for range_name in RANGE_NAMES:
        rv = RANGE_INDEX[range_name]
        frequency = EDGE_HZ[range_name]
        lines += [f"alterparam rngv = {rv}", "alterparam acm = 1", "alterparam acc = 0", "reset", "op"]
        for k in INTEGRATORS:
            for node in (f"y{k}p", f"y{k}n"):
                lines += [f"let op_{node}_{range_name} = v({node}) - v(vcm)",
                          f'echo "op_{node}_{range_name} = $&op_{node}_{range_name}"']
        for run in RUNS:
            if run == "coupled":
                lines += ["alterparam acm = 0", "alterparam acc = 1", "reset"]
            points = (("low", 1.0), ("edge", frequency)) if run == "main" else (("edge", frequency),)
            for label, f in points:
                lines.append(f"ac lin 1 {f:g} {f:g}")
                for k in INTEGRATORS:
                    tag = f"{k}_{run}_{label}_{range_name}"
                    lines += echo_complex(f"e{tag}", f"v(a{k}p) - v(a{k}n)")
                    lines += echo_complex(f"y{tag}", f"v(o{k}p) - v(o{k}n)")
                    lines += echo_complex(f"c{tag}", f"v(c{k}p) - v(c{k}n)" if INTEGRATORS[k]["coupled"] else "0")
                    lines += echo_complex(f"amp{tag}", f"i(vam{k}p) - i(vam{k}n)")
                    lines += echo_complex(f"cell{tag}", f"i(vch{k}p) - i(vch{k}n) - i(vam{k}p) + i(vam{k}n)")

        # Noise at the edge, referred to each block's main input. A single
        # point makes no totals plot, so the density is in the current one.
        for k in INTEGRATORS:
            name = f"noise_{k}_{range_name}"
            lines += [f"noise v(o{k}p,o{k}n) vs{k}p lin 1 {frequency:g} {frequency:g}",
                      f"let {name} = inoise_spectrum",
                      f'echo "{name} = $&{name}"']

    # Swing, with every main input driven far beyond what the output can follow
    lines += ["alterparam rngv = 0", "alterparam acm = 0", "alterparam acc = 0"]
    for sign, label in ((1, "up"), (-1, "down")):
        lines += [f"alterparam vdm = {sign}", "reset", "op"]
        for k in INTEGRATORS:
            name = f"swing_{k}_{label}"
            lines += [f"let {name} = v(o{k}p) - v(o{k}n)", f'echo "{name} = $&{name}"']
    lines += [".endc"]
    return "\n".join(lines)


def read_complex(figures, name, label):
    real, imag = need(figures, [f"{name}_re", f"{name}_im"], label)
    return complex(real, imag)


def integrator_params(figures, passives, top):
    """Per integrator and range: op-amp gain, bandwidth, input capacitance and
    output limits, the cell's own integrating and coupling capacitance, read
    in place, and the block's noise at its main input."""
    params = {}
    for range_name in RANGE_NAMES:
        omega = 2 * math.pi * EDGE_HZ[range_name]
        for k, spec in INTEGRATORS.items():
            for side in ("p", "n"):
                (level,) = need(figures, [f"op_y{k}{side}_{range_name}"], "integrators")
                if abs(level) > OUTPUT_LIMIT:
                    raise MeasureError(f"integrators: y{k}{side} sits {1e3 * level:.1f} mV from vcm "
                                       f"in the {range_name} range")
            read = {}
            for run, label in (("main", "low"), ("main", "edge"), ("coupled", "edge")):
                tag = f"{k}_{run}_{label}_{range_name}"
                read[run, label] = {part: read_complex(figures, f"{part}{tag}", "integrators")
                                    for part in ("e", "y", "c", "amp", "cell")}
            low, main, coupled = read["main", "low"], read["main", "edge"], read["coupled", "edge"]
            if abs(low["e"]) == 0.0 or abs(main["e"]) == 0.0:
                raise MeasureError(f"integrators: no signal at the inputs of op-amp {k}")

            # Op-amp with its real load, y = A e
            a0 = (low["y"] / low["e"]).real
            inverse = main["e"] / main["y"]
            if a0 <= 1.0 or inverse.imag <= 0.0:
                raise MeasureError(f"integrators: op-amp {k} reads A0 = {a0:g} and 1/A = {inverse:g} "
                                   f"in the {range_name} range")
            amplifier_input = (main["amp"] / main["e"]).imag / omega

            # Cell port: I / jw = C (e + y) + Cc (e - c) + Cp e
            coupling = passives.get(f"c_{spec['coupled']}_{range_name}", 0.0) if spec["coupled"] else 0.0
            bank_top = top[f"int_{range_name}"] + (top[f"{spec['coupled']}_{range_name}"] if spec["coupled"] else 0.0)
            charge = main["cell"] / (1j * omega)
            c_int = ((charge - (coupling + bank_top) * main["e"]) / (main["e"] + main["y"])).real
            if c_int <= 0.0:
                raise MeasureError(f"integrators: INT{k} reads {c_int:g} F in the {range_name} range")
            params[f"c_int{k}_{range_name}"] = c_int
            if spec["coupled"]:
                if abs(coupled["c"]) == 0.0:
                    raise MeasureError(f"integrators: no signal at the coupling port of INT{k}")
                charge = coupled["cell"] / (1j * omega)
                c_cpl = ((charge - c_int * (coupled["e"] + coupled["y"]) - bank_top * coupled["e"])
                         / (coupled["e"] - coupled["c"])).real
                if c_cpl <= 0.0:
                    raise MeasureError(f"integrators: INT{k} reads {c_cpl:g} F of coupling "
                                       f"in the {range_name} range")
                params[f"c_{spec['coupled']}_{range_name}"] = c_cpl
            params[f"a0_{k}_{range_name}"] = a0
            params[f"gbw_{k}_{range_name}"] = EDGE_HZ[range_name] / inverse.imag
            params[f"c_par{k}_{range_name}"] = max(amplifier_input, 0.0) + bank_top
    for k in INTEGRATORS:
        for range_name in RANGE_NAMES:
            (density,) = need(figures, [f"noise_{k}_{range_name}"], "integrators")
            if not 0.0 < density < 1e-6:
                raise MeasureError(f"integrators: INT{k} reads {density:g} V/rtHz of input noise "
                                   f"in the {range_name} range")
            params[f"noise_{k}_{range_name}"] = density
        params.update(swing_params(figures, k))
    return params


def swing_params(figures, k):
    """Differential output limits of op-amp k, from both overdriven runs."""
    up, down = need(figures, [f"swing_{k}_up", f"swing_{k}_down"], "integrators")
    high, low = max(up, down), min(up, down)
    if high < 0.2 or low > -0.2:
        raise MeasureError(f"integrators: op-amp {k} swings only from {low:g} V to {high:g} V")
    return {f"y_max_{k}": high, f"y_min_{k}": low}


# ---------------------------------------------------------------- offset spread
# Thirty op-amps in unity feedback, three on each of ten bias blocks, with
# the kit's mismatch switched on in a copy of the corner's header. Every
# instance draws its own mismatch, so their offsets give the spread from
# which the model draws offsets of its own. The array holds the schematic
# op-amp, which INT1's drawn one matches device for device.

SPREAD_BIASES = 10
MISMATCH_SWITCH = re.compile(r"^(\s*\.param\s+mc_mm_switch\s*=\s*)0\b", re.IGNORECASE | re.MULTILINE)


def spread_header(header, folder):
    text = Path(header).read_text()
    if not MISMATCH_SWITCH.search(text):
        raise MeasureError(f"{header}: no mismatch switch set to 0")
    path = folder / "spread_header.spice"
    path.write_text(MISMATCH_SWITCH.sub(r"\g<1>1", text))
    return path


def spread_tags():
    return [f"{bias}_{k}" for bias in range(SPREAD_BIASES) for k in INTEGRATORS]


def spread_body():
    lines = [
        ".param vcm_level = {vdd/2}",
        "vsup  vdd 0 {vdd}",
        "vcmx  vcm 0 {vcm_level}",
        "vpd   pd 0 0",
    ]
    for bias in range(SPREAD_BIASES):
        lines += [f"iib{bias} vdd ibias{bias} 2u",
                  f"xbias{bias} vdd 0 ibias{bias} pd ib{bias}_1 ib{bias}_2 ib{bias}_3 aaf_bias"]

    # Each output drives the opposite input, which closes the loop
    for tag in spread_tags():
        lines += [f"xota{tag} vdd 0 ib{tag} pd vcm on{tag} op{tag} op{tag} on{tag} op{tag} on{tag} aaf_ota",
                  f".nodeset v(op{tag})={{vcm_level}} v(on{tag})={{vcm_level}}"]
    lines += [".control", "set num_threads=1", "op"]
    for tag in spread_tags():
        lines += [f"let spread_{tag} = v(on{tag}) - v(op{tag})",
                  f"let spread_cm_{tag} = (v(op{tag}) + v(on{tag})) / 2 - v(vcm)",
                  f'echo "spread_{tag} = $&spread_{tag}"',
                  f'echo "spread_cm_{tag} = $&spread_cm_{tag}"']
    lines += [".endc"]
    return "\n".join(lines)


def spread_params(figures):
    """The offset spread over the array, in V, refusing a latched op-amp and
    a run in which mismatch did not act."""
    offsets = []
    for tag in spread_tags():
        offset, common = need(figures, [f"spread_{tag}", f"spread_cm_{tag}"], "offset spread")
        if abs(common) > OUTPUT_LIMIT or abs(offset) > OUTPUT_LIMIT:
            raise MeasureError(f"offset spread: op-amp {tag} sits at {1e3 * offset:.2f} mV differential "
                               f"and {1e3 * common:.1f} mV common mode")
        offsets.append(offset)
    sigma = float(np.std(offsets, ddof=1))
    if sigma < 1e-6:
        raise MeasureError(f"offset spread: {1e6 * sigma:.3g} uV over {len(offsets)} op-amps, mismatch did not act")
    return {"vos_sigma": sigma}


# ---------------------------------------------------------------- whole filter
# The operating point and response in both ranges, then the startup bench's
# power-down release: 0.5 V held at the input, pd high from the operating
# point and falling at 20 us. A mismatch sample leaves the release out.

WHOLE_NODES = {
    "e1": ("xdut.vg1p", "xdut.vg1m"), "e2": ("xdut.vg2p", "xdut.vg2m"), "e3": ("xdut.vg3p", "xdut.vg3m"),
    "y1": ("xdut.y1p", "xdut.y1n"), "y2": ("xdut.y2p", "xdut.y2n"), "y3": ("outp", "outn"),
}


def whole_body(release):
    saved = " ".join(f"v({node})" for pair in WHOLE_NODES.values() for node in pair)
    lines = [
        ".param vdiff = 0",
        "vinp   srcp  0  dc {vcm_level + vdiff/2} ac 0.5",
        "vinn   srcn  0  dc {vcm_level - vdiff/2} ac 0.5 180",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(vcm) {saved}",
    ]
    for rv in (0, 1):
        lines += [f"alterparam rngv = {rv}", "reset", "op"]
        for name, (positive, negative) in WHOLE_NODES.items():
            for side, node in (("p", positive), ("n", negative)):
                lines += [f"let op_{name}{side} = v({node}) - v(vcm)",
                          f'echo "whole_op_{name}{side}_{rv} = $&op_{name}{side}"']
        lines += ["ac dec 200 10 2meg", "let gain = db(v(outp) - v(outn))", f"wrdata whole_rng{rv}.dat gain"]
    if release:
        differences = " ".join(f"{name}" for name in WHOLE_NODES)
        for rv in (0, 1):
            lines += [f"alterparam rngv = {rv}", f"alterparam vdiff = {RELEASE_INPUT:g}", "alterparam pdv = 1",
                      "alterparam pdstep = -1", f"alterparam tpd = {RELEASE_AT:g}", "alterparam wpd = 1",
                      "reset", f"tran {RELEASE_STEP:g} {RELEASE_SPAN:g}"]
            lines += [f"let {name} = v({p}) - v({n})" for name, (p, n) in WHOLE_NODES.items()]
            lines += [f"wrdata whole_release_rng{rv}.dat {differences}"]
    lines += [".endc"]
    return "\n".join(lines)


def whole_levels(figures):
    """Differential DC level of every state node in both ranges, checking that
    each single-ended node sits near vcm."""
    levels = {}
    for rv, range_name in enumerate(RANGE_NAMES):
        for name in WHOLE_NODES:
            positive, negative = need(figures, [f"whole_op_{name}p_{rv}", f"whole_op_{name}n_{rv}"],
                                      "whole filter")
            for side, value in (("p", positive), ("n", negative)):
                if abs(value) > OUTPUT_LIMIT:
                    raise MeasureError(f"whole filter: {name}{side} sits {1e3 * value:.1f} mV from vcm "
                                       f"in the {range_name} range")
            levels[f"{name}_{range_name}"] = positive - negative
    return levels


def inplace_offsets(levels, params):
    """Each op-amp's input offset from its own nodes in the filter,
    vos = e - y / a0, averaged over both ranges."""
    offsets = {}
    for k in INTEGRATORS:
        values = [levels[f"e{k}_{r}"] - levels[f"y{k}_{r}"] / params[f"a0_{k}_{r}"] for r in RANGE_NAMES]
        offsets[f"vos_{k}"] = float(np.mean(values))
    return offsets


def read_table(path, columns, label):
    """Rows of numbers under a header line, with exactly the given column count."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{label}: unreadable line '{line.strip()}'") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{label}: unreadable line '{line.strip()}'")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{label}: {len(rows)} rows")
    return np.array(rows)


def release_record(folder, range_name):
    """Time and the six differential states of the transistor release run."""
    table = read_table(folder / f"whole_release_rng{RANGE_INDEX[range_name]}.dat", 1 + len(WHOLE_NODES),
                       f"release in the {range_name} range")
    time = table[:, 0]
    states = {name: table[:, index + 1] for index, name in enumerate(WHOLE_NODES)}
    return time, states


def hold_params(records):
    """The held state per volt of input, from the first sample of each release
    run, where pd is high."""
    params = {}
    for range_name, (time, states) in records.items():
        if time[0] != 0.0:
            raise MeasureError(f"release in the {range_name} range starts at {time[0]:g} s")
        for name, values in states.items():
            params[f"hold_{name}_{range_name}"] = float(values[0]) / RELEASE_INPUT
    return params


def release_settling(time, output):
    """Settling to SETTLE_TOLERANCE of the record's last value after release."""
    return settle_time(time, output - output[-1], SETTLE_TOLERANCE, RELEASE_AT)


def envelope_settling(time, output):
    """Time after release at which the envelope of a ringing error falls to
    SETTLE_TOLERANCE, interpolated in log amplitude between the last peak
    above the band and the next peak. A tail that does not ring back gives
    the crossing itself."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(output, dtype=float) - float(output[-1]))
    crossing = release_settling(time, output)
    after = np.nonzero(time >= RELEASE_AT)[0]
    inner = after[(after > 0) & (after < len(error) - 1)]
    peaks = inner[(error[inner] >= error[inner - 1]) & (error[inner] > error[inner + 1])]
    above = peaks[error[peaks] > SETTLE_TOLERANCE]
    if len(above) == 0:
        return crossing
    later = peaks[peaks > above[-1]]
    if len(later) == 0:
        return crossing
    first, second = above[-1], later[0]
    drop = math.log(error[first] / error[second])
    if drop <= 0.0:
        return crossing
    fraction = math.log(error[first] / SETTLE_TOLERANCE) / drop
    return float(time[first] + fraction * (time[second] - time[first]) - RELEASE_AT)


def read_sweep(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        try:
            rows.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'") from None
    if len(rows) < 10:
        raise MeasureError(f"{path.name}: {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def interp_db(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), gain))


# ---------------------------------------------------------------- model

def params_header(corner):
    return (f"# Model parameters at {corner}, generated by the model bench "
            f"(signoff sim signoff/aaf.toml model --corner {corner} --samples 0) through make model-params")


def write_params(path, params, corner):
    lines = [params_header(corner), f"r_source {SOURCE_OHM:.9g}"]
    lines += [f"{name} {value:.9g}" for name, value in sorted(params.items())]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, params_path, tones, offset=False, release=False):
    """Tone gains in dB, and with offset and release their records by range.
    The model runs without noise."""
    if not TONE_BINARY.is_file():
        raise MeasureError(f"{TONE_BINARY}: not built (make model)")
    tones_path = folder / "model_tones.txt"
    out_path = folder / "model_gains.txt"
    offset_path = folder / "model_offset.txt"
    release_path = folder / "model_release.txt"
    tones_path.write_text("".join(f"{RANGE_INDEX[r]} {f:.9g}\n" for r, f in tones))
    arguments = [str(TONE_BINARY), f"+aaf_params={params_path}", f"+tones={tones_path}", f"+out={out_path}",
                 "+aaf_noise=0"]
    if offset:
        arguments.append(f"+offset={offset_path}")
    if release:
        arguments.append(f"+release={release_path}")
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"model: no result in {MODEL_TIMEOUT_S} s") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model: exited with {result.returncode}, see model.log")
    gains = read_model_gains(out_path, len(tones))
    if not (offset or release):
        return gains
    records = {}
    if offset:
        records["offset"] = read_model_offsets(offset_path)
    if release:
        records["release"] = read_model_release(release_path)
    return gains, records


def read_model_offsets(path):
    """Output level with no input, by range."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    levels = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rv, level = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'") from None
        if len(words) != 2 or rv not in (0, 1) or not math.isfinite(level):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'")
        levels[RANGE_NAMES[rv]] = level
    if set(levels) != set(RANGE_NAMES):
        raise MeasureError(f"{path.name}: {len(levels)} ranges")
    return levels


def read_model_release(path):
    """Time and output after release, by range."""
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    rows = {name: [] for name in RANGE_NAMES}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            rv, time, level = int(words[0]), float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'") from None
        if len(words) != 3 or rv not in (0, 1) or not (math.isfinite(time) and math.isfinite(level)):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'")
        rows[RANGE_NAMES[rv]].append((time, level))
    records = {}
    for name, values in rows.items():
        if len(values) < 10:
            raise MeasureError(f"{path.name}: {len(values)} samples in the {name} range")
        data = np.array(values)
        records[name] = (data[:, 0], data[:, 1])
    return records


def read_model_gains(path, count):
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    gains = []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            gains.append(float(words[2]))
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line '{line.strip()}'") from None
    if len(gains) != count or not all(math.isfinite(gain) for gain in gains):
        raise MeasureError(f"{path.name}: {len(gains)} gains for {count} tones")
    return gains


def measured_edges(sweeps, ratio):
    """The transistors' edge in each range, from their -3 dB frequency."""
    return {name: ac_figures(*sweeps[name], ratio)["edge_hz"] for name in RANGE_NAMES}


def model_report(params, banks, sweeps, edges, modelled):
    """Model minus transistors at the edge and twice it, and the coupling ratios.

    modelled maps (range, frequency) to the model's gain in dB, and banks holds
    each bank's own capacitance in both ranges."""
    report = {}
    errors = {"edge": [], "2edge": []}
    for range_name in RANGE_NAMES:
        frequency, gain = sweeps[range_name]
        for label, target in (("edge", edges[range_name]), ("2edge", 2.0 * edges[range_name])):
            error = modelled[(range_name, target)] - interp_db(frequency, gain, target)
            report[f"err_{label}_{range_name}_db"] = error
            errors[label].append(error)
        report[f"edge_{range_name}_hz"] = edges[range_name]
    report["err_edge_db"] = max(abs(error) for error in errors["edge"])
    report["err_2edge_db"] = max(abs(error) for error in errors["2edge"])

    # Coupling against integrating capacitance in place, per range
    shares = []
    for bank, k in (("13", 1), ("31", 3)):
        ratios = {}
        for range_name in RANGE_NAMES:
            ratios[range_name] = params[f"c_{bank}_{range_name}"] / params[f"c_int{k}_{range_name}"]
            report[f"coupling_{bank}_{range_name}"] = ratios[range_name]
        shares.append(100.0 * abs(ratios["10k"] / ratios["40k"] - 1.0))
        report[f"coupling_{bank}_match_pct"] = shares[-1]
    report["coupling_match_pct"] = max(shares)

    # Each coupling bank in place must switch exactly four units' worth
    steps = []
    for bank in ("13", "31"):
        step = params[f"c_{bank}_10k"] / params[f"c_{bank}_40k"]
        report[f"bank_{bank}_step"] = step
        steps.append(100.0 * abs(step / RANGE_STEP - 1.0))
    report["bank_step_error_pct"] = max(steps)
    return report


def offset_report(levels, modelled):
    """Output offset of the model against the transistor filter, both ranges."""
    report = {}
    errors = []
    for range_name in RANGE_NAMES:
        transistor = levels[f"y3_{range_name}"]
        report[f"offset_{range_name}_mv"] = 1e3 * transistor
        report[f"offset_model_{range_name}_mv"] = 1e3 * modelled[range_name]
        errors.append(1e3 * abs(modelled[range_name] - transistor))
    report["offset_error_mv"] = max(errors)
    return report


def release_report(records, modelled):
    """Settling after power-down release, model against transistors, both ranges."""
    report = {}
    errors, crossings = [], []
    for range_name in RANGE_NAMES:
        time, states = records[range_name]
        transistor = release_settling(time, states["y3"])
        model_time, model_output = modelled[range_name]
        settled = release_settling(model_time, model_output)
        if transistor <= 0.0:
            raise MeasureError(f"release in the {range_name} range: the transistors never leave the band")
        report[f"settle_{range_name}_us"] = 1e6 * transistor
        report[f"settle_model_{range_name}_us"] = 1e6 * settled

        # The crossing jumps by half a ringing period when the band falls
        # between the two tails' last peaks, which a 1% difference in their
        # amplitude can do, so the row compares the envelopes' crossings.
        envelope = envelope_settling(time, states["y3"])
        envelope_model = envelope_settling(model_time, model_output)
        report[f"envelope_{range_name}_us"] = 1e6 * envelope
        report[f"envelope_model_{range_name}_us"] = 1e6 * envelope_model
        errors.append(100.0 * abs(envelope_model / envelope - 1.0))
        crossings.append(100.0 * abs(settled / transistor - 1.0))
    report["release_error_pct"] = max(errors)
    report["release_crossing_error_pct"] = max(crossings)
    return report


# Values that sit near zero are compared against a floor in place of their
# own size: offsets against 1 mV, held states against 0.05 V per volt.
PARAM_FLOORS = {"vos_": 1e-3, "hold_": 0.05}


def read_params_file(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no committed parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name}: unreadable line {number}") from None
        if len(words) != 2 or not math.isfinite(value) or words[0] in params:
            raise MeasureError(f"{path.name}: unreadable line {number}")
        params[words[0]] = value
    return params


def params_difference(measured, committed):
    """Largest relative difference in %, and the parameter that sets it."""
    if set(measured) != set(committed):
        extra = sorted(set(measured) ^ set(committed))
        raise MeasureError(f"committed parameters differ in their names: {', '.join(extra)}")
    worst, name = 0.0, ""
    for key, value in measured.items():
        floor = next((level for prefix, level in PARAM_FLOORS.items() if key.startswith(prefix)), 0.0)
        scale = max(abs(committed[key]), floor)
        if scale == 0.0:
            raise MeasureError(f"committed {key} is zero")
        difference = 100.0 * abs(value - committed[key]) / scale
        if difference >= worst:
            worst, name = difference, key
    return worst, name


def is_mismatch_sample(header):
    """A sample header switches the kit's mismatch on."""
    text = Path(header).read_text()
    return re.search(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\b", text, re.IGNORECASE | re.MULTILINE) is not None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def command_environment():
    """Run folder, corner header, cell netlist and corner name that signoff
    gives a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if folder is None or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "corner")


def bench():
    folder, header, netlist, corner = command_environment()
    ratio, nominal = load_design()
    sample = is_mismatch_sample(header)

    passives = run_spice(folder, "passives", deck_text(
        f"Vetleap model bench passives at {corner}", passives_body(), header, netlist,
        [ROOT / "spice/aaf_passives.spice"]))
    chains, banks, top = passive_params(passives)

    blocks = run_spice(folder, "integrators", deck_text(
        f"Vetleap model bench integrators at {corner}", integrators_body(), header, netlist,
        [ROOT / "spice/aaf_passives.spice", ROOT / "spice/aaf_int1.spice",
         ROOT / "spice/aaf_int2.spice", ROOT / "spice/aaf_int3.spice"]))
    params = dict(chains)
    params.update(integrator_params(blocks, banks, top))

    # Every ngspice run draws its own mismatch, so a sample's offsets are read
    # in the filter that the model is compared with, not in the block runs.
    whole = run_spice(folder, "whole", deck_text(
        f"Vetleap model bench whole filter at {corner}", whole_body(not sample), header, netlist,
        [ROOT / "benches/aaf_fixture.spice", ROOT / "benches/aaf_nodeset.spice"]))
    levels = whole_levels(whole)
    params.update(inplace_offsets(levels, params))
    sweeps = {name: read_sweep(folder / f"whole_rng{RANGE_INDEX[name]}.dat") for name in RANGE_NAMES}
    records = {}
    if not sample:
        records = {name: release_record(folder, name) for name in RANGE_NAMES}
        params.update(hold_params(records))
        spread = run_spice(folder, "spread", deck_text(
            f"Vetleap model bench offset spread at {corner}", spread_body(), spread_header(header, folder),
            netlist, []))
        params.update(spread_params(spread))
    else:
        # No release or spread run in a sample, so the corner's held state
        # and spread stand in
        committed = read_params_file(PARAMS_DIR / f"{corner}.txt")
        params.update({key: value for key, value in committed.items()
                       if key.startswith("hold_") or key == "vos_sigma"})

    params_path = folder / "aaf_model_params.txt"
    write_params(params_path, params, corner)

    # Edge tones, then a sweep for the datasheet
    edges = measured_edges(sweeps, ratio)
    tones = [(name, factor * edges[name]) for name in RANGE_NAMES for factor in (1.0, 2.0)]
    sweep = [(name, f) for name in RANGE_NAMES
             for f in nominal[name] * np.logspace(-1, math.log10(5), SWEEP_TONES)]
    gains, outputs = run_model(folder, params_path, tones + sweep, offset=True, release=not sample)
    modelled = dict(zip(tones + sweep, gains))

    report = model_report(params, banks, sweeps, edges, modelled)
    report.update(offset_report(levels, outputs["offset"]))
    if not sample:
        report.update(release_report(records, outputs["release"]))
        # A committed file that is missing or has other names leaves the
        # figure out, which fails its row and no other.
        try:
            difference, name = params_difference(read_params_file(params_path),
                                                 read_params_file(PARAMS_DIR / f"{corner}.txt"))
            report["params_diff_pct"] = difference
            print(f"largest difference from model/params/{corner}.txt: {name}", file=sys.stderr)
        except MeasureError as error:
            print(f"no parameter comparison: {error}", file=sys.stderr)
    for range_name in RANGE_NAMES:
        frequency, gain = sweeps[range_name]
        rows = [f"{f:.6g} {modelled[(name, f)]:.6f} {interp_db(frequency, gain, f):.6f}"
                for name, f in sweep if name == range_name]
        (folder / f"model_vs_transistors_{range_name}.dat").write_text(
            "freq_hz model_db transistor_db\n" + "\n".join(rows) + "\n")
    if not sample:
        report["vos_sigma_mv"] = 1e3 * params["vos_sigma"]
    for k in INTEGRATORS:
        report[f"gbw_{k}_40k_mhz"] = params[f"gbw_{k}_40k"] / 1e6
        report[f"a0_{k}_db"] = 20 * math.log10(params[f"a0_{k}_10k"])
        report[f"vos_{k}_mv"] = 1e3 * params[f"vos_{k}"]
        report[f"noise_{k}_40k_nv"] = 1e9 * params[f"noise_{k}_40k"]
        report[f"swing_{k}_v"] = min(params[f"y_max_{k}"], -params[f"y_min_{k}"])
    return report


def main():
    return print_figures("model.py", bench)


if __name__ == "__main__":
    sys.exit(main())
