# ----------------------------------------------------------------------------
# test_latch.py        Recovery figures of the all-low state bench
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT / "benches"))

import latch  # noqa: E402
from conftest import run_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VCM = 0.9
VDD = 1.8
TIME = np.linspace(0.0, 100e-6, 2001)
OUTPUTS = ["v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "v(outp)", "v(outn)"]

# ---------------------------------------------------------------- set levels
DRIVE_NODES = {
    "v(vdd)":                    VDD,
    "v(xdut.xint1.xota_drivep)": VDD,
    "v(xdut.xint1.xota_zerop)":  VDD,
    "v(xdut.xint2.xota.drivep)": VDD,
    "v(xdut.xint2.xota.zerop)":  VDD,
}
LEVELS = {**{node: 0.0 for node in OUTPUTS}, **DRIVE_NODES}
LEVEL_FILES = [levels_file for _, _, levels_file in latch.RANGES]


def write_levels(folder, levels=LEVELS, files=LEVEL_FILES):
    for file in files:
        (folder / file).write_text("".join(f"{node} {level:g}\n" for node, level in levels.items()))


def write_range(path, constants, start=-VCM, drive_start=None, time=TIME):
    """vcm, six outputs and the drive nodes; integrator k's common mode decays from start with constants[k]."""
    columns = {"v(vcm)": np.full_like(time, VCM)}
    for index, constant in enumerate(constants):
        common = VCM + start * np.exp(-time / constant)
        columns[OUTPUTS[2 * index]] = common + 0.01
        columns[OUTPUTS[2 * index + 1]] = common - 0.01
    for node, level in (drive_start or DRIVE_NODES).items():
        if node == "v(vdd)":
            columns[node] = np.full_like(time, level)
        else:
            columns[node] = level - 0.3 * (1 - np.exp(-time / 1e-6))

    names = ["time", *columns]
    lines = [" ".join(names)]
    for row, point in enumerate(time):
        lines.append(" ".join(f"{value:.10e}" for value in [point] + [column[row] for column in columns.values()]))
    path.write_text("\n".join(lines) + "\n")


def expected_us(constant, start=VCM):
    return 1e6 * constant * np.log(start / latch.CM_TOLERANCE)


def output_levels(start):
    levels = dict(LEVELS)
    for index, node in enumerate(OUTPUTS):
        levels[node] = VCM + start + (0.01 if index % 2 == 0 else -0.01)
    return levels


def test_known_settling(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (2e-6, 4e-6, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    report = latch.latch_report(tmp_path)
    assert report["latch_settle_10k_us"] == pytest.approx(expected_us(4e-6), rel=0.01)
    assert report["latch_settle_40k_us"] == pytest.approx(expected_us(1e-6), rel=0.01)
    assert report["latch_peak_10k_mv"] == pytest.approx(900.0, rel=1e-6)
    assert report["latch_settle_us"] == pytest.approx(expected_us(4e-6), rel=0.01)
    assert report["latch_ic_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_worst_range_in_both_orders(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 5e-6))
    slow_40k = latch.latch_report(tmp_path)["latch_settle_us"]
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 5e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    slow_10k = latch.latch_report(tmp_path)["latch_settle_us"]
    assert slow_40k == pytest.approx(expected_us(5e-6), rel=0.01)
    assert slow_10k == pytest.approx(slow_40k, rel=1e-9)


def test_stuck_state_reads_the_whole_record(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1.0, 1e-6))
    write_range(tmp_path / "latch_rng1.dat", (1e-6, 1e-6, 1e-6))
    assert latch.latch_report(tmp_path)["latch_settle_us"] == pytest.approx(100.0, rel=1e-9)


# ---------------------------------------------------------------- initial conditions
def test_start_error_is_the_worst_node_in_both_orders(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    near = {**DRIVE_NODES, "v(xdut.xint1.xota_drivep)": VDD + 0.003}
    far = {**DRIVE_NODES, "v(xdut.xint2.xota.zerop)": VDD - 0.004}
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3, drive_start=near)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3, drive_start=far)
    first = latch.latch_report(tmp_path)["latch_ic_error_mv"]
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3, drive_start=far)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3, drive_start=near)
    second = latch.latch_report(tmp_path)["latch_ic_error_mv"]
    assert first == pytest.approx(4.0, rel=1e-3)
    assert second == pytest.approx(4.0, rel=1e-3)


# Under uic a node whose level is not taken starts at 0 V, and one kicked at
# the first time point starts near it.
@pytest.mark.parametrize("node, start", [
    ("v(xdut.xint1.xota_drivep)", 0.0),
    ("v(xdut.xint1.xota_zerop)", VDD - 0.02),
    ("v(xdut.xint2.xota.drivep)", VDD / 2),
    ("v(vdd)", 0.0),
])
@pytest.mark.parametrize("record", ["latch_rng0.dat", "latch_rng1.dat"])
def test_a_level_not_taken_fails(tmp_path, node, start, record):
    write_levels(tmp_path, output_levels(-VCM))
    for file in ("latch_rng0.dat", "latch_rng1.dat"):
        drive = {**DRIVE_NODES, node: start} if file == record else None
        write_range(tmp_path / file, (1e-6,) * 3, drive_start=drive)
    with pytest.raises(MeasureError, match=f"{record}: .*initial condition was not taken"):
        latch.latch_report(tmp_path)


