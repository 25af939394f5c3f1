# ----------------------------------------------------------------------------
# test_model.py        Tests of the model and its bench
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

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

def network(params, frequency, range_name):
    """Laplace variable, op-amp gains, capacitances and conductances of one range."""
    s = 2j * math.pi * frequency
    gain = [params[f"a0_{k}_{range_name}"]
            / (1 + s * params[f"a0_{k}_{range_name}"] / (2 * math.pi * params[f"gbw_{k}_{range_name}"]))
            for k in (1, 2, 3)]
    c = [params[f"c_int{k}_{range_name}"] for k in (1, 2, 3)]
    cp = [params[f"c_par{k}_{range_name}"] for k in (1, 2, 3)]
    c13, c31 = params[f"c_13_{range_name}"], params[f"c_31_{range_name}"]
    g = {name: 1.0 / params[name] for name in ("r_11", "r_12", "r_21", "r_23", "r_32", "r_33")}
    gin = 1.0 / (params["r_in"] + params["r_source"])
    return s, gain, c, cp, c13, c31, g, gin


def reference_gain_db(params, frequency, range_name):
    s, gain, c, cp, c13, c31, g, gin = network(params, frequency, range_name)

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


def integrator_figures(c_int, c_cpl, a0, gbw, c_in, top, swing=(1.2, -1.1)):
    """Block-run figures of integrators that hold exactly the given values."""
    figures = {}
    for k in model.INTEGRATORS:
        figures[f"swing_{k}_up"], figures[f"swing_{k}_down"] = swing
    for range_name, frequency in model.EDGE_HZ.items():
        for k, spec in model.INTEGRATORS.items():
            coupling = c_cpl if spec["coupled"] else 0.0
            figures[f"op_y{k}p_{range_name}"] = 1e-3
            figures[f"op_y{k}n_{range_name}"] = -1e-3
            figures[f"noise_{k}_{range_name}"] = (100e-9 if range_name == "10k" else 150e-9) * k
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
    figures = integrator_figures(6.3e-12, 0.25e-12, 4500.0, 6.5e6, 0.4e-12, 0.5e-12)
    params = model.integrator_params(figures, banks, top)
    assert params["c_int1_40k"] == pytest.approx(6.3e-12, rel=1e-3)
    assert params["c_13_40k"] == pytest.approx(0.25e-12, rel=1e-3)
    assert params["c_31_10k"] == pytest.approx(0.25e-12, rel=1e-3)
    assert params["a0_2_10k"] == pytest.approx(4500.0, rel=1e-3)
    assert params["gbw_3_40k"] == pytest.approx(6.5e6, rel=1e-3)
    assert params["c_par2_40k"] == pytest.approx(0.9e-12, rel=1e-3)
    assert params["noise_3_40k"] == pytest.approx(450e-9)
    assert params["noise_1_10k"] == pytest.approx(100e-9)
    assert (params["y_max_2"], params["y_min_2"]) == (1.2, -1.1)


def test_swing_takes_either_order():
    figures = {"swing_1_up": -0.9, "swing_1_down": 1.3}
    assert model.swing_params(figures, 1) == {"y_max_1": 1.3, "y_min_1": -0.9}
    figures = {"swing_1_up": 1.3, "swing_1_down": -0.9}
    assert model.swing_params(figures, 1) == {"y_max_1": 1.3, "y_min_1": -0.9}


def test_swing_refuses_an_output_that_did_not_move():
    with pytest.raises(MeasureError):
        model.swing_params({"swing_2_up": 0.05, "swing_2_down": -1.0}, 2)
    with pytest.raises(MeasureError):
        model.swing_params({"swing_2_up": 1.0}, 2)


def test_integrator_params_refuse_missing_noise():
    banks = {f"c_{bank}_{r}": 0.2e-12 for bank in ("13", "31") for r in ("10k", "40k")}
    top = {f"{bank}_{r}": 0.0 for bank in ("int", "13", "31") for r in ("10k", "40k")}
    figures = integrator_figures(6e-12, 0.2e-12, 4500.0, 6.5e6, 0.0, 0.0)
    figures["noise_2_40k"] = 0.0
    with pytest.raises(MeasureError):
        model.integrator_params(figures, banks, top)
    del figures["noise_2_40k"]
    with pytest.raises(MeasureError):
        model.integrator_params(figures, banks, top)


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


