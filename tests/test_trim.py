# ----------------------------------------------------------------------------
# test_trim.py         Tests of the trim bench's measurements
# ----------------------------------------------------------------------------

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

TARGET_HZ = 47151.8
TRIM = {"bits": 5, "nominal_code": 13, "units_fixed": 28, "segment_units": [16, 8, 4, 2, 1],
        "temperature_table": {"temps_c": [-20, 27, 85],
                              "offset": {"-20": [2] * 32, "27": [0] * 32, "85": [-3] * 32}}}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def edge_at(crossing):
    """-3 dB frequency against code for a trim whose exact match is at code crossing."""
    calls = []

    def edge(code):
        calls.append(code)
        return TARGET_HZ * (28.0 + crossing) / (28.0 + code)
    return edge, calls


def butterworth(corner_hz):
    frequency = np.logspace(1, math.log10(2e6), 531)
    return frequency, -10.0 * np.log10(1.0 + (frequency / corner_hz) ** 6)


def f3db_corner(f3db_hz):
    """Butterworth corner whose -3 dB frequency is f3db_hz."""
    return f3db_hz / (10 ** 0.3 - 1.0) ** (1.0 / 6.0)


def table_of(weights, fixed=28.0, unit=1e4):
    """Resistance at every code for segment weights listed from bit 4 to bit 0."""
    codes = range(32)
    return [unit * (fixed + sum(w for index, w in enumerate(weights) if code >> (4 - index) & 1))
            for code in codes]


def block_figures(tables, lag=0.005):
    """Block-run figures: resistance tables by cell, and every cell lagging its
    plain chain by lag radians."""
    figures = {}
    for cell in trim.TRIM_CELLS:
        for code, value in enumerate(tables.get(cell, table_of([16, 8, 4, 2, 1]))):
            figures[f"r_{cell}_{code}"] = value
        for code in (0, 13, 31):
            units = trim.chain_units(code, TRIM)
            plain = cmath.rect(1.0 / (units * 1e4), -0.01)
            cell_value = plain * cmath.exp(-1j * lag)
            figures[f"y_{cell}_{code}_re"], figures[f"y_{cell}_{code}_im"] = cell_value.real, cell_value.imag
            figures[f"plain_{cell}_{units}_re"], figures[f"plain_{cell}_{units}_im"] = plain.real, plain.imag
    return figures


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------


def test_search_takes_the_neighbour_below_nominal():
    edge, calls = edge_at(4.85)
    code, measured = trim.search_code(edge, TARGET_HZ, 5)
    assert calls == [16, 8, 4, 6, 5]
    assert code == 5
    assert list(measured) == calls


def test_search_keeps_its_own_code_above_nominal():
    edge, _ = edge_at(4.2)
    code, _ = trim.search_code(edge, TARGET_HZ, 5)
    assert code == 4


def test_search_takes_the_neighbour_after_a_kept_last_bit():
    edge, calls = edge_at(20.7)
    code, _ = trim.search_code(edge, TARGET_HZ, 5)
    assert calls == [16, 24, 20, 22, 21]
    assert code == 21


def test_search_is_nearest_over_the_range():
    for crossing in np.linspace(0.03, 30.97, 157):
        edge, calls = edge_at(crossing)
        code, measured = trim.search_code(edge, TARGET_HZ, 5)
        assert len(calls) == len(measured) <= 6
        errors = [abs(edge(candidate) / TARGET_HZ - 1.0) for candidate in range(32)]
        assert errors[code] == min(errors), crossing


def test_search_ends_of_the_range():
    edge, calls = edge_at(-3.0)
    assert trim.search_code(edge, TARGET_HZ, 5)[0] == 0
    assert calls == [16, 8, 4, 2, 1, 0]
    edge, calls = edge_at(40.0)
    assert trim.search_code(edge, TARGET_HZ, 5)[0] == 31
    assert calls == [16, 24, 28, 30, 31]


def test_search_refuses_a_missing_edge():
    with pytest.raises(MeasureError):
        trim.search_code(lambda code: math.nan, TARGET_HZ, 5)


# ----------------------------------------------------------------------------
# Temperature table
# ----------------------------------------------------------------------------


def test_table_code_adds_and_clamps():
    table = TRIM["temperature_table"]
    assert trim.table_code(table, 13, 85.0, 5) == 10
    assert trim.table_code(table, 13, -20.0, 5) == 15
    assert trim.table_code(table, 13, 27.0, 5) == 13
    assert trim.table_code(table, 1, 85.0, 5) == 0
    assert trim.table_code(table, 30, -20.0, 5) == 31


def test_table_code_refuses_a_bad_table():
    with pytest.raises(MeasureError):
        trim.table_code(TRIM["temperature_table"], 13, 60.0, 5)
    with pytest.raises(MeasureError):
        trim.table_code({"offset": {"85": [-1.5] * 32}}, 13, 85.0, 5)
    with pytest.raises(MeasureError):
        trim.table_code({"offset": {"85": [-1] * 31}}, 13, 85.0, 5)
    with pytest.raises(MeasureError):
        trim.table_code({"temps_c": [85]}, 13, 85.0, 5)


