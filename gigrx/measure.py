# ============================================================================
# measure.py    figures taken from simulated waveforms
# ============================================================================

import math

import numpy as np


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def finite_array(name, values, allow_complex=False):
    """The values as a 1-D array, refused when empty, non-numeric or not finite."""
    try:
        array = np.asarray(values, dtype=complex if allow_complex else float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def sweep(frequency, response, allow_complex=True):
    frequency = finite_array("frequency", frequency)
    response = finite_array("response", response, allow_complex)
    if frequency.size != response.size:
        raise ValueError(f"frequency has {frequency.size} points but the response has {response.size}")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly ascending")
    return frequency, response


def finite_number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    return number


def positive_number(name, value):
    value = finite_number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be finite and above zero, not {value}")
    return value


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def low_frequency_value(frequency, response):
    """Magnitude at the lowest frequency of the sweep."""
    frequency, response = sweep(frequency, response)
    value = abs(response[0])
    if value <= 0:
        raise ValueError("the response is zero at the lowest frequency")
    return float(value)


def bandwidth_3db(frequency, response):
    """First frequency where the magnitude has fallen 3 dB below its low-frequency value."""
    frequency, response = sweep(frequency, response)
    level_db = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    limit_db = level_db[0] - 20 * math.log10(math.sqrt(2))
    below = np.nonzero(level_db < limit_db)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency value within the sweep")
    k = below[0]

    # interpolated in log frequency
    share = (level_db[k - 1] - limit_db) / (level_db[k - 1] - level_db[k])
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    return float(10 ** log_f)


def peaking_db(frequency, response):
    """Largest rise of the magnitude above its low-frequency value, 0 when there is none."""
    frequency, response = sweep(frequency, response)
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise ValueError("the response is zero at the lowest frequency")
    return float(max(0.0, 20 * math.log10(magnitude.max() / magnitude[0])))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian_loop_gain(driver_v, load_v, probe_i):
    """Loop gain by Tian's method from one voltage and one current injection.

    The probe is a voltage source in series with the loop, positive at its
    load side, and a current source into the load side. driver_v and load_v
    are the voltages on either side of the probe with 1 V injected. probe_i
    is the current through the probe from the driver into the load side with
    1 A injected and the voltage source at 0 V.
    """
    driver_v = finite_array("driver voltage", driver_v, True)
    load_v = finite_array("load voltage", load_v, True)
    probe_i = finite_array("probe current", probe_i, True)
    if not driver_v.size == load_v.size == probe_i.size:
        raise ValueError("the two injection runs hold different numbers of points")
    if np.any(load_v == 0) or np.any(probe_i == -1):
        raise ValueError("the injection runs give a zero denominator; the probe is not in the loop")

    voltage_gain = -driver_v / load_v
    current_gain = -probe_i / (1 + probe_i)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the unity-gain crossing, the smallest where there are several.

    The loop gain is a return ratio, so a negative-feedback loop starts near
    0 degrees and the margin is 180 degrees plus its phase at |T| = 1.
    """
    frequency, loop_gain = sweep(frequency, loop_gain)
    level = np.log10(np.maximum(np.abs(loop_gain), 1e-300))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))

    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if crossings.size == 0:
        raise ValueError("|T| never crosses 1 within the sweep")

    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        margins.append(180 + math.degrees(phase[k] + share * (phase[k + 1] - phase[k])))
    return float(min(margins))


def unity_gain_frequency(frequency, loop_gain):
    frequency, loop_gain = sweep(frequency, loop_gain)
    level = np.log10(np.maximum(np.abs(loop_gain), 1e-300))
    crossings = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if crossings.size == 0:
        raise ValueError("|T| never falls through 1 within the sweep")
    k = crossings[0]
    share = level[k] / (level[k] - level[k + 1])
    return float(10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k])))


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def worst(values, lowest=True):
    """The minimum (or the maximum) over several runs."""
    values = finite_array("values", values)
    return float(values.min() if lowest else values.max())


# ----------------------------------------------------------------------------
# Delay of a tone
# ----------------------------------------------------------------------------

def _fit_tone(time, values, frequency):
    omega = 2 * math.pi * frequency
    middle = 0.5 * (time[0] + time[-1])
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time), time - middle])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    tone = basis[:, :2] @ weights[:2]
    residual = values - basis @ weights
    amplitude = math.hypot(weights[0], weights[1])
    if amplitude == 0 or np.sqrt(np.mean(residual**2)) > 0.25 * np.sqrt(np.mean(tone**2)):
        raise ValueError("the waveform is not a clean sinusoid at the tone frequency")
    return math.atan2(weights[1], weights[0])


def tone_delay(time, reference, signal, frequency):
    """Delay of signal behind reference for one sinusoid, positive when signal lags.

    Both are fitted over the whole record, which should hold whole periods
    in steady state. A delay beyond a quarter of the period is refused,
    because it can no longer be told apart from an inversion or a slip.
    """
    frequency = positive_number("tone frequency", frequency)
    time = finite_array("time", time)
    reference = finite_array("reference", reference)
    signal = finite_array("signal", signal)
    if not time.size == reference.size == signal.size:
        raise ValueError("time, reference and signal have different lengths")
    if time.size < 8 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly ascending with at least 8 samples")
    period = 1 / frequency
    if time[-1] - time[0] < period:
        raise ValueError("the record is shorter than one period of the tone")

    # even resampling keeps dense time steps from weighting the fit
    grid = np.linspace(time[0], time[-1], max(time.size, 64 * int(round((time[-1] - time[0]) / period))))
    shift = _fit_tone(grid, np.interp(grid, time, signal), frequency) - _fit_tone(grid, np.interp(grid, time, reference), frequency)
    shift = (shift + math.pi) % (2 * math.pi) - math.pi
    delay = shift / (2 * math.pi * frequency)
    if abs(delay) > period / 4:
        raise ValueError(f"delay {delay:.4g} s is beyond a quarter of the tone's period ({period / 4:.4g} s)")
    return float(delay)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def rms_in_band(frequency, density, low, high):
    """Root of the integral of density squared from low to high."""
    frequency, density = sweep(frequency, density, allow_complex=False)
    low, high = positive_number("band start", low), positive_number("band end", high)
    if low >= high:
        raise ValueError("the band must start below its end")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError("the band reaches outside the sweep")

    # band edges interpolated on log-log axes
    inside = (frequency > low) & (frequency < high)
    log_f = np.log10(frequency)
    log_d = np.log10(np.maximum(density, 1e-300))
    edges = 10 ** np.interp(np.log10([low, high]), log_f, log_d)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[edges[0]], density[inside], [edges[1]]]) ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))))