def test_report_bank_step_takes_the_worse_bank_in_place():
    # The lone banks switch exactly 4:1; the in-place values decide
    params, banks, *rest = report_inputs(0.0, 0.0)
    for first, second in (("13", "31"), ("31", "13")):
        params = dict(params)
        params[f"c_{first}_10k"], params[f"c_{first}_40k"] = 0.92e-12, 0.23e-12
        params[f"c_{second}_10k"], params[f"c_{second}_40k"] = 1.7e-12, 0.4e-12
        report = model.model_report(params, banks, *rest)
        assert report[f"bank_{first}_step"] == pytest.approx(4.0)
        assert report[f"bank_{second}_step"] == pytest.approx(4.25)
        assert report["bank_step_error_pct"] == pytest.approx(6.25)
    assert report["coupling_31_10k"] == pytest.approx(0.92e-12 / params["c_int3_10k"])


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


# ---------------------------------------------------------------- offset, noise, limits and power-down
# A second solution of the state equations, with each op-amp's offset and
# each block's noise source, found from the residuals of the three virtual
# grounds, which are linear in their voltages.

def reference_output(params, frequency, range_name, vin=0.0, drift=(0.0, 0.0, 0.0), vos=None):
    vos = [params[f"vos_{k}"] for k in (1, 2, 3)] if vos is None else vos
    s, gain, c, cp, c13, c31, g, gin = network(params, frequency, range_name)

    def residuals(e):
        y = [gain[k] * (e[k] - vos[k]) for k in range(3)]
        return np.array([
            gin * (vin + drift[0] - e[0]) + g["r_11"] * (-y[0] - e[0]) + g["r_12"] * (-y[1] - e[0])
            - s * c[0] * (e[0] + y[0]) + s * c13 * (y[2] - e[0]) - s * cp[0] * e[0],
            g["r_21"] * (y[0] + drift[1] - e[1]) + g["r_23"] * (-y[2] - e[1])
            - s * c[1] * (e[1] + y[1]) - s * cp[1] * e[1],
            g["r_32"] * (y[1] + drift[2] - e[2]) + g["r_33"] * (-y[2] - e[2])
            - s * c[2] * (e[2] + y[2]) + s * c31 * (y[0] - e[2]) - s * cp[2] * e[2],
        ])

    base = residuals(np.zeros(3, dtype=complex))
    jacobian = np.column_stack([residuals(np.eye(3, dtype=complex)[k]) - base for k in range(3)])
    e = np.linalg.solve(jacobian, -base)
    return gain[2] * (e[2] - vos[2])


def write_case(path, params):
    path.write_text("".join(f"{name} {value:.12g}\n" for name, value in params.items()))
    return path


def test_reference_agrees_with_the_first_one():
    params = read_params(PARAMS)
    for frequency in (3e3, 11e3, 25e3):
        expected = reference_gain_db(params, frequency, "10k")
        assert 20 * math.log10(abs(reference_output(params, frequency, "10k", vin=1.0))) == \
            pytest.approx(expected, abs=1e-9)


def test_model_offset_follows_each_op_amp(tmp_path, tone_binary):
    params = read_params(PARAMS)
    params.update({"vos_1": 2e-3, "vos_2": -1e-3, "vos_3": 1e-3})
    path = write_case(tmp_path / "offsets.txt", params)
    _, outputs = model.run_model(tmp_path, path, [("10k", 1e3)], offset=True)
    for range_name in ("10k", "40k"):
        expected = reference_output(params, 0.0, range_name).real
        assert abs(expected) > 1e-3
        assert outputs["offset"][range_name] == pytest.approx(expected, rel=1e-3)


def test_offset_plusargs_replace_the_file(tmp_path, tone_binary):
    params = read_params(PARAMS)
    params.update({"vos_1": 0.0, "vos_2": 0.0, "vos_3": 0.0})
    path = write_case(tmp_path / "zero.txt", params)
    (tmp_path / "tones.txt").write_text("0 1000\n")
    subprocess.run([str(tone_binary), f"+aaf_params={path}", "+tones=tones.txt", "+out=gains.txt",
                    "+offset=offset.txt", "+aaf_noise=0", "+aaf_vos2_mv=1.5"],
                   cwd=tmp_path, check=True, capture_output=True)
    levels = model.read_model_offsets(tmp_path / "offset.txt")
    expected = reference_output(params, 0.0, "10k", vos=[0.0, 1.5e-3, 0.0]).real
    assert levels["10k"] == pytest.approx(expected, rel=1e-3)
    assert abs(expected) > 1e-3


