# ============================================================================
# test_noise.py    noise budget on made-up spectra
# ============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from gigrx import noise
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent

# the test spectra are written afresh for each session by their generator
_generator = importlib.util.spec_from_file_location("make_noise_cases", CASES / "make_noise_cases.py")
make_noise_cases = importlib.util.module_from_spec(_generator)
_generator.loader.exec_module(make_noise_cases)
SPECTRA = Path(tempfile.mkdtemp(prefix="gigrx_noise_cases_"))
make_noise_cases.write(SPECTRA)
BAND  = 2e6 - 1e3
ROOM  = 27.0

# resistance whose 4kT/R at 27 C is the RF density of the known spectra
RF_OHM = 4 * noise.BOLTZMANN * (ROOM + 273.15) / (3e-13) ** 2


def known():
    return noise.spectra(SPECTRA / "noise_known.raw")


# ----------------------------------------------------------------------------
# Integration and referral
# ----------------------------------------------------------------------------

def test_known_spectrum():
    groups, total, devices = noise.budget(*known())
    assert groups["rf"] == pytest.approx(3e-13 * math.sqrt(BAND), rel=1e-6)
    assert groups["pair"] == pytest.approx(4e-13 * math.sqrt(BAND), rel=1e-6)
    assert groups["replica"] == pytest.approx(5e-13 * math.sqrt(BAND), rel=1e-6)
    assert groups["other"] == pytest.approx(1e-13 * math.sqrt(BAND), rel=1e-6)
    assert groups["mirror"] == groups["delay"] == groups["slicer"] == 0
    assert total == pytest.approx(math.sqrt(51) * 1e-13 * math.sqrt(BAND), rel=1e-6)
    assert sorted(devices) == sorted(["xrx.xcore.xrf.nr1", "xrx.xcore.xm1.nsg13_lv_nmos",
                                      "xrx.xrep.xm4.nsg13_lv_pmos", "rpd"])


def test_narrower_band():
    groups, _, _ = noise.budget(*known(), band=(1e4, 1e6))
    assert groups["rf"] == pytest.approx(3e-13 * math.sqrt(1e6 - 1e4), rel=1e-6)


def test_band_outside_the_sweep_refused():
    with pytest.raises(ValueError):
        noise.budget(*known(), band=(1e2, 2e6))


def test_uncounted_device_refused(tmp_path):
    text = (SPECTRA / "noise_known.raw").read_text().replace("onoise_rpd", "inoise_rpd")
    (tmp_path / "spectra.raw").write_text(text)
    with pytest.raises(BenchError, match="differ from the output noise"):
        noise.budget(*noise.spectra(tmp_path / "spectra.raw"))


# ----------------------------------------------------------------------------
# Resistor check
# ----------------------------------------------------------------------------

def test_rf_against_thermal_noise():
    assert noise.resistor_ratio(*known(), "xrx.xcore.xrf", RF_OHM, ROOM) == pytest.approx(1.0, rel=1e-6)
    assert noise.resistor_ratio(*known(), "xrx.xcore.xrf", 2 * RF_OHM, ROOM) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_rf_check_needs_one_device():
    with pytest.raises(BenchError):
        noise.resistor_ratio(*known(), "xrx.xcore.xrc", RF_OHM, ROOM)


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vector, group", [
    ("onoise_n.xrx.xcore.xrf.nr1",            "rf"),
    ("onoise_n.xrx.xrep.xrf.nr1",             "replica"),
    ("onoise_n.xrx.xcore.xm2.nsg13_lv_nmos",  "pair"),
    ("onoise_n.xrx.xcore.xmb1.nsg13_lv_nmos", "bias"),
    ("onoise_n.xrx.xcore.xmt.nsg13_lv_nmos",  "bias"),
    ("onoise_n.xrx.xcore.xr1.nr1",            "mirror"),
    ("onoise_n.xrx.xcore.xm4.nsg13_lv_pmos",  "mirror"),
    ("onoise_n.xrx.xcore.xm5.nsg13_lv_pmos",  "delay"),
    ("onoise_n.xrx.xcore.xre.nr1",            "delay"),
    ("onoise_n.xrx.xcore.xrc.x3.nr1",         "delay"),
    ("onoise_n.xrx.xcore.dummy.x17.nsg13_lv_nmos", "pair"),
    ("onoise_r.xrx.xcore.xcd.r1",             "delay"),
    ("onoise_r.xrx.xref.xc0.r1",              "reference"),
    ("onoise_n.xrx.xbias.xmn5.nsg13_lv_nmos", "half_peak"),
    ("onoise_n.xrx.xbias.xmn3.nsg13_lv_nmos", "bias"),
    ("onoise_n.xrx.xslc.xmn2.nsg13_lv_nmos",  "slicer"),
    ("onoise_n.xrx.xbinj.xn0.nsg13_lv_nmos",  "other"),
    ("onoise_rpd",                            "other"),
])
def test_grouping(vector, group):
    assert noise.group_of(noise.instance_path(vector)) == group


