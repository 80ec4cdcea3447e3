# ============================================================================
# test_longrecord.py    noise source, pulse widths and eye of the long records
# ============================================================================

import math

import numpy as np
import pytest

from gigrx import longrecord, prbs, spice
from gigrx.spice import BenchError

UI = 500e-9

# a closed-loop record as wrdata writes it: frequency, then v(out) as real and imaginary parts
RESPONSE = ("frequency v(out) v(out)\n"
            "1.000000000e+03 1.500000000e+05 -1.000000000e+02\n"
            "1.000000000e+06 1.200000000e+05 -3.000000000e+04\n")


# ----------------------------------------------------------------------------
# Noise source
# ----------------------------------------------------------------------------

def band(low=1e3, high=2e6):
    frequency = np.linspace(low, high, 20001)
    return frequency, np.ones_like(frequency)


def test_held_samples_carry_the_rms_in_band():
    rms, step = 1e-9, 50e-9
    sigma = longrecord.noise_sigma(rms, *band(), step)
    generator = np.random.default_rng(3)
    samples = np.repeat(generator.normal(0, sigma, 2**16), 8)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(samples.size, step / 8)
    density = 2 * np.abs(spectrum) ** 2 / (samples.size * 8 / step)
    inside = (frequency >= 1e3) & (frequency <= 2e6)
    assert math.sqrt(np.sum(density[inside]) * frequency[1]) == pytest.approx(rms, rel=0.03)


def test_sigma_through_a_transimpedance():
    # a flat 100 kohm to 2 MHz turns 1 nA in band into 100 uV at its output
    frequency, flat = band()
    assert longrecord.noise_sigma(100e-6, frequency, 1e5 * flat) == pytest.approx(
        longrecord.noise_sigma(1e-9, frequency, flat), rel=1e-12)

    # a single pole passes pi/2 times its corner in noise bandwidth, so a
    # 2 MHz pole sized to the same rms needs 1/sqrt(pi/2) of the flat band's sigma
    frequency = np.logspace(2, 10, 20001)
    pole = 1 / (1 + 1j * frequency / 2e6)
    ratio = longrecord.noise_sigma(1e-9, frequency, pole, 1e-12) / longrecord.noise_sigma(1e-9, *band(100, 2e6), 1e-12)
    assert ratio == pytest.approx(1 / math.sqrt(math.pi / 2), rel=0.01)


def test_sigma_scales_with_the_rms_and_the_step():
    assert longrecord.noise_sigma(2e-9, *band()) == pytest.approx(2 * longrecord.noise_sigma(1e-9, *band()), rel=1e-12)
    # short steps spread the power thinly, so each sample must be larger
    assert longrecord.noise_sigma(1e-9, *band(), 25e-9) == pytest.approx(
        math.sqrt(2) * longrecord.noise_sigma(1e-9, *band(), 50e-9), rel=0.02)


@pytest.mark.parametrize("rms, step", [(math.nan, 50e-9), (-1e-9, 50e-9), (1e-9, 0)])
def test_bad_noise_refused(rms, step):
    with pytest.raises(ValueError):
        longrecord.noise_sigma(rms, *band(), step)


def test_response_that_passes_nothing_refused():
    frequency, flat = band()
    with pytest.raises(ValueError):
        longrecord.noise_sigma(1e-9, frequency, 0 * flat)
    with pytest.raises(ValueError):
        longrecord.noise_sigma(1e-9, frequency[::-1], flat)


def test_trrandom_takes_the_standard_deviation(tmp_path):
    deck = "\n".join(["* trrandom level", "Inoise 0 n DC 0 TRRANDOM(2 50n 0 2n 0)", "R1 n 0 1",
                      ".control", "set wr_singlescale", "set wr_vecnames", "tran 50n 2m 0 50n",
                      "linearize v(n)", "wrdata noise.txt v(n)", ".endc", ".end", ""])
    spice.run_ngspice(tmp_path, "noise", deck, ["noise.txt"])
    data = spice.read_wrdata(tmp_path / "noise.txt")
    assert float(np.std(data["v(n)"])) == pytest.approx(2e-9, rel=0.05)


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

def square(edges, stop, step=1e-9, high=1.2):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise, fall in zip(edges[::2], edges[1::2]):
        level[(time >= rise) & (time < fall)] = high
    return time, level


def test_pulse_errors_of_known_widths():
    start = 10e-6
    edges = [start, start + 1.05 * UI, start + 3.02 * UI, start + 4.99 * UI]
    time, level = square(edges, start + 8 * UI)
    errors = longrecord.pulse_errors(time, level, 0.6, start - UI / 2, start + 7 * UI, UI)
    assert errors == pytest.approx([0.05, -0.03, -0.03], abs=0.005)


def test_pulse_errors_need_two_edges():
    time, level = square([10e-6, 20e-6], 30e-6)
    with pytest.raises(BenchError):
        longrecord.pulse_errors(time, level, 0.6, 15e-6, 30e-6, UI)