# ---------------------------------------------------------------- offsets chosen at run time
# The model's generator written again, so that a seed's draw is known

MASK = (1 << 64) - 1


def drawn_offsets(seed, sigma):
    state = (0x9E3779B97F4A7C15 ^ seed) & MASK

    def uniform():
        nonlocal state
        state ^= state >> 12
        state ^= (state << 25) & MASK
        state ^= state >> 27
        return (float(((state * 0x2545F4914F6CDD1D) & MASK) >> 11) + 0.5) / 2.0 ** 53

    offsets = []
    for _ in range(3):
        radius, angle = uniform(), uniform()
        offsets.append(sigma * math.sqrt(-2.0 * math.log(radius)) * math.cos(2.0 * math.pi * angle))
    return offsets


def run_offsets(tmp_path, tone_binary, params_path, *options):
    """Offsets that the model reports in mV, and its output level by range."""
    (tmp_path / "tones.txt").write_text("0 1000\n")
    result = subprocess.run([str(tone_binary), f"+aaf_params={params_path}", "+tones=tones.txt",
                             "+out=gains.txt", "+offset=offset.txt", "+aaf_noise=0", *options],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("aaf_model: offsets")]
    assert len(lines) == 1
    reported = [float(word) for word in lines[0].split()[2:5]]
    return reported, model.read_model_offsets(tmp_path / "offset.txt")


@pytest.mark.parametrize("seed", [5, -3])
def test_seed_draws_offsets_from_the_spread(tmp_path, tone_binary, seed):
    params = read_params(PARAMS)
    reported, levels = run_offsets(tmp_path, tone_binary, PARAMS, f"+aaf_seed={seed}")
    expected = drawn_offsets(seed, params["vos_sigma"])
    assert reported == pytest.approx([1e3 * value for value in expected], abs=2e-6)
    output = reference_output(params, 0.0, "40k", vos=expected).real
    assert levels["40k"] == pytest.approx(output, rel=1e-3)

    again, _ = run_offsets(tmp_path, tone_binary, PARAMS, f"+aaf_seed={seed}")
    other, _ = run_offsets(tmp_path, tone_binary, PARAMS, f"+aaf_seed={seed + 1}")
    assert again == reported and other != reported


def test_without_a_seed_the_file_offsets_stand(tmp_path, tone_binary):
    params = read_params(PARAMS)
    params.update({"vos_1": 1.25e-3, "vos_2": -0.5e-3, "vos_3": 0.0})
    path = write_case(tmp_path / "offsets.txt", params)
    reported, _ = run_offsets(tmp_path, tone_binary, path)
    assert reported == pytest.approx([1.25, -0.5, 0.0], abs=1e-9)


def test_sigma_and_millivolt_plusargs_known_answer(tmp_path, tone_binary):
    params = read_params(PARAMS)
    sigma = params["vos_sigma"]
    reported, levels = run_offsets(tmp_path, tone_binary, PARAMS, "+aaf_vos2_sigma=-2", "+aaf_vos3_mv=-0.75")
    assert reported == pytest.approx([1e3 * params["vos_1"], -2e3 * sigma, -0.75], abs=2e-6)
    output = reference_output(params, 0.0, "10k", vos=[params["vos_1"], -2 * sigma, -0.75e-3]).real
    assert abs(output) > 1e-3
    assert levels["10k"] == pytest.approx(output, rel=1e-3)


def test_later_offset_options_override_earlier_ones(tmp_path, tone_binary):
    params = read_params(PARAMS)
    drawn = drawn_offsets(9, params["vos_sigma"])
    reported, _ = run_offsets(tmp_path, tone_binary, PARAMS, "+aaf_seed=9", "+aaf_vos1_sigma=3",
                              "+aaf_vos1_mv=-0.2", "+aaf_vos2_sigma=3")
    assert reported == pytest.approx([-0.2, 3e3 * params["vos_sigma"], 1e3 * drawn[2]], abs=2e-6)


