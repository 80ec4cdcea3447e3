# ============================================================================
# test_layout.py    the core's layout script
# ============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).parent.parent
SCRIPT  = ROOT / "layout" / "gigrx_tia_core.py"
NETLIST = ROOT / "build" / "xschem" / "gigrx_tia_core.spice"   # from make build
PYTHON  = os.environ.get("PYTHON_EXE", "python3")


def draw(netlist, gds):
    return subprocess.Popen([PYTHON, str(SCRIPT), str(netlist), str(gds)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_runs_side_by_side(tmp_path):
    # fault copies are built at once; the kit's PCell library must not be
    # shared between runs through the temporary folder
    runs = [draw(NETLIST, tmp_path / ("core%d.gds" % n)) for n in range(4)]
    logs = [run.communicate(timeout=120)[0] for run in runs]
    for run, log in zip(runs, logs):
        assert run.returncode == 0, log
    sizes = {(tmp_path / ("core%d.gds" % n)).stat().st_size for n in range(4)}
    assert len(sizes) == 1
    assert "um2" in logs[0]


def test_netlist_without_core_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace("gigrx_tia_core", "gigrx_other"))
    run = draw(other, tmp_path / "core.gds")
    log = run.communicate(timeout=120)[0]
    assert run.returncode != 0
    assert "holds no subcircuit gigrx_tia_core" in log
    assert not (tmp_path / "core.gds").exists()


def test_missing_netlist_fails(tmp_path):
    run = draw(tmp_path / "absent.spice", tmp_path / "core.gds")
    run.communicate(timeout=120)
    assert run.returncode != 0
