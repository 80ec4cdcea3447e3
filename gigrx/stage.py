# ============================================================================
# stage.py    lag and all-pass parts of the delay stage
# ============================================================================

import math

import numpy as np

from . import measure

# The delay stage is driven from the first stage's R1/2, so C_D adds a
# Miller pole at x well below the stage's right-half-plane zero. Its effect
# on the loop is the ratio of the loop gains with and without C_D, fitted as
#     R(s) = (1 - s tau_a/2) / (1 + s tau_a/2) / (1 + s / p_s)
# The all-pass part has unit magnitude, so p_s comes from |R| alone and
# tau_a from the phase that the lag leaves.

BAND           = (0.25, 2.0)
LEAST_POINTS   = 8
MAX_LEVEL_DB   = 0.5
MAX_PHASE_DEG  = 5.0


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def stage_ratio(frequency, with_capacitor, without_capacitor):
    """Loop gain with C_D over the loop gain without it, on one sweep."""
    frequency, with_capacitor = measure.sweep(frequency, with_capacitor)
    _, without_capacitor = measure.sweep(frequency, without_capacitor)
    if np.any(without_capacitor == 0):
        raise ValueError("the loop gain without C_D is zero within the sweep")
    return frequency, with_capacitor / without_capacitor


def level_db_at(frequency, response, point):
    """Magnitude in dB at point, interpolated in log frequency."""
    frequency, response = measure.sweep(frequency, response)
    point = measure.positive_number("frequency", point)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:.4g} Hz lies outside the sweep")
    level = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    return float(np.interp(math.log10(point), np.log10(frequency), level))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_stage(frequency, ratio, crossover_hz, band=BAND):
    """Lag tau_s = 1/p_s and all-pass delay tau_a (both in s) of the ratio, fitted around the crossover.

    The band runs from band[0] to band[1] times the loop's crossover. With
    |R|^-2 - 1 = (w tau_s)^2, tau_s^2 is a least-squares fit with each
    residual weighted by |R|^2, which follows the error in dB. A magnitude that rises gives a
    negative tau_s (a lead), which is returned and left to check_form,
    so that a stage gone wrong still yields its figures. tau_a is the
    least-squares fit of the phase that the lag leaves.
    """
    frequency, ratio = measure.sweep(frequency, ratio)
    crossover_hz = measure.positive_number("crossover frequency", crossover_hz)
    low, high = band[0] * crossover_hz, band[1] * crossover_hz
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < LEAST_POINTS:
        raise ValueError(f"the sweep holds fewer than {LEAST_POINTS} points from {low:.4g} to {high:.4g} Hz")
    if np.any(ratio == 0):
        raise ValueError("the ratio is zero within the sweep")

    # phase unwrapped from the bottom of the sweep, where the ratio is near 1
    omega = 2 * math.pi * frequency[keep]
    magnitude = np.abs(ratio[keep])
    phase = np.unwrap(np.angle(ratio))
    phase = (phase - 2 * math.pi * round(phase[0] / (2 * math.pi)))[keep]

    # lag from the magnitude
    weight = magnitude**4
    square = float(np.sum(weight * omega**2 * (magnitude**-2 - 1)) / np.sum(weight * omega**4))
    lag = math.copysign(math.sqrt(abs(square)), square)

    # all-pass delay from the phase that the lag leaves
    left = -phase - np.arctan(omega * lag)
    if np.any(np.abs(left) >= math.pi):
        raise ValueError("the phase left by the lag exceeds 180 degrees")
    tau = float(2 * np.sum(omega * np.tan(left / 2)) / np.sum(omega**2))

    s = 1j * omega
    fitted = (1 - s * tau / 2) / (1 + s * tau / 2) / (1 + s * lag)
    level_error = float(np.sqrt(np.mean((20 * np.log10(magnitude / np.abs(fitted))) ** 2)))
    phase_error = float(np.degrees(np.sqrt(np.mean((phase - np.unwrap(np.angle(fitted))) ** 2))))
    return {"lag": lag, "tau": tau, "level_error_db": level_error, "phase_error_deg": phase_error}


def check_form(fit):
    """Refuse a fit that the model's lag and all-pass sections cannot carry."""
    if not fit["lag"] > 0:
        raise ValueError(f"the stage's magnitude rises with frequency (tau_s = {fit['lag']:.4g} s), so it is no lag")
    if fit["tau"] < 0:
        raise ValueError(f"the phase left by the lag is a lead (tau_a = {fit['tau']:.4g} s), not an all-pass delay")
    if fit["level_error_db"] > MAX_LEVEL_DB or fit["phase_error_deg"] > MAX_PHASE_DEG:
        raise ValueError(f"the lag and all-pass form misses the ratio by {fit['level_error_db']:.3g} dB and "
                         f"{fit['phase_error_deg']:.3g} deg rms, beyond {MAX_LEVEL_DB} dB or {MAX_PHASE_DEG} deg")
    return fit


def figures(frequency, with_capacitor, without_capacitor):
    """Printed figures of the stage: the fit, the loop's crossover and the magnitude change there.

    The pole is printed only for a lag, and the fit itself is returned
    beside the figures for check_form.
    """
    frequency, ratio = stage_ratio(frequency, with_capacitor, without_capacitor)
    crossover = measure.unity_gain_frequency(frequency, with_capacitor)
    fit = fit_stage(frequency, ratio, crossover)
    found = {"stage_lag_s": fit["lag"], "stage_tau_a_s": fit["tau"], "crossover_hz": crossover,
             "stage_change_db": level_db_at(frequency, ratio, crossover),
             "stage_fit_db": fit["level_error_db"], "stage_fit_deg": fit["phase_error_deg"]}
    if fit["lag"] > 0:
        found["stage_pole_hz"] = 1 / (2 * math.pi * fit["lag"])
    return found, fit