@pytest.mark.parametrize("option", ["+aaf_seed=abc", "+aaf_seed=5x", "+aaf_seed=2.5", "+aaf_vos1_mv=1.2.3",
                                    "+aaf_vos2_mv=", "+aaf_vos3_sigma=e3", "+aaf_noise=off"])
def test_garbled_plusargs_stop_the_model(tmp_path, tone_binary, option):
    (tmp_path / "tones.txt").write_text("0 1000\n")
    result = subprocess.run([str(tone_binary), f"+aaf_params={PARAMS}", "+tones=tones.txt", "+out=gains.txt",
                             option], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert option.split("=")[0].lstrip("+") in result.stdout + result.stderr


def test_model_refuses_a_negative_spread(tmp_path, tone_binary):
    params = read_params(PARAMS)
    params["vos_sigma"] = -params["vos_sigma"]
    path = write_case(tmp_path / "spread.txt", params)
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, [("10k", 1e3)])


def test_release_starts_from_the_held_state(tmp_path, tone_binary):
    params = read_params(PARAMS)
    firsts = []
    for held in (0.06, -0.06):
        params.update({"hold_y3_10k": held, "hold_y3_40k": held})
        path = write_case(tmp_path / "held.txt", params)
        _, outputs = model.run_model(tmp_path, path, [("10k", 1e3)], release=True)
        for range_name in ("10k", "40k"):
            time, output = outputs["release"][range_name]
            assert output[0] == pytest.approx(held * model.RELEASE_INPUT, rel=1e-9)
            final = reference_output(params, 0.0, range_name, vin=model.RELEASE_INPUT).real
            assert output[-1] == pytest.approx(final, abs=0.1e-3)
        firsts.append(outputs["release"]["10k"][1][0])
    assert firsts[0] == -firsts[1]


# The release solved in the time domain from the held state, with every
# virtual ground's currents written as the circuit sums them

def reference_release(params, range_name, vin, times):
    a0 = [params[f"a0_{k}_{range_name}"] for k in (1, 2, 3)]
    wp = [2 * math.pi * params[f"gbw_{k}_{range_name}"] / a0[k - 1] for k in (1, 2, 3)]
    c = [params[f"c_int{k}_{range_name}"] for k in (1, 2, 3)]
    cp = [params[f"c_par{k}_{range_name}"] for k in (1, 2, 3)]
    c13, c31 = params[f"c_13_{range_name}"], params[f"c_31_{range_name}"]
    g = {name: 1.0 / params[name] for name in ("r_11", "r_12", "r_21", "r_23", "r_32", "r_33")}
    gin = 1.0 / (params["r_in"] + params["r_source"])

    # States e1 e2 e3 y1 y2 y3, with mass @ dx/dt = stiffness @ x + force
    mass = np.zeros((6, 6))
    stiffness = np.zeros((6, 6))
    force = np.zeros(6)
    mass[0, [0, 3, 5]] = [c[0] + c13 + cp[0], c[0], -c13]
    stiffness[0, [0, 3, 4]] = [-gin - g["r_11"] - g["r_12"], -g["r_11"], -g["r_12"]]
    force[0] = gin * vin
    mass[1, [1, 4]] = [c[1] + cp[1], c[1]]
    stiffness[1, [1, 3, 5]] = [-g["r_21"] - g["r_23"], g["r_21"], -g["r_23"]]
    mass[2, [2, 5, 3]] = [c[2] + c31 + cp[2], c[2], -c31]
    stiffness[2, [2, 4, 5]] = [-g["r_32"] - g["r_33"], g["r_32"], -g["r_33"]]
    for k in range(3):
        mass[3 + k, 3 + k] = 1.0
        stiffness[3 + k, [k, 3 + k]] = [wp[k] * a0[k], -wp[k]]
        force[3 + k] = -wp[k] * a0[k] * params[f"vos_{k + 1}"]

    system = np.linalg.solve(mass, stiffness)
    final = -np.linalg.solve(system, np.linalg.solve(mass, force))
    start = np.array([params[f"hold_{name}_{range_name}"] * vin for name in ("e1", "e2", "e3", "y1", "y2", "y3")])
    return np.array([(final + linalg.expm(system * t) @ (start - final))[5] for t in times])


