# ----------------------------------------------------------------------------
# test_lvs_banks.py    Tests of INT1's bank cells for the LVS reference
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import lvs_banks  # noqa: E402

BANK = """.subckt aaf_bank vdd vss rng bot top w=10 l=10
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1
XC1 unit1 bot sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1
.ends aaf_bank
"""


def values(intbank_side=27.2361, bank_side=10.5366):
    return {"capacitors": {
        "aaf_cint": {"bank": "aaf_intbank", "w_um": intbank_side, "l_um": intbank_side},
        "aaf_cc13": {"bank": "aaf_bank", "w_um": bank_side, "l_um": bank_side},
    }}


def test_sizes_go_to_their_own_bank():
    sizes = lvs_banks.unit_sizes(values(27.0, 10.0))
    assert sizes["aaf_intbank"] == (27.0, 27.0)
    assert sizes["aaf_bank"] == (10.0, 10.0)
    sizes = lvs_banks.unit_sizes(values(10.0, 27.0))
    assert sizes["aaf_intbank"] == (10.0, 10.0)
    assert sizes["aaf_bank"] == (27.0, 27.0)


def test_resolve_writes_width_and_length():
    text = lvs_banks.resolve(BANK, 10.5366, 5.25)
    assert "{w}" not in text and "{l}" not in text
    assert text.count("W=10.5366 L=5.2500") == 2
    assert text.splitlines()[0] == ".subckt aaf_bank vdd vss rng bot top"


def test_wrapper_names_its_bank():
    text = lvs_banks.wrapper("aaf_cc13", "aaf_bank")
    assert text.splitlines() == [".subckt aaf_cc13 vdd vss rng bot top",
                                 "xbank vdd vss rng bot top aaf_bank", ".ends aaf_cc13"]


def test_bank_without_parameters_fails():
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.resolve(BANK.replace("{w}", "10").replace("{l}", "10"), 10.0, 10.0)
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.resolve(BANK.replace(" w=10 l=10", ""), 10.0, 10.0)


def test_wrong_or_missing_bank_fails():
    wrong = values()
    wrong["capacitors"]["aaf_cint"]["bank"] = "aaf_bank"
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.unit_sizes(wrong)
    missing = values()
    del missing["capacitors"]["aaf_cc13"]
    with pytest.raises(lvs_banks.LvsError):
        lvs_banks.unit_sizes(missing)


def test_reference_uses_derived_sizes():
    reference = ROOT / "build" / "netlist" / "aaf_int1_lvs.spice"
    if not reference.is_file():
        pytest.fail("build/netlist/aaf_int1_lvs.spice is missing; run make netlists")
    text = reference.read_text()
    assert "W=27.2361 L=27.2361" in text
    assert "W=10.5366 L=10.5366" in text
    assert "{w}" not in text
