# ============================================================================
# flow.py    routing and slack figures of the sequencer flow
# ============================================================================

import argparse
import json
import re
from pathlib import Path

from . import spice
from .spice import BenchError

DESIGN   = "gigrx_seq"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
CORNERS  = ("slow", "fast")


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the {what} {path} does not exist")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

DRC_TYPE = re.compile(r"^violation type: \S")
DRC_SOURCES = re.compile(r"^\s+srcs:")
DRC_BOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def drc_violations(text):
    """Markers in a detailed router's DRC report; an empty report is clean."""
    count, boxes = 0, 0
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if DRC_TYPE.match(line):
            if boxes != count:
                raise BenchError(f"the DRC marker ending before line {number} has no bbox")
            count += 1
        elif DRC_SOURCES.match(line) and count:
            continue
        elif DRC_BOX.match(line) and count:
            boxes += 1
        else:
            raise BenchError(f"line {number} of the DRC report is not understood: {line.strip()!r}")
    if boxes != count:
        raise BenchError(f"the DRC report holds {count} markers but {boxes} bboxes")
    return count


def route_log_counts(text):
    """The router's last violation count and the antenna nets found after it."""
    counts = list(DRT_COUNT.finditer(text))
    if not counts:
        raise BenchError("the routing log holds no violation count of the detailed router")
    last = counts[-1]
    antenna = ANTENNA_NETS.findall(text, last.end())
    if not antenna:
        raise BenchError("the routing log holds no antenna check after the detailed router")
    return int(last[1]), int(antenna[-1])


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")

# CTS's dummy loads drive no net, so they carry no parasitics
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


def check_annotation(lines):
    """Refuse a report whose parasitics miss any driver but CTS's dummy loads."""
    found = 0
    for k, line in enumerate(lines):
        match = UNANNOTATED.match(line)
        if not match:
            continue
        found += 1
        count, drivers = int(match[1]), []
        for name in lines[k + 1:]:
            if not name[:1].isspace() or not name.strip():
                break
            drivers.append(name.strip())
        if len(drivers) != count:
            raise BenchError(f"the timing report counts {count} drivers without parasitics but lists {len(drivers)}")
        if not all(DUMMY_LOAD.match(name) for name in drivers):
            raise BenchError(f"drivers lack parasitics: {', '.join(drivers)}")
    if found != 2:
        raise BenchError("the timing report does not give the parasitic annotation")


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns of an OpenSTA path report."""
    lines = text.split("\n")
    check_annotation(lines)

    paths, current = [], None
    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint:"):
            if current is not None:
                raise BenchError(f"the path ending before line {number} has no slack")
            current = {}
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match or current is None or "type" in current:
                raise BenchError(f"line {number} of the timing report is not understood: {line.strip()!r}")
            current["type"] = match[1]
        elif "slack" in line:
            match = SLACK.match(line)
            if not match or current is None or "type" not in current:
                raise BenchError(f"line {number} of the timing report is not understood: {line.strip()!r}")
            slack = float(match[1])
            if (slack < 0) != (match[2] == "VIOLATED"):
                raise BenchError(f"line {number} of the timing report calls a slack of {slack} {match[2]}")
            paths.append((current["type"], slack))
            current = None
    if current is not None:
        raise BenchError("the last path of the timing report has no slack")

    worst = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        slacks = [slack for path_type, slack in paths if path_type == kind]
        if not slacks:
            raise BenchError(f"the timing report holds no {name} path")
        worst[name] = min(slacks)
    return worst


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def run_figures(folder):
    folder = Path(folder)
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT

    marked = drc_violations(read_text(reports / "5_route_drc.rpt", "DRC report"))
    logged, antenna = route_log_counts(read_text(logs / "5_2_route.log", "routing log"))
    drc = max(marked, logged)
    figures = {"route_violations": float(drc + antenna), "route_drc": float(drc), "route_antenna_nets": float(antenna)}

    for corner in CORNERS:
        worst = worst_slacks(read_text(folder / f"sta_{corner}.rpt", f"{corner} timing report"))
        figures[f"setup_slack_{corner}_ns"] = worst["setup"]
        figures[f"hold_slack_{corner}_ns"] = worst["hold"]

    try:
        metrics = json.loads(read_text(logs / "6_report.json", "final metrics"))
        figures["cells"] = float(metrics["finish__design__instance__count"])
        figures["cell_area_um2"] = float(metrics["finish__design__instance__area"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the final metrics give no cell count and area: {error}") from None
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.flow", description="figures of the sequencer flow")
    parser.add_argument("folder", type=Path, help="the flow's work folder, which holds its reports and sta_CORNER.rpt")
    options = parser.parse_args()
    spice.print_figures(run_figures(options.folder))


if __name__ == "__main__":
    spice.main_guard(main)
