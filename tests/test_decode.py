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
START  = 25e-6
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


def command(path, tmp_path):
    environment = dict(os.environ, SIGNOFF_VDDD=str(VDDD), SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gigrx.decode", str(path), "--start", "25e-6", "--ui", "500e-9", "--bits", "64"],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_prints_figures(tmp_path):
    write_rx(tmp_path / "rx.txt", *rx_wave(SENT), header=False)
    done = command("rx.txt", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert set(figures) == {"errors", "bits", "duty_error_ui", "latency_s"}
    assert float(figures["errors"]) == 0 and float(figures["bits"]) == 64


@pytest.mark.parametrize("name", ["rx_empty.txt", "rx_garbled.txt", "no_such_file.txt"])
def test_command_fails_without_figures(tmp_path, name):
    done = command(CASES / name, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error" in done.stderr
