# ----------------------------------------------------------------------------
# test_leapfrog.py     Tests of the leapfrog derivation and its outputs
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import leapfrog  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def values():
    return leapfrog.derive()


@pytest.fixture(scope="module")
def model(values):
    return leapfrog.leapfrog_model(values["coefficients"])


# ----------------------------------------------------------------------------
# Expected table
# ----------------------------------------------------------------------------

TABLE = [
    (("ladder", "C1"), 1.4295),
    (("ladder", "C3"), 1.4295),
    (("ladder", "L2"), 1.0483),
    (("ladder", "C2"), 0.0795),
    (("nominal_ratio",), 1.179),
    (("scale", "y1"), 1.446),
    (("scale", "y2"), 1.100),
    (("scale", "y3"), 2.000),
    (("coefficients", "Gin"), 0.958),
    (("coefficients", "G11"), 0.663),
    (("coefficients", "G33"), 0.663),
    (("coefficients", "G12"), 0.871),
    (("coefficients", "G21"), 0.726),
    (("coefficients", "G23"), 0.525),
    (("coefficients", "G32"), 1.204),
    (("coefficients", "Cc13"), 0.0381),
    (("coefficients", "Cc31"), 0.0728),
    (("offset_gain", "int1"), 2.60),
    (("offset_gain", "int2"), 1.19),
    (("offset_gain", "int3"), 1.41),
    (("response", "stop_edge_fp"), 3.02),
    (("response", "zero_fp"), 3.46),
    (("response", "least_atten_from_3fp_db"), 41.4),
    (("response", "atten_38db_at_fp"), 2.86),
    (("poles", "slowest_real"), -0.315),
    (("poles", "slowest_imag"), 1.050),
    (("ranges", "10k", "tau_slowest_s"), 50.5e-6),
]


@pytest.mark.parametrize("keys, expected", TABLE, ids=[".".join(k) for k, _ in TABLE])
def test_table(values, keys, expected):
    item = values
    for key in keys:
        item = item[key]
    assert item == pytest.approx(expected, rel=0.005)


