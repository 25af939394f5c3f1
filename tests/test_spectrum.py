# ----------------------------------------------------------------------------
# test_spectrum.py     Spectrum figures of the sampled model
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAMS = ROOT / "model" / "params" / "tt.txt"
POINTS = 4096


def sine(amplitude, index, points=POINTS, phase=0.3):
    return amplitude * np.sin(2 * math.pi * index * np.arange(points) / points + phase)


def write_record(path, values, rate=spectrum.SAMPLE_RATE):
    lines = [f"{n / rate:.9e} {value:.17e}" for n, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- levels

def test_known_sine_reads_its_level():
    level = spectrum.level_db(sine(0.25, 101), 101)
    assert level == pytest.approx(20 * math.log10(0.25 / spectrum.FULL_SCALE), abs=0.01)


def test_twice_the_amplitude_reads_6_02_db_more():
    single = spectrum.level_db(sine(0.1, 333), 333)
    double = spectrum.level_db(sine(0.2, 333), 333)
    assert double - single == pytest.approx(6.02, abs=0.01)


def test_full_scale_sine_reads_0_dbfs_beside_an_offset():
    values = sine(spectrum.FULL_SCALE, 7) + 0.1
    assert spectrum.level_db(values, 7) == pytest.approx(0.0, abs=0.01)


def test_floor_of_white_noise():
    # Noise of rms sigma leaves 4 sigma^2 / N of peak power in every bin
    sigma = 1e-3
    noise = np.random.default_rng(1).normal(0.0, sigma, 65536)
    values = sine(0.5, 3277, points=65536) + noise
    expected = 10 * math.log10(4 * sigma ** 2 / 65536 / spectrum.FULL_SCALE ** 2)
    assert spectrum.floor_db(values, 3277) == pytest.approx(expected, abs=0.2)


def test_clean_sine_floor_is_numerical():
    assert spectrum.floor_db(sine(0.5, 327), 327) < -250


def test_level_refuses_a_bin_outside_the_spectrum():
    with pytest.raises(MeasureError):
        spectrum.level_db(sine(0.5, 11), POINTS)


# ---------------------------------------------------------------- tone plan

@pytest.mark.parametrize("name, range_index, input_hz, alias_hz", spectrum.CASES)
def test_tones_sit_on_odd_bins_and_land_in_band(name, range_index, input_hz, alias_hz):
    input_bin, read_bin = spectrum.case_bins(input_hz, alias_hz, spectrum.POINTS)
    assert input_bin % 2 == 1
    bin_width = spectrum.SAMPLE_RATE / spectrum.POINTS
    assert spectrum.bin_hz(input_bin, spectrum.POINTS) == pytest.approx(input_hz, abs=bin_width)
    edge_hz = 40e3 if range_index == 1 else 10e3
    assert spectrum.bin_hz(read_bin, spectrum.POINTS) <= edge_hz * 1.001


def test_out_of_band_tone_folds_onto_its_alias():
    points = 1024
    input_bin, read_bin = spectrum.case_bins(190e3, 10e3, points)
    values = sine(0.5, input_bin, points=points)
    assert spectrum.level_db(values, read_bin, reference=0.5) == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------- records

def test_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    values = sine(0.5, 9, points=256)
    write_record(path, values)
    assert np.allclose(spectrum.read_samples(path, 256), values, rtol=0, atol=1e-15)


def test_short_record_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sine(0.5, 9, points=256)[:200])
    with pytest.raises(MeasureError):
        spectrum.read_samples(path, 256)


@pytest.mark.parametrize("line", ["1.0e-05", "1.0e-05 0.1 0.2", "1.0e-05 volts", "1.0e-05 nan"])
def test_garbled_record_raises(tmp_path, line):
    path = tmp_path / "record.txt"
    write_record(path, sine(0.5, 9, points=16))
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        spectrum.read_samples(path, 16)


def test_record_at_another_rate_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sine(0.5, 9, points=64), rate=100e3)
    with pytest.raises(MeasureError):
        spectrum.read_samples(path, 64)


def test_missing_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_samples(tmp_path / "absent.txt", 64)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.run_case(tmp_path / "absent", PARAMS, tmp_path, "tone_10k", 0, 1e3, 64)


# ---------------------------------------------------------------- built model
# One short run of the binary that make test builds

@pytest.fixture(scope="module")
def built():
    if not spectrum.BINARY.is_file():
        pytest.fail(f"{spectrum.BINARY} is not built (make build/model/aaf_spectrum)")


def test_short_run_passes_a_band_tone(tmp_path, built):
    points = 256
    input_bin, read_bin = spectrum.case_bins(1e3, None, points)
    samples = spectrum.run_case(spectrum.BINARY, PARAMS, tmp_path, "tone_40k", 1,
                                spectrum.bin_hz(input_bin, points), points)
    assert spectrum.level_db(samples, read_bin) == pytest.approx(0.0, abs=0.4)
    assert spectrum.floor_db(samples, read_bin) < -200


def test_run_without_arguments_fails(tmp_path, built):
    result = subprocess.run([str(spectrum.BINARY), f"+aaf_params={PARAMS}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
