# ----------------------------------------------------------------------------
# test_model.py        Tests of the model and its bench
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

PARAMS = CASES / "model_params_tt.txt"


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            params[name] = float(value)
    return params


# ---------------------------------------------------------------- reference
# The model's state equations solved in the frequency domain, written apart
# from the model so that a sign or a factor in either shows.

def reference_gain_db(params, frequency, range_name):
    s = 2j * math.pi * frequency
    gain = [params[f"a0_{k}_{range_name}"]
            / (1 + s * params[f"a0_{k}_{range_name}"] / (2 * math.pi * params[f"gbw_{k}_{range_name}"]))
            for k in (1, 2, 3)]
    c = [params[f"c_int{k}_{range_name}"] for k in (1, 2, 3)]
    cp = [params[f"c_par{k}_{range_name}"] for k in (1, 2, 3)]
    c13, c31 = params[f"c_13_{range_name}"], params[f"c_31_{range_name}"]
    g = {name: 1.0 / params[name] for name in ("r_11", "r_12", "r_21", "r_23", "r_32", "r_33")}
    gin = 1.0 / (params["r_in"] + params["r_source"])

    # Unknowns e1, e2, e3 with y = A e; one row per virtual ground
    a1, a2, a3 = gain
    matrix = np.array([
        [-gin - g["r_11"] * (1 + a1) - g["r_12"] - s * (c[0] * (1 + a1) + c13 + cp[0]),
         -g["r_12"] * a2, s * c13 * a3],
        [g["r_21"] * a1, -g["r_21"] - g["r_23"] - s * (c[1] * (1 + a2) + cp[1]), -g["r_23"] * a3],
        [s * c31 * a1, g["r_32"] * a2,
         -g["r_32"] - g["r_33"] * (1 + a3) - s * (c[2] * (1 + a3) + c31 + cp[2])],
    ])
    e = np.linalg.solve(matrix, np.array([-gin, 0.0, 0.0]))
    return 20 * math.log10(abs(a3 * e[2]))


@pytest.fixture(scope="module")
def tone_binary():
    if not model.TONE_BINARY.is_file():
        pytest.fail(f"{model.TONE_BINARY} is not built (make model)")
    return model.TONE_BINARY


# ---------------------------------------------------------------- model

def test_model_matches_its_equations(tmp_path, tone_binary):
    params = read_params(PARAMS)
    tones = [("10k", 2e3), ("10k", 10e3), ("10k", 20e3), ("40k", 40e3), ("40k", 80e3), ("40k", 150e3)]
    gains = model.run_model(tmp_path, PARAMS, tones)
    for (range_name, frequency), gain in zip(tones, gains):
        assert gain == pytest.approx(reference_gain_db(params, frequency, range_name), abs=0.01)


def test_model_tracks_its_capacitance(tmp_path, tone_binary):
    # Twice the integrating capacitance halves every time constant's rate,
    # so the 40 kHz range then answers at 20 kHz as it did at 40 kHz.
    params = read_params(PARAMS)
    doubled = dict(params)
    for name in list(doubled):
        if name.startswith(("c_int", "c_13", "c_31", "c_par")):
            doubled[name] *= 2.0
    path = tmp_path / "doubled.txt"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in doubled.items()))
    (slow,) = model.run_model(tmp_path, path, [("40k", 40e3)])
    assert slow == pytest.approx(reference_gain_db(doubled, 40e3, "40k"), abs=0.01)
    assert slow < reference_gain_db(params, 40e3, "40k") - 10.0


def test_model_refuses_a_short_parameter_file(tmp_path, tone_binary):
    path = tmp_path / "short.txt"
    path.write_text("\n".join(PARAMS.read_text().splitlines()[:10]) + "\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, [("10k", 1e3)])


def test_model_refuses_a_garbled_line(tmp_path, tone_binary):
    path = tmp_path / "garbled.txt"
    path.write_text(PARAMS.read_text() + "c_int1_10k\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, [("10k", 1e3)])


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "TONE_BINARY", tmp_path / "absent")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, PARAMS, [("10k", 1e3)])


