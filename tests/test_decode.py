# ============================================================================
# test_decode.py    PRBS decoder on synthetic rx waveforms
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gigrx import decode, prbs
from gigrx.spice import BenchError

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).parent.parent
START  = 40e-6
UI     = 500e-9
VDDD   = 1.2
SENT   = prbs.prbs7(64)


def rx_wave(bits, latency=180e-9, edge=40e-9, moved=None):
    """rx for bits, each edge centred on its boundary plus latency; moved shifts chosen boundaries."""
    moved = moved or {}
    corners, level = [(0.0, 0.0)], 0
    for k, bit in enumerate(list(bits) + [0]):
        if bit != level:
            centre = START + k * UI + latency + moved.get(k, 0.0)
            corners += [(centre - edge / 2, level * VDDD), (centre + edge / 2, bit * VDDD)]
            level = bit
    time = np.arange(0, START + (len(bits) + 4) * UI, 2e-9)
    points = np.array(corners)
    return time, np.interp(time, points[:, 0], points[:, 1])


def run(time, voltage, sent=SENT):
    return decode.decode(time, voltage, VDDD / 2, START, UI, sent)


def test_clean_pattern():
    result = run(*rx_wave(SENT))
    assert result["errors"] == 0
    assert result["bits"] == 64
    assert result["latency_s"] == pytest.approx(180e-9, abs=1e-10)
    assert result["duty_error_ui"] < 0.002


def test_one_flipped_bit():
    bits = list(SENT)
    bits[30] ^= 1
    assert run(*rx_wave(bits))["errors"] == 1


def test_stretched_pulse():
    # the single 1 at bit 13 ends 0.2 UI late
    assert SENT[12:15] == [0, 1, 0]
    result = run(*rx_wave(SENT, moved={14: 0.2 * UI}))
    assert result["errors"] == 0
    assert result["duty_error_ui"] == pytest.approx(0.2, abs=0.005)


def test_shrunk_pulse_counts_alike():
    result = run(*rx_wave(SENT, moved={13: 0.12 * UI}))
    assert result["duty_error_ui"] == pytest.approx(0.12, abs=0.005)


def test_missing_pulse():
    # the lone 0 at bit 42 never shows, so its edges are missing
    assert SENT[41:44] == [1, 0, 1]
    bits = list(SENT)
    bits[42] = 1
    result = run(*rx_wave(bits), sent=SENT)
    assert result["errors"] == 1
    assert result["duty_error_ui"] >= 1


def test_glitch_inside_a_run():
    time, voltage = rx_wave(SENT)
    spike = np.abs(time - (START + 9 * UI + 180e-9)) < 15e-9
    voltage[spike] = VDDD
    result = run(time, voltage)
    assert result["errors"] == 0
    assert result["duty_error_ui"] == 6


def test_swapped_polarity_refused():
    time, voltage = rx_wave(SENT)
    with pytest.raises(BenchError):
        run(time, VDDD - voltage)


def test_late_output_refused():
    with pytest.raises(BenchError, match="latency"):
        run(*rx_wave(SENT, latency=1.2e-6))


def test_short_record_refused():
    time, voltage = rx_wave(SENT)
    keep = time < START + 60 * UI
    with pytest.raises(BenchError):
        run(time[keep], voltage[keep])


@pytest.mark.parametrize("name", ["rx_empty.txt", "rx_garbled.txt", "rx_three_columns.txt", "no_such_file.txt"])
def test_bad_files_refused(name):
    with pytest.raises(BenchError):
        decode.read_rx(CASES / name)


