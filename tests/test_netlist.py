# ============================================================================
# test_netlist.py    core devices found by their nets
# ============================================================================

from pathlib import Path

import pytest

from gigrx import netlist
from gigrx.spice import BenchError

CASES     = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "core_netlist.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()
CORE      = "gigrx_tia_core"


# ----------------------------------------------------------------------------
# Delay capacitor
# ----------------------------------------------------------------------------

def test_capacitor_in_schematic_and_extraction():
    assert netlist.find_device(SCHEMATIC, CORE, "cap_cmim", ["x", "out"]) == "XCD"
    assert netlist.find_device(EXTRACTED, CORE, "cap_cmim", ["x", "out"]) == "X7"


def test_capacitor_plates_in_order():
    with pytest.raises(BenchError, match="0 cap_cmim"):
        netlist.find_device(EXTRACTED, CORE, "cap_cmim", ["out", "x"])


def test_capacitor_on_wrong_net_fails():
    moved = EXTRACTED.replace("X7 x out cap_cmim", "X7 d out cap_cmim")
    with pytest.raises(BenchError, match="0 cap_cmim from x to out"):
        netlist.find_device(moved, CORE, "cap_cmim", ["x", "out"])


def test_capacitor_on_out_whatever_its_top_plate():
    assert netlist.find_device(EXTRACTED, CORE, "cap_cmim", [None, "out"]) == "X7"
    moved = EXTRACTED.replace("X7 x out cap_cmim", "X7 d out cap_cmim")
    assert netlist.find_device(moved, CORE, "cap_cmim", [None, "out"]) == "X7"
    away = EXTRACTED.replace("X7 x out cap_cmim", "X7 x d cap_cmim")
    with pytest.raises(BenchError, match="0 cap_cmim from any net to out"):
        netlist.find_device(away, CORE, "cap_cmim", [None, "out"])


def test_two_capacitors_fail():
    doubled = EXTRACTED.replace("X8 biasf vss", "X8 x out")
    with pytest.raises(BenchError, match="2 cap_cmim"):
        netlist.find_device(doubled, CORE, "cap_cmim", ["x", "out"])


# ----------------------------------------------------------------------------
# Feedback resistor chain
# ----------------------------------------------------------------------------

def test_feedback_resistor_in_schematic():
    assert netlist.chain_segment(SCHEMATIC, CORE, "rhigh", "out", "in") == "XRF"


def test_feedback_chain_in_extraction_from_either_end():
    assert netlist.chain_segment(EXTRACTED, CORE, "rhigh", "out", "in") == "X3"
    assert netlist.chain_segment(EXTRACTED, CORE, "rhigh", "in", "out") == "X6"


def test_load_resistor_is_not_the_feedback_chain():
    assert netlist.chain_segment(EXTRACTED, CORE, "rhigh", "out", "vss") == "X5"


def test_chain_with_a_tapped_joint_fails():
    tapped = EXTRACTED.replace("X10 d x vss rppd", "X10 d net_2_7 vss rppd")
    with pytest.raises(BenchError, match="0 rhigh chains from out to in"):
        netlist.chain_segment(tapped, CORE, "rhigh", "out", "in")


def test_missing_chain_fails():
    with pytest.raises(BenchError, match="0 rhigh chains from out to vref"):
        netlist.chain_segment(EXTRACTED, CORE, "rhigh", "out", "vref")


def test_missing_subckt_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        netlist.find_device("* nothing here\n", CORE, "cap_cmim", ["x", "out"])


# ----------------------------------------------------------------------------
# Roles of the core's devices
# ----------------------------------------------------------------------------

CORE_SCHEMATIC = (CASES / "noise_core_schematic.spice").read_text()
CORE_EXTRACTED = (CASES / "noise_core_extracted.spice").read_text()


def test_roles_of_the_schematic_are_its_names():
    roles = netlist.core_roles(CORE_SCHEMATIC)
    assert {name.lower(): role for name, role in roles.items()} == {name.lower(): name.lower() for name in roles}


def test_roles_of_an_extraction():
    roles = netlist.core_roles(CORE_EXTRACTED)
    assert [roles[name] for name in ("X3", "X4", "X7", "X11", "X12", "X13", "X15", "X16", "X17")] == [
        "xrf", "xrf", "xm1", "xr1", "xr1", "xm5", "xrc", "xcd", "dummy"]


def test_device_without_a_role_fails():
    stray = CORE_EXTRACTED.replace("X17 vss vss vss vss", "X17 out vref vss vss")
    with pytest.raises(BenchError, match="X17 .*no core role"):
        netlist.core_roles(stray)


def test_missing_role_fails():
    without = CORE_EXTRACTED.replace("X8 x vref tail vss sg13_lv_nmos w=8u l=2u\n", "")
    with pytest.raises(BenchError, match="role xm2"):
        netlist.core_roles(without)
