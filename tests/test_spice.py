# ============================================================================
# test_spice.py    netlist edits, result files and ngspice runs
# ============================================================================

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from gigrx import measure, spice
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "core_netlist.spice").read_text()


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def test_remove_instance_with_continuation():
    text = spice.remove_instance(NETLIST, "gigrx_tia_core", "XCD")
    core = text.split(".ends")[0]
    assert "cap_cmim" not in core and "l=10.0e-6" not in core
    assert "XCD x out cap_cmim w=5e-6" in text
    assert "XRF out in vss rhigh w=1e-6 l = 118e-6" in text


def test_remove_instance_in_named_subckt_only():
    text = spice.remove_instance(NETLIST, "gigrx_tia_replica", "XCD")
    assert "XCD x out cap_cmim w=10.0e-6" in text
    assert "w=5e-6" not in text


def test_rename_node_in_one_subckt():
    text = spice.rename_node(NETLIST, "gigrx_tia_core", "XRF", "out", "rfp")
    assert spice.instance_nodes(text, "gigrx_tia_core", "XRF") == ["rfp", "in", "vss"]
    assert spice.instance_nodes(text, "gigrx_tia_replica", "XRF") == ["out", "in", "vss"]
    assert spice.instance_parameters(text, "gigrx_tia_core", "XRF")["l"] == "118e-6"
    assert spice.instance_parameters(text, "gigrx_tia_core", "XRF")["b"] == "0"


def test_probe_adds_port():
    text, _, _ = spice.open_loop(NETLIST, "gigrx_tia_core")
    assert spice.subckt_ports(text, "gigrx_tia_core") == ["in", "vref", "out", "bias", "vdda", "vss", "rfp"]
    assert spice.subckt_ports(text, "gigrx_tia_replica") == ["in", "vref", "out", "bias", "vdda", "vss"]


def test_open_loop_on_an_output_port():
    text, added, driven = spice.open_loop(NETLIST, "gigrx_tia_core")
    assert (added, driven) == (["rfp"], "out")
    assert spice.instance_nodes(text, "gigrx_tia_core", "XRF") == ["rfp", "in", "vss"]
    assert spice.subckt_ports(text, "gigrx_tia_core")[-1] == "rfp"


def test_open_loop_with_the_resistor_reversed():
    reversed_rf = NETLIST.replace("XRF out in vss rhigh w=1e-6 l = 118e-6", "XRF in out vss rhigh w=1e-6 l = 118e-6")
    text, added, driven = spice.open_loop(reversed_rf, "gigrx_tia_core")
    assert (added, driven) == (["rfp"], "out")
    assert spice.instance_nodes(text, "gigrx_tia_core", "XRF") == ["in", "rfp", "vss"]


def test_open_loop_on_an_inner_node():
    inner = NETLIST.replace("XRF out in vss rhigh w=1e-6 l=472e-6", "XRF early in vss rhigh w=1e-6 l=472e-6")
    text, added, driven = spice.open_loop(inner, "gigrx_tia_replica")
    assert (added, driven) == (["rfp", "early"], "early")
    assert spice.subckt_ports(text, "gigrx_tia_replica") == ["in", "vref", "out", "bias", "vdda", "vss", "rfp", "early"]


@pytest.mark.parametrize("nodes", ["out x", "in in"])
def test_open_loop_needs_one_end_on_the_input(nodes):
    with pytest.raises(BenchError, match="XRF"):
        spice.open_loop(NETLIST.replace("XRF out in vss rhigh w=1e-6 l = 118e-6", f"XRF {nodes} vss rhigh w=1e-6 l = 118e-6"),
                        "gigrx_tia_core")


def test_set_parameters_keeps_the_rest():
    text = spice.set_parameters(NETLIST, "gigrx_tia_core", "XCD", w="14.26e-6", l="14.26e-6")
    assert spice.instance_parameters(text, "gigrx_tia_core", "XCD") == {"w": "14.26e-6", "l": "14.26e-6", "m": "1"}
    assert spice.instance_nodes(text, "gigrx_tia_core", "XCD") == ["x", "out"]


def test_instance_names_ignore_case():
    assert spice.instance_nodes(NETLIST, "GIGRX_TIA_CORE", "xm1") == ["d", "in", "tail", "vss"]


@pytest.mark.parametrize("subckt, instance", [("gigrx_tia_core", "XC9"), ("gigrx_slicer", "XRF"),
                                              ("gigrx_tia_core", "XCIN")])
def test_missing_instance_or_subckt_fails(subckt, instance):
    with pytest.raises(BenchError):
        spice.remove_instance(NETLIST, subckt, instance)


def test_ambiguous_node_fails():
    with pytest.raises(BenchError):
        spice.rename_node(NETLIST, "gigrx_tia_core", "XMB", "bias", "other")
    with pytest.raises(BenchError):
        spice.rename_node(NETLIST, "gigrx_tia_core", "XRF", "vdda", "other")


def test_duplicate_port_fails():
    with pytest.raises(BenchError):
        spice.add_port(NETLIST, "gigrx_tia_core", "out")


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

