#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py             Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import settle  # noqa: E402
from measure import RANGE_NAMES, MeasureError, load_design, read_named  # noqa: E402

CONFIG = ROOT / "signoff" / "aaf.toml"
CONTROL = ROOT / "rtl" / "aaf_ctrl.sv"

# ---------------------------------------------------------------- ready delays
# Counts of aaf_ctrl at the highest clk, taken while rtl/aaf_ctrl.sv is absent
CLK_HZ = 1e6
READY_COUNTS = {"10k": 600, "40k": 160}

# ---------------------------------------------------------------- pictures
TYPICAL = "tt"
OFFSET_FIGURE = "offset.offset_mv"
FIGURE_SIZE = (6.0, 4.0)
WIDE_SIZE = (7.2, 4.0)
DPI = 100
PALETTE_COLORS = 64
LAYOUT_CELL = "aaf_int1"
LAYOUT_SIZE = (640, 540)
ERROR_FLOOR = 1e-6
RESPONSE_DB = (-80, 5)
PASSBAND_DB = (-1.5, 0.5)
RANGE_LABELS = {"10k": "10 kHz range", "40k": "40 kHz range"}
COLORS = ("#1f4e9c", "#2a9d4a", "#d0582a", "#8e44ad", "#b8860b", "#555555")


class PlotError(Exception):
    pass


class MissingInput(PlotError):
    def __init__(self, items):
        self.items = [str(item) for item in items]
        super().__init__("missing " + ", ".join(self.items))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def require(*paths):
    missing = [path for path in paths if not Path(path).is_file()]
    if missing:
        raise MissingInput(missing)


