# ----------------------------------------------------------------------------
# test_idle.py         Offset, common-mode, power and noise figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from conftest import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VCM = 0.9
OUTPUTS = [name for _, positive, negative in measure.OUTPUT_NODES for name in (positive, negative)]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def write_columns(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def idle_nodes(time, levels, before=None, start=0.0):
    """Node voltages at vcm plus, for each integrator, (differential, common) levels.

    Before start every integrator sits at the before levels instead, so that a
    figure read outside the window shows."""
    nodes = {measure.VCM_NODE: np.full_like(time, VCM)}
    for integrator, positive, negative in measure.OUTPUT_NODES:
        differential, common = levels.get(integrator, (0.0, 0.0))
        early_differential, early_common = (before or {}).get(integrator, (differential, common))
        differential = np.where(time < start, early_differential, differential)
        common = np.where(time < start, early_common, common)
        nodes[positive] = VCM + common + differential / 2
        nodes[negative] = VCM + common - differential / 2
    return nodes


def write_offset(folder, levels, before=None):
    """Both range files of the offset bench; levels maps range name to integrator levels."""
    for index, name in enumerate(measure.RANGE_NAMES):
        start, end = measure.OFFSET_WINDOWS[name]
        time = np.linspace(0.0, end, int(round(end / 1e-6)) + 1)
        nodes = idle_nodes(time, levels.get(name, {}), (before or {}).get(name), start)
        names = [measure.VCM_NODE] + OUTPUTS
        write_columns(folder / f"offset_rng{index}.dat", ["time"] + names, [time] + [nodes[n] for n in names])


def write_power(folder, currents, levels=None, early_current=1e-3):
    """Both range files of the power bench, with the supply current set from the window on."""
    start, end = measure.POWER_WINDOW
    time = np.linspace(0.0, end, 201)
    for index, name in enumerate(measure.RANGE_NAMES):
        nodes = idle_nodes(time, (levels or {}).get(name, {}))
        nodes["supply"] = np.where(time < start - 5e-6, early_current, currents[name])
        nodes["v(vdd)"] = np.full_like(time, 1.8)
        names = ["supply", "v(vdd)", measure.VCM_NODE] + OUTPUTS
        write_columns(folder / f"power_rng{index}.dat", ["time"] + names, [time] + [nodes[n] for n in names])


def write_noise(folder, totals, offsets=None):
    """Operating point and noise total files as the noise deck writes them."""
    for index, name in enumerate(measure.RANGE_NAMES):
        names = ["op_vcm"] + [output for _, positive, negative in measure.OP_NODES for output in (positive, negative)]
        values = [VCM] + [VCM + (offsets or {}).get((name, output), 0.0) for output in names[1:]]
        write_columns(folder / f"noise_rng{index}_op.dat", ["v(vdd)"] + names, [[1.8]] + [[value] for value in values])
        write_columns(folder / f"noise_rng{index}.dat", ["inoise_total", "output_total"],
                      [[1e-3], [totals[name]]])


def figures(done):
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


# ----------------------------------------------------------------------------
# Averaging
# ----------------------------------------------------------------------------


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert measure.window_mean(time, 2.0 * time, 2.5, 7.5) == pytest.approx(10.0)


def test_window_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    values = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert measure.window_mean(time, values, 0.0, 10.0) == pytest.approx(0.01)


@pytest.mark.parametrize("start, end", [(-1.0, 5.0), (5.0, 11.0), (5.0, 5.0)])
def test_window_outside_record_fails(start, end):
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, start, end)


