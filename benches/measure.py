#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py           Figures from the filter benches' data files
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VALUES_PATH = ROOT / "design" / "aaf_values.json"

RANGE_NAMES = ("10k", "40k")
DROP_DB = 3.0
STOP_FROM_EDGE = 3.0
SWEEP_END_HZ = 1e6
STOP_TONE_MULTIPLE = 5.0
HARMONICS = 10
MIN_SWEEP_POINTS = 20
RELATIVE_SLACK = 1e-6
MIN_SOURCE_TONE = 1e-4
OUTPUT_LIMIT = 20e-3

# ---------------------------------------------------------------- idle benches
# Integrator outputs as the fixture's decks write them, and the windows the
# offset and power decks leave for averaging
VCM_NODE = "v(vcm)"
OUTPUT_NODES = (
    (1,  "v(xdut.y1p)",  "v(xdut.y1n)"),
    (2,  "v(xdut.y2p)",  "v(xdut.y2n)"),
    (3,  "v(outp)",      "v(outn)"),
)
OP_NODES = (
    (1,  "op_y1p",  "op_y1n"),
    (2,  "op_y2p",  "op_y2n"),
    (3,  "op_y3p",  "op_y3n"),
)
OFFSET_WINDOWS = {"10k": (500e-6, 600e-6), "40k": (150e-6, 200e-6)}
POWER_WINDOW = (100e-6, 200e-6)


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------


def read_table(path, scale):
    """Read an ngspice wrdata file with a header line; return the header and the rows.

    A scale of None takes the first column as it stands, as in a file written
    from an operating point, whose first column is whatever vector comes first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing data file")

    header = None
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if header is None:
                header = fields
                if _is_number(fields[0]):
                    raise MeasureError(f"{path}:{number}: header line of column names expected")
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None

    if header is None:
        raise MeasureError(f"{path}: empty file")
    if scale is not None and header[0].lower() != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected {scale!r}")
    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return header, data


def _scaled(path, scale, data):
    """Check that the scale rises and drop repeated time points."""
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0.0):
        raise MeasureError(f"{path}: {scale} must rise over two or more points")

    # ngspice can repeat a time point at a breakpoint, so the later copy is kept.
    repeated = np.diff(data[:, 0]) == 0.0
    if np.any(repeated):
        if scale != "time":
            raise MeasureError(f"{path}: repeated {scale} point")
        data = data[np.append(~repeated, True)]
    return data


def read_wrdata(path, scale, columns, exact=False):
    """Read an ngspice wrdata file with a header line; return scale and data columns."""
    header, data = read_table(path, scale)
    if len(header) < columns + 1 or (exact and len(header) != columns + 1):
        raise MeasureError(f"{path}: {columns} data columns needed, found {len(header) - 1}")
    data = _scaled(path, scale, data)
    return data[:, 0], [data[:, index + 1] for index in range(columns)]


def _column_index(path, header, names):
    lowered = [name.lower() for name in header[1:]]
    indices = []
    for name in names:
        if lowered.count(name.lower()) != 1:
            raise MeasureError(f"{path}: no single column named {name!r}")
        indices.append(lowered.index(name.lower()) + 1)
    return indices


def read_named(path, scale, names):
    """Scale and a dict of the named columns, found by the header."""
    header, data = read_table(path, scale)
    indices = _column_index(path, header, names)
    data = _scaled(path, scale, data)
    return data[:, 0], {name: data[:, index] for name, index in zip(names, indices)}


def read_point(path, names):
    """The named values of a one-row file written from an operating point."""
    header, data = read_table(path, None)
    if len(data) != 1:
        raise MeasureError(f"{path}: one row expected, found {len(data)}")
    indices = _column_index(path, header, names)
    return {name: float(data[0, index]) for name, index in zip(names, indices)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_design(path=VALUES_PATH):
    try:
        values = json.loads(Path(path).read_text())
        ratio = float(values["nominal_ratio"])
        edges = {name: float(values["ranges"][name]["fp_hz"]) for name in RANGE_NAMES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: cannot read the nominal ratio and edges ({error})") from None
    return ratio, edges


def data_dir():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


# ----------------------------------------------------------------------------
# AC response
# ----------------------------------------------------------------------------


def _interp_log(frequency, gain, target):
    return float(np.interp(math.log10(target), np.log10(frequency), gain))


def ac_figures(frequency, gain_db, ratio, sweep_end=SWEEP_END_HZ):
    """Reference, f-3dB, edge, ripple and stopband attenuation of one range."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(frequency) < MIN_SWEEP_POINTS:
        raise MeasureError(f"AC sweep has {len(frequency)} points, {MIN_SWEEP_POINTS} needed")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("AC sweep frequencies must be positive and rising")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("AC gain holds NaN or infinite values")
    if frequency[-1] < sweep_end * (1 - RELATIVE_SLACK):
        raise MeasureError(f"AC sweep ends at {frequency[-1]:g} Hz, before {sweep_end:g} Hz")

    reference = float(gain_db[0])

    # f-3dB, first crossing
    below = np.nonzero(gain_db <= reference - DROP_DB)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("AC gain never falls 3 dB below its low-frequency value")
    upper = below[0]
    span = np.log10(frequency[upper - 1:upper + 1])
    level = gain_db[upper - 1:upper + 1]
    fraction = (reference - DROP_DB - level[0]) / (level[1] - level[0])
    f3db = 10.0 ** (span[0] + fraction * (span[1] - span[0]))
    edge = f3db / ratio

    # Ripple up to the edge
    inside = gain_db[frequency <= edge]
    passband = np.append(inside, _interp_log(frequency, gain_db, edge))
    ripple = float(np.max(passband) - np.min(passband))

    # Stopband from three edges
    start = STOP_FROM_EDGE * edge
    if start >= sweep_end:
        raise MeasureError(f"stopband start {start:g} Hz lies beyond {sweep_end:g} Hz")
    window = (frequency >= start) & (frequency <= sweep_end)
    stopband = np.concatenate((gain_db[window], [_interp_log(frequency, gain_db, start),
                                                  _interp_log(frequency, gain_db, sweep_end)]))
    attenuation = reference - float(np.max(stopband))

    return {
        "reference_db": reference,
        "f3db_hz": float(f3db),
        "edge_hz": float(edge),
        "ripple_db": ripple,
        "atten_db": attenuation,
    }


