# ============================================================================
# test_ambient.py    dark supply and test light of the ambient benches
# ============================================================================

import math

import pytest

from gigrx import ambient, prbs, spice
from gigrx.spice import BenchError


# ----------------------------------------------------------------------------
# Test light
# ----------------------------------------------------------------------------

def light_at(text, moment):
    points = []
    for line in text.split("\n"):
        if line.startswith("+ ") and line.strip() != "+ )":
            time, current = map(float, line[2:].split())
            points.append((time, current))
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return i0 if t1 == t0 else i0 + (i1 - i0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def test_light_follows_prbs7_from_its_start():
    text = ambient.source_text()
    sent = prbs.prbs7(ambient.SOURCE_BITS)
    for k in (0, 6, 7, 13, 100, 200, 319):
        centre = ambient.DATA_START_S + (k + 0.5) * prbs.UI_S
        assert light_at(text, centre) == pytest.approx(sent[k] * 1e-6, abs=1e-12)
    assert light_at(text, ambient.DATA_START_S - prbs.UI_S / 2) == 0


def test_decoded_period_starts_at_the_seed():
    assert ambient.decode_start() == pytest.approx(149.5e-6, rel=1e-12)
    text = ambient.source_text()
    for k, bit in enumerate(prbs.prbs7(64)):
        centre = ambient.decode_start() + (k + 0.5) * prbs.UI_S
        assert light_at(text, centre) == pytest.approx(bit * 1e-6, abs=1e-12)


def test_decoded_period_ends_within_the_light():
    assert ambient.decode_start() + 64 * prbs.UI_S < ambient.DATA_START_S + ambient.SOURCE_BITS * prbs.UI_S


# ----------------------------------------------------------------------------
# Dark supply current
# ----------------------------------------------------------------------------

def test_sensed_top_feeds_the_servo_alone():
    top = spice.TOP_LEVEL.read_text()
    text = ambient.sensed_top(top)
    statements = {words[0].lower(): words for words in spice.statements_of(text, spice.TOP_CELL)}
    assert statements["xamb"][-3:-1] == [ambient.SUPPLY_NET, "vss"]
    assert statements["vservo"][1:4] == ["vdda", ambient.SUPPLY_NET, "0"]
    assert [name for name, words in statements.items() if ambient.SUPPLY_NET in words] == ["xamb", "vservo"]
    assert len(statements) == len(spice.statements_of(top, spice.TOP_CELL)) + 1
    assert statements["xcore"] == {words[0].lower(): words for words in spice.statements_of(top, spice.TOP_CELL)}["xcore"]


def test_sensed_top_without_the_servo_fails():
    top = spice.TOP_LEVEL.read_text()
    with pytest.raises(BenchError):
        ambient.sensed_top(spice.remove_instance(top, spice.TOP_CELL, "Xamb"))
    with pytest.raises(BenchError):
        ambient.sensed_top(ambient.sensed_top(top))


def test_cell_current_known_answer():
    assert ambient.cell_current(1.9e-6, 1) == 1.9e-6
    assert ambient.cell_current(0.0, 0) == 0.0


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -1.9e-6])
def test_cell_current_garbled_or_reversed_fails(value):
    with pytest.raises(BenchError):
        ambient.cell_current(value, 1)
