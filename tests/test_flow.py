# ============================================================================
# test_flow.py    routing and slack figures of the sequencer flow
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gigrx import flow
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent

TIMING = (CASES / "flow_timing.rpt").read_text()


def split_report(text):
    """Annotation part and the path blocks, each from its Startpoint line."""
    head, *paths = re.split(r"(?m)^(?=Startpoint:)", text)
    return head, paths


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_two_drc_markers():
    assert flow.drc_violations((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_empty_drc_report_is_clean():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_refused():
    with pytest.raises(BenchError, match="not understood"):
        flow.drc_violations((CASES / "flow_drc_garbled.rpt").read_text())


def test_drc_marker_without_box_refused():
    text = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Short\n\tsrcs: net:c\n"
    with pytest.raises(BenchError, match="bbox"):
        flow.drc_violations(text)


def test_last_router_count_and_later_antenna_check():
    assert flow.route_log_counts((CASES / "flow_route.log").read_text()) == (2, 1)


def test_antenna_check_before_the_last_iteration_is_not_taken():
    text = (CASES / "flow_route.log").read_text()
    cut = text[:text.index("[INFO DRT-0180]")]
    with pytest.raises(BenchError, match="no antenna check"):
        flow.route_log_counts(cut)


def test_routing_log_without_count_refused():
    with pytest.raises(BenchError, match="no violation count"):
        flow.route_log_counts("[INFO ANT-0002] Found 0 net violations.\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_setup_and_hold():
    assert flow.worst_slacks(TIMING) == {"setup": pytest.approx(48.69), "hold": pytest.approx(0.12)}


def test_worst_in_the_other_order():
    head, paths = split_report(TIMING)
    assert flow.worst_slacks(head + "".join(reversed(paths))) == {"setup": pytest.approx(48.69),
                                                                   "hold": pytest.approx(0.12)}


def test_violated_slack_keeps_its_sign():
    text = TIMING.replace("0.12   slack (MET)", "-0.07   slack (VIOLATED)")
    assert flow.worst_slacks(text)["hold"] == pytest.approx(-0.07)


def test_negative_slack_called_met_refused():
    with pytest.raises(BenchError, match="calls a slack"):
        flow.worst_slacks(TIMING.replace("0.12   slack (MET)", "-0.12   slack (MET)"))


@pytest.mark.parametrize("old, new", [
    ("0.12   slack (MET)", "0.1?   slack (MET)"),
    ("Path Type: max\n", "Path Type: maximum\n"),
    ("                           0.29   slack (MET)\n", ""),
])
def test_garbled_timing_report_refused(old, new):
    assert old in TIMING
    with pytest.raises(BenchError):
        flow.worst_slacks(TIMING.replace(old, new, 1))


def test_report_without_hold_paths_refused():
    head, paths = split_report(TIMING)
    with pytest.raises(BenchError, match="no hold path"):
        flow.worst_slacks(head + "".join(path for path in paths if "Path Type: max" in path))


def test_driver_without_parasitics_refused():
    text = TIMING.replace(" clkload1/Y\n", " clkload1/Y\n output9/X\n").replace("Found 2 unannotated", "Found 3 unannotated")
    with pytest.raises(BenchError, match="output9/X"):
        flow.worst_slacks(text)


def test_report_without_annotation_refused():
    _, paths = split_report(TIMING)
    with pytest.raises(BenchError, match="annotation"):
        flow.worst_slacks("".join(paths))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def flow_folder(folder):
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count": 227,
                                                    "finish__design__instance__area": 3891.89}))
    head, paths = split_report(TIMING)
    (folder / "sta_slow.rpt").write_text(TIMING)
    (folder / "sta_fast.rpt").write_text(head + "".join(reversed(paths)).replace("0.12   slack (MET)", "0.05   slack (MET)"))
    return folder


def command(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gigrx.flow", str(folder)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_prints_every_figure(tmp_path):
    done = command(flow_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["route_violations"] == 3
    assert figures["route_drc"] == 2
    assert figures["setup_slack_slow_ns"] == pytest.approx(48.69)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.12)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.05)
    assert figures["cells"] == 227


@pytest.mark.parametrize("missing", ["sta_fast.rpt", "reports/ihp-sg13g2/gigrx_seq/base/5_route_drc.rpt",
                                     "logs/ihp-sg13g2/gigrx_seq/base/5_2_route.log",
                                     "logs/ihp-sg13g2/gigrx_seq/base/6_report.json"])
def test_command_refuses_a_missing_report(tmp_path, missing):
    (flow_folder(tmp_path) / missing).unlink()
    done = command(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_command_refuses_a_garbled_report(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "sta_slow.rpt").write_text(TIMING[:TIMING.index("0.29   slack")])
    done = command(folder)
    assert done.returncode != 0 and done.stdout == ""