def write_rx(path, time, voltage, header=True):
    lines = ["time v(rx)"] * header + [f"{t:.9e} {v:.9e}" for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")


def command(path, tmp_path, *more):
    environment = dict(os.environ, SIGNOFF_VDDD=str(VDDD), SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gigrx.decode", str(path), "--start", "40e-6", "--ui", "500e-9", "--bits", "64",
                           *more], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_prints_figures(tmp_path):
    write_rx(tmp_path / "rx.txt", *rx_wave(SENT), header=False)
    done = command("rx.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert set(figures) == {"errors", "bits", "duty_error_ui", "latency_s", "dark_high_s"}
    assert float(figures["errors"]) == 0 and float(figures["bits"]) == 64
    assert float(figures["dark_high_s"]) == 0


def test_command_counts_a_burst_after_power_up(tmp_path):
    time, voltage = rx_wave(SENT)
    burst = (time > 4e-6) & (time < 11.5e-6)
    write_rx(tmp_path / "rx.txt", time, np.where(burst, VDDD, voltage))
    done = command("rx.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["dark_high_s"]) == pytest.approx(7.5e-6, abs=5e-9)


@pytest.mark.parametrize("name", ["rx_empty.txt", "rx_garbled.txt", "no_such_file.txt"])
def test_command_fails_without_figures(tmp_path, name):
    done = command(CASES / name, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr


# ----------------------------------------------------------------------------
# Threshold on the slow ramp
# ----------------------------------------------------------------------------

RAMP = dict(start=prbs.RAMP_START_S, ramp=prbs.RAMP_S, hold=prbs.RAMP_HOLD_S, peak=prbs.PEAK_A)
ZT   = 150e3


def ramp_current(time):
    points = np.array(prbs.ramp_points(**RAMP))
    return np.interp(time, points[:, 0], points[:, 1], left=0, right=0)


def ramp_waves(up, down, delay=150e-9, rising=True, dark=0.44):
    """rx and out over the ramp: rx switches delay after the current passes up and down."""
    time = np.arange(prbs.RAMP_START_S - 3e-6, prbs.ramp_end() + 2e-6, 2e-9)
    current = ramp_current(time)
    out = dark + ZT * current
    top = RAMP["start"] + RAMP["ramp"]
    t_up = RAMP["start"] + RAMP["ramp"] * up / RAMP["peak"] + delay
    t_down = prbs.ramp_end() - RAMP["ramp"] * down / RAMP["peak"] + delay
    high = (time > t_up) & (time < t_down)
    if not rising:
        high = ~high
    assert t_up < top and t_down > top + RAMP["hold"]
    return time, VDDD * high.astype(float), time, out


def threshold(time, rx, out_time, out):
    return decode.ramp_threshold(time, rx, out_time, out, VDDD / 2, **RAMP)


def test_threshold_above_half_peak():
    result = threshold(*ramp_waves(0.58e-6, 0.46e-6))
    assert result["threshold_up_a"] == pytest.approx(0.58e-6 + 150e-9 * 1e-6 / prbs.RAMP_S, abs=1e-9)
    assert result["threshold_down_a"] == pytest.approx(0.46e-6 - 150e-9 * 1e-6 / prbs.RAMP_S, abs=1e-9)
    assert result["threshold_offset_a"] == pytest.approx(0.02e-6, abs=1e-9)
    assert result["zt_ramp_ohm"] == pytest.approx(ZT, rel=1e-3)
    assert result["threshold_offset_v"] == pytest.approx(3e-3, abs=0.15e-3)


def test_threshold_below_half_peak_is_negative():
    result = threshold(*ramp_waves(0.50e-6, 0.36e-6, delay=300e-9))
    assert result["threshold_offset_a"] == pytest.approx(-0.07e-6, abs=1e-9)
    assert result["threshold_offset_v"] == pytest.approx(-10.5e-3, abs=0.15e-3)


def test_threshold_of_inverted_rx_refused():
    with pytest.raises(BenchError, match="rise"):
        threshold(*ramp_waves(0.55e-6, 0.45e-6, rising=False))


def test_threshold_with_a_second_edge_refused():
    time, rx, out_time, out = ramp_waves(0.55e-6, 0.45e-6)
    rx[np.abs(time - (prbs.RAMP_START_S + 6.5e-6)) < 10e-9] = 0
    with pytest.raises(BenchError, match="once"):
        threshold(time, rx, out_time, out)


def test_threshold_needs_out_rising_with_light():
    time, rx, out_time, out = ramp_waves(0.55e-6, 0.45e-6)
    with pytest.raises(BenchError, match="does not rise"):
        threshold(time, rx, out_time, 0.88 - out)


def test_threshold_needs_the_whole_ramp():
    time, rx, out_time, out = ramp_waves(0.55e-6, 0.45e-6)
    keep = time < prbs.ramp_end() - 1e-6
    with pytest.raises(BenchError, match="span"):
        threshold(time[keep], rx[keep], out_time, out)


def test_command_prints_threshold_figures(tmp_path):
    time, voltage = rx_wave(SENT)
    ramp_time, ramp_rx, _, out = ramp_waves(0.58e-6, 0.46e-6)
    later = ramp_time > time[-1]
    write_rx(tmp_path / "rx.txt", np.concatenate([time, ramp_time[later]]), np.concatenate([voltage, ramp_rx[later]]))
    out_time = np.concatenate([time, ramp_time[later]])
    write_rx(tmp_path / "out.txt", out_time, np.concatenate([np.full(time.size, 0.44), out[later]]))
    done = command("rx.txt", tmp_path, "--level", "out.txt")
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert figures["errors"] == 0
    assert figures["threshold_offset_v"] == pytest.approx(3e-3, abs=0.15e-3)


@pytest.mark.parametrize("name", ["rx_empty.txt", "rx_garbled.txt", "no_such_file.txt"])
def test_command_fails_on_a_bad_level_file(tmp_path, name):
    write_rx(tmp_path / "rx.txt", *rx_wave(SENT))
    done = command("rx.txt", tmp_path, "--level", str(CASES / name))
    assert done.returncode != 0 and done.stdout == ""


# ----------------------------------------------------------------------------
# Time high in the dark after power-up
# ----------------------------------------------------------------------------

def burst_wave(pulses, stop=START, step=10e-9):
    """rx on a 10 ns grid, high (with 20 ns edges) over each (start, end) pair."""
    time = np.arange(0, stop + 5e-6, step)
    voltage = np.zeros_like(time)
    for first, last in pulses:
        voltage = np.maximum(voltage, np.interp(time, [first - 10e-9, first + 10e-9, last - 10e-9, last + 10e-9],
                                                [0, VDDD, VDDD, 0], left=0, right=0))
    return time, voltage


def test_time_high_of_a_dark_record_is_zero():
    assert decode.time_high(*burst_wave([]), VDDD / 2, START) == 0


def test_time_high_adds_every_burst():
    time, voltage = burst_wave([(4e-6, 11.7e-6), (20e-6, 21e-6)])
    assert decode.time_high(time, voltage, VDDD / 2, START) == pytest.approx(8.7e-6, abs=2e-9)


def test_time_high_stops_at_the_pattern():
    time, voltage = burst_wave([(38e-6, 42e-6)])
    assert decode.time_high(time, voltage, VDDD / 2, START) == pytest.approx(2e-6, abs=2e-9)


def test_time_high_from_the_first_sample():
    time, voltage = burst_wave([(-1e-6, 3e-6)])
    assert decode.time_high(time, voltage, VDDD / 2, START) == pytest.approx(3e-6, abs=2e-9)


def test_time_high_reads_low_as_low():
    time, voltage = burst_wave([(4e-6, 10e-6)])
    assert decode.time_high(time, VDDD - voltage, VDDD / 2, START) == pytest.approx(START - 6e-6, abs=2e-9)


@pytest.mark.parametrize("stop", [0.0, 60e-6, float("nan")])
def test_time_high_needs_the_whole_lead_in(stop):
    time, voltage = burst_wave([], stop=40e-6)
    with pytest.raises(BenchError):
        decode.time_high(time, voltage, VDDD / 2, stop)


# ----------------------------------------------------------------------------
# Ready and dark power-up records
# ----------------------------------------------------------------------------

def step_wave(rise, stop=60e-6, step=10e-9, low=0.0):
    """ready on a 10 ns grid: low, then high from rise with a 20 ns edge."""
    time = np.arange(0, stop, step)
    return time, np.interp(time, [rise - 10e-9, rise + 10e-9], [low, VDDD])


@pytest.mark.parametrize("rise", [16.4e-6, 22.7e-6])
def test_first_rise_finds_the_edge(rise):
    assert decode.first_rise(*step_wave(rise), VDDD / 2) == pytest.approx(rise, abs=1e-9)


def test_first_rise_takes_the_first_of_two():
    time, voltage = burst_wave([(5e-6, 7e-6), (20e-6, 30e-6)])
    assert decode.first_rise(time, voltage, VDDD / 2) == pytest.approx(5e-6, abs=1e-9)


def test_first_rise_ignores_a_fall():
    time, voltage = step_wave(18e-6)
    with pytest.raises(BenchError):
        decode.first_rise(time, VDDD - voltage, VDDD / 2)


@pytest.mark.parametrize("voltage", [0.0, VDDD])
def test_first_rise_needs_a_rise(voltage):
    time = np.arange(0, 60e-6, 10e-9)
    with pytest.raises(BenchError):
        decode.first_rise(time, np.full_like(time, voltage), VDDD / 2)


def test_command_dark_record_with_ready(tmp_path):
    time, voltage = burst_wave([(70e-6, 72.5e-6)], stop=100e-6)
    write_rx(tmp_path / "rx.txt", time, voltage)
    write_rx(tmp_path / "ready.txt", *step_wave(21e-6, stop=time[-1] + 1e-9))
    done = command("rx.txt", tmp_path, "--dark", "--ready", "ready.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert set(figures) == {"dark_high_s", "ready_s"}
    assert float(figures["dark_high_s"]) == pytest.approx(2.5e-6, abs=5e-9)
    assert float(figures["ready_s"]) == pytest.approx(21e-6, abs=5e-9)


def test_command_dark_record_counts_to_its_end(tmp_path):
    time, voltage = burst_wave([(90e-6, 200e-6)], stop=100e-6)
    write_rx(tmp_path / "rx.txt", time, voltage)
    done = command("rx.txt", tmp_path, "--dark")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(time[-1] - 90e-6, abs=5e-9)


@pytest.mark.parametrize("ready", ["never", "garbled", "missing"])
def test_command_fails_without_a_ready_rise(tmp_path, ready):
    time, voltage = burst_wave([], stop=100e-6)
    write_rx(tmp_path / "rx.txt", time, voltage)
    if ready == "never":
        write_rx(tmp_path / "ready.txt", time, voltage)
    elif ready == "garbled":
        (tmp_path / "ready.txt").write_text("time v(ready)\n0 0\n1e-6 x\n")
    done = command("rx.txt", tmp_path, "--dark", "--ready", "ready.txt")
    assert done.returncode != 0 and done.stdout == ""


def test_command_dark_record_refuses_a_level_ramp(tmp_path):
    write_rx(tmp_path / "rx.txt", *burst_wave([], stop=100e-6))
    done = command("rx.txt", tmp_path, "--dark", "--level", "rx.txt")
    assert done.returncode != 0 and done.stdout == ""


# ----------------------------------------------------------------------------
# Fall of ready after a loss, and data from ready
# ----------------------------------------------------------------------------

def fall_wave(rise, fall, stop=100e-6, step=10e-9):
    time = np.arange(0, stop, step)
    return time, np.interp(time, [rise - 10e-9, rise + 10e-9, fall - 10e-9, fall + 10e-9], [0, VDDD, VDDD, 0])


@pytest.mark.parametrize("fall", [50.15e-6, 50.4e-6])
def test_first_fall_finds_the_edge(fall):
    assert decode.first_fall(*fall_wave(30e-6, fall), VDDD / 2, 50e-6) == pytest.approx(fall, abs=1e-9)


def test_first_fall_ignores_a_rise_after_the_loss():
    time, voltage = fall_wave(30e-6, 50.3e-6)
    again = np.interp(time, [89.99e-6, 90.01e-6], [0, VDDD])
    assert decode.first_fall(time, np.maximum(voltage, again), VDDD / 2, 50e-6) == pytest.approx(50.3e-6, abs=1e-9)


@pytest.mark.parametrize("after", [20e-6, 60e-6, 200e-6, float("nan")])
def test_first_fall_needs_a_high_record_at_the_loss(after):
    with pytest.raises(BenchError):
        decode.first_fall(*fall_wave(30e-6, 50.3e-6), VDDD / 2, after)


def test_first_fall_needs_a_fall():
    time = np.arange(0, 100e-6, 10e-9)
    voltage = np.interp(time, [29.99e-6, 30.01e-6], [0, VDDD])
    with pytest.raises(BenchError):
        decode.first_fall(time, voltage, VDDD / 2, 50e-6)


def test_next_rise_finds_the_return():
    time, voltage = fall_wave(30e-6, 50.3e-6)
    again = np.interp(time, [89.99e-6, 90.01e-6], [0, VDDD])
    assert decode.next_rise(time, np.maximum(voltage, again), VDDD / 2, 50.3e-6) == pytest.approx(90e-6, abs=1e-9)


def test_next_rise_needs_a_return():
    with pytest.raises(BenchError):
        decode.next_rise(*fall_wave(30e-6, 50.3e-6), VDDD / 2, 50.3e-6)


def test_command_reports_the_fall_of_ready(tmp_path):
    write_rx(tmp_path / "rx.txt", *burst_wave([], stop=100e-6))
    time, voltage = fall_wave(30e-6, 50.25e-6)
    write_rx(tmp_path / "ready.txt", time, np.maximum(voltage, np.interp(time, [87.99e-6, 88.01e-6], [0, VDDD])))
    done = command("rx.txt", tmp_path, "--dark", "--ready", "ready.txt", "--loss", "50.02e-6")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["ready_fall_s"]) == pytest.approx(230e-9, abs=5e-9)
    assert float(figures["ready_return_s"]) == pytest.approx(37.98e-6, abs=5e-9)
    assert float(figures["ready_s"]) == pytest.approx(30e-6, abs=5e-9)


@pytest.mark.parametrize("ready", ["never_falls", "never_returns", "missing"])
def test_command_fails_without_a_fall_of_ready(tmp_path, ready):
    write_rx(tmp_path / "rx.txt", *burst_wave([], stop=100e-6))
    if ready == "never_falls":
        write_rx(tmp_path / "ready.txt", *step_wave(30e-6, stop=100e-6))
    elif ready == "never_returns":
        write_rx(tmp_path / "ready.txt", *fall_wave(30e-6, 50.25e-6))
    done = command("rx.txt", tmp_path, "--dark", "--ready", "ready.txt", "--loss", "50e-6")
    assert done.returncode != 0 and done.stdout == ""


def test_command_needs_ready_for_a_loss(tmp_path):
    write_rx(tmp_path / "rx.txt", *burst_wave([], stop=100e-6))
    done = command("rx.txt", tmp_path, "--dark", "--loss", "50e-6")
    assert done.returncode != 0 and done.stdout == ""


def test_command_starts_the_pattern_after_ready(tmp_path):
    time, voltage = rx_wave(SENT)
    write_rx(tmp_path / "rx.txt", time, voltage)
    write_rx(tmp_path / "ready.txt", *step_wave(START - 500e-9, stop=time[-1] + 1e-9))
    done = command("rx.txt", tmp_path, "--after-ready", "500e-9", "--ready", "ready.txt", "--start", "0")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["errors"]) == 0
    assert float(figures["latency_s"]) == pytest.approx(180e-9, abs=5e-9)


def test_command_after_ready_sees_a_misplaced_ready(tmp_path):
    time, voltage = rx_wave(SENT)
    write_rx(tmp_path / "rx.txt", time, voltage)
    write_rx(tmp_path / "ready.txt", *step_wave(START - 500e-9 - 2 * UI, stop=time[-1] + 1e-9))
    done = command("rx.txt", tmp_path, "--after-ready", "500e-9", "--ready", "ready.txt")
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n")) if done.returncode == 0 else {}
    assert done.returncode != 0 or float(figures["errors"]) > 0


@pytest.mark.parametrize("value", ["-1e-6", "nan"])
def test_command_refuses_a_bad_delay_after_ready(tmp_path, value):
    time, voltage = rx_wave(SENT)
    write_rx(tmp_path / "rx.txt", time, voltage)
    write_rx(tmp_path / "ready.txt", *step_wave(START - 500e-9, stop=time[-1] + 1e-9))
    done = command("rx.txt", tmp_path, "--after-ready", value, "--ready", "ready.txt")
    assert done.returncode != 0 and done.stdout == ""
