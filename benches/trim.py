#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py               Trim code search and the trimmed response
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, OUTPUT_NODES, RANGE_NAMES, VALUES_PATH, _interp_log,  # noqa: E402
                     ac_figures, load_design, print_figures, read_wrdata)
from model import (OUTPUT_LIMIT, RANGE_INDEX, command_environment, deck_text, need,  # noqa: E402
                   run_spice)

ROOT = Path(__file__).resolve().parent.parent

SEARCH_TEMP_C = 27.0
SEARCH_RANGE = "40k"
ALIAS_BAND_HZ = (160e3, 1e6)
AC_SWEEP = "ac dec 100 10 2meg"

# Block runs
TRIM_CELLS = ("aaf_rin", "aaf_r11", "aaf_r12", "aaf_r21", "aaf_r23", "aaf_r32", "aaf_r33")
DRIVE_V = 0.05
LAG_HZ = 40e3
DRIVER_PORTS = "vdd 0 trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0"
CELL_BUS = "vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0"

TEMP_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
SUPPLY_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TEMP_OPTION = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------


def search_code(edge_of, target_hz, bits):
    """Successive approximation of the code on a -3 dB frequency that falls as
    the code rises, then the nearer of the last code above the target and the
    next code up.

    Returns the code and every frequency measured, by code, in the order run."""
    top = (1 << bits) - 1
    measured = {}

    def edge(code):
        if code not in measured:
            value = float(edge_of(code))
            if not (math.isfinite(value) and value > 0.0):
                raise MeasureError(f"code {code}: -3 dB frequency {value:g} Hz")
            measured[code] = value
        return measured[code]

    # A bit is kept while the edge is still above the target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if edge(trial) > target_hz:
            code = trial

    # The search stops on the last code above the target, up to a whole step
    # away, so the next code up is compared with it.
    candidates = [code] if code == top else [code, code + 1]
    best = min(candidates, key=lambda candidate: (abs(edge(candidate) / target_hz - 1.0), candidate))
    return best, measured


def table_code(table, code, temp_c, bits):
    """The 27 C code corrected by the temperature table at temp_c, within 0 to the top code."""
    top = (1 << bits) - 1
    try:
        offsets = table["offset"]
        keys = [key for key in offsets if abs(float(key) - temp_c) < 1e-6]
    except (KeyError, TypeError, ValueError, AttributeError):
        raise MeasureError("temperature table: unreadable") from None
    if len(keys) != 1:
        raise MeasureError(f"temperature table: no single entry for {temp_c:g} C")
    row = offsets[keys[0]]
    if not isinstance(row, list) or len(row) != top + 1:
        raise MeasureError(f"temperature table at {temp_c:g} C: {top + 1} offsets needed")
    offset = row[code]
    if not isinstance(offset, (int, float)) or not math.isfinite(offset) or offset != round(offset):
        raise MeasureError(f"temperature table at {temp_c:g} C: offset {offset!r} for code {code}")
    return min(max(code + int(round(offset)), 0), top)


def edge_error_pct(frequency, gain_db, ratio, edge_hz):
    """Measured -3 dB frequency over the nominal ratio, against the range's edge, in %."""
    return 100.0 * (ac_figures(frequency, gain_db, ratio)["edge_hz"] / edge_hz - 1.0)


def edge_report(label, sweeps, ratio, edges):
    """Signed error of each range and the worse magnitude."""
    report = {f"edge_{label}_{name}_pct": edge_error_pct(*sweeps[name], ratio, edges[name])
              for name in RANGE_NAMES}
    report[f"edge_{label}_pct"] = max(abs(report[f"edge_{label}_{name}_pct"]) for name in RANGE_NAMES)
    return report


