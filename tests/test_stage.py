# ============================================================================
# test_stage.py    lag and all-pass fit of the delay stage
# ============================================================================

import math

import numpy as np
import pytest

from gigrx import stage

FREQUENCY = np.logspace(3, 9, 301)
S         = 2j * math.pi * FREQUENCY
CROSSOVER = 3.2e6
LAG       = 15e-9
ALLPASS   = 3e-9


def pade(tau):
    return (1 - S * tau / 2) / (1 + S * tau / 2)


def lag_allpass(lag=LAG, tau=ALLPASS):
    return pade(tau) / (1 + S * lag)


def loop_without():
    return 26.0 / (1 + S / (2 * math.pi * 124e3)) * pade(6e-9)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_lag_and_allpass_recovered():
    fit = stage.check_form(stage.fit_stage(FREQUENCY, lag_allpass(), CROSSOVER))
    assert fit["lag"] == pytest.approx(LAG, rel=0.01)
    assert fit["tau"] == pytest.approx(ALLPASS, rel=0.03)
    assert fit["level_error_db"] < 0.01 and fit["phase_error_deg"] < 0.1


@pytest.mark.parametrize("lag, tau", [(2 * LAG, ALLPASS), (LAG, 2 * ALLPASS), (LAG / 2, ALLPASS / 2)])
def test_factor_of_two_follows(lag, tau):
    fit = stage.fit_stage(FREQUENCY, lag_allpass(lag, tau), CROSSOVER)
    assert fit["lag"] == pytest.approx(lag, rel=0.01)
    assert fit["tau"] == pytest.approx(tau, rel=0.03)


def test_lag_lead_of_the_drawn_stage():
    # Miller pole at 10 MHz and its right-half-plane zero 16 times higher,
    # whose phase well below it is that of an all-pass delay of 1/zero
    pole, zero = 2 * math.pi * 10e6, 2 * math.pi * 160e6
    fit = stage.check_form(stage.fit_stage(FREQUENCY, (1 - S / zero) / (1 + S / pole), CROSSOVER))
    assert fit["lag"] == pytest.approx(1 / pole, rel=0.02)
    assert fit["tau"] == pytest.approx(1 / zero, rel=0.1)


def test_swapped_pole_and_zero_refused():
    pole, zero = 2 * math.pi * 10e6, 2 * math.pi * 160e6
    fit = stage.fit_stage(FREQUENCY, (1 - S / pole) / (1 + S / zero), CROSSOVER)
    assert fit["lag"] < 0
    with pytest.raises(ValueError, match="rises"):
        stage.check_form(fit)


def test_lead_refused():
    fit = stage.fit_stage(FREQUENCY, 1 / pade(ALLPASS) / (1 + S * LAG), CROSSOVER)
    assert fit["lag"] == pytest.approx(LAG, rel=0.01) and fit["tau"] == pytest.approx(-ALLPASS, rel=0.03)
    with pytest.raises(ValueError, match="lead"):
        stage.check_form(fit)


def test_resonance_refused():
    corner = 2 * math.pi * 6e6
    resonant = 1 / ((S / corner) ** 2 + S / (1.5 * corner) + 1)
    with pytest.raises(ValueError, match="rises"):
        stage.check_form(stage.fit_stage(FREQUENCY, resonant, CROSSOVER))


def test_shelf_refused():
    shelf = (1 + S / (2 * math.pi * 4e6)) / (1 + S / (2 * math.pi * 1e6))
    fit = stage.fit_stage(FREQUENCY, shelf, CROSSOVER)
    assert fit["level_error_db"] > 1
    with pytest.raises(ValueError):
        stage.check_form(fit)


@pytest.mark.parametrize("level, phase", [(0.6, 0.1), (0.01, 6.0)])
def test_poor_fit_refused(level, phase):
    with pytest.raises(ValueError, match="misses"):
        stage.check_form({"lag": LAG, "tau": ALLPASS, "level_error_db": level, "phase_error_deg": phase})


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_figures_at_the_crossover():
    without = loop_without()
    found, fit = stage.figures(FREQUENCY, without * lag_allpass(), without)
    crossover = found["crossover_hz"]
    assert abs(np.interp(math.log10(crossover), np.log10(FREQUENCY), np.abs(without * lag_allpass())) - 1) < 0.01
    assert found["stage_change_db"] == pytest.approx(-10 * math.log10(1 + (2 * math.pi * crossover * LAG) ** 2), abs=0.01)
    assert found["stage_pole_hz"] == pytest.approx(1 / (2 * math.pi * LAG), rel=0.01)
    assert found["stage_lag_s"] == fit["lag"] and found["stage_tau_a_s"] == fit["tau"]


def test_figures_of_a_rising_stage_have_no_pole():
    without = loop_without()
    found, fit = stage.figures(FREQUENCY, without * (1 + S * 5e-9), without)
    assert found["stage_lag_s"] < 0 and "stage_pole_hz" not in found
    assert found["stage_change_db"] > 0


def test_level_at_a_point():
    assert stage.level_db_at(FREQUENCY, 1 / (1 + S * LAG), 1 / (2 * math.pi * LAG)) == pytest.approx(-3.01, abs=0.01)
    with pytest.raises(ValueError):
        stage.level_db_at(FREQUENCY, 1 / (1 + S * LAG), 2e9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_nan_refused():
    ratio = lag_allpass()
    ratio[150] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        stage.fit_stage(FREQUENCY, ratio, CROSSOVER)
    with pytest.raises(ValueError):
        stage.fit_stage(FREQUENCY, lag_allpass(), math.nan)


def test_garbled_refused():
    with pytest.raises(ValueError):
        stage.fit_stage(FREQUENCY[:3], ["a", "b", "c"], CROSSOVER)
    with pytest.raises(ValueError):
        stage.stage_ratio(FREQUENCY, lag_allpass(), lag_allpass()[:-1])
    with pytest.raises(ValueError, match="zero"):
        stage.stage_ratio(FREQUENCY, lag_allpass(), 0 * lag_allpass())


def test_band_outside_the_sweep_refused():
    with pytest.raises(ValueError, match="fewer"):
        stage.fit_stage(FREQUENCY, lag_allpass(), 5e9)
