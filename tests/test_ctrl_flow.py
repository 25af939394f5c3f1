# ----------------------------------------------------------------------------
# test_ctrl_flow.py    Report parsers of the aaf_ctrl flow script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- route DRC
def test_empty_drc_report_is_clean():
    assert ctrl_flow.drc_violations(case("ctrl_flow_drc_clean.rpt")) == 0


def test_drc_violations_are_counted():
    assert ctrl_flow.drc_violations(case("ctrl_flow_drc_three.rpt")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        ctrl_flow.drc_violations(case("ctrl_flow_drc_garbled.rpt"))


def test_route_log_gives_the_last_count():
    assert ctrl_flow.route_violations(case("ctrl_flow_route.log")) == 0


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        ctrl_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------- slack
def test_known_slacks():
    setup, hold = ctrl_flow.worst_slacks(case("ctrl_flow_sta.log"))
    assert setup == pytest.approx(3.3019130586545273)
    assert hold == pytest.approx(0.13971771357555218)


def test_worst_is_picked_in_either_order():
    forward = ctrl_flow.worst_slacks(case("ctrl_flow_sta.log"))
    reverse = ctrl_flow.worst_slacks(case("ctrl_flow_sta_reversed.log"))
    assert forward == reverse


def test_negative_slack_stays_negative():
    setup, hold = ctrl_flow.worst_slacks(case("ctrl_flow_sta_negative.log"))
    assert setup == pytest.approx(-1.5)
    assert hold == pytest.approx(-0.031)


@pytest.mark.parametrize("name", ["ctrl_flow_sta_missing.log", "ctrl_flow_sta_garbled.log",
                                  "ctrl_flow_sta_no_path.log", "ctrl_flow_drc_clean.rpt"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        ctrl_flow.worst_slacks(case(name))


# ---------------------------------------------------------------- derate
def test_derate_from_written_sdc():
    assert ctrl_flow.derate_pct(case("ctrl_flow_final.sdc")) == pytest.approx(5.0)


def test_smallest_global_derate_wins():
    assert ctrl_flow.derate_pct(case("ctrl_flow_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["ctrl_flow_late_only.sdc", "ctrl_flow_garbled.sdc",
                                  "ctrl_flow_drc_clean.rpt"])
def test_bad_sdc_fails(name):
    with pytest.raises(FlowError):
        ctrl_flow.derate_pct(case(name))


# ---------------------------------------------------------------- script
def test_missing_flow_fails(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_flow.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert " = " not in done.stdout