def test_every_rule_names_a_group():
    assert {group for _, group in noise.RULES} == set(noise.TITLES)


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("noise_missing_column.raw", "no inoise_spectrum"),
    ("noise_garbled.raw",        "not a number"),
    ("absent.raw",               "does not exist"),
])
def test_bad_file_refused(name, message):
    with pytest.raises(BenchError, match=message):
        noise.budget(*noise.spectra(SPECTRA / name))


def test_cut_file_refused(tmp_path):
    lines = (SPECTRA / "noise_known.raw").read_text().split("\n")
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-40]))
    with pytest.raises(BenchError, match="numbers where"):
        noise.spectra(tmp_path / "cut.raw")


def test_integrated_plot_refused(tmp_path):
    text = (SPECTRA / "noise_known.raw").read_text().replace("Noise Spectral Density Curves", "Integrated Noise")
    (tmp_path / "total.raw").write_text(text)
    with pytest.raises(BenchError, match="not the noise spectra"):
        noise.spectra(tmp_path / "total.raw")


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------

def bench(tmp_path, log_text, spectra="noise_known.raw", cells="noise_core_schematic.spice"):
    (tmp_path / "noise_decision.raw").write_text((SPECTRA / spectra).read_text())
    (tmp_path / "rf_ohm.txt").write_text(log_text)
    if cells:
        (tmp_path / "cells.spice").write_text((CASES / cells).read_text())
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP=str(ROOM))
    return subprocess.run([sys.executable, "-m", "gigrx.noise", "bench"], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_bench_prints_the_budget(tmp_path):
    done = bench(tmp_path, f"in_rms_a = 3.6e-09\nrf_ohm = {RF_OHM:.9g}\n")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["rf_noise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert figures["budget_rf_a"] == pytest.approx(3e-13 * math.sqrt(BAND), rel=1e-5)
    assert figures["budget_total_a"] == pytest.approx(math.sqrt(51) * 1e-13 * math.sqrt(BAND), rel=1e-5)


def test_bench_reads_an_extracted_core_by_role(tmp_path):
    done = bench(tmp_path, f"rf_ohm = {RF_OHM:.9g}\n", spectra="noise_extracted.raw", cells="noise_core_extracted.spice")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert figures["rf_noise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert figures["budget_rf_a"] == pytest.approx(3e-13 * math.sqrt(BAND), rel=1e-5)
    assert figures["budget_pair_a"] == pytest.approx(4e-13 * math.sqrt(BAND), rel=1e-5)
    assert figures["budget_total_a"] == pytest.approx(math.sqrt(51) * 1e-13 * math.sqrt(BAND), rel=1e-5)


@pytest.mark.parametrize("cells", ["noise_core_schematic.spice", None])
def test_bench_fails_when_the_core_names_do_not_match(tmp_path, cells):
    # extracted spectra against the schematic netlist, or no netlist at all
    done = bench(tmp_path, f"rf_ohm = {RF_OHM:.9g}\n", spectra="noise_extracted.raw", cells=cells)
    assert done.returncode != 0 and done.stdout == ""


def test_role_goes_in_above_an_extracted_device():
    roles = {"x3": "xrf", "xm1": "xm1"}
    assert noise.named_by_role("xrx.xcore.x3.nr1", roles) == "xrx.xcore.xrf.x3.nr1"
    assert noise.named_by_role("xrx.xcore.xm1.nsg13_lv_nmos", roles) == "xrx.xcore.xm1.nsg13_lv_nmos"
    assert noise.named_by_role("xrx.xrep.x3.nr1", roles) == "xrx.xrep.x3.nr1"
    assert noise.named_by_role("xrx.xcore.rfloat0", roles) == "xrx.xcore.rfloat0"


@pytest.mark.parametrize("log_text", ["in_rms_a = 3.6e-09\n", f"rf_ohm = {4 * RF_OHM:.9g}\n", "rf_ohm = garbled\n"])
def test_bench_fails_without_a_sound_rf(tmp_path, log_text):
    done = bench(tmp_path, log_text)
    assert done.returncode != 0 and done.stdout == ""


def test_bench_fails_on_a_garbled_spectrum(tmp_path):
    done = bench(tmp_path, f"rf_ohm = {RF_OHM:.9g}\n", spectra="noise_garbled.raw")
    assert done.returncode != 0 and done.stdout == ""


def test_table_lists_every_group(tmp_path):
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / corner
        folder.mkdir()
        for name in ("noise_decision.raw", "noise_out.raw"):
            (folder / name).write_text((SPECTRA / "noise_known.raw").read_text())
        (folder / "cells.spice").write_text((CASES / "noise_core_schematic.spice").read_text())
    text = noise.table([tmp_path / "tt", tmp_path / "ff_hot"])
    assert "tt decision" in text and "ff_hot out" in text
    rf_row = next(line for line in text.split("\n") if line.startswith("RF "))
    assert rf_row.split()[1:] == [f"{3e-13 * math.sqrt(BAND) * 1e9:.3f}"] * 4

    listed = noise.table([tmp_path / "tt"], devices=2).split("\n")
    ranked = [line.split() for line in listed if line.startswith("tt ")]
    assert [row[3] for row in ranked] == ["xrx.xrep.xm4.nsg13_lv_pmos", "xrx.xcore.xm1.nsg13_lv_nmos"] * 2
