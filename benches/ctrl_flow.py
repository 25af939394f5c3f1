#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_flow.py         Routed figures of aaf_ctrl from the OpenROAD flow
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "aaf_ctrl" / "config.mk"
WORK = ROOT / "build" / "ctrl_flow"
STAGE = Path("sky130hd") / "aaf_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

VIOLATION = re.compile(r"^\s*violation type:")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^slack (setup|hold) (\S+) (\S+)$")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                "-data", "-clock", "-rise", "-fall"}
NO_PATH = 1e20


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------


def drc_violations(report):
    """Violations in a detailed router's DRC report, one 'violation type' line each.

    An empty report is a clean route. Text before the first violation, or a
    report with text and no violation, is not read."""
    count = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif count == 0:
            raise FlowError(f"DRC report line {number}: {line.strip()!r} before any violation")
    return count


def route_violations(log):
    """Violations after the last iteration of the detailed router, from its log."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, from 'slack CHECK CORNER VALUE' lines."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith("slack "):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"timing line {number}: unreadable {line!r}")
        check, corner, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"timing line {number}: slack {value!r} is not a number")
        if not math.isfinite(slack):
            raise FlowError(f"timing line {number}: slack {value!r} is not finite")
        if abs(slack) >= NO_PATH:
            raise FlowError(f"timing line {number}: no constrained path for {check} at {corner}")
        slacks[(check, corner)] = slack

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (check, corner) not in slacks]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        worst[check] = min(slacks[(check, corner)] for corner in corners)
    return worst["setup"], worst["hold"]


def derate_pct(sdc):
    """Smallest global timing derate in percent, early and late, on cells and nets.

    A set_timing_derate line without -cell_delay or -net_delay covers both.
    Lines on named objects, on checks or on only clock or only data paths are
    left out, and a kind or edge without a global derate fails."""
    margins = {}
    for number, line in enumerate(sdc.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        flags = set()
        rest = fields[1:]
        while rest and rest[0] in DERATE_FLAGS:
            flags.add(rest.pop(0))
        try:
            factor = float(rest[0])
        except (IndexError, ValueError):
            raise FlowError(f"SDC line {number}: no derate factor in {line.strip()!r}")
        if len(rest) > 1 or "-cell_check" in flags or len(flags & {"-clock", "-data"}) == 1:
            continue
        edges = [edge for edge in ("early", "late") if f"-{edge}" in flags]
        if len(edges) != 1:
            raise FlowError(f"SDC line {number}: neither or both of -early and -late")
        edge = edges[0]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        margin = (1.0 - factor if edge == "early" else factor - 1.0) * 100.0
        for kind in kinds:
            key = (edge, kind)
            margins[key] = min(margins.get(key, math.inf), margin)

    missing = [f"{edge} {kind}" for edge in ("early", "late") for kind in ("cell", "net")
               if (edge, kind) not in margins]
    if missing:
        raise FlowError(f"the SDC has no global derate for {', '.join(missing)}")
    return min(margins.values())


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------


def make_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}", *targets]


def flow_settings(flow_home):
    """Corners, Liberty files and OpenROAD binary as the flow itself sees them."""
    names = ["CORNERS", "OPENROAD_EXE"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    done = subprocess.run(make_command(flow_home, *(f"print-{name}" for name in names)),
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {done.stderr.strip()}")
    settings = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.split()
    for name in names:
        if not settings.get(name):
            raise FlowError(f"the flow leaves {name} empty")
    if tuple(settings["CORNERS"]) != CORNERS:
        raise FlowError(f"the flow's corners are {settings['CORNERS']}, {list(CORNERS)} expected")
    for corner in CORNERS:
        for library in settings[f"{corner.upper()}_LIB_FILES"]:
            if not Path(library).is_file():
                raise FlowError(f"{library}: missing Liberty file")
    return settings


def run_flow(flow_home):
    log = WORK / "flow.log"
    start = time.monotonic()
    with log.open("w") as handle:
        try:
            done = subprocess.run(make_command(flow_home, "finish"), stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow timed out after {FLOW_TIMEOUT_S} s, see {log}")
        handle.write(f"flow time {time.monotonic() - start:.0f} s\n")
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {log}")


def sta_script(settings, results, spef):
    lines = [f"define_corners {' '.join(CORNERS)}"]
    for corner in CORNERS:
        for library in settings[f"{corner.upper()}_LIB_FILES"]:
            lines.append(f"read_liberty -corner {corner} {library}")
    lines += [f"read_db {results / '6_final.odb'}",
              f"read_sdc {results / '6_final.sdc'}",
              "set_propagated_clock [all_clocks]"]
    if spef is not None:
        lines.append(f"read_spef {spef}")
    else:
        lines.append("estimate_parasitics -placement")
    lines += ["check_setup -verbose",
              "report_parasitic_annotation",
              f"foreach corner {{{' '.join(CORNERS)}}} {{",
              "  puts \"slack setup $corner [sta::worst_slack -corner $corner -max]\"",
              "  puts \"slack hold $corner [sta::worst_slack -corner $corner -min]\"",
              "  report_checks -path_delay min_max -corner $corner -format full_clock_expanded",
              "}"]
    return "\n".join(lines) + "\n"


def run_sta(settings, results, spef):
    script = WORK / "sta.tcl"
    log = WORK / "sta.log"
    script.write_text(sta_script(settings, results, spef))
    try:
        done = subprocess.run([settings["OPENROAD_EXE"][0], "-no_init", "-exit", str(script)],
                              capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing run timed out after {STA_TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout:
        raise FlowError(f"the timing run failed, see {log}")
    return done.stdout


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def flow_figures():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD flow")
    if shutil.which("make") is None:
        raise FlowError("make is not on the path")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    settings = flow_settings(flow_home)
    run_flow(flow_home)

    results = WORK / "results" / STAGE
    reports = WORK / "reports" / STAGE
    logs = WORK / "logs" / STAGE
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing")

    violations = drc_violations(read_file(reports / "5_route_drc.rpt"))
    routed = route_violations(read_file(logs / "5_2_route.log"))
    if violations != routed:
        raise FlowError(f"the DRC report holds {violations} violations, the route log {routed}")

    spef = results / "6_final.spef"
    notes = ["one extraction at nominal RC (6_final.spef) serves both corners"]
    if not spef.is_file():
        spef = None
        notes = ["the flow wrote no extraction, so parasitics are estimated from placement"]
    setup, hold = worst_slacks(run_sta(settings, results, spef))
    derate = derate_pct(read_file(results / "6_final.sdc"))
    figures = {"drc_violations": violations, "setup_slack_ns": setup,
               "hold_slack_ns": hold, "derate_pct": derate}
    return figures, notes


def main():
    try:
        figures, notes = flow_figures()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"ctrl_flow.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
