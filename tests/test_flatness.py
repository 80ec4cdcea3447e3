# ============================================================================
# test_flatness.py    flat point and first-order loop response
# ============================================================================

import math

import pytest

from gigrx import flatness


def test_flat_point_at_gain_8():
    assert flatness.delta_star(8, 0) == pytest.approx(0.0607, abs=1e-3)
    assert flatness.flatness_limit(flatness.delta_star(8, 0)) == pytest.approx(8)


def test_flat_point_is_flat():
    delta = flatness.delta_star(8, 0)
    assert flatness.is_stable(8, delta)
    assert flatness.peaking_db(8, delta) < 0.01


def test_literal_reading_oscillates():
    # (1/delta)[2 + delta] = 8 gives delta = 0.29
    assert (1 / 0.29) * (2 + 0.29) == pytest.approx(7.9, abs=0.05)
    assert not flatness.is_stable(8, 0.29) or flatness.peaking_db(8, 0.29) > 20


def test_peaking_grows_past_the_flat_point():
    delta = flatness.delta_star(8, 0)
    assert flatness.peaking_db(8, 1.2 * delta) == pytest.approx(0.4, abs=0.2)
    assert 1.2 < flatness.peaking_db(8, 1.5 * delta) < 2.5


def test_intrinsic_share_lowers_the_flat_point():
    assert flatness.delta_star(8, 0.5) < flatness.delta_star(8, 0.25) < flatness.delta_star(8, 0)
    a = 1 + 0.3 * 0.7
    root = flatness.delta_star(8, 0.3)
    assert a * root**2 + 2 * root - 1 / 8 == pytest.approx(0, abs=1e-12)


def test_delay_widens_the_bandwidth():
    delta = flatness.delta_star(8, 0)
    assert flatness.bandwidth(8, 0) == pytest.approx(9, rel=1e-3)
    assert flatness.bandwidth(8, delta) / flatness.bandwidth(8, 0) == pytest.approx(2.05, abs=0.05)


@pytest.mark.parametrize("gain", [math.nan, -8, 0, math.inf, "eight", None])
def test_bad_gain_refused(gain):
    with pytest.raises(ValueError):
        flatness.delta_star(gain, 0)


@pytest.mark.parametrize("phi", [math.nan, -0.1, 1.0, 1.5])
def test_bad_phi_refused(phi):
    with pytest.raises(ValueError):
        flatness.delta_star(8, phi)


@pytest.mark.parametrize("delta", [math.nan, -0.05])
def test_bad_delta_refused(delta):
    with pytest.raises(ValueError):
        flatness.peaking_db(8, delta)