def test_histogram_counts_each_bin():
    assert longrecord.histogram([0.004, -0.012, 0.011, 0.0], 0.01) == [(-0.01, 1), (0.0, 2), (0.01, 1)]
    assert longrecord.histogram([0.004, -0.012, 0.011, 0.0], 0.005) == [(-0.01, 1), (0.0, 1), (0.005, 1), (0.01, 1)]
    with pytest.raises(ValueError):
        longrecord.histogram([0.01, math.nan])


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_eye_of_a_delayed_pattern():
    bits, start, delay = prbs.prbs7(40), 10e-6, 120e-9
    time = np.arange(0, start + 44 * UI, 2e-9)
    index = np.floor((time - start - delay) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    level = np.where(inside, np.take(bits, np.clip(index, 0, len(bits) - 1)), 0) * 0.15 - 0.07
    height, phase = longrecord.eye_height(time, level, start, UI, bits)
    assert height == pytest.approx(0.15, abs=1e-9)
    assert delay < phase < delay + UI


def test_closed_eye_is_negative():
    bits, start = [1, 0, 1, 1, 0, 0, 1, 0], 10e-6
    time = np.arange(0, start + 12 * UI, 2e-9)
    level = 0.01 * np.sin(2 * math.pi * time / (3 * UI))
    assert longrecord.eye_height(time, level, start, UI, bits)[0] < 0


def test_eye_needs_the_whole_record():
    bits = prbs.prbs7(20)
    time = np.arange(0, 15e-6, 2e-9)
    with pytest.raises(BenchError):
        longrecord.eye_height(time, np.zeros_like(time), 10e-6, UI, bits)
    with pytest.raises(BenchError):
        longrecord.eye_height(time, np.zeros_like(time), 1e-6, UI, [1, 1, 1])


def test_dark_noise_leaves_the_settling_out():
    # the level settles by about 6 mV over the window, as thr does at ss_cold
    generator = np.random.default_rng(5)
    time = np.arange(40001) * 1e-9
    level = 0.45 + 0.2 * np.exp(-time / 10e-6) + np.repeat(generator.normal(0, 0.2e-3, 801), 50)[:time.size]
    assert longrecord.dark_noise(time, level, 30e-6, 40e-6) == pytest.approx(0.2e-3, rel=0.05)
    with pytest.raises(BenchError):
        longrecord.dark_noise(time, level, 30e-6, 50e-6)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_header_parameter():
    text = "* tt\n.option seed=1\n.param vdd=1.08\n.param vddd=1.2\n"
    assert longrecord.header_parameter(text, "vdd") == 1.08
    with pytest.raises(BenchError):
        longrecord.header_parameter(text, "vdda")


def test_missing_runs_refused(tmp_path):
    with pytest.raises(BenchError, match="model_fit"):
        longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")


def corner_runs(tmp_path, fitted, in_rms=True):
    """Run folders of one corner as make long leaves them, with the fit's figures given."""
    fit = tmp_path / "fit" / "spec" / "model_fit" / "tt"
    noise = tmp_path / "noise" / "spec" / "tia_noise" / "tt"
    for folder in (fit, noise):
        folder.mkdir(parents=True)
    (fit / "command.log").write_text(fitted)
    (fit / "header.spice").write_text(".param vdd=1.2\n")
    (fit / "model_loop_dark.txt").write_text(RESPONSE)
    if in_rms:
        (noise / "in_rms_a.txt").write_text("in_rms_a = 9.8E-10\n")
    (noise / "out_wide_rms_v.txt").write_text("out_wide_rms_v = 2.5E-04\n")
    (noise / "cells.spice").write_text("* cells\n")
    return noise


def test_unfitted_corner_refused(tmp_path):
    corner_runs(tmp_path, "g_loop = 26.4\nstage_lag_s = -1e-08\n")
    with pytest.raises(BenchError, match="no model"):
        longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")


def test_noise_figure_read_from_its_own_file(tmp_path):
    noise = corner_runs(tmp_path, "bw_error_pct = 4.5\n", in_rms=False)

    # a run.log whose figure line was broken by a note is not read at all
    (noise / "run.log").write_text("in_rms_a = Note: Starting dynamic gmin stepping\n9.8E-10\n")
    with pytest.raises(BenchError, match="in_rms_a.txt does not exist"):
        longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")

    (noise / "in_rms_a.txt").write_text("in_rms_a = 9.8E-10\n")
    _, _, _, noise_figures, (frequency, response) = longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")
    assert noise_figures == {"in_rms_a": pytest.approx(9.8e-10), "out_wide_rms_v": pytest.approx(2.5e-4)}
    assert list(frequency) == [1e3, 1e6] and response[1] == pytest.approx(1.2e5 - 3e4j)

    (noise / "in_rms_a.txt").write_text("in_rms = 9.8E-10\n")
    with pytest.raises(BenchError, match="wrote no in_rms_a"):
        longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")

    (noise / "in_rms_a.txt").write_text("in_rms_a = 9.8E-10\n")
    (noise / "out_wide_rms_v.txt").unlink()
    with pytest.raises(BenchError, match="out_wide_rms_v.txt does not exist"):
        longrecord.corner_inputs(tmp_path / "fit", tmp_path / "noise", "tt")
