# ============================================================================
# test_measure.py    figures from known waveforms
# ============================================================================

import math

import numpy as np
import pytest

from gigrx import measure

FREQUENCY = np.logspace(3, 9, 601)


def one_pole(corner, gain=1.0):
    return gain / (1 + 1j * FREQUENCY / corner)


def second_order(corner, quality):
    s = 1j * FREQUENCY / corner
    return 1 / (s * s + s / quality + 1)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def test_low_frequency_value():
    assert measure.low_frequency_value(FREQUENCY, one_pole(1e6, 140e3)) == pytest.approx(140e3, rel=1e-5)


def test_bandwidth_of_one_pole():
    assert measure.bandwidth_3db(FREQUENCY, one_pole(2.2e6)) == pytest.approx(2.2e6, rel=5e-3)


def test_bandwidth_of_butterworth_pair():
    assert measure.bandwidth_3db(FREQUENCY, second_order(3e6, 1 / math.sqrt(2))) == pytest.approx(3e6, rel=5e-3)


def test_bandwidth_needs_a_fall():
    with pytest.raises(ValueError):
        measure.bandwidth_3db(FREQUENCY, one_pole(1e12))


def test_peaking_of_resonance():
    quality = 2.0
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    assert measure.peaking_db(FREQUENCY, second_order(3e6, quality)) == pytest.approx(expected, abs=0.05)


def test_no_peaking_is_zero():
    assert measure.peaking_db(FREQUENCY, one_pole(1e6)) == 0


@pytest.mark.parametrize("response", [["a", "b"], [1.0, math.nan], []])
def test_garbled_response_refused(response):
    with pytest.raises(ValueError):
        measure.bandwidth_3db(FREQUENCY[:len(response)], response)


def test_descending_frequency_refused():
    with pytest.raises(ValueError):
        measure.bandwidth_3db(FREQUENCY[::-1], one_pole(1e6)[::-1])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def injection_runs(forward, driver_impedance, load_impedance):
    """Both Tian runs for a loop with a Thevenin driver and a loaded return path."""
    load_v = 1 / (1 + forward + driver_impedance / load_impedance)
    driver_v = load_v - 1
    node = 1 / (1 / load_impedance + (1 + forward) / driver_impedance)
    probe_i = -(1 + forward) * node / driver_impedance
    return driver_v, load_v, probe_i


def test_tian_on_a_loaded_loop():
    s = 2j * math.pi * FREQUENCY
    forward = 8 / (1 + s / 1e6)
    driver, load = 150e3 + 0 * s, 160e3 + 1 / (s * 5e-12)
    expected = forward * load / (load + driver)
    loop = measure.tian_loop_gain(*injection_runs(forward, driver, load))
    assert np.allclose(loop, expected, rtol=1e-9)


def test_tian_of_a_passive_network_is_zero():
    s = 2j * math.pi * FREQUENCY
    loop = measure.tian_loop_gain(*injection_runs(0 * s, 1e3 + 0 * s, 1 / (s * 1e-12)))
    assert np.allclose(loop, 0, atol=1e-9)


def delayed_pole(gain, pole_hz, delay):
    s = 2j * math.pi * FREQUENCY
    return gain / (1 + s / (2 * math.pi * pole_hz)) * np.exp(-s * delay)


@pytest.mark.parametrize("delay", [0, 50e-9, 200e-9])
def test_phase_margin_of_delayed_pole(delay):
    gain, pole = 8.0, 200e3
    crossing = pole * math.sqrt(gain**2 - 1)
    expected = 180 - math.degrees(math.atan(crossing / pole)) - 360 * crossing * delay
    loop = delayed_pole(gain, pole, delay)
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(expected, abs=0.1)
    assert measure.unity_gain_frequency(FREQUENCY, loop) == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_wraps_to_negative():
    # 400 ns at 1.59 MHz is 229 degrees, so the margin is well below zero
    loop = delayed_pole(8.0, 200e3, 400e-9)
    expected = 180 - math.degrees(math.atan(math.sqrt(63))) - 360 * 200e3 * math.sqrt(63) * 400e-9
    assert measure.phase_margin_deg(FREQUENCY, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(ValueError):
        measure.phase_margin_deg(FREQUENCY, delayed_pole(0.5, 200e3, 0))
    with pytest.raises(ValueError):
        measure.phase_margin_deg(FREQUENCY, 100 + 0 * FREQUENCY)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[61.0, 48.5], [48.5, 61.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, lowest=True) == 48.5
    assert measure.worst(values, lowest=False) == 61.0


@pytest.mark.parametrize("values", [[], [45.0, math.nan], ["x"]])
def test_worst_refuses_bad_values(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# ----------------------------------------------------------------------------
# Delay of a tone
# ----------------------------------------------------------------------------

def tone_record(delay, frequency=2e6, periods=6, offset=0.6):
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, periods / frequency, 4000))
    reference = offset + 1e-3 * np.sin(2 * math.pi * frequency * time)
    signal = -0.2 + 5e-3 * np.sin(2 * math.pi * frequency * (time - delay))
    return time, reference, signal


def test_lagging_signal_gives_positive_delay():
    time, reference, signal = tone_record(10e-9)
    assert measure.tone_delay(time, reference, signal, 2e6) == pytest.approx(10e-9, rel=1e-3)


def test_swapped_order_gives_negative_delay():
    time, reference, signal = tone_record(10e-9)
    assert measure.tone_delay(time, signal, reference, 2e6) == pytest.approx(-10e-9, rel=1e-3)


def test_inverted_signal_is_not_a_delay():
    time, reference, signal = tone_record(10e-9)
    with pytest.raises(ValueError):
        measure.tone_delay(time, reference, -signal + 2 * signal.mean(), 2e6)


def test_delay_beyond_quarter_period_refused():
    time, reference, signal = tone_record(130e-9)
    with pytest.raises(ValueError):
        measure.tone_delay(time, reference, signal, 2e6)


def test_noise_is_not_a_tone():
    time, reference, _ = tone_record(0)
    with pytest.raises(ValueError):
        measure.tone_delay(time, reference, np.random.default_rng(5).normal(size=time.size), 2e6)


def test_short_record_refused():
    time, reference, signal = tone_record(10e-9, periods=0.5)
    with pytest.raises(ValueError):
        measure.tone_delay(time, reference, signal, 2e6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_noise_in_band():
    frequency = np.logspace(2, 8, 400)
    density = np.full(frequency.size, 1e-12)
    assert measure.rms_in_band(frequency, density, 1e3, 2e6) == pytest.approx(1e-12 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_rising_noise_in_band():
    # density proportional to f, as the voltage noise across C_IN gives
    frequency = np.logspace(2, 8, 4000)
    density = 1e-18 * frequency
    expected = 1e-18 * math.sqrt((2e6**3 - 1e3**3) / 3)
    assert measure.rms_in_band(frequency, density, 1e3, 2e6) == pytest.approx(expected, rel=1e-4)


def test_band_outside_sweep_refused():
    frequency = np.logspace(4, 8, 100)
    with pytest.raises(ValueError):
        measure.rms_in_band(frequency, np.ones(100), 1e3, 2e6)
    with pytest.raises(ValueError):
        measure.rms_in_band(frequency, -np.ones(100), 2e4, 2e6)