# ----------------------------------------------------------------------------
# Offset and output common mode
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ten, forty", [(3e-3, -7e-3), (-7e-3, 3e-3)])
def test_offset_is_worse_range_magnitude(tmp_path, ten, forty):
    write_offset(tmp_path, {"10k": {3: (ten, 0.0)}, "40k": {3: (forty, 0.0)}},
                 before={"10k": {3: (0.05, 0.0)}, "40k": {3: (0.05, 0.0)}})
    report = figures(run_post("measure.py", tmp_path, "offset"))
    assert report["offset_10k_mv"] == pytest.approx(1e3 * abs(ten), rel=1e-6)
    assert report["offset_40k_mv"] == pytest.approx(1e3 * abs(forty), rel=1e-6)
    assert report["offset_mv"] == pytest.approx(7.0, rel=1e-6)


def test_offset_reads_the_output_integrator(tmp_path):
    write_offset(tmp_path, {"10k": {1: (9e-3, 0.0), 3: (2e-3, 0.0)}})
    report = measure.offset_report(measure_records(tmp_path, "offset"))
    assert report["offset_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [((2, "40k", 1.5e-3), (3, "10k", -3e-3)),
                                           ((3, "10k", 1.5e-3), (2, "40k", -3e-3))])
def test_cm_error_is_worst_magnitude(tmp_path, first, second):
    levels = {"10k": {}, "40k": {}}
    for integrator, name, common in (first, second):
        levels[name][integrator] = (0.0, common)
    write_offset(tmp_path, levels, before={"10k": {1: (0.0, 0.015)}, "40k": {1: (0.0, 0.015)}})
    report = measure.offset_report(measure_records(tmp_path, "offset"))
    assert report["cm_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert report[f"cm_error_int{second[0]}_{second[1]}_mv"] == pytest.approx(3.0, rel=1e-6)
    assert report[f"cm_error_int{first[0]}_{first[1]}_mv"] == pytest.approx(1.5, rel=1e-6)
    assert report["cm_error_int1_10k_mv"] == pytest.approx(0.0, abs=1e-6)


def test_latched_filter_fails_offset(tmp_path):
    # Every output at vss: no differential output, so only the guard can fail it
    write_offset(tmp_path, {name: {n: (0.0, -VCM) for n in (1, 2, 3)} for name in measure.RANGE_NAMES})
    done = run_post("measure.py", tmp_path, "offset")
    assert done.returncode == 1
    assert "from vcm" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("integrator", [1, 2, 3])
def test_one_output_off_vcm_fails(tmp_path, integrator):
    write_offset(tmp_path, {"40k": {integrator: (0.05, 0.0)}})
    with pytest.raises(MeasureError, match="25.0 mV from vcm"):
        measure.offset_report(measure_records(tmp_path, "offset"))


def test_excursion_before_window_passes(tmp_path):
    write_offset(tmp_path, {}, before={"10k": {2: (0.3, 0.2)}})
    report = measure.offset_report(measure_records(tmp_path, "offset"))
    assert report["out_dev_10k_mv"] == pytest.approx(0.0, abs=1e-6)


def test_offset_missing_file_fails(tmp_path):
    write_offset(tmp_path, {})
    (tmp_path / "offset_rng1.dat").unlink()
    done = run_post("measure.py", tmp_path, "offset")
    assert done.returncode == 1
    assert "missing data file" in done.stderr


def test_offset_missing_node_fails(tmp_path):
    write_offset(tmp_path, {})
    path = tmp_path / "offset_rng0.dat"
    path.write_text(path.read_text().replace("v(xdut.y2n)", "v(xdut.y2x)", 1))
    with pytest.raises(MeasureError, match="no single column"):
        measure.offset_report(measure_records(tmp_path, "offset"))


def test_offset_short_record_fails(tmp_path):
    write_offset(tmp_path, {})
    path = tmp_path / "offset_rng0.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:550]) + "\n")
    with pytest.raises(MeasureError, match="outside the record"):
        measure.offset_report(measure_records(tmp_path, "offset"))


def measure_records(folder, prefix):
    nodes = [measure.VCM_NODE] + OUTPUTS
    extra = ["supply", "v(vdd)"] if prefix == "power" else []
    return {name: measure.read_named(folder / f"{prefix}_rng{index}.dat", "time", extra + nodes)
            for index, name in enumerate(measure.RANGE_NAMES)}


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ten, forty", [(300e-6, 310e-6), (310e-6, 300e-6)])
def test_power_known_answer(tmp_path, ten, forty):
    write_power(tmp_path, {"10k": ten, "40k": forty})
    report = figures(run_post("measure.py", tmp_path, "power"))
    assert report["power_10k_uw"] == pytest.approx(1.8e6 * ten, rel=1e-6)
    assert report["power_40k_uw"] == pytest.approx(1.8e6 * forty, rel=1e-6)
    assert report["power_uw"] == pytest.approx(558.0, rel=1e-6)


def test_power_with_current_the_wrong_way_fails(tmp_path):
    write_power(tmp_path, {"10k": 300e-6, "40k": -300e-6})
    done = run_post("measure.py", tmp_path, "power")
    assert done.returncode == 1
    assert "not positive" in done.stderr


def test_latched_filter_fails_power(tmp_path):
    write_power(tmp_path, {"10k": 300e-6, "40k": 300e-6},
                levels={"10k": {n: (0.0, -VCM) for n in (1, 2, 3)}})
    done = run_post("measure.py", tmp_path, "power")
    assert done.returncode == 1
    assert "from vcm" in done.stderr


def test_power_missing_file_fails(tmp_path):
    write_power(tmp_path, {"10k": 300e-6, "40k": 300e-6})
    (tmp_path / "power_rng0.dat").unlink()
    assert run_post("measure.py", tmp_path, "power").returncode == 1


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ten, forty", [(60e-6, 80e-6), (80e-6, 60e-6)])
def test_noise_known_answer(tmp_path, ten, forty):
    write_noise(tmp_path, {"10k": ten, "40k": forty})
    report = figures(run_post("measure.py", tmp_path, "noise"))
    assert report["noise_10k_uvrms"] == pytest.approx(1e6 * ten, rel=1e-6)
    assert report["noise_40k_uvrms"] == pytest.approx(1e6 * forty, rel=1e-6)
    assert report["noise_uvrms"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("name, output", [("10k", "op_y1p"), ("40k", "op_y3n")])
def test_noise_guard_fails(tmp_path, name, output):
    write_noise(tmp_path, {"10k": 60e-6, "40k": 80e-6}, offsets={(name, output): -0.03})
    done = run_post("measure.py", tmp_path, "noise")
    assert done.returncode == 1
    assert "30.0 mV from vcm" in done.stderr


def test_noise_guard_passes_inside_limit(tmp_path):
    write_noise(tmp_path, {"10k": 60e-6, "40k": 80e-6}, offsets={("40k", "op_y2p"): 0.012})
    report = figures(run_post("measure.py", tmp_path, "noise"))
    assert report["op_dev_40k_mv"] == pytest.approx(12.0, rel=1e-6)


def test_zero_noise_fails(tmp_path):
    write_noise(tmp_path, {"10k": 0.0, "40k": 80e-6})
    assert run_post("measure.py", tmp_path, "noise").returncode == 1


def test_noise_missing_operating_point_fails(tmp_path):
    write_noise(tmp_path, {"10k": 60e-6, "40k": 80e-6})
    (tmp_path / "noise_rng1_op.dat").unlink()
    done = run_post("measure.py", tmp_path, "noise")
    assert done.returncode == 1
    assert "missing data file" in done.stderr


def test_noise_file_of_two_rows_fails(tmp_path):
    write_noise(tmp_path, {"10k": 60e-6, "40k": 80e-6})
    path = tmp_path / "noise_rng0.dat"
    path.write_text(path.read_text() + "1e-3 2e-5\n")
    done = run_post("measure.py", tmp_path, "noise")
    assert done.returncode == 1
    assert "one row expected" in done.stderr