def test_release_follows_every_held_state(tmp_path, tone_binary):
    params = read_params(PARAMS)
    _, outputs = model.run_model(tmp_path, PARAMS, [("10k", 1e3)], release=True)
    for range_name in ("10k", "40k"):
        time, output = outputs["release"][range_name]
        picks = [int(np.argmin(abs(time - model.RELEASE_AT - after))) for after in (2e-6, 10e-6, 50e-6, 200e-6)]
        expected = reference_release(params, range_name, model.RELEASE_INPUT, time[picks] - model.RELEASE_AT)
        assert output[picks] == pytest.approx(expected, abs=2e-3)


def test_output_stops_at_its_limits(tmp_path, tone_binary):
    params = read_params(PARAMS)
    free = reference_output(params, 0.0, "10k", vin=model.RELEASE_INPUT).real
    assert abs(free) > 0.4
    for high, low in ((0.3, -0.2), (0.2, -0.3)):
        params.update({"y_max_3": high, "y_min_3": low})
        path = write_case(tmp_path / "limits.txt", params)
        _, outputs = model.run_model(tmp_path, path, [("10k", 1e3)], release=True)
        for range_name in ("10k", "40k"):
            output = outputs["release"][range_name][1]
            assert output[-1] == pytest.approx(high if free > 0 else low, abs=1e-9)


def test_model_refuses_limits_that_miss_zero(tmp_path, tone_binary):
    params = read_params(PARAMS)
    params["y_min_2"] = 0.1
    path = write_case(tmp_path / "limits.txt", params)
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, path, [("10k", 1e3)])


# Output noise of the model, sampled at the converter's rate, against the
# sum over the three sources of density squared times |H|^2, integrated to
# the model's Nyquist frequency.

SPECTRUM_BINARY = ROOT / "build/model/aaf_spectrum"


def model_noise(tmp_path, params_path, *options, points=8000):
    if not SPECTRUM_BINARY.is_file():
        pytest.fail(f"{SPECTRUM_BINARY} is not built (make build/model/aaf_spectrum)")
    out = tmp_path / "noise.txt"
    subprocess.run([str(SPECTRUM_BINARY), f"+aaf_params={params_path}", "+range=1", "+freq=1000",
                    "+amplitude=1e-9", f"+points={points}", f"+out={out}", *options],
                   cwd=tmp_path, check=True, capture_output=True)
    return np.loadtxt(out)[:, 1]


def test_model_noise_matches_its_densities(tmp_path):
    params = read_params(PARAMS)
    frequency = np.logspace(0, math.log10(50e6), 4000)
    variance = 0.0
    for k in range(3):
        drift = [0.0, 0.0, 0.0]
        drift[k] = 1.0
        transfer = np.array([abs(reference_output(params, f, "40k", drift=drift, vos=[0.0] * 3))
                             for f in frequency])
        variance += params[f"noise_{k + 1}_40k"] ** 2 * np.trapezoid(transfer ** 2, frequency)
    samples = model_noise(tmp_path, PARAMS)
    assert np.std(samples) == pytest.approx(math.sqrt(variance), rel=0.1)


def test_model_noise_is_seeded_and_switches_off(tmp_path):
    first = model_noise(tmp_path, PARAMS, "+aaf_seed=7", points=200)
    again = model_noise(tmp_path, PARAMS, "+aaf_seed=7", points=200)
    other = model_noise(tmp_path, PARAMS, "+aaf_seed=8", points=200)
    quiet = model_noise(tmp_path, PARAMS, "+aaf_noise=0", points=200)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.std(first) > 10e-6
    assert np.std(quiet) < 1e-8


# ---------------------------------------------------------------- offset spread

def spread_figures(offsets, common=0.5e-3):
    figures = {}
    for tag, offset in zip(model.spread_tags(), offsets):
        figures[f"spread_{tag}"] = offset
        figures[f"spread_cm_{tag}"] = common
    return figures


def test_spread_known_answer():
    count = len(model.spread_tags())
    offsets = [(-1.0) ** index * 0.6e-3 for index in range(count)]
    sigma = 0.6e-3 * math.sqrt(count / (count - 1))
    assert model.spread_params(spread_figures(offsets)) == {"vos_sigma": pytest.approx(sigma)}
    assert count == 30


