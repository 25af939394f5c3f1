#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py          Model spectra as the converter samples them
# ----------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from measure import MeasureError, print_figures  # noqa: E402
from plots import save_png  # noqa: E402

BINARY = ROOT / "build" / "model" / "aaf_spectrum"
PARAMS = ROOT / "model" / "params" / "tt.txt"
OUT_DIR = ROOT / "build" / "spectrum"
PLOT = ROOT / "doc" / "model_spectrum.png"
RUN_TIMEOUT_S = 1200
JOBS = 2

# ---------------------------------------------------------------- converter
# A full-scale sine spans the converter's 1 V differential range
SAMPLE_RATE = 200e3
POINTS = 65536
FULL_SCALE = 0.5
AMPLITUDE = 0.5
TIME_SLACK = 1e-12
FLOOR_DB = -400.0

# ---------------------------------------------------------------- cases
# Name, range, input target and alias target in Hz. Every tone sits on an
# odd FFT bin, so the record holds whole periods (coherent sampling, no
# window) and every sample meets the sine at a different phase. An
# out-of-band input at bin N - k is read at bin k after sampling.
CASES = (
    ("tone_10k",   0,  1e3,     None),
    ("tone_40k",   1,  1e3,     None),
    ("alias_10k",  0,  190e3,   10e3),
    ("alias_40k",  1,  170e3,   30e3),
)
RANGE_NAMES = ("10k", "40k")
RANGE_LABELS = {"10k": "10 kHz range", "40k": "40 kHz range"}

# ---------------------------------------------------------------- picture
FIGURE_SIZE = (6.0, 4.0)
PLOT_DB = (-360, 10)
COLORS = {"tone": "#1f4e9c", "alias": "#d0582a"}


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------


def odd_bin(frequency, points, rate=SAMPLE_RATE):
    """The odd FFT bin nearest to a frequency."""
    return 2 * int(round((frequency * points / rate - 1) / 2)) + 1


def case_bins(input_hz, alias_hz, points):
    """Input bin and the bin read after sampling, which differ only for an aliased tone."""
    if alias_hz is None:
        read = odd_bin(input_hz, points)
        return read, read
    read = odd_bin(alias_hz, points)
    return points - read, read


def bin_hz(index, points, rate=SAMPLE_RATE):
    return index * rate / points


def amplitudes(samples):
    """Single-sided peak amplitude of every bin, from DC to half the rate."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError(f"{np.size(samples)} samples are too few for a spectrum")
    values = np.abs(np.fft.rfft(samples)) / len(samples)
    values[1:] *= 2.0
    if len(samples) % 2 == 0:
        values[-1] /= 2.0
    return values


def level_db(samples, index, reference=FULL_SCALE):
    """The level of one bin in dB relative to a peak amplitude."""
    values = amplitudes(samples)
    if not 0 < index < len(values):
        raise MeasureError(f"bin {index} is outside the spectrum of {len(samples)} samples")
    if values[index] <= 0.0:
        raise MeasureError(f"bin {index} is empty")
    return 20.0 * math.log10(values[index] / reference)


def floor_db(samples, index, reference=FULL_SCALE):
    """Mean power of the bins other than DC and the tone, per bin, in dB relative to a peak amplitude."""
    values = amplitudes(samples)
    rest = np.delete(values, [0, index])
    power = float(np.mean(rest ** 2))
    if not power > 0.0:
        raise MeasureError("the spectrum holds nothing but its tone")
    return 10.0 * math.log10(power / reference ** 2)


def spectrum_db(samples, reference=FULL_SCALE):
    """Frequency and level in dB of every bin, with empty bins at FLOOR_DB."""
    values = amplitudes(samples)
    frequency = bin_hz(np.arange(len(values)), len(samples))
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(values / reference)
    return frequency, np.maximum(level, FLOOR_DB)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def read_samples(path, points, rate=SAMPLE_RATE):
    """The output samples of one run, checked for count, spacing and value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: not written")
    times = []
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line {number} '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path.name}: line {number} is not finite")
        times.append(time)
        values.append(value)
    if len(values) != points:
        raise MeasureError(f"{path.name}: {len(values)} samples, {points} expected")
    expected = np.arange(points) / rate
    if np.max(np.abs(np.asarray(times) - expected)) > TIME_SLACK:
        raise MeasureError(f"{path.name}: samples are not {1e6 / rate:g} us apart")
    return np.asarray(values)