def band_attenuation_db(frequency, gain_db, start_hz, stop_hz):
    """Low-frequency gain less the highest gain from start_hz to stop_hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not 0.0 < start_hz < stop_hz:
        raise MeasureError(f"band {start_hz:g} Hz to {stop_hz:g} Hz")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0.0) or not np.all(np.isfinite(gain_db)):
        raise MeasureError("AC sweep must rise in frequency and hold finite gains")
    if frequency[0] > start_hz or frequency[-1] < stop_hz:
        raise MeasureError(f"AC sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                           f"misses {start_hz:g} Hz to {stop_hz:g} Hz")
    window = (frequency >= start_hz) & (frequency <= stop_hz)
    levels = np.concatenate((gain_db[window], [_interp_log(frequency, gain_db, start_hz),
                                               _interp_log(frequency, gain_db, stop_hz)]))
    return float(gain_db[0] - np.max(levels))


def code_report(code, sweeps, ratio):
    """Ripple and attenuation of the worse range, and the -3 dB ratio, at one code."""
    figures = {name: ac_figures(*sweeps[name], ratio) for name in RANGE_NAMES}
    return {
        f"ripple_code{code}_db": max(figures[name]["ripple_db"] for name in RANGE_NAMES),
        f"atten_code{code}_db": min(figures[name]["atten_db"] for name in RANGE_NAMES),
        f"ratio_code{code}": figures["40k"]["f3db_hz"] / figures["10k"]["f3db_hz"],
    }


def step_figures(resistances):
    """Largest step error against the mean step and the least step, both in
    mean steps. A resistance that falls with the code gives negative steps."""
    values = np.asarray(resistances, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise MeasureError("a step table needs three or more positive resistances")
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean == 0.0:
        raise MeasureError("the resistance does not move with the code")
    relative = np.diff(values) / abs(mean)
    return float(np.max(np.abs(relative - 1.0))), float(np.min(relative))


def lag_mrad(admittance, reference):
    """Phase lag of an admittance beyond that of a reference, in mrad."""
    if admittance == 0 or reference == 0:
        raise MeasureError("no current to take a phase from")
    return float(1e3 * (np.angle(reference) - np.angle(admittance)))


def lag_codes(trim):
    """The ends of the code range and the nominal code."""
    return sorted({0, trim["nominal_code"], (1 << trim["bits"]) - 1})


def chain_units(code, trim):
    """Units in series at a code: the fixed chain and every segment whose bit is 1."""
    segments = trim["segment_units"]
    bits = len(segments)
    return trim["units_fixed"] + sum(units for index, units in enumerate(segments)
                                     if code >> (bits - 1 - index) & 1)


def check_operating_point(figures, label):
    """Every integrator output within OUTPUT_LIMIT of vcm, so a latched filter fails."""
    for _, positive, negative in OUTPUT_NODES:
        for node in (positive, negative):
            name = f"op_{label}_{node_tag(node)}"
            (level,) = need(figures, [name], label)
            if abs(level) > OUTPUT_LIMIT:
                raise MeasureError(f"{label}: {node} sits {1e3 * level:.1f} mV from vcm")


def block_report(figures, trim):
    """DNL and least step of every cell over all codes, and the trim's own lag
    at the lag codes against a plain chain of as many units."""
    report = {}
    codes = range(1 << trim["bits"])
    worst = []
    for cell in TRIM_CELLS:
        values = need(figures, [f"r_{cell}_{code}" for code in codes], "block run")
        dnl, least = step_figures(values)
        report[f"dnl_{cell}_steps"] = dnl
        report[f"least_step_{cell}"] = least
        worst.append((dnl, least))
    report["dnl_steps"] = max(dnl for dnl, _ in worst)
    report["least_step"] = min(least for _, least in worst)

    lags = []
    for cell in TRIM_CELLS:
        for code in lag_codes(trim):
            units = chain_units(code, trim)
            cell_re, cell_im = need(figures, [f"y_{cell}_{code}_re", f"y_{cell}_{code}_im"], "block run")
            plain_re, plain_im = need(figures, [f"plain_{cell}_{units}_re", f"plain_{cell}_{units}_im"],
                                      "block run")
            lag = lag_mrad(complex(cell_re, cell_im), complex(plain_re, plain_im))
            report[f"lag_{cell}_code{code}_mrad"] = lag
            lags.append(lag)
    report["lag_mrad"] = max(lags)
    return report


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def node_tag(node):
    return node[2:-1].split(".")[-1]


def temp_tag(temp_c):
    text = f"{temp_c:g}".replace(".", "p")
    return f"m{text[1:]}" if text.startswith("-") else text


def header_temperature(header):
    text = Path(header).read_text()
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1 or TEMP_OPTION.search(text):
        raise MeasureError(f"{header}: one .temp line and no temperature option expected")
    try:
        return float(lines[0])
    except ValueError:
        raise MeasureError(f"{header}: unreadable temperature {lines[0]!r}") from None


def header_supply(header):
    found = SUPPLY_LINE.findall(Path(header).read_text())
    if len(set(found)) != 1:
        raise MeasureError(f"{header}: no single supply parameter")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{header}: unreadable supply {found[0]!r}") from None


def header_at(header, folder, temp_c):
    """A copy of the corner's header with its temperature set to temp_c."""
    header_temperature(header)
    path = folder / f"header_{temp_tag(temp_c)}.spice"
    path.write_text(TEMP_LINE.sub(f".temp {temp_c:g}", Path(header).read_text()))
    return path