def read_record(path, scale, names):
    """Scale and named columns of an ngspice wrdata file with vector names."""
    require(path)
    try:
        return read_named(path, scale, names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def read_values(path):
    """Rows of a run's values.csv as (row, where, value, unit) tuples."""
    path = Path(path)
    require(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise PlotError(f"{path}: empty file")

    header = lines[0]
    try:
        columns = [header.index(name) for name in ("row", "where", "value", "unit")]
    except ValueError:
        raise PlotError(f"{path}: header {header} lacks row, where, value or unit") from None

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        row, where, value, unit = (fields[index] for index in columns)
        try:
            value = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {value!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: value is not finite")
        values.append((row, where, value, unit))
    return values


def sample_values(values, row, corner=TYPICAL):
    """Values and unit of one row over the mismatch samples of a corner, in sample order."""
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)")
    found = {}
    units = set()
    for name, where, value, unit in values:
        match = pattern.fullmatch(where)
        if name != row or match is None:
            continue
        index = int(match.group(1))
        if index in found:
            raise PlotError(f"row {row}: sample {index} appears twice")
        found[index] = value
        units.add(unit)

    if not found:
        raise MissingInput([f"row {row} at the {corner} mismatch samples"])
    if sorted(found) != list(range(1, len(found) + 1)):
        raise PlotError(f"row {row}: samples {sorted(found)} are not numbered 1 to {len(found)}")
    if len(units) != 1:
        raise PlotError(f"row {row}: samples in several units {sorted(units)}")
    return np.array([found[index] for index in sorted(found)]), units.pop()


def load_config(path=CONFIG):
    """Corners and specs of a sign-off configuration and the file that it includes."""
    path = Path(path)
    require(path)
    try:
        config = tomllib.loads(path.read_text())
        corners = list(config.get("corner", []))
        specs = list(config.get("spec", []))
        if "include" in config:
            included = tomllib.loads((ROOT / config["include"]).read_text())
            corners += included.get("corner", [])
            specs += included.get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not corners:
        raise PlotError(f"{path}: no corners")
    return [corner["name"] for corner in corners], specs


def sampled_spec(specs, figure):
    """The one spec that holds a figure over mismatch samples."""
    matches = [spec for spec in specs if spec.get("figure") == figure and "samples" in spec]
    if len(matches) != 1:
        raise PlotError(f"{len(matches)} specs hold {figure} over mismatch samples, one expected")
    return matches[0]


def ready_delays(path=CONTROL):
    """Ready delay of each range in seconds, and where it was read."""
    path = Path(path)
    if not path.is_file():
        return {name: count / CLK_HZ for name, count in READY_COUNTS.items()}, "constants of plots.py"

    text = path.read_text()
    delays = {}
    for name in RANGE_NAMES:
        counts = re.findall(rf"^\s*localparam\s+int\s+COUNT_{name.upper()}\s*=\s*(\d+)\s*;", text, re.MULTILINE)
        if len(counts) != 1:
            raise PlotError(f"{path}: no single localparam int COUNT_{name.upper()}")
        delays[name] = int(counts[0]) / CLK_HZ
    return delays, str(path)


# ----------------------------------------------------------------------------
# Settling error
# ----------------------------------------------------------------------------


def _record(time, output):
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(time) != len(output) or len(time) < 2:
        raise PlotError("the record needs matching time and output arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise PlotError("the record holds NaN or infinite values")
    return time, output


def _event_record(time, output, start):
    time, output = _record(time, output)
    if not time[0] <= start < time[-1]:
        raise PlotError(f"event at {start:g} s lies outside the record")
    return time, output


def error_against_final(time, output, start):
    """Time after the event and the magnitude of the output against its last value."""
    time, output = _event_record(time, output, start)
    after = time >= start
    return time[after] - start, np.abs(output[after] - output[-1])


def error_against_reference(time, output, reference_time, reference, start):
    """Time after the event and the magnitude of the output against a run without it."""
    time, output = _event_record(time, output, start)
    reference_time, reference = _record(reference_time, reference)
    if reference_time[-1] < time[-1] * (1 - 1e-9) or reference_time[0] > time[0]:
        raise PlotError("the reference run does not span the run")
    after = time >= start
    return time[after] - start, np.abs(output[after] - np.interp(time[after], reference_time, reference))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------


def _styles(corners):
    return {corner: {"color": COLORS[index % len(COLORS)], "linewidth": 1.0}
            for index, corner in enumerate(corners)}


def save_png(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette of 64 colours keeps the dense settling traces under 80 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLORS)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    return path


def plot_response(spec, out, corners):
    files = {(name, corner): spec / "ac" / corner / f"ac_{name}.dat"
             for name in RANGE_NAMES for corner in corners}
    require(*files.values())
    _, edges = load_design()
    styles = _styles(corners)

    written = []
    for name in RANGE_NAMES:
        figure, (full, band) = plt.subplots(1, 2, figsize=FIGURE_SIZE, constrained_layout=True)
        for corner in corners:
            frequency, columns = read_record(files[name, corner], "frequency", ("gain",))
            full.semilogx(frequency, columns["gain"], label=corner, **styles[corner])
            band.plot(1e-3 * frequency, columns["gain"], **styles[corner])

        full.set_ylim(*RESPONSE_DB)
        full.set_xlabel("Frequency (Hz)")
        full.set_ylabel("Differential gain (dB)")
        full.set_title(RANGE_LABELS[name], fontsize=10)
        full.legend(fontsize=7, loc="lower left")

        # Passband on a linear scale out to 30% beyond the edge, which is dotted
        band.axvline(1e-3 * edges[name], color="black", linestyle=":", linewidth=0.8)
        band.set_xlim(0.0, 1.3e-3 * edges[name])
        band.set_ylim(*PASSBAND_DB)
        band.set_xlabel("Frequency (kHz)")
        band.set_title("Passband", fontsize=10)
        for axes in (full, band):
            axes.grid(True, linewidth=0.3)
            axes.tick_params(labelsize=8)
        written.append(save_png(figure, out / f"response_{name}.png"))
    return written


def plot_noise(spec, out):
    files = {name: spec / "noise" / TYPICAL / f"noise_density_rng{index}.dat"
             for index, name in enumerate(RANGE_NAMES)}
    require(*files.values())

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    for index, name in enumerate(RANGE_NAMES):
        frequency, columns = read_record(files[name], "frequency", ("onoise_spectrum",))
        axes.loglog(frequency, columns["onoise_spectrum"], color=COLORS[index], linewidth=1.2,
                    label=RANGE_LABELS[name])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (V/\u221aHz)")
    axes.set_title(f"Differential output noise at {TYPICAL}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return [save_png(figure, out / "noise_density.png")]


def plot_offset(spec, out, specs):
    limit_spec = sampled_spec(specs, OFFSET_FIGURE)
    offsets, unit = sample_values(read_values(spec / "values.csv"), limit_spec["name"])
    if len(offsets) != limit_spec["samples"]:
        raise PlotError(f"row {limit_spec['name']}: {len(offsets)} samples, "
                        f"{limit_spec['samples']} expected")
    if unit != limit_spec.get("unit"):
        raise PlotError(f"row {limit_spec['name']}: unit {unit}, the spec has {limit_spec.get('unit')}")
    limit = float(limit_spec["max"])

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    top = 1.1 * max(limit, offsets.max())
    axes.hist(offsets, bins=np.arange(0.0, top + 0.5, 0.5), color=COLORS[0], edgecolor="white")
    axes.axvline(limit, color="#c0392b", linewidth=1.5, label=f"limit {limit:g} {unit}")
    axes.set_xlim(0.0, top)
    axes.set_xlabel(f"Differential output offset, worse range ({unit})")
    axes.set_ylabel("Mismatch samples")
    axes.set_title(f"Untrimmed offset, {len(offsets)} mismatch samples at {TYPICAL}", fontsize=10)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=8, loc="upper right")
    return [save_png(figure, out / "offset_histogram.png")]


# The range changes drawn, one for each direction, under the tone that
# settles slowest at the slow RC product
PLOTTED_CHANGES = ("range_tone_rc_slow", "range_40k_tone_rc_slow")


def plot_settling(spec, out, corners, delays):
    cases = {case[0]: case for case in settle.CASES}
    _, positive, negative = settle.OUTPUTS[-1]
    changes = [case for case in settle.RANGE_CASES if case[0] in PLOTTED_CHANGES]
    files = [spec / "startup" / corner / cases[case][1] for corner in corners for _, case in settle.RELEASE_CASES]
    files += [spec / "range" / corner / file for corner in corners
              for _, record, reference, _, _ in changes for file in (record, reference)]
    require(*files)
    styles = _styles(corners)

    figure, panels = plt.subplots(1, 4, figsize=WIDE_SIZE, sharey=True, constrained_layout=True)
    spans = []
    for panel, (name, case) in zip(panels, settle.RELEASE_CASES):
        file, start = cases[case][1], cases[case][2]
        for corner in corners:
            time, nodes = read_record(spec / "startup" / corner / file, "time", (positive, negative))
            after, error = error_against_final(time, nodes[positive] - nodes[negative], start)
            panel.semilogy(1e6 * after, np.maximum(error, ERROR_FLOOR), label=corner, **styles[corner])
        spans.append((panel, delays[name], after[-1]))
        panel.set_title(f"pd released, {RANGE_LABELS[name].removesuffix(' range')}", fontsize=8)

    # Each range change is timed by the count of the range it enters
    for change, (_, file, reference_file, start, level) in zip(panels[2:], changes):
        name = RANGE_NAMES[level]
        for corner in corners:
            time, columns = read_record(spec / "range" / corner / file, "time", ("vout",))
            reference_time, reference = read_record(spec / "range" / corner / reference_file,
                                                    "time", ("vout",))
            after, error = error_against_reference(time, columns["vout"], reference_time, reference["vout"],
                                                   start)
            change.semilogy(1e6 * after, np.maximum(error, ERROR_FLOOR), **styles[corner])
        spans.append((change, delays[name], after[-1]))
        change.set_title(f"rng changed to {RANGE_LABELS[name].removesuffix(' range')}", fontsize=8)

    # Each panel runs to twice its ready delay or to the end of the record,
    # and always a little past the delay so that its line stays in view.
    for panel, delay, end in spans:
        panel.axvline(1e6 * delay, color="black", linestyle=":", linewidth=1.0, label="ready delay")
        panel.axhline(settle.DM_TOLERANCE, color="#c0392b", linewidth=1.0,
                      label=f"{1e3 * settle.DM_TOLERANCE:g} mV")
        panel.set_ylim(ERROR_FLOOR, None)
        panel.set_xlim(0.0, 1e6 * max(min(2.0 * delay, end), 1.05 * delay))
        panel.set_xlabel("Time after event (\u00b5s)", fontsize=8)
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
    panels[0].set_ylabel("|Output error| (V)")
    figure.legend(*panels[0].get_legend_handles_labels(), loc="outside lower center", ncol=7, fontsize=7)
    return [save_png(figure, out / "ready_settling.png")]


def plot_model(spec, out, corners):
    files = {(name, corner): spec / "model" / corner / f"model_vs_transistors_{name}.dat"
             for name in RANGE_NAMES for corner in corners}
    require(*files.values())
    styles = _styles(corners)

    figure, panels = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True, constrained_layout=True)
    for panel, name in zip(panels, RANGE_NAMES):
        for corner in corners:
            frequency, columns = read_record(files[name, corner], "freq_hz", ("model_db", "transistor_db"))
            panel.semilogx(frequency, columns["transistor_db"], label=corner, **styles[corner])
            panel.semilogx(frequency, columns["model_db"], linestyle="--", **styles[corner])
        panel.set_title(RANGE_LABELS[name], fontsize=10)
        panel.set_xlabel("Frequency (Hz)")
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=8)
    panels[0].set_ylim(*RESPONSE_DB)
    panels[0].set_ylabel("Differential gain (dB)")
    panels[0].legend(fontsize=7, loc="lower left", title="solid: transistors, dashed: model",
                     title_fontsize=7)
    return [save_png(figure, out / "model_vs_transistors.png")]


def plot_layout_picture(gds, out):
    require(gds)

    # klayout is loaded only here, so the other plots and the tests do without it
    import plot_layout

    png = out / "aaf_int1_layout.png"
    try:
        plot_layout.plot(Path(gds), png, LAYOUT_CELL, *LAYOUT_SIZE, None)
    except SystemExit as error:
        raise PlotError(str(error.code)) from None
    return [png]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def _missing(items, run):
    """The missing inputs, those of the run folder relative to it."""
    inside, outside = [], []
    for item in items:
        try:
            inside.append(str(Path(item).relative_to(run)))
        except ValueError:
            outside.append(item)
    parts = []
    if inside:
        parts.append(f"missing in {run}: " + ", ".join(inside))
    if outside:
        parts.append("missing " + ", ".join(outside))
    return "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a finished sign-off run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/aaf"), help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--gds", type=Path, default=Path("build/layout/aaf_int1.gds"), help="INT1 layout")
    parser.add_argument("--skip-missing", action="store_true",
                        help="list the plots whose inputs are missing and exit 0 if nothing else failed")
    args = parser.parse_args(argv)

    spec = args.run / "spec"
    if not spec.is_dir():
        print(f"plots.py: {args.run}: no spec folder, not a sign-off run", file=sys.stderr)
        return 1
    try:
        corners, specs = load_config()
        delays, source = ready_delays()
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print("ready delays " + ", ".join(f"{1e6 * delays[name]:g} us" for name in RANGE_NAMES)
          + f" from {source}")

    plots = (
        ("response",              lambda: plot_response(spec, args.out, corners)),
        ("noise_density",         lambda: plot_noise(spec, args.out)),
        ("offset_histogram",      lambda: plot_offset(spec, args.out, specs)),
        ("ready_settling",        lambda: plot_settling(spec, args.out, corners, delays)),
        ("model_vs_transistors",  lambda: plot_model(spec, args.out, corners)),
        ("aaf_int1_layout",       lambda: plot_layout_picture(args.gds, args.out)),
    )
    skipped, failed = [], []
    for name, draw in plots:
        try:
            for path in draw():
                print(f"wrote {path}")
        except MissingInput as missing:
            listing = _missing(missing.items, args.run)
            if args.skip_missing:
                skipped.append(name)
                print(f"skipped {name}, {listing}")
            else:
                failed.append(name)
                print(f"plots.py: {name}: {listing}", file=sys.stderr)
        except (PlotError, MeasureError) as error:
            failed.append(name)
            print(f"plots.py: {name}: {error}", file=sys.stderr)
        finally:
            plt.close("all")

    if skipped:
        print("skipped for missing inputs: " + ", ".join(skipped))
    if failed:
        print("plots.py: not drawn: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