def test_levels_of_each_range_are_its_own(tmp_path):
    # The 40 kHz list asks for a node that only its record holds at that level.
    write_levels(tmp_path, output_levels(-VCM), files=LEVEL_FILES[:1])
    write_levels(tmp_path, {**output_levels(-VCM), "v(xdut.xint2.xota.drivep)": VDD / 2}, files=LEVEL_FILES[1:])
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3,
                drive_start={**DRIVE_NODES, "v(xdut.xint2.xota.drivep)": VDD / 2})
    assert latch.latch_report(tmp_path)["latch_ic_error_mv"] == pytest.approx(0.0, abs=1e-6)
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3,
                drive_start={**DRIVE_NODES, "v(xdut.xint2.xota.drivep)": VDD / 2})
    with pytest.raises(MeasureError, match="latch_rng0.dat: v\\(xdut.xint2.xota.drivep\\)"):
        latch.latch_report(tmp_path)


@pytest.mark.parametrize("first", [2e-9, 1e-6])
def test_late_first_point_fails(tmp_path, first):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3, time=TIME + first)
    with pytest.raises(MeasureError, match="latch_rng1.dat: first point"):
        latch.latch_report(tmp_path)


def test_first_point_at_a_picosecond_passes(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3, time=TIME + 1e-12)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3, time=TIME + 1e-12)
    assert latch.latch_report(tmp_path)["latch_ic_error_mv"] < 1e-3


def test_outputs_off_their_level_fail(tmp_path):
    # The outputs of the written records start at vcm - 0.9 V, 10 mV either side.
    write_levels(tmp_path, output_levels(-0.8))
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3)
    with pytest.raises(MeasureError, match="v\\(xdut.y1p\\)"):
        latch.latch_report(tmp_path)


def test_set_node_missing_from_the_record_fails(tmp_path):
    write_levels(tmp_path, {**output_levels(-VCM), "v(xdut.xint3.xota.drivep)": VDD})
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3)
    with pytest.raises(MeasureError, match="xint3"):
        latch.latch_report(tmp_path)


# ---------------------------------------------------------------- ngspice records
# The first 20 ns of the 10 kHz record at tt and its level file, as the deck
# wrote them, and the same record with the .ic line of INT1's Miller nodes
# left out, under uic.
def copy_real_start(folder, records):
    for (_, file, levels_file), record in zip(latch.RANGES, records):
        shutil.copy(FIXTURES / "latch_levels_tt.txt", folder / levels_file)
        shutil.copy(FIXTURES / record, folder / file)


def test_real_start_is_within_its_levels(tmp_path):
    copy_real_start(tmp_path, ["latch_start_tt.dat"] * 2)
    report = latch.latch_report(tmp_path)
    assert report["latch_ic_error_mv"] == pytest.approx(0.442, abs=0.005)


@pytest.mark.parametrize("bad", [0, 1])
def test_real_start_without_a_miller_level_fails(tmp_path, bad):
    records = ["latch_start_tt.dat"] * 2
    records[bad] = "latch_start_no_miller_ic_tt.dat"
    copy_real_start(tmp_path, records)
    with pytest.raises(MeasureError, match=f"latch_rng{bad}.dat: v\\(xdut.xint1.xota_zerop\\) starts at 0.000"):
        latch.latch_report(tmp_path)
    assert run_post("latch.py", tmp_path).returncode != 0


# ---------------------------------------------------------------- broken inputs
def test_missing_and_garbled_records_fail(tmp_path):
    write_levels(tmp_path, output_levels(-VCM))
    write_range(tmp_path / "latch_rng0.dat", (1e-6, 1e-6, 1e-6))
    with pytest.raises(MeasureError):
        latch.latch_report(tmp_path)
    (tmp_path / "latch_rng1.dat").write_text("time v(vcm)\n0 0.9\n1e-6 oops\n")
    with pytest.raises(MeasureError):
        latch.latch_report(tmp_path)
    result = run_post("latch.py", tmp_path)
    assert result.returncode != 0
    assert "latch.py" in result.stderr


@pytest.mark.parametrize("present", [[], LEVEL_FILES[:1], LEVEL_FILES[1:]])
def test_missing_level_list_fails(tmp_path, present):
    write_levels(tmp_path, output_levels(-VCM), files=present)
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3)
    with pytest.raises(MeasureError, match="missing list"):
        latch.latch_report(tmp_path)


@pytest.mark.parametrize("case", ["latch_levels_garbled.txt", "latch_levels_empty.txt", "latch_levels_repeated.txt"])
def test_garbled_level_lists_fail(tmp_path, case):
    write_levels(tmp_path, output_levels(-VCM))
    shutil.copy(CASES / case, tmp_path / LEVEL_FILES[1])
    write_range(tmp_path / "latch_rng0.dat", (1e-6,) * 3)
    write_range(tmp_path / "latch_rng1.dat", (1e-6,) * 3)
    with pytest.raises(MeasureError):
        latch.latch_report(tmp_path)
    assert run_post("latch.py", tmp_path).returncode != 0


def test_deck_lists_every_node_it_sets():
    deck = (ROOT / "benches" / "latch.sp").read_text()
    set_nodes = re.findall(r"(v\([^)]+\))=", "\n".join(line for line in deck.splitlines() if line.startswith(".ic")))
    listed = re.findall(r'echo "(v\([^)]+\)) ', deck)
    assert len(set_nodes) == 19
    assert sorted(listed) == sorted(set_nodes)


def test_level_list_as_ngspice_writes_it():
    levels = latch.read_levels(CASES / "latch_levels_slow_cold.txt")
    assert len(levels) == 19
    assert levels["v(outp)"] == 0.0
    assert levels["v(vdd)"] == pytest.approx(1.62)
    assert levels["v(xdut.xint1.xota_zeron)"] == pytest.approx(1.62)
    assert levels["v(xdut.xint3.xota.drivep)"] == pytest.approx(1.62)
