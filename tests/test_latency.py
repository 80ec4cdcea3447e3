# ============================================================================
# test_latency.py    channel latency on synthetic inj and rx waveforms
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gigrx import latency
from gigrx.spice import BenchError

CASES   = Path(__file__).parent / "cases"
ROOT    = Path(__file__).parent.parent
START   = 40e-6
UI      = 500e-9
VDDD    = 1.2
PATTERN = [int(bit) for bit in f"{0xAF826CBA:032b}"]


def wave(time, edges, edge=10e-9):
    """Levels between 0 and VDDD with a ramp centred on each (moment, rising)."""
    corners, level = [(0.0, 0.0)], 0.0
    for moment, up in edges:
        corners += [(moment - edge / 2, level), (moment + edge / 2, VDDD if up else 0.0)]
        level = VDDD if up else 0.0
    points = np.array(corners + [(time[-1] + 1, level)])
    return np.interp(time, points[:, 0], points[:, 1])


def channel(rise, fall, moved=None, extra=()):
    """inj for the pattern and rx behind it; moved shifts chosen rx edges."""
    moved = moved or {}
    launches, level = [], 0
    for k, bit in enumerate(PATTERN + [0]):
        if bit != level:
            launches.append((START + k * UI, bool(bit)))
            level = bit
    arrivals = [(moment + (rise if up else fall) + moved.get(n, 0.0), up) for n, (moment, up) in enumerate(launches)]
    time = np.arange(0, START + 36 * UI, 1e-9)
    return time, wave(time, launches), wave(time, sorted(arrivals + list(extra)))


def measure(*arguments, **options):
    return latency.channel_latency(*channel(*arguments, **options), VDDD / 2)


# ----------------------------------------------------------------------------
# Known delays
# ----------------------------------------------------------------------------

def test_rise_and_fall_apart():
    result = measure(150e-9, 210e-9)
    assert result["latency_rise_s"] == pytest.approx(150e-9, abs=0.5e-9)
    assert result["latency_fall_s"] == pytest.approx(210e-9, abs=0.5e-9)
    assert result["edges"] == 18


def test_earliest_and_latest_in_both_orders():
    slow_rise = measure(230e-9, 120e-9)
    assert slow_rise["latency_min_s"] == pytest.approx(120e-9, abs=0.5e-9)
    assert slow_rise["latency_max_s"] == pytest.approx(230e-9, abs=0.5e-9)
    slow_fall = measure(120e-9, 230e-9)
    assert slow_fall["latency_min_s"] == pytest.approx(120e-9, abs=0.5e-9)
    assert slow_fall["latency_max_s"] == pytest.approx(230e-9, abs=0.5e-9)


def test_one_late_edge():
    result = measure(150e-9, 150e-9, moved={7: 60e-9})
    assert result["latency_max_s"] == pytest.approx(210e-9, abs=0.5e-9)
    assert result["latency_min_s"] == pytest.approx(150e-9, abs=0.5e-9)


def test_latency_beyond_one_bit():
    result = measure(650e-9, 700e-9)
    assert result["latency_rise_s"] == pytest.approx(650e-9, abs=0.5e-9)
    assert result["latency_fall_s"] == pytest.approx(700e-9, abs=0.5e-9)


# ----------------------------------------------------------------------------
# Refused channels
# ----------------------------------------------------------------------------

def test_glitch_refused():
    with pytest.raises(BenchError, match="rx"):
        measure(150e-9, 150e-9, extra=[(START + 11.1 * UI, True), (START + 11.2 * UI, False)])


def test_inverted_rx_refused():
    time, inj, rx = channel(150e-9, 150e-9)
    with pytest.raises(BenchError, match="rx is high"):
        latency.channel_latency(time, inj, VDDD - rx, VDDD / 2)


def test_silent_inj_refused():
    time, inj, rx = channel(150e-9, 150e-9)
    with pytest.raises(BenchError, match="never switches"):
        latency.channel_latency(time, 0 * inj, rx, VDDD / 2)


def test_late_edge_refused():
    with pytest.raises(BenchError):
        measure(1.1e-6, 1.1e-6)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_VDDD=str(VDDD))
    return subprocess.run([sys.executable, "-m", "gigrx.latency", str(path)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_on_a_written_file(tmp_path):
    time, inj, rx = channel(140e-9, 190e-9)
    rows = ["time v(inj) v(rx)"] + [f"{t:.9e} {a:.6e} {b:.6e}" for t, a, b in zip(time[::5], inj[::5], rx[::5])]
    (tmp_path / "seq_edges.txt").write_text("\n".join(rows) + "\n")
    done = command(tmp_path / "seq_edges.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(figures["latency_rise_s"]) == pytest.approx(140e-9, abs=1e-9)
    assert float(figures["latency_fall_s"]) == pytest.approx(190e-9, abs=1e-9)


@pytest.mark.parametrize("name", ["edges_garbled.txt", "edges_without_rx.txt", "absent.txt"])
def test_command_refuses_bad_files(name):
    done = command(CASES / name)
    assert done.returncode != 0 and done.stdout == ""