def run_case(binary, params, folder, name, range_index, frequency, points, amplitude=AMPLITUDE, noise=False):
    binary = Path(binary)
    if not binary.is_file():
        raise MeasureError(f"{binary}: not built (make spectrum)")
    out_path = folder / f"{name}.txt"
    out_path.unlink(missing_ok=True)
    command = [str(binary), f"+aaf_params={Path(params).resolve()}", f"+range={range_index}",
               f"+freq={frequency!r}", f"+amplitude={amplitude!r}", f"+points={points}",
               f"+out={out_path.resolve()}", f"+aaf_noise={int(noise)}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: no result in {RUN_TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: exited with {result.returncode}, see {name}.log")
    return read_samples(out_path, points)


def write_dat(path, samples):
    frequency, level = spectrum_db(samples)
    lines = ["# frequency_hz level_dbfs"]
    lines += [f"{f:.6f} {db:.4f}" for f, db in zip(frequency, level)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------


def plot_spectra(records, path):
    """records maps a case name to its samples and input frequency."""
    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for axis, range_name in zip(axes, RANGE_NAMES):
        for kind in ("tone", "alias"):
            samples, frequency = records[f"{kind}_{range_name}"]
            spectrum_hz, level = spectrum_db(samples)
            label = f"{frequency / 1e3:.4g} kHz input" + (", aliased" if kind == "alias" else "")
            axis.plot(spectrum_hz / 1e3, level, color=COLORS[kind], linewidth=0.6, label=label)
        axis.set_ylim(*PLOT_DB)
        axis.set_ylabel("dBFS")
        axis.set_title(RANGE_LABELS[range_name], fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="center right", fontsize=7)
    axes[-1].set_xlim(0, SAMPLE_RATE / 2e3)
    axes[-1].set_xlabel("Frequency (kHz)")
    figure.tight_layout()
    save_png(figure, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def measure(args):
    args.out.mkdir(parents=True, exist_ok=True)
    plans = []
    for name, range_index, input_hz, alias_hz in CASES:
        input_bin, read_bin = case_bins(input_hz, alias_hz, args.points)
        plans.append((name, range_index, bin_hz(input_bin, args.points), read_bin))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_case, args.binary, args.params, args.out, name, range_index, frequency,
                               args.points, noise=args.noise)
                   for name, range_index, frequency, _ in plans]
        results = [future.result() for future in futures]

    figures = {}
    records = {}
    for (name, _, frequency, read_bin), samples in zip(plans, results):
        write_dat(args.out / f"{name}.dat", samples)
        records[name] = (samples, frequency)
        range_name = name.split("_")[1]
        if name.startswith("tone"):
            figures[f"tone_{range_name}_hz"] = frequency
            figures[f"tone_{range_name}_dbfs"] = level_db(samples, read_bin)
            figures[f"noise_floor_{range_name}_db"] = floor_db(samples, read_bin)
        else:
            figures[f"alias_{range_name}_input_hz"] = frequency
            figures[f"alias_{range_name}_hz"] = bin_hz(read_bin, args.points)
            figures[f"alias_{range_name}_db"] = level_db(samples, read_bin, reference=AMPLITUDE)

    if args.plot is not None:
        plot_spectra(records, args.plot)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectra of the filter model sampled at 200 kS/s.")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    parser.add_argument("--binary", type=Path, default=BINARY, help="built aaf_spectrum")
    parser.add_argument("--out", type=Path, default=OUT_DIR, help="folder for the records and .dat files")
    parser.add_argument("--plot", type=Path, default=PLOT, help="picture to draw")
    parser.add_argument("--points", type=int, default=POINTS, help="samples per record")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once")
    parser.add_argument("--noise", action="store_true", help="with the model's noise")
    args = parser.parse_args(argv)
    if args.points < 64 or args.jobs < 1:
        parser.error("--points must be at least 64 and --jobs at least 1")
    if not args.params.is_file():
        parser.error(f"{args.params}: no such parameter file")
    return print_figures("spectrum", lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