def test_ladder_terminations(values):
    assert values["ladder"]["RS"] == pytest.approx(1.0, rel=1e-9)
    assert values["ladder"]["RL"] == pytest.approx(1.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Response of the scaled model
# ----------------------------------------------------------------------------


def test_model_matches_prototype(model):
    numerator, denominator = leapfrog.prototype()
    omega = np.logspace(-2, 2, 400)
    _, expected = signal.freqs(numerator[::-1], denominator[::-1], omega)
    computed = leapfrog.state_response(model, omega)[2]
    assert np.max(np.abs(computed - expected)) < 1e-9


def test_ripple_and_stopband(values):
    response = values["response"]
    assert response["dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert response["ripple_db"] == pytest.approx(0.4, abs=1e-3)
    assert response["stopband_db"] == pytest.approx(42.0, abs=0.01)


def test_stopband_by_sweep(model):
    omega = np.linspace(3.0, 100.0, 20001)
    least = -np.max(leapfrog.output_gain_db(model, omega))
    assert least == pytest.approx(41.4, abs=0.05)
    beyond = omega[omega >= 3.03]
    assert -np.max(leapfrog.output_gain_db(model, beyond)) >= 42.0 - 0.01


def test_every_state_peaks_with_output(model):
    peaks = leapfrog.state_peaks(model)
    assert peaks == pytest.approx([1.0, 1.0, 1.0], rel=1e-4)


def test_f3db_ratio(values, model):
    ratio = values["nominal_ratio"]
    assert ratio == pytest.approx(1.179, rel=0.005)
    assert leapfrog.output_gain_db(model, ratio)[0] == pytest.approx(-3.0, abs=1e-6)
    assert np.all(leapfrog.output_gain_db(model, np.linspace(0, ratio * 0.999, 500)) > -3.0)
    for name, item in values["ranges"].items():
        assert item["f3db_hz"] == pytest.approx(item["fp_hz"] * ratio, rel=1e-12)


# ----------------------------------------------------------------------------
# Offset and settling
# ----------------------------------------------------------------------------


def test_offset_gain_closed_form(values):
    g = values["coefficients"]
    loop = g["G11"] * g["G23"] / g["G21"] + g["G12"] * g["G33"] / g["G32"]
    expected = [
        (g["Gin"] + g["G11"] + g["G12"]) / loop,
        (g["G21"] + g["G23"]) * g["G11"] / g["G21"] / loop,
        (g["G32"] + g["G33"]) * g["G12"] / g["G32"] / loop,
    ]
    computed = [values["offset_gain"][f"int{i}"] for i in (1, 2, 3)]
    assert computed == pytest.approx(expected, rel=1e-9)


def _simulated_settling(model, fp_hz, rc_factor):
    """Last time the output error exceeds the limit, by direct integration."""
    matrix, _ = leapfrog.system_matrix(model)
    scale = 2 * math.pi * fp_hz / rc_factor
    before = leapfrog.state_response(model, 1e3 / (4 * fp_hz) * rc_factor)[:, 0]
    after = leapfrog.state_response(model, 1e3 / fp_hz * rc_factor)[:, 0]
    step = linalg.expm(matrix * 1e-6 * scale)
    latest = 0.0
    for phase in np.linspace(0, 2 * math.pi, 24, endpoint=False):
        rotation = 0.5 * np.exp(1j * phase)
        error = np.real(before * rotation) / 4 - np.real(after * rotation)
        for microsecond in range(1, 700):
            error = step @ error
            if abs(error[2]) > 0.5e-3:
                latest = max(latest, microsecond * 1e-6)
    return latest


def test_settling_bounds_simulation(values, model):
    settling = values["settling"]
    nominal = settling["range_change_10k_s"]
    slow = settling["range_change_10k_slow_s"]
    assert slow / nominal == pytest.approx(1.269, rel=0.01)
    for envelope, factor in ((nominal, 1.0), (slow, 1.269)):
        simulated = _simulated_settling(model, 10e3, factor)
        half_ring = math.pi / (1.050 * 2 * math.pi * 10e3) * factor
        assert simulated <= envelope + 2e-6
        assert simulated >= envelope - half_ring


# ----------------------------------------------------------------------------
# Denormalised values
# ----------------------------------------------------------------------------


def test_resistor_targets(values):
    for cell, key in leapfrog.CHAINS:
        item = values["resistors"][cell]
        for name, rng in leapfrog.RANGES.items():
            target = 1.0 / (values["coefficients"][key] * rng["c0_f"] * 2 * math.pi * rng["fp_hz"])
            if key == "Gin":
                target -= 5e3
            assert item["target_ohm"] == pytest.approx(target, rel=1e-12)
        units = item["units"]
        assert item["unit_ohm"] <= 100e3
        assert item["target_ohm"] / (units - 1) > 100e3
        assert leapfrog.resistor_unit_ohm(item["l_um"]) * units == pytest.approx(
            item["target_ohm"], rel=1e-9)


def test_capacitor_units(values):
    expected = {"aaf_cint": 1.0, "aaf_cc13": 0.0381, "aaf_cc31": 0.0728}
    for cell, ratio in expected.items():
        item = values["capacitors"][cell]
        assert item["w_um"] == item["l_um"]
        units = item["units_per_group"]
        assert units * leapfrog.mim_capacitance(item["w_um"], item["l_um"]) == pytest.approx(
            ratio * 6e-12, rel=0.005)
        assert item["c_10k_f"] == pytest.approx(4 * item["c_40k_f"], rel=1e-12)


def test_capacitor_units_fit_the_generator(values):
    # The kit's MIM generator draws at most 30 um a side.
    assert values["capacitors"]["aaf_cint"]["units_per_group"] == 4
    assert values["capacitors"]["aaf_cint"]["w_um"] == pytest.approx(27.236, abs=0.01)
    for item in values["capacitors"].values():
        assert 5.0 < item["w_um"] <= 30.0


def test_resistor_chains_in_ngspice(values, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the resistor chains"
    assert SKY130_LIB.is_file(), f"{SKY130_LIB} is missing"

    cells = [cell for cell, _ in leapfrog.CHAINS]
    lines = [
        "* resistor chain check",
        f".lib {SKY130_LIB} tt",
        f".include {ROOT / 'spice' / 'aaf_passives.spice'}",
        ".temp 27",
    ]
    for cell in cells:
        lines += [f"v{cell} n{cell} 0 1", f"x{cell} n{cell} 0 0 {cell}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(v{cell})" for cell in cells]
    lines += [".endc", ".end"]
    deck = tmp_path / "chains.sp"
    deck.write_text("\n".join(lines) + "\n")

    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for cell in cells:
        found = re.search(rf"i\(v{cell}\)\s*=\s*(\S+)", run.stdout)
        assert found, f"no current for {cell}\n{run.stdout}"
        simulated = 1.0 / abs(float(found.group(1)))
        assert simulated == pytest.approx(values["resistors"][cell]["target_ohm"], rel=0.002)


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------


def test_generated_files_up_to_date():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "leapfrog.py"), "--check"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr


def test_check_detects_stale_file(tmp_path, monkeypatch):
    stale_json = tmp_path / "aaf_values.json"
    stale_spice = tmp_path / "aaf_passives.spice"
    stale_json.write_text(leapfrog.JSON_PATH.read_text().replace("1.42952", "1.42953", 1))
    stale_spice.write_text(leapfrog.SPICE_PATH.read_text())
    monkeypatch.setattr(leapfrog, "ROOT", tmp_path)
    monkeypatch.setattr(leapfrog, "JSON_PATH", stale_json)
    monkeypatch.setattr(leapfrog, "SPICE_PATH", stale_spice)
    assert leapfrog.main(["--check"]) == 1
    assert leapfrog.main([]) == 0
    assert leapfrog.main(["--check"]) == 0


def test_generated_headers(values):
    document = json.loads(leapfrog.JSON_PATH.read_text())
    assert "design/leapfrog.py" in document["generated_by"]
    assert document["nominal_ratio"] == pytest.approx(values["nominal_ratio"], rel=1e-5)
    head = leapfrog.SPICE_PATH.read_text().splitlines()[:5]
    assert any("Generated by design/leapfrog.py" in line for line in head)