# ----------------------------------------------------------------------------
# Response figures
# ----------------------------------------------------------------------------


def test_edge_report_signs_and_worse_range():
    ratio = 1.1788
    fast = butterworth(f3db_corner(1.01 * 10e3 * ratio))
    slow = butterworth(f3db_corner(0.97 * 40e3 * ratio))
    edges = {"10k": 10e3, "40k": 40e3}
    report = trim.edge_report("x", {"10k": fast, "40k": slow}, ratio, edges)
    assert report["edge_x_10k_pct"] == pytest.approx(1.0, abs=0.03)
    assert report["edge_x_40k_pct"] == pytest.approx(-3.0, abs=0.03)
    assert report["edge_x_pct"] == pytest.approx(3.0, abs=0.03)

    slow = butterworth(f3db_corner(0.97 * 10e3 * ratio))
    fast = butterworth(f3db_corner(1.01 * 40e3 * ratio))
    report = trim.edge_report("x", {"10k": slow, "40k": fast}, ratio, edges)
    assert report["edge_x_pct"] == pytest.approx(3.0, abs=0.03)


def test_band_attenuation_known_answer():
    frequency, gain = butterworth(48e3)
    expected = 10.0 * math.log10(1.0 + (160.0 / 48.0) ** 6)
    assert trim.band_attenuation_db(frequency, gain, 160e3, 1e6) == pytest.approx(expected, abs=0.01)

    # A response that comes back up inside the band is judged at its peak
    floor = np.maximum(gain, -50.0) + 25.0 * np.exp(-(np.log10(frequency / 500e3) / 0.1) ** 2)
    assert trim.band_attenuation_db(frequency, floor, 160e3, 1e6) == pytest.approx(25.0, abs=0.01)
    with pytest.raises(MeasureError):
        trim.band_attenuation_db(frequency[frequency < 5e5], gain[frequency < 5e5], 160e3, 1e6)
    with pytest.raises(MeasureError):
        trim.band_attenuation_db(frequency, gain, 1e6, 160e3)


def test_code_report_ratio_and_worse_range():
    ratio = 1.1788
    sweeps = {"10k": butterworth(12e3), "40k": butterworth(47e3)}
    report = trim.code_report(0, sweeps, ratio)
    assert report["ratio_code0"] == pytest.approx(47.0 / 12.0, rel=1e-3)
    assert report["ripple_code0_db"] > 0.0
    flipped = trim.code_report(0, {"10k": butterworth(11e3), "40k": butterworth(47e3)}, ratio)
    assert flipped["ratio_code0"] == pytest.approx(47.0 / 11.0, rel=1e-3)


def test_operating_point_must_sit_at_vcm():
    good = {f"op_run_{name}": 0.003 for name in ("y1p", "y1n", "y2p", "y2n", "outp", "outn")}
    trim.check_operating_point(good, "run")
    with pytest.raises(MeasureError):
        trim.check_operating_point({**good, "op_run_y2n": -0.03}, "run")
    with pytest.raises(MeasureError):
        trim.check_operating_point({name: value for name, value in good.items() if "outp" not in name}, "run")


# ----------------------------------------------------------------------------
# Steps and lag
# ----------------------------------------------------------------------------


def test_steps_of_an_ideal_trim():
    dnl, least = trim.step_figures(table_of([16, 8, 4, 2, 1]))
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert least == pytest.approx(1.0, abs=1e-9)


def test_steps_with_a_swapped_pair_of_segments():
    dnl, least = trim.step_figures(table_of([16, 8, 4, 1, 2]))
    assert dnl == pytest.approx(2.0)
    assert least == pytest.approx(-1.0)


def test_steps_with_a_short_segment():
    dnl, least = trim.step_figures(table_of([15, 8, 4, 2, 1]))
    assert dnl == pytest.approx(1.0)
    assert least == pytest.approx(0.0, abs=1e-9)


def test_steps_of_a_reversed_bus():
    dnl, least = trim.step_figures(table_of([16, 8, 4, 2, 1])[::-1])
    assert dnl == pytest.approx(2.0)
    assert least == pytest.approx(-1.0)


def test_steps_refuse_a_bad_table():
    for table in ([1e5] * 32, [1e5, math.nan] + [2e5] * 30, [1e5, 2e5], [-1.0] * 32):
        with pytest.raises(MeasureError):
            trim.step_figures(table)


def test_chain_units_follow_the_segments():
    assert [trim.chain_units(code, TRIM) for code in (0, 1, 13, 16, 31)] == [28, 29, 41, 44, 59]


