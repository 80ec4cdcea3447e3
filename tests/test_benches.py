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

from gigrx import spice

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent

# Stands in for ngspice: a one-pole receiver of 1.5 MHz whose bandwidth
# grows with XCD in the netlist by the factor that STAND_IN_WIDENING gives
# the state that ends the file's name (2 by default), and for each loop
# state a loop with a 200 kHz pole, 60 ns of delay and the gain that
# STAND_IN_GAINS gives the state's name.
STAND_IN = r'''#!PYTHON
import math, os, re, sys
from pathlib import Path
import numpy as np

deck = Path(sys.argv[-1]).read_text()
cells = Path(re.findall(r'\.include "([^"]+)"', deck)[1]).read_text()
gains = dict(pair.split("=") for pair in os.environ.get("STAND_IN_GAINS", "").split(",") if pair)
widening = dict(pair.split("=") for pair in os.environ.get("STAND_IN_WIDENING", "").split(",") if pair)
frequency = np.logspace(3, 9, 301)
s = 2j * math.pi * frequency

def write(name, **vectors):
    rows = [" ".join(["frequency"] + [n for n in vectors for _ in range(2)])]
    for k, f in enumerate(frequency):
        rows.append(" ".join([f"{f:.9e}"] + [f"{p:.9e}" for v in vectors.values() for p in (v[k].real, v[k].imag)]))
    Path(name).write_text("\n".join(rows) + "\n")

for name, vectors in re.findall(r"wrdata (\S+)(.*)", deck):
    vectors = vectors.split()
    if name.endswith(("_v.txt", "_i.txt")):
        gain = float(gains[name[:-6]])
        forward = gain / (1 + s / (2 * math.pi * 200e3)) * np.exp(-s * 60e-9)
        driver, load = 1e3 + 0 * s, 1e9 + 0 * s
        load_v = 1 / (1 + forward + driver / load)
        node = 1 / (1 / load + (1 + forward) / driver)
        if name.endswith("_v.txt"):
            write(name, **{vectors[0]: load_v - 1, vectors[1]: load_v})
        else:
            write(name, **{vectors[0]: (1 + forward) * node / driver})
    else:
        core = re.search(r"(?ims)^\.subckt gigrx_tia_core .*?^\.ends", cells)[0]
        state = name[:-4].rsplit("_", 1)[-1]
        corner = 1.5e6 * (float(widening.get(state, 2)) if re.search(r"(?im)^XCD ", core) else 1)
        write(name, **{vectors[0]: 140e3 / (1 + s / (2 * math.pi * corner))})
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
    (run / "cells.spice").write_text((CASES / "receiver_cells.spice").read_text())
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", PYTHONPATH=str(ROOT),
                SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run))


def figures(done):
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def command(environment, *words):
    return subprocess.run([sys.executable, "-m", *words], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_bandwidth_gain(bench):
    printed = figures(command(bench, "gigrx.bwgain"))
    for state in ("dark", "lit"):
        assert printed[f"bw_{state}_hz"] == pytest.approx(3e6, rel=0.01)
        assert printed[f"bw_nocd_{state}_hz"] == pytest.approx(1.5e6, rel=0.01)
        assert printed[f"ratio_{state}"] == pytest.approx(2.0, rel=0.01)
    assert printed["ratio"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("dark, lit", [(1.3, 1.6), (1.6, 1.3)])
def test_bandwidth_gain_is_the_worse_of_dark_and_lit(bench, dark, lit):
    printed = figures(command(dict(bench, STAND_IN_WIDENING=f"dark={dark},lit={lit}"), "gigrx.bwgain"))
    assert printed["ratio_dark"] == pytest.approx(dark, rel=0.01)
    assert printed["ratio_lit"] == pytest.approx(lit, rel=0.01)
    assert printed["ratio"] == pytest.approx(1.3, rel=0.01)


def test_bandwidth_gain_runs_the_whole_top_cell(bench):
    figures(command(bench, "gigrx.bwgain"))
    for name in ("with_cd", "without_cd"):
        deck = (Path(bench["SIGNOFF_DIR"]) / f"{name}.sp").read_text()
        assert re.search(r'(?m)^\.include ".*/spice/gigrx\.spice"$', deck)
        assert re.search(r'(?m)^\.include ".*/benches/receiver\.inc"$', deck)
        assert re.search(r"(?m)^Rpd pdi pd 100$", deck) and re.search(r"(?m)^Cpd pdi 0 5e-12$", deck)
        assert re.findall(r"(?m)^alter iph dc=(\S+)$", deck) == ["0", "1e-06"]
    cells = (Path(bench["SIGNOFF_DIR"]) / "without_cd.cells.spice").read_text()
    core = [words[0] for words in spice.statements_of(cells, "gigrx_tia_core")]
    replica = [words[0] for words in spice.statements_of(cells, "gigrx_tia_replica")]
    assert "XCD" not in core and "XRF" in core and "XCD" in replica


# ----------------------------------------------------------------------------
# Loop benches
# ----------------------------------------------------------------------------

def expected_margin(gain):
    crossing = 200e3 * math.sqrt(gain**2 - 1)
    return 180 - math.degrees(math.atan(crossing / 200e3)) - 360 * crossing * 60e-9


def loop(bench, cell, **gains):
    environment = dict(bench, STAND_IN_GAINS=",".join(f"{name}={gain}" for name, gain in gains.items()))
    return command(environment, "gigrx.loop", "--cell", cell)


def deck(bench):
    return (Path(bench["SIGNOFF_DIR"]) / "loop.sp").read_text()


@pytest.mark.parametrize("dark, lit", [(8, 6), (6, 8)])
def test_core_margin_is_the_worse_of_dark_and_lit(bench, dark, lit):
    # the 1.5 uA state has the lowest margin of all and must not be taken
    printed = figures(loop(bench, "gigrx_tia_core", dark=dark, lit=lit, peak15=12))
    assert printed["pm_dark_deg"] == pytest.approx(expected_margin(dark), abs=0.2)
    assert printed["pm_lit_deg"] == pytest.approx(expected_margin(lit), abs=0.2)
    assert printed["pm_peak15_deg"] == pytest.approx(expected_margin(12), abs=0.2)
    assert printed["g_lit"] == pytest.approx(lit, rel=1e-3)
    assert printed["g_peak15"] == pytest.approx(12, rel=1e-3)
    assert printed["pm_deg"] == min(printed["pm_dark_deg"], printed["pm_lit_deg"]) > printed["pm_peak15_deg"]
    assert printed["pm_deg"] == pytest.approx(expected_margin(max(dark, lit)), abs=0.2)


def test_core_states_are_set_on_the_photodiode(bench):
    figures(loop(bench, "gigrx_tia_core", dark=8, lit=6, peak15=4))
    text = deck(bench)
    assert re.search(r"(?m)^Iph pdi 0 DC 0$", text) and re.search(r"(?m)^Rpd pdi pd 100$", text)
    assert re.search(r"(?m)^Xcore pd vref out icore vdda 0 rfp gigrx_tia_core$", text)
    assert re.search(r"(?m)^Vprobe rfp out DC 0 AC 1$", text)
    steps = re.findall(r"(?m)^alter iph dc=(\S+)\nac .*\nwrdata (\w+)_v\.txt", text)
    assert [(float(light), name) for light, name in steps] == [(0, "dark"), (1e-6, "lit"), (1.5e-6, "peak15")]


def test_core_without_crossing_at_peak15_keeps_its_gain(bench):
    done = loop(bench, "gigrx_tia_core", dark=8, lit=6, peak15=0.5)
    printed = figures(done)
    assert "pm_peak15_deg" not in printed and printed["g_peak15"] == pytest.approx(0.5, rel=1e-3)
    assert printed["pm_deg"] == printed["pm_dark_deg"]
    assert "peak15" in done.stderr


def test_core_without_crossing_when_lit_fails(bench):
    done = loop(bench, "gigrx_tia_core", dark=8, lit=0.5, peak15=4)
    assert done.returncode != 0 and done.stdout == ""
    assert "lit" in done.stderr


@pytest.mark.parametrize("low, high", [(8, 6), (6, 8)])
def test_replica_margin_is_the_worse_slicer_state(bench, low, high):
    printed = figures(loop(bench, "gigrx_tia_replica", rx_low=low, rx_high=high))
    assert printed["pm_rx_low_deg"] == pytest.approx(expected_margin(low), abs=0.2)
    assert printed["pm_rx_high_deg"] == pytest.approx(expected_margin(high), abs=0.2)
    assert printed["pm_deg"] == min(printed["pm_rx_low_deg"], printed["pm_rx_high_deg"])
    assert set(printed) == {"g_rx_low", "pm_rx_low_deg", "g_rx_high", "pm_rx_high_deg", "pm_deg"}


def test_replica_drives_the_slicer_input(bench):
    figures(loop(bench, "gigrx_tia_replica", rx_low=8, rx_high=6))
    text = deck(bench)
    assert re.search(r"(?m)^Xrep inr vref thr irep vdda 0 rfp gigrx_tia_replica$", text)
    assert re.search(r"(?m)^Xslc out thr slc islc lift release vdda 0 gigrx_slicer$", text)
    assert re.search(r"(?m)^Xpwr pgate nbias acquired blank lift release vdda 0 gigrx_powerup$", text)
    assert re.search(r"(?m)^Cw2 thr 0 10f$", text) and re.search(r"(?m)^Vprobe rfp thr DC 0 AC 1$", text)
    assert "wrdata rx_low_v.txt v(thr) v(rfp)" in text

    # the servo is in place and disabled, its enable shifted from a vddd pin at 0
    assert re.search(r"(?m)^Xamb pd out inr slc blank lift acquired pgate nbias amb_en amb_en_b vdda 0 gigrx_ambient$", text)
    assert re.search(r"(?m)^Xlamb amb amb_en amb_en_b vddd vdda 0 gigrx_level$", text)
    assert re.search(r"(?m)^Vamb amb_d 0 \{0 \* vddd\}$", text) and len(re.findall(r"(?m)^Vddd ", text)) == 1

    # no photocurrent reaches the replica's input: only the half-peak source, and the servo senses it at a gate
    assert re.search(r"(?m)^Xbias ibias iref icore irep inr islc iinj pgate nbias vdda 0 gigrx_bias$", text)
    assert [line for line in text.split("\n") if re.search(r"\binr\b", line)] == [
        "Xbias ibias iref icore irep inr islc iinj pgate nbias vdda 0 gigrx_bias",
        "Xrep inr vref thr irep vdda 0 rfp gigrx_tia_replica",
        "Xclamp pd inr rng_b nbias vdda 0 gigrx_clamp",
        "Xamb pd out inr slc blank lift acquired pgate nbias amb_en amb_en_b vdda 0 gigrx_ambient"]


def test_replica_behind_an_output_filter(bench):
    # RF on an inner node ahead of a low-pass: that node becomes a port
    cells = Path(bench["SIGNOFF_NETLIST"])
    text = cells.read_text().replace("XRF out in vss rhigh w=1e-6 l=452e-6", "XRF early in vss rhigh w=1e-6 l=452e-6")
    text = text.replace("XCIN in vss", "XRLP early out vss rhigh w=1e-6 l=100e-6 m=1 b=0\n"
                        "XCLP out vss cap_cmim w=20e-6 l=20e-6 m=1\nXCIN in vss")
    cells.write_text(text)
    figures(loop(bench, "gigrx_tia_replica", rx_low=8, rx_high=6))
    text = deck(bench)
    assert re.search(r"(?m)^Xrep inr vref thr irep vdda 0 rfp rfd gigrx_tia_replica$", text)
    assert re.search(r"(?m)^Vprobe rfp rfd DC 0 AC 1$", text) and "wrdata rx_low_v.txt v(rfd) v(rfp)" in text
    probed = (Path(bench["SIGNOFF_DIR"]) / "loop.cells.spice").read_text()
    assert spice.instance_nodes(probed, "gigrx_tia_replica", "XRF")[:2] == ["rfp", "in"]
    assert spice.instance_nodes(probed, "gigrx_tia_replica", "XRLP")[:2] == ["early", "out"]


def test_loop_refuses_an_unknown_cell(bench):
    done = command(bench, "gigrx.loop", "--cell", "gigrx_slicer")
    assert done.returncode != 0 and done.stdout == ""


def test_loop_refuses_a_resistor_off_the_input(bench):
    cells = Path(bench["SIGNOFF_NETLIST"])
    cells.write_text(cells.read_text().replace("XRF out in vss rhigh w=1e-6 l=113e-6", "XRF out x vss rhigh w=1e-6 l=113e-6"))
    done = loop(bench, "gigrx_tia_core", dark=8, lit=6, peak15=4)
    assert done.returncode != 0 and done.stdout == "" and "XRF" in done.stderr


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_bench_fails_without_netlist(bench):
    done = command(dict(bench, SIGNOFF_NETLIST=str(Path(bench["SIGNOFF_DIR"]) / "missing.spice")), "gigrx.bwgain")
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_NETLIST" in done.stderr


def test_bench_fails_on_a_core_without_capacitor(bench):
    cells = Path(bench["SIGNOFF_NETLIST"])
    cells.write_text(spice.remove_instance(cells.read_text(), "gigrx_tia_core", "XCD"))
    done = command(bench, "gigrx.bwgain")
    assert done.returncode != 0 and "0 cap_cmim from any net to out" in done.stderr


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def test_core_fixture_takes_the_photodiode():
    body = spice.core_fixture(probe=True)
    assert re.search(r"(?m)^Iph pdi 0 DC 0$", body) and re.search(r"(?m)^Rpd pdi in 100$", body)
    assert re.search(r"(?m)^Xdut in vref out icore vdda 0 rfp gigrx_tia_core$", body)
    ports = spice.subckt_ports(spice.open_loop((CASES / "core_netlist.spice").read_text(), "gigrx_tia_core")[0], "gigrx_tia_core")
    assert len(ports) == len(re.search(r"(?m)^Xdut (.*) gigrx_tia_core$", body)[1].split())


def test_receiver_fixture_follows_the_top_level():
    cells = (CASES / "receiver_cells.spice").read_text()
    text, added, driven = spice.open_loop(cells, "gigrx_tia_core")
    assert added == ["rfp"] and driven == "out"
    body, nets = spice.receiver_fixture(text, "gigrx_tia_core", ["rfp"])
    assert re.search(r"(?m)^Xcore pd vref out icore vdda 0 rfp gigrx_tia_core$", body)
    assert re.search(r"(?m)^Xrep inr vref thr irep vdda 0 gigrx_tia_replica$", body)
    assert re.search(r"(?m)^Cw1 out 0 10f$", body) and re.search(r"(?m)^Cw5 pd 0 20f$", body)
    assert re.search(r"(?m)^Xclamp pd inr rng_b nbias vdda 0 gigrx_clamp$", body)
    assert nets["out"] == "out" and nets["in"] == "pd" and nets["rfp"] == "rfp"


def test_fixture_refuses_a_changed_top_level():
    cells = (CASES / "receiver_cells.spice").read_text()
    top = spice.TOP_LEVEL.read_text()
    with pytest.raises(spice.BenchError, match="Xslc"):
        spice.receiver_fixture(cells, top_text=top.replace("Xslc ", "Xcomparator "))
    with pytest.raises(spice.BenchError, match="ports"):
        spice.receiver_fixture(cells, top_text=top.replace("Xrep    inr vref thr", "Xrep    inr thr"))
    with pytest.raises(spice.BenchError, match="gigrx_slicer"):
        spice.receiver_fixture(cells.replace(".subckt gigrx_slicer", ".subckt gigrx_other"))