def ac_report(sweeps, ratio, edges):
    """Figures of both ranges; sweeps maps range name to (frequency, gain_db)."""
    report = {}
    measured = {}
    for name in RANGE_NAMES:
        frequency, gain = sweeps[name]
        figures = ac_figures(frequency, gain, ratio)
        measured[name] = figures
        nominal = edges[name] * ratio
        report[f"ripple_{name}_db"] = figures["ripple_db"]
        report[f"atten_{name}_db"] = figures["atten_db"]
        report[f"f3db_{name}_hz"] = figures["f3db_hz"]
        report[f"f3db_{name}_err_pct"] = 100.0 * (figures["f3db_hz"] / nominal - 1.0)
    report["f3db_ratio"] = measured["40k"]["f3db_hz"] / measured["10k"]["f3db_hz"]
    return report


# ----------------------------------------------------------------------------
# Tone fits
# ----------------------------------------------------------------------------


def last_periods(time, values, f0, periods, highest):
    """Uniform resampling of the last whole periods of f0, end point left out."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if periods < 1:
        raise MeasureError("at least one period is needed")
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("waveform time must rise strictly")

    length = periods / f0
    start = time[-1] - length
    if start < time[0] - RELATIVE_SLACK * length:
        raise MeasureError(f"waveform spans {time[-1] - time[0]:g} s, "
                           f"{periods} periods of {f0:g} Hz need {length:g} s")

    # Four samples in every period of the highest tone, raw and resampled
    needed = math.ceil(4.0 * highest * length)
    found = np.count_nonzero(time >= start - RELATIVE_SLACK * length) - 1
    if found < needed:
        raise MeasureError(f"{found} samples in {periods} periods of {f0:g} Hz, "
                           f"{needed} needed for {highest:g} Hz")
    grid = np.linspace(start, time[-1], max(found, needed), endpoint=False)
    return grid, np.interp(grid, time, values)


def tone_amplitudes(time, values, frequencies, f0, periods):
    """Least-squares amplitudes of sines at the given frequencies, with a DC term."""
    frequencies = np.asarray(frequencies, dtype=float)
    grid, samples = last_periods(time, values, f0, periods, float(np.max(frequencies)))
    phase = 2.0 * np.pi * np.outer(grid - grid[0], frequencies)
    basis = np.hstack((np.cos(phase), np.sin(phase), np.ones((len(grid), 1))))
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = len(frequencies)
    return np.hypot(solution[:count], solution[count:2 * count])


def thd_db(time, values, f0, periods, harmonics=HARMONICS):
    """THD of harmonics 2 to `harmonics` against the fundamental."""
    amplitudes = tone_amplitudes(time, values, f0 * np.arange(1, harmonics + 1), f0, periods)
    if amplitudes[0] <= 0.0 or not np.isfinite(amplitudes[0]):
        raise MeasureError("no fundamental in the waveform")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0.0:
        return -math.inf
    return 20.0 * math.log10(distortion / amplitudes[0])


def tone_gains(time, source, output, f0, stop_hz, periods):
    """Gain in dB at f0 and at the stop tone, output over source."""
    frequencies = [f0, stop_hz]
    applied = tone_amplitudes(time, source, frequencies, f0, periods)
    received = tone_amplitudes(time, output, frequencies, f0, periods)
    if np.min(applied) <= MIN_SOURCE_TONE * np.max(applied):
        raise MeasureError("a tone is missing from the source")
    if np.any(received <= 0.0):
        raise MeasureError("a tone is missing from the output")
    gains = 20.0 * np.log10(received / applied)
    return float(gains[0]), float(gains[1])


def tones_report(gains):
    """Worst of both ranges; gains maps range name to (gain at f0, gain at the stop tone)."""
    report = {}
    for name in RANGE_NAMES:
        passband, stopband = gains[name]
        report[f"gain_error_{name}_db"] = abs(passband)
        report[f"stop_atten_{name}_db"] = passband - stopband
    report["gain_error_db"] = max(report[f"gain_error_{name}_db"] for name in RANGE_NAMES)
    report["stop_atten_db"] = min(report[f"stop_atten_{name}_db"] for name in RANGE_NAMES)
    return report


# ----------------------------------------------------------------------------
# Idle benches: offset, common mode, power and noise
# ----------------------------------------------------------------------------


def window_mean(time, values, start, end):
    """Time average over start to end, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("averaging needs matching time and value arrays of two or more points")
    if not end > start:
        raise MeasureError("an averaging window must have a positive length")
    if start < time[0] or end > time[-1] * (1 + RELATIVE_SLACK):
        raise MeasureError(f"window {start:g} s to {end:g} s lies outside the record")
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    level = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2) / (end - start))