def test_lag_known_phase():
    assert trim.lag_mrad(cmath.rect(2e-6, -0.0123), cmath.rect(1e-6, -0.0043)) == pytest.approx(8.0)
    assert trim.lag_mrad(cmath.rect(1e-6, -0.0043), cmath.rect(2e-6, -0.0123)) == pytest.approx(-8.0)
    with pytest.raises(MeasureError):
        trim.lag_mrad(0j, 1e-6)


def test_block_report_worst_cell_in_both_orders():
    bad = table_of([16, 8, 4, 1, 2])
    for cell in (trim.TRIM_CELLS[0], trim.TRIM_CELLS[-1]):
        report = trim.block_report(block_figures({cell: bad}, lag=0.0054), TRIM)
        assert report["dnl_steps"] == pytest.approx(2.0)
        assert report["least_step"] == pytest.approx(-1.0)
        assert report[f"dnl_{cell}_steps"] == pytest.approx(2.0)
        assert report["lag_mrad"] == pytest.approx(5.4)
        assert report["lag_aaf_r21_code13_mrad"] == pytest.approx(5.4)


def test_block_report_refuses_a_missing_value():
    figures = block_figures({})
    del figures["r_aaf_r32_17"]
    with pytest.raises(MeasureError):
        trim.block_report(figures, TRIM)
    figures = block_figures({})
    del figures["plain_aaf_r33_59_im"]
    with pytest.raises(MeasureError):
        trim.block_report(figures, TRIM)


# ----------------------------------------------------------------------------
# ngspice output and headers
# ----------------------------------------------------------------------------


def fake_ngspice(folder, text, code=0):
    script = folder / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat '{text}'\nexit {code}\n")
    script.chmod(0o755)
    return script


def test_garbled_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "NGSPICE", str(fake_ngspice(tmp_path, CASES / "trim_cells_garbled.log")))
    with pytest.raises(MeasureError):
        trim.run_spice(tmp_path, "cells", "garbled\n.end\n")


def test_truncated_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "NGSPICE", str(fake_ngspice(tmp_path, CASES / "trim_cells_truncated.log")))
    figures = trim.run_spice(tmp_path, "cells", "truncated\n.end\n")
    with pytest.raises(MeasureError):
        trim.block_report(figures, TRIM)


def test_header_temperature_is_replaced(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run\n.include models.spice\n.option seed=1\n.temp -20\n.param vdd=1.62\n")
    assert trim.header_temperature(header) == -20.0
    copy = trim.header_at(header, tmp_path, 27.0)
    assert trim.header_temperature(copy) == 27.0
    assert copy.read_text().count(".temp") == 1
    assert ".param vdd=1.62" in copy.read_text()


def test_header_without_one_temperature_fails(tmp_path):
    for text in ("* run\n.param vdd=1.8\n", ".temp 27\n.temp 85\n", ".temp 27\n.options temp=85\n"):
        header = tmp_path / "header.spice"
        header.write_text(text)
        with pytest.raises(MeasureError):
            trim.header_temperature(header)


def test_header_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.98\n")
    assert trim.header_supply(header) == 1.98
    header.write_text(".temp 85\n.param vcm=0.9\n")
    with pytest.raises(MeasureError):
        trim.header_supply(header)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------


def test_block_deck_sets_every_bit_and_builds_the_chains():
    units = {cell: (0.35, 15.0) for cell in trim.TRIM_CELLS}
    lines = trim.block_body(TRIM, units, 1.62).splitlines()
    assert sum(line.startswith("xp_") for line in lines) == 7 * (28 + 41 + 59)
    assert sum(line == "alter vtrim4 dc = 1.62" for line in lines) == 16
    assert sum(line == "alter vtrim0 dc = 1.62" for line in lines) == 16
    assert sum(line == "op" for line in lines) == 32

    # Code 13 is 01101, so bits 3, 2 and 0 are high
    start = lines.index('echo "r_aaf_r33_12 = $&r_aaf_r33_12"')
    assert lines[start + 1:start + 6] == ["alter vtrim0 dc = 1.62", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.62",
                                          "alter vtrim3 dc = 1.62", "alter vtrim4 dc = 0"]


def test_response_deck_sets_code_and_range():
    lines = trim.response_body([("t27_c5_40k", 5, "40k"), ("t27_c5_10k", 5, "10k")]).splitlines()
    first = lines.index("alterparam trim_code = 5")
    assert lines[first + 1:first + 4] == ["alterparam rngv = 1", "reset", "op"]
    assert "wrdata t27_c5_40k.dat gain" in lines
    assert lines.count("alterparam rngv = 0") == 1
    assert sum(line.startswith("let op_t27_c5_10k_") for line in lines) == 6


def test_bench_fails_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt aaf_ota a b\n.ends\n")
    script = fake_ngspice(tmp_path, CASES / "trim_cells_truncated.log", code=1)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       NGSPICE=str(script))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "ngspice exited with 1" in run.stderr
    assert " = " not in run.stdout
