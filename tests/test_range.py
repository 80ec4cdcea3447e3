# ============================================================================
# test_range.py    low-range sizing and the range fixture
# ============================================================================

import math

import pytest

from gigrx import design, flatness, spice
from gigrx.spice import BenchError

RESISTANCE = 18e3
POLE       = 2 * math.pi * 320e3

TOP = """.subckt gigrx pd ibias test inj range amb rx ready vdda vddd vss
Xcore   pd vref out icore vdda vss                   gigrx_tia_core
Xlrange range rng rng_b vddd vdda vss                gigrx_level
Xrange  pd out rng rng_b vdda vss                    gigrx_range
.ends gigrx
"""

RANGE_CELL = """.subckt gigrx_range pd out range range_b vdda vss
XMN1 pd range tap vss sg13_lv_nmos w=20u l=0.13u ng=4
XRF2 tap out vss rhigh w=1e-6 l=15.7e-6 m=1 b=0
XCF tap out cap_cmim w=14e-6 l=14e-6 m=1
.ends
"""


# ----------------------------------------------------------------------------
# Lead capacitor
# ----------------------------------------------------------------------------

def test_lead_takes_the_excess_delay():
    capacitance = design.lead_capacitor(13e-9, 8e-9, RESISTANCE)
    assert capacitance == pytest.approx(5e-9 / RESISTANCE, rel=1e-12)
    assert capacitance == pytest.approx(0.2778e-12, rel=1e-3)


def test_lead_scales_with_the_resistance():
    single = design.lead_capacitor(13e-9, 8e-9, RESISTANCE)
    double = design.lead_capacitor(13e-9, 8e-9, 2 * RESISTANCE)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_swapped_delays_refused():
    with pytest.raises(ValueError, match="already below"):
        design.lead_capacitor(8e-9, 13e-9, RESISTANCE)


@pytest.mark.parametrize("drawn, target, resistance", [
    (math.nan, 8e-9, RESISTANCE), (13e-9, -8e-9, RESISTANCE), (13e-9, 8e-9, 0.0), (13e-9, 8e-9, math.inf)])
def test_bad_lead_inputs_refused(drawn, target, resistance):
    with pytest.raises(ValueError):
        design.lead_capacitor(drawn, target, resistance)


def test_sized_lead_lands_on_the_target_ratio():
    star = flatness.delta_star(8.0, 0.3)
    target = 0.9 * star / POLE
    capacitance = design.lead_capacitor(2 * target, target, RESISTANCE)
    assert design.lead_delta_ratio(2 * target, RESISTANCE, capacitance, POLE, star) == pytest.approx(0.9, rel=1e-9)


def test_larger_lead_lowers_the_ratio():
    star = 0.02
    small = design.lead_delta_ratio(13e-9, RESISTANCE, 0.1e-12, POLE, star)
    large = design.lead_delta_ratio(13e-9, RESISTANCE, 0.3e-12, POLE, star)
    assert small == pytest.approx((13e-9 - 1.8e-9) * POLE / star, rel=1e-9)
    assert large == pytest.approx((13e-9 - 5.4e-9) * POLE / star, rel=1e-9)
    assert large < small


def test_lead_beyond_the_whole_delay_refused():
    with pytest.raises(ValueError, match="whole"):
        design.lead_delta_ratio(5e-9, RESISTANCE, 1e-12, POLE, 0.02)


# ----------------------------------------------------------------------------
# Drawn CF
# ----------------------------------------------------------------------------

def test_plate_capacitance_of_the_drawn_lead():
    name = design.lead_capacitor_name(RANGE_CELL)
    assert name == "XCF"
    capacitance = design.plate_capacitance(RANGE_CELL, name, 1.5e-15, 4e-17)
    assert capacitance == pytest.approx(1.5e-15 * 196 + 4e-17 * 56, rel=1e-12)


@pytest.mark.parametrize("value, expected", [("14e-6", 14e-6), ("14u", 14e-6), ("0.5U", 0.5e-6)])
def test_lengths_as_netlisted(value, expected):
    assert design.metres(value) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", ["14", "fourteen", "", "-3e-6"])
def test_bad_lengths_refused(value):
    with pytest.raises(BenchError):
        design.metres(value)


# ----------------------------------------------------------------------------
# Range fixture
# ----------------------------------------------------------------------------

def test_fixture_lands_rf2_on_the_probe():
    lines = spice.range_fixture(1, {"pd": "in", "out": "rfp"}, top_text=TOP).split("\n")
    assert "Xrange in rfp rng rng_b vdda 0 gigrx_range" in lines
    assert "Xlrange range rng rng_b vddd vdda 0 gigrx_level" in lines
    assert "Vrange range_d 0 {1 * vddd}" in lines


def test_fixture_in_the_high_range_keeps_out():
    lines = spice.range_fixture(0, top_text=TOP).split("\n")
    assert "Xrange pd out rng rng_b vdda 0 gigrx_range" in lines
    assert "Vrange range_d 0 {0 * vddd}" in lines


def test_fixture_needs_the_switch_in_the_top_level():
    with pytest.raises(BenchError, match="Xrange"):
        spice.range_fixture(1, top_text=TOP.replace("Xrange", "Xother"))


@pytest.mark.parametrize("value, expected", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1)])
def test_gain_range_from_the_environment(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_GAIN_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN_RANGE", value)
    assert spice.gain_range() == expected


@pytest.mark.parametrize("value", ["2", "high", "-1"])
def test_bad_gain_range_refused(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_GAIN_RANGE", value)
    with pytest.raises(BenchError):
        spice.gain_range()