@pytest.mark.parametrize("level", [30e-3, -30e-3])
def test_spread_refuses_a_latched_op_amp(level):
    offsets = [0.1e-3 * index for index in range(len(model.spread_tags()))]
    figures = spread_figures(offsets)
    figures["spread_cm_4_2"] = level
    with pytest.raises(MeasureError):
        model.spread_params(figures)
    figures = spread_figures(offsets)
    figures["spread_9_3"] = level
    with pytest.raises(MeasureError):
        model.spread_params(figures)


def test_spread_refuses_a_run_without_mismatch():
    with pytest.raises(MeasureError):
        model.spread_params(spread_figures([0.2e-3] * len(model.spread_tags())))
    figures = spread_figures([0.1e-3 * index for index in range(len(model.spread_tags()))])
    del figures["spread_0_1"]
    with pytest.raises(MeasureError):
        model.spread_params(figures)


def test_spread_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1\n")
    path = model.spread_header(header, tmp_path)
    assert model.is_mismatch_sample(path)
    assert ".param MC_PR_SWITCH=0" in path.read_text() and ".option seed=1" in path.read_text()
    header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(MeasureError):
        model.spread_header(header, tmp_path)


def test_spread_deck_crosses_each_loop():
    body = model.spread_body()
    assert body.count(" aaf_ota") == 30 and body.count(" aaf_bias") == 10
    assert "xota3_2 vdd 0 ib3_2 pd vcm on3_2 op3_2 op3_2 on3_2 op3_2 on3_2 aaf_ota" in body


# ---------------------------------------------------------------- whole filter figures

def whole_figures(levels):
    figures = {}
    for rv in (0, 1):
        for name in model.WHOLE_NODES:
            figures[f"whole_op_{name}p_{rv}"] = 0.5 * levels[name] + 1e-3
            figures[f"whole_op_{name}n_{rv}"] = -0.5 * levels[name] + 1e-3
    return figures


def test_whole_levels_and_offsets_known_answer():
    levels = model.whole_levels(whole_figures({"e1": 1e-3, "e2": -2e-3, "e3": 0.5e-3,
                                               "y1": 2.0e-3, "y2": -4.0e-3, "y3": 1.0e-3}))
    assert levels["y3_40k"] == pytest.approx(1.0e-3)
    assert levels["e2_10k"] == pytest.approx(-2e-3)
    params = {f"a0_{k}_{r}": 1000.0 for k in (1, 2, 3) for r in ("10k", "40k")}
    offsets = model.inplace_offsets(levels, params)
    assert offsets["vos_1"] == pytest.approx(1e-3 - 2e-6)
    assert offsets["vos_2"] == pytest.approx(-2e-3 + 4e-6)


def test_whole_levels_refuse_a_node_away_from_vcm():
    figures = whole_figures({name: 0.0 for name in model.WHOLE_NODES})
    figures["whole_op_y2n_1"] = 0.3
    with pytest.raises(MeasureError):
        model.whole_levels(figures)
    del figures["whole_op_y2n_1"]
    with pytest.raises(MeasureError):
        model.whole_levels(figures)