def write_complex(path, frequency, **vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = [" ".join(names)]
    for k, f in enumerate(frequency):
        rows.append(" ".join([f"{f:.8e}"] + [f"{part:.8e}" for value in vectors.values() for part in (value[k].real, value[k].imag)]))
    path.write_text("\n".join(rows) + "\n")


def test_read_complex_wrdata(tmp_path):
    frequency = np.logspace(3, 6, 7)
    value = 1 / (1 + 1j * frequency / 1e5)
    write_complex(tmp_path / "ac.txt", frequency, out=value)
    data = spice.read_wrdata(tmp_path / "ac.txt", complex_data=True)
    assert np.allclose(data["out"], value, rtol=1e-7)


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_nan.txt", "rx_empty.txt", "no_such_file.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(BenchError):
        spice.read_wrdata(CASES / name, complex_data=True)


def test_missing_vector_fails(tmp_path):
    write_complex(tmp_path / "ac.txt", [1e3, 1e4], out=np.ones(2, complex))
    with pytest.raises(BenchError):
        spice.column(spice.read_wrdata(tmp_path / "ac.txt", True), "v(in)")


def test_read_figures():
    text = "noise\nzt_ohm = 1.41e5\n  bw_hz=3.2e6 \nnot a figure = here\nzt_ohm = 1.4e5\n"
    assert spice.read_figures(text) == {"zt_ohm": 1.4e5, "bw_hz": 3.2e6}
    with pytest.raises(BenchError):
        spice.read_figures("bw_hz = fast\n")


def test_tian_sign_convention(tmp_path):
    # ngspice gives the probe current into its positive node, the RF side
    frequency = np.logspace(3, 8, 51)
    s = 2j * math.pi * frequency
    forward, driver, load = 9 / (1 + s / 2e6), 200e3 + 0 * s, 160e3 + 1 / (s * 5.3e-12)
    load_v = 1 / (1 + forward + driver / load)
    node = 1 / (1 / load + (1 + forward) / driver)
    write_complex(tmp_path / "case_v.txt", frequency, **{"v(out)": load_v - 1, "v(rfp)": load_v})
    write_complex(tmp_path / "case_i.txt", frequency, **{"i(vprobe)": (1 + forward) * node / driver})
    _, loop = spice.tian_from_files(tmp_path, "case")
    assert np.allclose(loop, forward * load / (load + driver), rtol=1e-6)
    assert measure.low_frequency_value(frequency, loop) == pytest.approx(9, rel=1e-3)


# ----------------------------------------------------------------------------
# Environment and runs
# ----------------------------------------------------------------------------

def test_setup_needs_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        spice.setup()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(BenchError, match="does not exist"):
        spice.setup()


def test_spiceinit_loads_the_kit_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = spice.write_spiceinit(tmp_path).read_text()
    assert "set num_threads=1" in text
    assert "osdi '/kits/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" in text
    assert text.count("osdi '") == 4


FAKE_NGSPICE = """#!/bin/sh
echo "Circuit: fake"
case "$FAKE_MODE" in
  error) echo "Error: no such vector v(out)";;
  timestep) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06";;
  exit) exit 1;;
  good) echo "1 2" > result.txt;;
  noted) printf "m_lit_xcore_x69" ; printf "Note: Starting dynamic gmin stepping\\n" >&2
         echo " = 0.125"; echo "headroom_v = 0.0625";;
  stderror) echo "1 2" > result.txt; echo "Error: no such vector v(out)" >&2;;
esac
exit 0
"""


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_run_accepts_a_clean_log(monkeypatch, fake_ngspice):
    monkeypatch.setenv("FAKE_MODE", "good")
    assert "Circuit" in spice.run_ngspice(fake_ngspice, "deck", "* deck\n.end\n", ["result.txt"])
    assert (fake_ngspice / ".spiceinit").is_file()


def test_run_reads_figures_apart_from_notes(monkeypatch, fake_ngspice):
    # the note comes mid-line, as ngspice once wrote it into a headroom figure
    monkeypatch.setenv("FAKE_MODE", "noted")
    figures = spice.read_figures(spice.run_ngspice(fake_ngspice, "deck", "* deck\n.end\n"))
    assert figures == {"m_lit_xcore_x69": 0.125, "headroom_v": 0.0625}
    assert "gmin" in (fake_ngspice / "deck.err").read_text()


def test_interleaved_note_breaks_a_figure():
    merged = "m_lit_xcore_x69Note: Starting dynamic gmin stepping\n = 0.125\nheadroom_v = 0.0625\n"
    assert spice.read_figures(merged) == {"headroom_v": 0.0625}


@pytest.mark.parametrize("mode", ["error", "timestep", "exit", "silent", "stderror"])
def test_run_fails_on_errors_and_missing_output(monkeypatch, fake_ngspice, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    (fake_ngspice / "result.txt").write_text("stale\n")
    with pytest.raises(BenchError):
        spice.run_ngspice(fake_ngspice, "deck", "* deck\n.end\n", ["result.txt"])


def test_print_figures_refuses_nan(capsys):
    with pytest.raises(BenchError):
        spice.print_figures({"bw_hz": 2e6, "peaking_db": math.nan})
    assert capsys.readouterr().out == ""
