# ============================================================================
# flatness.py    maximum-flatness solver for the delayed-feedback loop
# ============================================================================

import math

import numpy as np

from . import measure

# The condition is read as G <= 1 / (delta [2 + delta (1 + phi (1 - phi))]),
# with delta = p1 tau and phi the intrinsic share of tau. This follows the
# thesis "High Gain and Bandwidth Current-Mode Amplifiers: Study and
# Implementation" (Theorem 3.8) and the paper "General Model for Delayed
# Feedback and its Application to Transimpedance Amplifier's Bandwidth
# Optimization" (section 2.1). Read with (1/delta) multiplying the bracket,
# it allows delta = 0.29 at G = 8, where the first-order loop oscillates.


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def check_gain(gain):
    return measure.positive_number("loop gain", gain)


def check_phi(phi):
    phi = measure.finite_number("intrinsic share phi", phi)
    if not 0 <= phi < 1:
        raise ValueError(f"intrinsic share phi must lie in [0, 1), not {phi}")
    return phi


def check_delta(delta):
    delta = measure.finite_number("pole-delay product", delta)
    if delta < 0:
        raise ValueError(f"pole-delay product must not be negative, not {delta}")
    return delta


# ----------------------------------------------------------------------------
# Flat point
# ----------------------------------------------------------------------------

def delta_star(gain, phi=0.0):
    """Pole-delay product at which the loop is maximally flat.

    Positive root of (1 + phi (1 - phi)) d^2 + 2 d - 1/G = 0.
    """
    gain, phi = check_gain(gain), check_phi(phi)
    a = 1 + phi * (1 - phi)
    return (math.sqrt(1 + a / gain) - 1) / a


def flatness_limit(delta, phi=0.0):
    """Largest loop gain that the condition allows at delta."""
    delta, phi = check_delta(delta), check_phi(phi)
    if delta == 0:
        return math.inf
    return 1 / (delta * (2 + delta * (1 + phi * (1 - phi))))


# ----------------------------------------------------------------------------
# First-order loop
# ----------------------------------------------------------------------------
# Frequencies are normalised to the open-loop pole p1. The Pade section holds
# the delay that C_D adds, (1 - phi) tau, and the intrinsic part phi tau is
# kept as an exact delay.

def loop_gain(omega, gain, delta, phi=0.0):
    gain, delta, phi = check_gain(gain), check_delta(delta), check_phi(phi)
    s = 1j * np.asarray(omega, dtype=float)
    added = (1 - phi) * delta
    pade = (1 - s * added / 2) / (1 + s * added / 2)
    return gain / (1 + s) * pade * np.exp(-s * phi * delta)


def closed_loop(omega, gain, delta, phi=0.0):
    """Closed-loop response T / (1 + T), normalised to its value at DC."""
    t = loop_gain(omega, gain, delta, phi)
    return t / (1 + t) * (1 + gain) / gain


def default_grid(points=20000):
    return np.logspace(-3, 4, points)


def is_stable(gain, delta, phi=0.0):
    """Nyquist test: 1 + T must not encircle the origin.

    The open loop has no right-half-plane pole, so the closed loop is stable
    exactly when the phase of 1 + T returns to its start.
    """
    omega = default_grid()
    phase = np.unwrap(np.angle(1 + loop_gain(omega, gain, delta, phi)))
    return abs(phase[-1] - phase[0]) < math.pi


def peaking_db(gain, delta, phi=0.0):
    omega = default_grid()
    return measure.peaking_db(omega, closed_loop(omega, gain, delta, phi))


def bandwidth(gain, delta, phi=0.0):
    """Closed-loop -3 dB frequency over p1."""
    omega = default_grid()
    return measure.bandwidth_3db(omega, closed_loop(omega, gain, delta, phi))