def write_release(path, time, columns):
    lines = ["time " + " ".join(model.WHOLE_NODES)]
    lines += [f"{t:.9e} " + " ".join(f"{column[i]:.9e}" for column in columns) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def test_release_record_and_held_state(tmp_path):
    time = np.arange(0.0, 700e-6, 0.2e-6)
    columns = [np.full_like(time, 0.1 * (index + 1)) for index in range(6)]
    columns[5] = np.where(time < 20e-6, 0.029, 0.5)
    write_release(tmp_path / "whole_release_rng0.dat", time, columns)
    write_release(tmp_path / "whole_release_rng1.dat", time, [-column for column in columns])
    records = {name: model.release_record(tmp_path, name) for name in ("10k", "40k")}
    held = model.hold_params(records)
    assert held["hold_y3_10k"] == pytest.approx(0.058)
    assert held["hold_e2_10k"] == pytest.approx(0.4)
    assert held["hold_y3_40k"] == pytest.approx(-0.058)

    shifted = {"10k": (records["10k"][0] + 1e-6, records["10k"][1]), "40k": records["40k"]}
    with pytest.raises(MeasureError):
        model.hold_params(shifted)


def test_release_record_refuses_garbled_data(tmp_path):
    time = np.arange(0.0, 40e-6, 1e-6)
    write_release(tmp_path / "whole_release_rng0.dat", time, [time] * 5)
    with pytest.raises(MeasureError):
        model.release_record(tmp_path, "10k")
    write_release(tmp_path / "whole_release_rng0.dat", time, [time] * 6)
    with open(tmp_path / "whole_release_rng0.dat", "a") as file:
        file.write("4.1e-05 nan 0 0 0 0 0\n")
    with pytest.raises(MeasureError):
        model.release_record(tmp_path, "10k")
    with pytest.raises(MeasureError):
        model.release_record(tmp_path, "40k")


def exponential_release(tau, final=0.5, start=0.029):
    time = np.arange(0.0, 700e-6, 0.2e-6)
    after = np.clip(time - model.RELEASE_AT, 0.0, None)
    output = final + (start - final) * np.exp(-after / tau)
    return time, output


def test_release_settling_known_answer():
    time, output = exponential_release(50e-6)
    expected = 50e-6 * math.log((0.5 - 0.029) / model.SETTLE_TOLERANCE)
    assert model.release_settling(time, output) == pytest.approx(expected, rel=0.01)


def test_release_report_picks_the_worse_range_either_way():
    for slow, fast in (("10k", "40k"), ("40k", "10k")):
        records, modelled = {}, {}
        for name, ratio in ((slow, 1.08), (fast, 0.98)):
            time, output = exponential_release(40e-6)
            records[name] = (time, {"y3": output})
            modelled[name] = exponential_release(40e-6 * ratio)
        report = model.release_report(records, modelled)
        assert report["release_error_pct"] == pytest.approx(8.0, abs=0.2)
        assert report[f"settle_model_{slow}_us"] > report[f"settle_{slow}_us"]


def ringing_release(tau, amplitude=0.471, frequency=10e3, final=0.5):
    time = np.arange(0.0, 700e-6, 0.2e-6)
    after = np.clip(time - model.RELEASE_AT, 0.0, None)
    output = final - amplitude * np.exp(-after / tau) * np.cos(2 * math.pi * frequency * after)
    return time, output


def test_envelope_settling_known_answer():
    # The peaks of exp(-t/tau) |cos wt| stand at cos(theta) of the envelope,
    # with tan(theta) = 1/(w tau).
    time, output = ringing_release(50e-6)
    theta = math.atan(1.0 / (2 * math.pi * 10e3 * 50e-6))
    expected = 50e-6 * math.log(0.471 * math.cos(theta) / model.SETTLE_TOLERANCE)
    assert model.envelope_settling(time, output) == pytest.approx(expected, rel=0.002)
    # A slower decay at half the frequency
    time, output = ringing_release(65e-6, frequency=5e3)
    theta = math.atan(1.0 / (2 * math.pi * 5e3 * 65e-6))
    expected = 65e-6 * math.log(0.471 * math.cos(theta) / model.SETTLE_TOLERANCE)
    assert model.envelope_settling(time, output) == pytest.approx(expected, rel=0.005)


def test_envelope_settling_of_a_plain_decay_is_the_crossing():
    time, output = exponential_release(50e-6)
    assert model.envelope_settling(time, output) == pytest.approx(model.release_settling(time, output))


def test_envelope_settling_holds_where_the_crossing_jumps():
    # A 2% taller tail puts one more peak outside the band: the crossing
    # moves by most of half a ringing period, the envelope by tau ln(1.02).
    tau = 100e-6
    band = model.SETTLE_TOLERANCE
    amplitude = band * math.exp(300e-6 / tau) / 1.01
    low = ringing_release(tau, amplitude)
    high = ringing_release(tau, 1.02 * amplitude)
    crossing = model.release_settling(*high) - model.release_settling(*low)
    envelope = model.envelope_settling(*high) - model.envelope_settling(*low)
    assert crossing > 25e-6
    assert envelope == pytest.approx(tau * math.log(1.02), rel=0.05)


def test_release_report_judges_the_envelope_either_way():
    for slow, fast in (("10k", "40k"), ("40k", "10k")):
        records, modelled = {}, {}
        for name, ratio in ((slow, 1.06), (fast, 0.99)):
            time, output = ringing_release(50e-6)
            records[name] = (time, {"y3": output})
            modelled[name] = ringing_release(50e-6 * ratio)
        report = model.release_report(records, modelled)
        assert report["release_error_pct"] == pytest.approx(6.0, abs=0.3)
        assert report[f"envelope_model_{slow}_us"] > report[f"envelope_{slow}_us"]


def test_envelope_settling_refuses_garbled_data():
    time, output = ringing_release(50e-6)
    output[100] = float("nan")
    with pytest.raises(MeasureError):
        model.envelope_settling(time, output)


def test_release_report_refuses_a_record_that_never_moves():
    time, output = exponential_release(40e-6, final=0.029)
    records = {name: (time, {"y3": output}) for name in ("10k", "40k")}
    with pytest.raises(MeasureError):
        model.release_report(records, {name: exponential_release(40e-6) for name in ("10k", "40k")})


def test_offset_report_picks_the_worse_range_either_way():
    levels = {"y3_10k": 2.0e-3, "y3_40k": -1.0e-3}
    first = model.offset_report(levels, {"10k": 2.3e-3, "40k": -1.1e-3})
    second = model.offset_report(levels, {"10k": 2.1e-3, "40k": -1.3e-3})
    assert first["offset_error_mv"] == pytest.approx(0.3)
    assert second["offset_error_mv"] == pytest.approx(0.3)
    assert first["offset_10k_mv"] == pytest.approx(2.0)
    assert second["offset_model_40k_mv"] == pytest.approx(-1.3)


# ---------------------------------------------------------------- parameter files

def test_params_difference_known_answer_and_floors():
    committed = {"r_in": 1e6, "c_int1_10k": 24e-12, "vos_1": 1e-13, "hold_y3_10k": 0.001}
    measured = {"r_in": 1.02e6, "c_int1_10k": 24e-12, "vos_1": 5e-6, "hold_y3_10k": 0.001}
    assert model.params_difference(measured, committed) == (pytest.approx(2.0), "r_in")
    measured = {"r_in": 1e6, "c_int1_10k": 23.5e-12, "vos_1": 1e-5, "hold_y3_10k": 0.0015}
    worst, name = model.params_difference(measured, committed)
    assert (worst, name) == (pytest.approx(100 * 0.5 / 24), "c_int1_10k")
    measured["vos_1"] = 40e-6
    assert model.params_difference(measured, committed) == (pytest.approx(4.0), "vos_1")


def test_params_difference_refuses_other_names():
    with pytest.raises(MeasureError):
        model.params_difference({"r_in": 1.0, "r_11": 1.0}, {"r_in": 1.0})
    with pytest.raises(MeasureError):
        model.params_difference({"r_in": 1.0}, {"r_in": 0.0})


def test_written_params_read_back(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, {"r_in": 687024.0, "vos_1": -1.2e-3}, "slow_cold")
    assert path.read_text().splitlines()[0] == (
        "# Model parameters at slow_cold, generated by the model bench "
        "(signoff sim signoff/aaf.toml model --corner slow_cold --samples 0) through make model-params")
    assert model.read_params_file(path) == {"r_source": 5000.0, "r_in": 687024.0, "vos_1": -1.2e-3}


@pytest.mark.parametrize("line", ["r_in", "r_in six", "r_in 1 2", "r_source 1"])
def test_params_file_refuses_garbled_lines(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text("# header\nr_source 5000\n" + line + "\n")
    with pytest.raises(MeasureError):
        model.read_params_file(path)
    with pytest.raises(MeasureError):
        model.read_params_file(tmp_path / "absent.txt")


def test_mismatch_sample_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert model.is_mismatch_sample(header)
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert not model.is_mismatch_sample(header)


@pytest.mark.parametrize("text", ["0 1e-3\n", "0 1e-3\n1 x\n", "0 1e-3\n2 1e-3\n", "0 1e-3 4\n1 1e-3\n"])
def test_model_offsets_refuse_garbled_lines(tmp_path, text):
    path = tmp_path / "offset.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_model_offsets(path)


def test_model_release_refuses_a_short_range(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("".join(f"0 {i * 1e-6:.3e} 0.1\n" for i in range(20)) + "1 0 0.1\n")
    with pytest.raises(MeasureError):
        model.read_model_release(path)
    path.write_text("".join(f"{r} {i * 1e-6:.3e} 0.1\n" for r in (0, 1) for i in range(20)) + "1 x 0\n")
    with pytest.raises(MeasureError):
        model.read_model_release(path)
