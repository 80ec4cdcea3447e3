# ============================================================================
# latency.py    channel latency from the injector input to rx
# ============================================================================

import argparse
from pathlib import Path

import numpy as np

from . import spice
from .decode import crossings
from .spice import BenchError

UI_S = 500e-9


def channel_latency(time, inj, rx, threshold, ui=UI_S):
    """Delay from every inj edge of the pattern to the rx edge that it causes.

    inj must be low before the pattern and rx low when inj first rises. The
    rx edges after that are paired with the inj edges in order, and each
    pair must switch the same way within two bit times.
    """
    time = np.asarray(time, dtype=float)
    inj, rx = np.asarray(inj, dtype=float), np.asarray(rx, dtype=float)
    if not time.size == inj.size == rx.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchError("time, inj and rx must be equally long, with time ascending")

    sent = crossings(time, inj, threshold)
    if not sent:
        raise BenchError("inj never switches")
    if not sent[0][1]:
        raise BenchError("inj falls first, so it was not low before the pattern")
    start = sent[0][0]
    if np.interp(start, time, rx) > threshold:
        raise BenchError("rx is high when the pattern starts")

    seen = [edge for edge in crossings(time, rx, threshold) if edge[0] > start]
    if len(seen) != len(sent):
        raise BenchError(f"inj switches {len(sent)} times but rx {len(seen)} times after the pattern starts")

    rising, falling = [], []
    for (launch, up), (arrival, direction) in zip(sent, seen):
        if direction != up:
            raise BenchError(f"the inj edge at {launch:.6g} s is answered by an rx edge of the other sense")
        delay = arrival - launch
        if not 0 < delay < 2 * ui:
            raise BenchError(f"the rx edge at {arrival:.6g} s lies {delay:.4g} s after its inj edge, outside 0 to 2 UI")
        (rising if up else falling).append(delay)
    if not falling:
        raise BenchError("the pattern has no falling edge")

    every = rising + falling
    return {"latency_rise_s": float(np.mean(rising)), "latency_fall_s": float(np.mean(falling)),
            "latency_min_s": float(min(every)), "latency_max_s": float(max(every)), "edges": len(every)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.latency", description="channel latency of the seq_channel bench")
    parser.add_argument("file", type=Path, help="wrdata file of v(inj) and v(rx); a relative path is taken in $SIGNOFF_DIR")
    parser.add_argument("--threshold", type=float, help="volts; default half of $SIGNOFF_VDDD")
    options = parser.parse_args()

    path = spice.in_run_folder(options.file)
    columns = spice.read_wrdata(path)
    time = spice.column(columns, "time", path)
    inj, rx = spice.column(columns, "v(inj)", path), spice.column(columns, "v(rx)", path)

    threshold = spice.logic_threshold(options.threshold)
    spice.print_figures(channel_latency(time, inj, rx, threshold))


if __name__ == "__main__":
    spice.main_guard(main)