# ---------------------------------------------------------------- decks

def test_inline_drops_configured_cells():
    text = model.inline(CASES / "model_inline_top.spice", {"dropped"})
    assert ".subckt other" in text and ".subckt kept" in text
    assert "dropped" not in text.replace("model_inline", "")


def test_inline_fails_on_missing_include(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(".include absent.spice\n")
    with pytest.raises(MeasureError):
        model.inline(deck, set())


def test_read_figures_rejects_garbled_values():
    assert model.read_figures("r_in = 6.87e5\nnoise\n", "deck") == {"r_in": 6.87e5}
    with pytest.raises(MeasureError):
        model.read_figures("r_in = six\n", "deck")
    with pytest.raises(MeasureError):
        model.need({}, ["r_in"], "deck")


# ---------------------------------------------------------------- block figures

def passive_figures():
    figures = {name: value for name, value in zip(model.CHAINS, (1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 7e6))}
    for range_name, scale in (("10k", 4.0), ("40k", 1.0)):
        for bank, unit in (("int", 6e-12), ("13", 0.2e-12), ("31", 0.4e-12)):
            figures[f"bank_c_{bank}_{range_name}"] = scale * unit
            figures[f"bank_top_{bank}_{range_name}"] = scale * unit * 1.1
            figures[f"bank_g_{bank}_{range_name}"] = 0.0
    return figures


def test_passive_params_known_answer():
    chains, banks, top = model.passive_params(passive_figures())
    assert chains["r_in"] == pytest.approx(1e6) and chains["r_33"] == pytest.approx(7e6)
    assert banks["c_int_10k"] == pytest.approx(24e-12) and banks["c_13_40k"] == pytest.approx(0.2e-12)
    assert top["int_40k"] == pytest.approx(0.6e-12)


def test_passive_params_refuse_a_negative_bank():
    figures = passive_figures()
    figures["bank_c_13_10k"] = -figures["bank_c_13_10k"]
    with pytest.raises(MeasureError):
        model.passive_params(figures)


def integrator_figures(c_int, c_cpl, a0, gbw, c_in, top, offset=0.0):
    """Block-run figures of integrators that hold exactly the given values."""
    figures = {}
    for range_name, frequency in model.EDGE_HZ.items():
        for k, spec in model.INTEGRATORS.items():
            coupling = c_cpl if spec["coupled"] else 0.0
            figures[f"op_y{k}p_{range_name}"] = 1e-3
            figures[f"op_y{k}n_{range_name}"] = -1e-3
            figures[f"y_dc{k}_{range_name}"] = 0.1
            figures[f"e_dc{k}_{range_name}"] = offset + 0.1 / a0
            for run, label, f, y, c in (("main", "low", 1.0, 1.0, 0.0), ("main", "edge", frequency, 1.0, 0.0),
                                        ("coupled", "edge", frequency, 0.03, 1.0)):
                s = 2j * math.pi * f
                gain = a0 / (1 + s * a0 / (2 * math.pi * gbw))
                e = y / gain
                values = {"e": e, "y": y, "c": c if spec["coupled"] else 0.0, "amp": s * c_in * e,
                          "cell": s * (c_int * (e + y) + coupling * (e - c) + top * e)}
                for part, value in values.items():
                    figures[f"{part}{k}_{run}_{label}_{range_name}_re"] = complex(value).real
                    figures[f"{part}{k}_{run}_{label}_{range_name}_im"] = complex(value).imag
    return figures


def test_integrator_params_known_answer():
    banks = {f"c_{bank}_{r}": 0.2e-12 for bank in ("13", "31") for r in ("10k", "40k")}
    top = {f"{bank}_{r}": 0.5e-12 if bank == "int" else 0.0 for bank in ("int", "13", "31") for r in ("10k", "40k")}
    figures = integrator_figures(6.3e-12, 0.25e-12, 4500.0, 6.5e6, 0.4e-12, 0.5e-12, offset=2e-3)
    params = model.integrator_params(figures, banks, top)
    assert params["c_int1_40k"] == pytest.approx(6.3e-12, rel=1e-3)
    assert params["c_13_40k"] == pytest.approx(0.25e-12, rel=1e-3)
    assert params["c_31_10k"] == pytest.approx(0.25e-12, rel=1e-3)
    assert params["a0_2_10k"] == pytest.approx(4500.0, rel=1e-3)
    assert params["gbw_3_40k"] == pytest.approx(6.5e6, rel=1e-3)
    assert params["c_par2_40k"] == pytest.approx(0.9e-12, rel=1e-3)
    assert params["vos_1"] == pytest.approx(2e-3, rel=1e-3)


def test_integrator_params_refuse_an_inverted_amplifier():
    banks = {f"c_{bank}_{r}": 0.2e-12 for bank in ("13", "31") for r in ("10k", "40k")}
    top = {f"{bank}_{r}": 0.0 for bank in ("int", "13", "31") for r in ("10k", "40k")}
    figures = integrator_figures(6e-12, 0.2e-12, -4500.0, -6.5e6, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model.integrator_params(figures, banks, top)


def test_integrator_params_refuse_a_latched_output():
    banks = {f"c_{bank}_{r}": 0.2e-12 for bank in ("13", "31") for r in ("10k", "40k")}
    top = {f"{bank}_{r}": 0.0 for bank in ("int", "13", "31") for r in ("10k", "40k")}
    figures = integrator_figures(6e-12, 0.2e-12, 4500.0, 6.5e6, 0.0, 0.0)
    figures["op_y3n_40k"] = -0.9
    with pytest.raises(MeasureError):
        model.integrator_params(figures, banks, top)


# ---------------------------------------------------------------- report

def report_inputs(error_10k, error_40k):
    params = read_params(PARAMS)
    banks = {"c_13_10k": 0.92e-12, "c_13_40k": 0.23e-12, "c_31_10k": 1.7e-12, "c_31_40k": 0.4e-12}
    frequency = np.logspace(2, 6.3, 400)
    sweeps = {name: (frequency, -20 * np.log10(1 + frequency / (10e3 if name == "10k" else 40e3)))
              for name in ("10k", "40k")}
    edges = {"10k": 11e3, "40k": 45e3}
    modelled = {}
    for name, error in (("10k", error_10k), ("40k", error_40k)):
        f, gain = sweeps[name]
        for target in (edges[name], 2 * edges[name]):
            modelled[(name, target)] = model.interp_db(f, gain, target) + error
    return params, banks, sweeps, edges, modelled


def test_report_picks_the_worse_range_either_way():
    first = model.model_report(*report_inputs(0.3, -0.1))
    second = model.model_report(*report_inputs(0.1, -0.3))
    assert first["err_edge_db"] == pytest.approx(0.3, abs=1e-6)
    assert second["err_2edge_db"] == pytest.approx(0.3, abs=1e-6)
    assert first["err_edge_10k_db"] == pytest.approx(0.3, abs=1e-6)
    assert second["err_edge_40k_db"] == pytest.approx(-0.3, abs=1e-6)


def test_report_bank_step():
    report = model.model_report(*report_inputs(0.0, 0.0))
    assert report["bank_13_step"] == pytest.approx(4.0)
    assert report["bank_step_error_pct"] == pytest.approx(6.25)
    assert report["coupling_31_10k"] == pytest.approx(
        read_params(PARAMS)["c_31_10k"] / read_params(PARAMS)["c_int3_10k"])


def test_sweep_reader_fails_on_garbled_data(tmp_path):
    path = tmp_path / "whole_rng0.dat"
    path.write_text("frequency gain\n" + "".join(f"{10 * (i + 1)} -1.0\n" for i in range(20)) + "x y\n")
    with pytest.raises(MeasureError):
        model.read_sweep(path)
    with pytest.raises(MeasureError):
        model.read_sweep(tmp_path / "absent.dat")


def test_interp_outside_sweep_fails():
    with pytest.raises(MeasureError):
        model.interp_db(np.array([1.0, 10.0]), np.array([0.0, -1.0]), 20.0)


def test_bench_needs_its_environment(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert result.returncode != 0
