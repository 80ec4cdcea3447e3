# ============================================================================
# test_clamp.py    clamp loop edit and phase margin reading
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gigrx import clamp, spice
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
CELL_TEXT = (CASES / "clamp_cell.spice").read_text()


# ----------------------------------------------------------------------------
# Loop opening
# ----------------------------------------------------------------------------

def test_loop_opened_at_the_sense_gate_only():
    text = clamp.open_clamp(CELL_TEXT)
    assert spice.instance_nodes(text, clamp.CELL, "XMA") == ["da", "rfp", "sa", "vss"]
    assert spice.instance_nodes(text, clamp.CELL, "XMC")[0] == "pd"
    assert spice.instance_nodes(text, clamp.CELL, "XMB")[1] == "inr"
    assert spice.subckt_ports(text, clamp.CELL) == ["pd", "inr", "range_b", "nbias", "vdda", "vss", "rfp"]


def test_sense_device_missing_fails():
    with pytest.raises(BenchError):
        clamp.open_clamp(CELL_TEXT.replace("XMA ", "XMZ "))


def test_sense_gate_off_pd_fails():
    with pytest.raises(BenchError):
        clamp.open_clamp(CELL_TEXT.replace("XMA da pd sa", "XMA da inr sa"))


def test_clamp_without_output_fails():
    with pytest.raises(BenchError):
        clamp.open_clamp(CELL_TEXT.replace("XMC pd gate", "XMC vss gate"))


def test_cell_without_pd_port_fails():
    with pytest.raises(BenchError):
        clamp.open_clamp(CELL_TEXT.replace(".subckt gigrx_clamp pd inr", ".subckt gigrx_clamp pdx inr"))


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole_loop(gain, first_hz, second_hz):
    frequency = np.logspace(3, 9, 601)
    s = 2j * math.pi * frequency
    return frequency, gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def test_two_pole_loop_gives_its_margin_and_crossover():
    gain, first, second = 30.0, 100e3, 6e6
    frequency, loop_gain = two_pole_loop(gain, first, second)
    figures = clamp.state_figures("high", frequency, loop_gain)

    # crossover and phase of the same loop, solved directly
    x = np.logspace(5, 8, 200001)
    level = gain / np.sqrt((1 + (x / first) ** 2) * (1 + (x / second) ** 2))
    crossing = x[np.argmin(abs(level - 1))]
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))

    assert figures["crossover_high_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["pm_high_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_deg"] == figures["pm_high_deg"]
    assert figures["g_high"] == pytest.approx(gain, rel=1e-3)
    assert figures["gain_max_high"] == pytest.approx(gain, rel=1e-3)


def test_margin_falls_when_the_second_pole_moves_down():
    wide = clamp.state_figures("high", *two_pole_loop(30.0, 100e3, 12e6))["pm_deg"]
    narrow = clamp.state_figures("high", *two_pole_loop(30.0, 100e3, 3e6))["pm_deg"]
    assert wide > narrow + 10


def test_margin_one_turn_high_is_folded():
    assert clamp.folded_margin_deg(406.7) == pytest.approx(46.7)
    assert clamp.folded_margin_deg(46.7) == pytest.approx(46.7)
    assert clamp.folded_margin_deg(-30.0) == pytest.approx(-30.0)
    assert clamp.folded_margin_deg(190.0) == pytest.approx(-170.0)


def test_margin_of_a_garbled_value_fails():
    with pytest.raises(ValueError):
        clamp.folded_margin_deg(float("nan"))
    with pytest.raises(ValueError):
        clamp.folded_margin_deg("forty")


def resonant_loop(gain, natural_hz, quality):
    frequency = np.logspace(3, 9, 601)
    x = frequency / natural_hz
    return frequency, gain / (1 - x ** 2 + 1j * x / quality)


def test_loop_below_unity_gives_180_and_its_peak():
    frequency, loop_gain = resonant_loop(0.4, 2e6, 2.0)
    figures = clamp.state_figures("low", frequency, loop_gain)

    # peak of a second-order section, gain Q / sqrt(1 - 1/(4 Q^2))
    peak = 0.4 * 2.0 / math.sqrt(1 - 1 / 16)
    assert figures["gain_max_low"] == pytest.approx(peak, rel=0.01)
    assert figures["g_low"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pm_deg"] == 180.0
    assert figures["pm_low_deg"] == 180.0
    assert "crossover_low_hz" not in figures


def test_peak_above_unity_gives_its_true_margin():
    frequency, loop_gain = resonant_loop(0.6, 2e6, 2.0)
    figures = clamp.state_figures("low", frequency, loop_gain)

    # |T| = 1 where x^4 - 1.75 x^2 + 0.64 = 0, and the upper crossing sets the margin
    x = math.sqrt((1.75 + math.sqrt(1.75 ** 2 - 4 * 0.64)) / 2)
    margin = 180 - math.degrees(math.atan2(x / 2.0, 1 - x ** 2))
    assert figures["gain_max_low"] > 1
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_low_hz"] == pytest.approx(x * 2e6, rel=0.01)


def test_loop_above_unity_everywhere_fails():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(BenchError):
        clamp.state_figures("high", frequency, np.full(frequency.size, 3.0 + 0j))


def test_loop_with_nan_fails():
    frequency, loop_gain = two_pole_loop(30.0, 100e3, 6e6)
    loop_gain[10] = complex("nan")
    with pytest.raises((BenchError, ValueError)):
        clamp.state_figures("high", frequency, loop_gain)


def test_empty_sweep_fails():
    with pytest.raises((BenchError, ValueError)):
        clamp.state_figures("high", [], [])


def test_missing_sweep_fails():
    with pytest.raises((BenchError, ValueError, TypeError)):
        clamp.state_figures("low", None, None)


def test_garbled_gain_fails():
    frequency, _ = resonant_loop(0.4, 2e6, 2.0)
    with pytest.raises((BenchError, ValueError)):
        clamp.state_figures("low", frequency, ["x"] * frequency.size)
