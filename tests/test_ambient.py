# ============================================================================
# test_ambient.py    test light of the ambient benches
# ============================================================================

import pytest

from gigrx import ambient, prbs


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
