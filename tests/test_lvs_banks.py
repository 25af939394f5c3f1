# ----------------------------------------------------------------------------
# test_lvs_banks.py    Tests of INT1's bank cells for the LVS reference
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import lvs_banks  # noqa: E402

BANK = """.subckt aaf_bank vdd vss rng bot top w=10 l=10 w_series_n=5 w_short_p=2
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1
XC1 unit1 bot sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1
XMS1N unit1 sel top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={w_series_n} nf=1 ad={0.29*w_series_n}
+ pd={2*w_series_n+0.58} nrd={0.29/w_series_n}
XMD1P unit1 sel bot vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={w_short_p} nf=1 ad={0.29*w_short_p}
.ends aaf_bank
"""
SWITCHES = {"w_series_n": 1.0, "w_short_p": 4.0}


def values(intbank_side=27.2361, bank_side=10.5366, switches=None):
    return {"capacitors": {
        "aaf_cint": {"bank": "aaf_intbank", "w_um": intbank_side, "l_um": intbank_side},
        "aaf_cc13": {"bank": "aaf_bank", "w_um": bank_side, "l_um": bank_side,
                     "switches_um": dict(SWITCHES if switches is None else switches)},
    }}


def parameters(width, length, switches=SWITCHES):
    return {"w": width, "l": length, **switches}


def test_sizes_go_to_their_own_bank():
    found = lvs_banks.bank_parameters(values(27.0, 10.0))
    assert found["aaf_intbank"] == {"w": 27.0, "l": 27.0}
    assert found["aaf_bank"] == parameters(10.0, 10.0)
    found = lvs_banks.bank_parameters(values(10.0, 27.0, {"w_series_n": 2.0, "w_short_p": 0.5}))
    assert found["aaf_intbank"] == {"w": 10.0, "l": 10.0}
    assert found["aaf_bank"] == parameters(27.0, 27.0, {"w_series_n": 2.0, "w_short_p": 0.5})


def test_resolve_writes_width_and_length():
    text = lvs_banks.resolve(BANK, parameters(10.5366, 5.25))
    assert "{" not in text
    assert text.count("W=10.5366 L=5.25 ") == 2
    assert text.splitlines()[0] == ".subckt aaf_bank vdd vss rng bot top"


def test_resolve_works_out_switch_expressions():
    text = lvs_banks.resolve(BANK, parameters(10.0, 10.0, {"w_series_n": 2.0, "w_short_p": 0.5}))
    assert "L=0.15 W=2 nf=1 ad=0.58" in text
    assert "pd=4.58 nrd=0.145" in text
    assert "L=0.35 W=0.5 nf=1 ad=0.145" in text


def test_switch_parameters_must_match_the_bank():
    with pytest.raises(lvs_banks.LvsError, match="w_short_p"):
        lvs_banks.resolve(BANK, parameters(10.0, 10.0, {"w_series_n": 1.0}))
    with pytest.raises(lvs_banks.LvsError, match="w_series_q"):
        lvs_banks.resolve(BANK, parameters(10.0, 10.0, {**SWITCHES, "w_series_q": 1.0}))


@pytest.mark.parametrize("expression", ["{w_series_n**2}", "{width}", "{0.29/(w_series_n-w_series_n)}", "{1 +}"])
def test_unknown_expressions_fail(expression):
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.resolve(BANK.replace("{0.29*w_series_n}", expression), parameters(10.0, 10.0))


def test_wrapper_names_its_bank():
    text = lvs_banks.wrapper("aaf_cc13", "aaf_bank")
    assert text.splitlines() == [".subckt aaf_cc13 vdd vss rng bot top",
                                 "xbank vdd vss rng bot top aaf_bank", ".ends aaf_cc13"]


def test_bank_without_parameters_fails():
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.resolve(BANK.replace("{w}", "10").replace("{l}", "10"), parameters(10.0, 10.0))
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.resolve(BANK.replace(" w=10 l=10 w_series_n=5 w_short_p=2", ""), parameters(10.0, 10.0))


def test_wrong_or_missing_bank_fails():
    wrong = values()
    wrong["capacitors"]["aaf_cint"]["bank"] = "aaf_bank"
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.bank_parameters(wrong)
    missing = values()
    del missing["capacitors"]["aaf_cc13"]
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.bank_parameters(missing)


def test_reference_uses_derived_sizes():
    reference = ROOT / "build" / "netlist" / "aaf_int1_lvs.spice"
    if not reference.is_file():
        pytest.fail("build/netlist/aaf_int1_lvs.spice is missing; run make netlists")
    text = reference.read_text()
    assert "W=27.2361 L=27.2361" in text
    assert "W=10.5366 L=10.5366" in text
    assert "{" not in text
