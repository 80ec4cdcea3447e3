# ============================================================================
# test_benches.py    command benches against a stand-in simulator
# ============================================================================

import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from gigrx import loop, spice

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent

# Stands in for ngspice: a one-pole receiver whose bandwidth doubles with
# XCD in the netlist, and a loop of gain 8 with a 200 kHz pole and 60 ns
# delay (a 2.5 uA photocurrent, or 1 uA in the replica, lowers it to 6).
STAND_IN = r'''#!PYTHON
import math, re, sys
from pathlib import Path
import numpy as np

deck = Path(sys.argv[-1]).read_text()
cells = Path(re.findall(r'\.include "([^"]+)"', deck)[1]).read_text()
frequency = np.logspace(3, 9, 301)
s = 2j * math.pi * frequency

def write(name, **vectors):
    rows = [" ".join(["frequency"] + [n for n in vectors for _ in range(2)])]
    for k, f in enumerate(frequency):
        rows.append(" ".join([f"{f:.9e}"] + [f"{p:.9e}" for v in vectors.values() for p in (v[k].real, v[k].imag)]))
    Path(name).write_text("\n".join(rows) + "\n")

for name in re.findall(r"wrdata (\S+)", deck):
    if name.endswith(("_v.txt", "_i.txt")):
        gain = 6.0 if name.startswith("light") else 8.0
        forward = gain / (1 + s / (2 * math.pi * 200e3)) * np.exp(-s * 60e-9)
        driver, load = 1e3 + 0 * s, 1e9 + 0 * s
        load_v = 1 / (1 + forward + driver / load)
        node = 1 / (1 / load + (1 + forward) / driver)
        if name.endswith("_v.txt"):
            write(name, **{"v(out)": load_v - 1, "v(rfp)": load_v})
        else:
            write(name, **{"i(vprobe)": (1 + forward) * node / driver})
    else:
        core = re.search(r"(?ims)^\.subckt gigrx_tia_core .*?^\.ends", cells)[0]
        corner = 3e6 if re.search(r"(?im)^XCD ", core) else 1.5e6
        write(name, **{"v(out)": 140e3 / (1 + s / (2 * math.pi * corner))})
print("Circuit: stand-in")
'''


@pytest.fixture
def bench(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STAND_IN.replace("PYTHON", sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text((CASES / "core_netlist.spice").read_text())
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT),
                SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run))


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def command(environment, *words):
    return subprocess.run([sys.executable, "-m", *words], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_bandwidth_gain(bench):
    printed = figures(command(bench, "gigrx.bwgain"))
    assert printed["bw_hz"] == pytest.approx(3e6, rel=0.01)
    assert printed["bw_nocd_hz"] == pytest.approx(1.5e6, rel=0.01)
    assert printed["ratio"] == pytest.approx(2.0, rel=0.01)


def expected_margin(gain):
    crossing = 200e3 * math.sqrt(gain**2 - 1)
    return 180 - math.degrees(math.atan(crossing / 200e3)) - 360 * crossing * 60e-9


@pytest.mark.parametrize("cell", ["gigrx_tia_core", "gigrx_tia_replica"])
def test_loop_margin_is_the_worst_case(bench, cell):
    printed = figures(command(bench, "gigrx.loop", "--cell", cell))
    assert printed["pm_dark_deg"] == pytest.approx(expected_margin(8), abs=0.2)
    assert printed["pm_light_deg"] == pytest.approx(expected_margin(6), abs=0.2)
    assert printed["pm_deg"] == printed["pm_dark_deg"] < printed["pm_light_deg"]


def test_loop_refuses_an_unknown_cell(bench):
    done = command(bench, "gigrx.loop", "--cell", "gigrx_slicer")
    assert done.returncode != 0 and done.stdout == ""


def test_bench_fails_without_netlist(bench):
    done = command(dict(bench, SIGNOFF_NETLIST=str(Path(bench["SIGNOFF_DIR"]) / "missing.spice")), "gigrx.bwgain")
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_NETLIST" in done.stderr


def test_bench_fails_on_a_core_without_capacitor(bench):
    cells = Path(bench["SIGNOFF_NETLIST"])
    cells.write_text(spice.remove_instance(cells.read_text(), "gigrx_tia_core", "XCD"))
    done = command(bench, "gigrx.bwgain")
    assert done.returncode != 0 and "XCD" in done.stderr


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def test_replica_takes_the_half_peak_sink():
    body, source, light = loop.bench_body("gigrx_tia_replica")
    bias = re.search(r"(?m)^Xbias (.*) gigrx_bias$", body)[1].split()
    assert bias[4] == "in"
    assert source == "ilight" and light == pytest.approx(0.25e-6)
    assert re.search(r"(?m)^Xdut in vref out irep vdda 0 rfp gigrx_tia_replica$", body)
    assert "Iph" not in body


def test_core_takes_the_photodiode():
    body, source, light = loop.bench_body("gigrx_tia_core")
    assert source == "iph" and light == pytest.approx(1e-6)
    assert re.search(r"(?m)^Iph 0 pdi DC 0$", body) and re.search(r"(?m)^Rpd pdi in 100$", body)
    assert re.search(r"(?m)^Xdut in vref out icore vdda 0 rfp gigrx_tia_core$", body)
    ports = spice.subckt_ports(spice.with_probe((CASES / "core_netlist.spice").read_text(), "gigrx_tia_core"), "gigrx_tia_core")
    assert len(ports) == len(re.search(r"(?m)^Xdut (.*) gigrx_tia_core$", body)[1].split())