def response_body(runs):
    """Operating point and AC sweep of the whole filter for (label, code, range) runs."""
    lines = [
        "vinp   srcp  0  dc {vcm_level} ac 0.5",
        "vinn   srcn  0  dc {vcm_level} ac 0.5 180",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for label, code, range_name in runs:
        lines += [f"alterparam trim_code = {code}", f"alterparam rngv = {RANGE_INDEX[range_name]}",
                  "reset", "op"]
        for _, positive, negative in OUTPUT_NODES:
            for node in (positive, negative):
                name = f"op_{label}_{node_tag(node)}"
                lines += [f"let {name} = {node} - v(vcm)", f'echo "{name} = $&{name}"']
        lines += [AC_SWEEP, "let gain = db(v(outp) - v(outn))", f"wrdata {label}.dat gain"]
    lines.append(".endc")
    return "\n".join(lines)


def echo_complex(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']


def block_body(trim, unit_lengths, supply):
    """Every trimmed cell from vcm + DRIVE_V into an ammeter at vcm, its bus
    from a driver of its own, and plain chains of the same units for the lag."""
    bits = trim["bits"]
    codes = range(1 << bits)
    lines = [
        ".param vcm_level = {vdd/2}",
        "vsup   vdd    0  {vdd}",
        "vcmx   vcm    0  {vcm_level}",
        f"vdrive drive  0  dc {{vcm_level + {DRIVE_V:g}}} ac 1",
    ]

    # Trim pins through 1 kOhm. The code is set by altering the pin sources,
    # because a reset would rebuild every plain chain at each code.
    for bit in range(bits):
        lines += [f"vtrim{bit} trims{bit} 0 dc 0", f"rtrim{bit} trims{bit} trim{bit} 1k"]
    lines.append(f"xdrv {DRIVER_PORTS} aaf_trimdrv")

    # Trimmed cells
    for cell in TRIM_CELLS:
        lines += [f"x_{cell} drive b_{cell} {CELL_BUS} {cell}", f"vb_{cell} b_{cell} vcm 0"]

    # Plain chains without gates
    lag_units = sorted({chain_units(code, trim) for code in lag_codes(trim)})
    for cell in TRIM_CELLS:
        width, length = unit_lengths[cell]
        for units in lag_units:
            tag = f"{cell}_{units}"
            nodes = ["drive"] + [f"p_{tag}_{index}" for index in range(1, units)] + [f"q_{tag}"]
            lines += [f"xp_{tag}_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po "
                      f"w={width:g} l={length:g}" for index in range(units)]
            lines.append(f"vq_{tag} q_{tag} vcm 0")

    lines += [".control", "set num_threads=1", f"ac lin 1 {LAG_HZ:g} {LAG_HZ:g}"]
    for cell in TRIM_CELLS:
        for units in lag_units:
            lines += echo_complex(f"plain_{cell}_{units}", f"i(vq_{cell}_{units})")
    for code in codes:
        lines += [f"alter vtrim{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(bits)]
        lines.append("op")
        for cell in TRIM_CELLS:
            name = f"r_{cell}_{code}"
            lines += [f"let {name} = {DRIVE_V:g} / i(vb_{cell})", f'echo "{name} = $&{name}"']
        if code in lag_codes(trim):
            lines.append(f"ac lin 1 {LAG_HZ:g} {LAG_HZ:g}")
            for cell in TRIM_CELLS:
                lines += echo_complex(f"y_{cell}_{code}", f"i(vb_{cell})")
    lines.append(".endc")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


class Responses:
    """Whole-filter sweeps by temperature, code and range. Every sweep is run
    once, and the missing sweeps of one request share one deck."""

    def __init__(self, folder, header, netlist, corner):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.corner = corner
        self.headers = {}
        self.sweeps = {}
        self.decks = 0

    def get(self, temp_c, codes, ranges):
        wanted = [(code, name) for code in codes for name in ranges]
        missing = [(code, name) for code, name in wanted if (temp_c, code, name) not in self.sweeps]
        if missing:
            self._run(temp_c, missing)
        return {(code, name): self.sweeps[temp_c, code, name] for code, name in wanted}

    def ranges(self, temp_c, code):
        found = self.get(temp_c, [code], RANGE_NAMES)
        return {name: found[code, name] for name in RANGE_NAMES}

    def _run(self, temp_c, pairs):
        if temp_c not in self.headers:
            self.headers[temp_c] = header_at(self.header, self.folder, temp_c)
        tag = temp_tag(temp_c)
        runs = [(f"t{tag}_c{code}_{name}", code, name) for code, name in pairs]
        self.decks += 1
        name = f"response_{self.decks}_t{tag}"
        figures = run_spice(self.folder, name, deck_text(
            f"Vetleap trim bench response at {self.corner}, {temp_c:g} C", response_body(runs),
            self.headers[temp_c], self.netlist,
            [ROOT / "benches/aaf_fixture.spice", ROOT / "benches/aaf_nodeset.spice"]))
        for label, code, range_name in runs:
            check_operating_point(figures, label)
            frequency, (gain,) = read_wrdata(self.folder / f"{label}.dat", "frequency", 1)
            self.sweeps[temp_c, code, range_name] = (frequency, gain)


def load_trim(path=VALUES_PATH):
    """The derivation's trim entry and each cell's unit width and length."""
    try:
        values = json.loads(Path(path).read_text())
        trim = values["trim"]
        units = {cell: (float(values["resistors"][cell]["w_um"]), float(values["resistors"][cell]["l_um"]))
                 for cell in TRIM_CELLS}
        trim = {"bits": int(trim["bits"]), "nominal_code": int(trim["nominal_code"]),
                "units_fixed": int(trim["units_fixed"]),
                "segment_units": [int(units_) for units_ in trim["segment_units"]],
                "temperature_table": trim["temperature_table"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: cannot read the trim entry ({error})") from None
    if len(trim["segment_units"]) != trim["bits"]:
        raise MeasureError(f"{path}: {len(trim['segment_units'])} segments for {trim['bits']} bits")
    return trim, units


def bench():
    folder, header, netlist, corner = command_environment()
    corner_temp = header_temperature(header)
    if "SIGNOFF_TEMP" in os.environ and abs(float(os.environ["SIGNOFF_TEMP"]) - corner_temp) > 1e-6:
        raise MeasureError(f"{header} sets {corner_temp:g} C against SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']}")
    ratio, edges = load_design()
    trim, unit_lengths = load_trim()
    responses = Responses(folder, header, netlist, corner)

    # Code search at 27 C
    target = edges[SEARCH_RANGE] * ratio

    def f3db(code):
        sweep = responses.get(SEARCH_TEMP_C, [code], [SEARCH_RANGE])[code, SEARCH_RANGE]
        return ac_figures(*sweep, ratio)["f3db_hz"]

    code, searched = search_code(f3db, target, trim["bits"])
    report = {"trim_code": code, "search_runs": len(searched)}
    for tried, frequency in searched.items():
        report[f"search_code{tried}_pct"] = 100.0 * (frequency / target - 1.0)

    # Both ranges at the code, at 27 C, at the corner's temperature and with
    # the table, and the ends of the code range at 27 C. The ends are judged
    # at the typical corner alone, but every corner prints them, so that a
    # run at any corner gives every row its figure.
    corrected = table_code(trim["temperature_table"], code, corner_temp, trim["bits"])
    needed = {SEARCH_TEMP_C: {code}}
    needed.setdefault(corner_temp, set()).update({code, corrected})
    ends = (0, (1 << trim["bits"]) - 1)
    needed[SEARCH_TEMP_C].update(ends)
    for temp_c, codes in needed.items():
        responses.get(temp_c, sorted(codes), RANGE_NAMES)

    at_27c = responses.ranges(SEARCH_TEMP_C, code)
    at_temp = responses.ranges(corner_temp, code)
    report.update(edge_report("27c", at_27c, ratio, edges))
    report.update(edge_report("temp", at_temp, ratio, edges))
    report["table_code"] = corrected
    report.update(edge_report("table", responses.ranges(corner_temp, corrected), ratio, edges))

    for name in RANGE_NAMES:
        report[f"ripple_{name}_db"] = ac_figures(*at_temp[name], ratio)["ripple_db"]
    report["ripple_db"] = max(report[f"ripple_{name}_db"] for name in RANGE_NAMES)
    report["alias_atten_27c_db"] = band_attenuation_db(*at_27c["40k"], *ALIAS_BAND_HZ)
    report["alias_atten_temp_db"] = band_attenuation_db(*at_temp["40k"], *ALIAS_BAND_HZ)
    report["alias_atten_db"] = min(report["alias_atten_27c_db"], report["alias_atten_temp_db"])

    for end in ends:
        sweeps = responses.ranges(SEARCH_TEMP_C, end)
        report.update(code_report(end, sweeps, ratio))
        for name in RANGE_NAMES:
            report[f"edge_code{end}_{name}_pct"] = edge_error_pct(*sweeps[name], ratio, edges[name])
    report["response_decks"] = responses.decks

    # Resistor cells on their own at the corner
    body = block_body(trim, unit_lengths, header_supply(header))
    figures = run_spice(folder, "cells", deck_text(
        f"Vetleap trim bench resistor cells at {corner}", body, header, netlist, [ROOT / "spice/aaf_passives.spice"]))
    report.update(block_report(figures, trim))
    return report


def main():
    return print_figures("trim.py", bench)


if __name__ == "__main__":
    sys.exit(main())