def output_excursion(time, nodes, start, end, limit=OUTPUT_LIMIT):
    """Largest distance of an integrator output from vcm in the window, which must stay within limit.

    A latched filter has every output at a rail and a differential output near
    zero, so an offset or power figure read from it would pass."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} s to {end:g} s")
    vcm = nodes[VCM_NODE][inside]
    worst = max(float(np.max(np.abs(nodes[name][inside] - vcm)))
                for _, positive, negative in OUTPUT_NODES for name in (positive, negative))
    if worst > limit:
        raise MeasureError(f"an integrator output sits {1e3 * worst:.1f} mV from vcm, "
                           f"beyond {1e3 * limit:g} mV")
    return worst


def offset_report(records, windows=OFFSET_WINDOWS):
    """Offset and output common-mode error; records maps range name to (time, nodes)."""
    report = {}
    for name in RANGE_NAMES:
        time, nodes = records[name]
        start, end = windows[name]
        report[f"out_dev_{name}_mv"] = 1e3 * output_excursion(time, nodes, start, end)
        output = nodes[OUTPUT_NODES[-1][1]] - nodes[OUTPUT_NODES[-1][2]]
        report[f"offset_{name}_mv"] = 1e3 * abs(window_mean(time, output, start, end))
        for integrator, positive, negative in OUTPUT_NODES:
            common = (nodes[positive] + nodes[negative]) / 2 - nodes[VCM_NODE]
            report[f"cm_error_int{integrator}_{name}_mv"] = 1e3 * abs(window_mean(time, common, start, end))
    report["offset_mv"] = max(report[f"offset_{name}_mv"] for name in RANGE_NAMES)
    report["cm_error_mv"] = max(report[f"cm_error_int{integrator}_{name}_mv"]
                                for integrator, _, _ in OUTPUT_NODES for name in RANGE_NAMES)
    return report


def power_report(records, window=POWER_WINDOW):
    """Supply power with the bias current; records maps range name to (time, nodes)."""
    report = {}
    start, end = window
    for name in RANGE_NAMES:
        time, nodes = records[name]
        report[f"out_dev_{name}_mv"] = 1e3 * output_excursion(time, nodes, start, end)
        power = window_mean(time, nodes["supply"] * nodes["v(vdd)"], start, end)
        if power <= 0.0:
            raise MeasureError(f"supply power of the {name} range is {power:g} W, not positive")
        report[f"power_{name}_uw"] = 1e6 * power
    report["power_uw"] = max(report[f"power_{name}_uw"] for name in RANGE_NAMES)
    return report


def point_excursion(point, name, limit=OUTPUT_LIMIT):
    """Largest distance of an integrator output from vcm at an operating point, within limit."""
    worst = max(abs(point[output] - point["op_vcm"])
                for _, positive, negative in OP_NODES for output in (positive, negative))
    if worst > limit:
        raise MeasureError(f"{name} range: an integrator output sits {1e3 * worst:.1f} mV from vcm, "
                           f"beyond {1e3 * limit:g} mV")
    return worst


def read_operating_points(pattern):
    """Operating point of each range from files named by pattern with the range index."""
    names = ["op_vcm"] + [output for _, positive, negative in OP_NODES for output in (positive, negative)]
    return {name: read_point(data_dir() / pattern.format(index), names) for index, name in enumerate(RANGE_NAMES)}


def noise_report(points, totals, limit=OUTPUT_LIMIT):
    """Output noise of both ranges; points holds the operating point and totals the noise in Vrms."""
    report = {}
    for name in RANGE_NAMES:
        worst = point_excursion(points[name], name, limit)
        if not totals[name] > 0.0:
            raise MeasureError(f"{name} range: output noise {totals[name]:g} V is not positive")
        report[f"op_dev_{name}_mv"] = 1e3 * worst
        report[f"noise_{name}_uvrms"] = 1e6 * totals[name]
    report["noise_uvrms"] = max(report[f"noise_{name}_uvrms"] for name in RANGE_NAMES)
    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def run_ac(args):
    ratio, edges = load_design()
    report = {f"op_dev_{name}_mv": 1e3 * point_excursion(point, name)
              for name, point in read_operating_points("ac_rng{}_op.dat").items()}
    sweeps = {}
    for name in RANGE_NAMES:
        frequency, (gain,) = read_wrdata(data_dir() / f"ac_{name}.dat", "frequency", 1)
        sweeps[name] = (frequency, gain)
    report.update(ac_report(sweeps, ratio, edges))
    return report


def run_thd(args):
    time, (output,) = read_wrdata(data_dir() / "thd.dat", "time", 1)
    return {"thd_db": thd_db(time, output, args.f0, args.periods)}


def run_tones(args):
    _, edges = load_design()
    gains = {}
    for name in RANGE_NAMES:
        time, (source, output) = read_wrdata(data_dir() / f"tran_{name}.dat", "time", 2)
        stop_hz = STOP_TONE_MULTIPLE * edges[name]
        gains[name] = tone_gains(time, source, output, args.f0, stop_hz, args.periods)
    return tones_report(gains)


def _range_files(prefix, names):
    nodes = [VCM_NODE] + [name for _, positive, negative in OUTPUT_NODES for name in (positive, negative)]
    return {range_name: read_named(data_dir() / f"{prefix}_rng{index}.dat", "time", list(names) + nodes)
            for index, range_name in enumerate(RANGE_NAMES)}


def run_offset(args):
    return offset_report(_range_files("offset", ()))


def run_power(args):
    return power_report(_range_files("power", ("supply", "v(vdd)")))


def run_noise(args):
    points = read_operating_points("noise_rng{}_op.dat")
    totals = {name: read_point(data_dir() / f"noise_rng{index}.dat", ["output_total"])["output_total"]
              for index, name in enumerate(RANGE_NAMES)}
    return noise_report(points, totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print bench figures from ngspice data files.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ac", help="ripple, attenuation and -3 dB figures of both ranges")
    commands.add_parser("offset", help="output offset and common-mode error, worse range")
    commands.add_parser("power", help="supply power of both ranges")
    commands.add_parser("noise", help="output noise of both ranges")
    for name, text in (("thd", "THD of the output tone"),
                       ("tones", "passband gain and stop-tone rejection of both ranges")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--f0", type=float, default=1000.0, help="tone frequency in Hz")
        command.add_argument("--periods", type=int, required=True,
                             help="whole periods of f0 at the end of the run")
    args = parser.parse_args(argv)

    handlers = {"ac": run_ac, "thd": run_thd, "tones": run_tones,
                "offset": run_offset, "power": run_power, "noise": run_noise}
    return print_figures(f"measure.py {args.command}", lambda: handlers[args.command](args))


def print_figures(label, compute):
    """Print the figures as name = value lines, or the error and exit code 1."""
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
