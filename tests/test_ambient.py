# ============================================================================
# test_ambient.py    clamp loop edits, dark supply and test light
# ============================================================================

import math
from pathlib import Path

import pytest

from gigrx import ambient, prbs, spice
from gigrx.spice import BenchError

CASES = Path(__file__).parent / "cases"
CELL_TEXT = (CASES / "ambient_cell.spice").read_text()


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
# Clamp loop edits
# ----------------------------------------------------------------------------

def test_clamp_opened_at_its_sense_gate_only():
    text = ambient.open_clamp(CELL_TEXT)
    assert spice.instance_nodes(text, ambient.CELL, "XMC1")[:4] == ["clamp_sense", "rfp", "clamp_tail", "vdda"]
    assert spice.instance_nodes(text, ambient.CELL, "XMC7")[0] == "pd"
    assert spice.instance_nodes(text, ambient.CELL, "XMT2")[0] == "pd"
    assert spice.subckt_ports(text, ambient.CELL)[-1] == "rfp"


def test_servo_source_held_off():
    text = ambient.open_clamp(CELL_TEXT)
    assert spice.instance_nodes(text, ambient.CELL, "XMT0")[1] == "vss"


def test_sense_device_missing_fails():
    with pytest.raises(BenchError):
        ambient.open_clamp(CELL_TEXT.replace("XMC1 ", "XMC9 "))


def test_sense_device_off_pd_fails():
    with pytest.raises(BenchError):
        ambient.open_clamp(CELL_TEXT.replace("XMC1 clamp_sense pd", "XMC1 clamp_sense out"))


# ----------------------------------------------------------------------------
# Dark supply current
# ----------------------------------------------------------------------------

def test_block_current_known_answer():
    assert ambient.block_current(64.1e-6, 62.6e-6) == pytest.approx(1.5e-6, rel=1e-9)


def test_block_current_swapped_runs_fail():
    with pytest.raises(BenchError):
        ambient.block_current(62.6e-6, 64.1e-6)


@pytest.mark.parametrize("value", [None, math.nan, 0.0, -1e-6, math.inf])
def test_block_current_garbled_run_fails(value):
    with pytest.raises(BenchError):
        ambient.block_current(value, 62.6e-6)
    with pytest.raises(BenchError):
        ambient.block_current(64.1e-6, value)


def wired_top():
    """The top level with the block wired in as its benches expect."""
    top = spice.TOP_LEVEL.read_text()
    top = top.replace("Xpwr    pgate nbias vdda blank", "Xpwr    pgate nbias acquired blank")
    return top.replace(".ends gigrx", "Xamb pd out inr slc blank acquired pgate nbias vdda vss gigrx_ambient\n"
                                      "Cw7 acquired vss 2f\n.ends gigrx")


def test_top_level_loses_only_the_block():
    top = wired_top()
    text = ambient.without_block(top)
    statements = {statement[0].lower(): statement for statement in spice.statements_of(text, spice.TOP_CELL)}
    assert "xamb" not in statements and "cw7" not in statements
    assert len(statements) == len(spice.statements_of(top, spice.TOP_CELL)) - 2

    # the power-up cell sees acquired high, and nothing else is left on that net
    assert statements["xpwr"][3].lower() == "vdda"
    assert not any("acquired" in [word.lower() for word in words] for words in statements.values())


def test_top_level_without_block_fails():
    top = wired_top()
    with pytest.raises(BenchError):
        ambient.without_block(ambient.without_block(top))
