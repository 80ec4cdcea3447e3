# ============================================================================
# test_headroom.py    saturation margins of the amplifier's devices
# ============================================================================

from pathlib import Path

import pytest

from gigrx import headroom
from gigrx.spice import BenchError

CASES     = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "noise_core_extracted.spice").read_text()
SCHEMATIC = (CASES / "noise_core_schematic.spice").read_text()


def margins(found, value):
    return {headroom.figure_name(state, path): value(state, path) for state, _ in headroom.STATES
            for _, _, path, _ in found}


def test_core_devices_found_in_an_extraction():
    found = headroom.devices(EXTRACTED)
    core = sorted((role, path) for block, role, path, _ in found if block == "core")
    assert core == [("xm1", "xcore.x7"), ("xm2", "xcore.x8"), ("xm4", "xcore.x10"), ("xm5", "xcore.x13"),
                    ("xmt", "xcore.x6")]
    text = headroom.control(found)
    assert "abs(@n.xcore.x13.nsg13_lv_pmos[vds]) - abs(@n.xcore.x13.nsg13_lv_pmos[vdss])" in text
    assert "@n.xrep.xmt.nsg13_lv_nmos[vds]" in text and "@n.xslc.xmn2.nsg13_lv_nmos[vds]" in text
    assert text.count("\nop\n") + text.startswith("op\n") == 3 and "alter iph dc=1.5e-06" in text


def test_diodes_and_dummies_are_not_judged():
    roles = {role for block, role, _, _ in headroom.devices(EXTRACTED) if block == "core"}
    assert not roles & {"xm3", "xmb1", "dummy"}


@pytest.mark.parametrize("low", ["xcore.xm5", "xrep.xmt"])
def test_least_margin_wins_wherever_it_is(low):
    found = headroom.devices(SCHEMATIC)
    figures = margins(found, lambda state, path: 0.031 if (path == low and state == "lit") else 0.2)
    result = headroom.worst_margins(figures, found)
    assert result["headroom_v"] == pytest.approx(0.031)
    assert result["headroom_lit_v"] == pytest.approx(0.031)
    assert result["headroom_dark_v"] == pytest.approx(0.2) and result["headroom_peak15_v"] == pytest.approx(0.2)


def test_worst_over_the_instances_of_a_role():
    found = headroom.devices(EXTRACTED) + [("core", "xmt", "xcore.x99", "n")]
    figures = margins(found, lambda state, path: {"xcore.x6": 0.09, "xcore.x99": 0.06}.get(path, 0.3))
    result = headroom.worst_margins(figures, found)
    assert result["margin_core_xmt_dark_v"] == pytest.approx(0.06)
    figures = margins(found, lambda state, path: {"xcore.x6": 0.06, "xcore.x99": 0.09}.get(path, 0.3))
    assert headroom.worst_margins(figures, found)["margin_core_xmt_dark_v"] == pytest.approx(0.06)


def test_a_device_left_out_of_the_run_fails():
    found = headroom.devices(SCHEMATIC)
    figures = margins(found, lambda state, path: 0.2)
    del figures[headroom.figure_name("peak15", "xslc.xmn2")]
    with pytest.raises(BenchError, match="xslc.xmn2 in the peak15 state"):
        headroom.worst_margins(figures, found)


def test_negative_margin_is_kept():
    found = headroom.devices(SCHEMATIC)
    figures = margins(found, lambda state, path: -0.02 if path == "xcore.xm2" else 0.2)
    assert headroom.worst_margins(figures, found)["headroom_v"] == pytest.approx(-0.02)
