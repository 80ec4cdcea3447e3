# ============================================================================
# decode.py    bit errors and pulse widths of the rx output
# ============================================================================

import argparse
import math
from pathlib import Path

import numpy as np

from . import prbs, spice
from .spice import BenchError


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_rx(path):
    """Time and v(rx) from a two-column wrdata file, with or without its name line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if lines and lines[0][0][:1].isalpha():
        lines = lines[1:]
    if not lines:
        raise BenchError(f"{path} holds no samples")

    values = []
    for number, words in enumerate(lines, 1):
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}: sample line {number} is not two finite numbers: {' '.join(words)[:80]}")
        values.append(row)
    data = np.array(values)
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time must ascend over at least two samples")
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------

def crossings(time, voltage, threshold):
    """(time, rising) of every threshold crossing, interpolated between samples."""
    high = voltage > threshold
    found = []
    for k in np.nonzero(high[:-1] != high[1:])[0]:
        share = (threshold - voltage[k]) / (voltage[k + 1] - voltage[k])
        found.append((float(time[k] + share * (time[k + 1] - time[k])), bool(high[k + 1])))
    return found


def decode(time, voltage, threshold, start, ui, sent):
    """Errors, worst pulse-width error in UI and latency of rx against the sent bits.

    The latency is the first rising edge after start, so the pattern must
    begin with a 1 and rx must be low before it. Each bit is sampled at its
    centre plus the latency.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    sent = [int(bit) for bit in sent]
    if not sent or sent[0] != 1:
        raise BenchError("the sent pattern must start with a 1, because its first rising edge gives the latency")
    if not (math.isfinite(threshold) and math.isfinite(start) and math.isfinite(ui) and ui > 0):
        raise BenchError("threshold, start and unit interval must be finite, with a positive unit interval")
    if time[0] > start:
        raise BenchError(f"rx starts at {time[0]:.4g} s, after the pattern ({start:.4g} s)")
    if np.interp(start, time, voltage) > threshold:
        raise BenchError("rx is high when the pattern starts, so its polarity or its dark level is wrong")

    # latency
    edges = crossings(time, voltage, threshold)
    rising = [moment for moment, up in edges if up and moment >= start]
    if not rising:
        raise BenchError("rx never rises after the pattern starts")
    latency = rising[0] - start
    if latency > 2 * ui:
        raise BenchError(f"latency {latency:.4g} s lies outside 0 to 2 UI ({2 * ui:.4g} s)")
    end = start + len(sent) * ui + latency
    if time[-1] < end + ui / 2:
        raise BenchError(f"rx ends at {time[-1]:.4g} s, before the last bit has been seen ({end + ui / 2:.4g} s)")

    # bit errors at the bit centres
    centres = start + (np.arange(len(sent)) + 0.5) * ui + latency
    received = (np.interp(centres, time, voltage) > threshold).astype(int)
    errors = int(np.sum(received != np.array(sent)))

    # expected edges, the last one only where the pattern ends high
    levels = sent + [0]
    boundaries = {k: bool(levels[k]) for k in range(len(sent) + 1) if levels[k] != (levels[k - 1] if k else 0)}
    window = [(moment, up) for moment, up in edges if start + latency - ui / 2 <= moment <= end + ui / 2]
    matched, used = {}, set()
    for k, up in boundaries.items():
        expected = start + k * ui + latency
        near = [(abs(moment - expected), n) for n, (moment, direction) in enumerate(window)
                if direction == up and abs(moment - expected) < ui / 2 and n not in used]
        if near:
            n = min(near)[1]
            used.add(n)
            matched[k] = window[n][0]

    # pulse width of every run against the sent run
    worst = 0.0
    for level, first, length in prbs.runs(sent):
        last = first + length
        if last not in boundaries:
            continue
        if first in matched and last in matched:
            error = abs((matched[last] - matched[first]) - length * ui) / ui
        else:
            error = float(length)
        glitch = any(start + first * ui + latency < window[n][0] < start + last * ui + latency
                     for n in range(len(window)) if n not in used)
        worst = max(worst, float(length) if glitch else error)
    return {"errors": errors, "bits": len(sent), "duty_error_ui": worst, "latency_s": latency}


def time_high(time, voltage, threshold, stop):
    """Time that rx spends above threshold from the record's start to stop, crossings interpolated.

    In the dark after power-up rx must stay low, so any time high here is a
    false burst of light that a host would read.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if not (math.isfinite(threshold) and math.isfinite(stop)):
        raise BenchError("threshold and stop must be finite")
    if time[0] >= stop or time[-1] < stop:
        raise BenchError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) must span its start to {stop:.4g} s")
    keep = time < stop
    time, voltage = np.append(time[keep], stop), np.append(voltage[keep], np.interp(stop, time, voltage))
    moments = [time[0]] + [moment for moment, _ in crossings(time, voltage, threshold)] + [time[-1]]
    high = voltage[0] > threshold
    total = 0.0
    for first, last in zip(moments[:-1], moments[1:]):
        total += (last - first) * high
        high = not high
    return float(total)


def first_rise(time, voltage, threshold):
    """Time of the first rising crossing of threshold, for the ready output.

    ready must start low, because a record that begins high has no rise to
    report, and it must rise before the record ends.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if not math.isfinite(threshold):
        raise BenchError("threshold must be finite")
    if voltage[0] > threshold:
        raise BenchError(f"the record starts high at {time[0]:.4g} s, so it has no first rise")
    rising = [moment for moment, up in crossings(time, voltage, threshold) if up]
    if not rising:
        raise BenchError(f"the record never rises above {threshold:.4g} V up to {time[-1]:.4g} s")
    return rising[0]


def first_fall(time, voltage, threshold, after):
    """Time of the first falling crossing of threshold after a given moment.

    The record must be high at that moment, because a fall is looked for
    only from a high state, and it must fall before the record ends.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if not (math.isfinite(threshold) and math.isfinite(after)):
        raise BenchError("threshold and the moment to look from must be finite")
    if not time[0] <= after <= time[-1]:
        raise BenchError(f"{after:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    if np.interp(after, time, voltage) <= threshold:
        raise BenchError(f"the record is already low at {after:.4g} s, so it has no fall to report")
    falling = [moment for moment, up in crossings(time, voltage, threshold) if not up and moment >= after]
    if not falling:
        raise BenchError(f"the record never falls below {threshold:.4g} V after {after:.4g} s")
    return falling[0]


def next_rise(time, voltage, threshold, after):
    """Time of the first rising crossing of threshold after a given moment, for ready coming back."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if not (math.isfinite(threshold) and math.isfinite(after)):
        raise BenchError("threshold and the moment to look from must be finite")
    rising = [moment for moment, up in crossings(time, voltage, threshold) if up and moment > after]
    if not rising:
        raise BenchError(f"the record does not rise again above {threshold:.4g} V after {after:.4g} s")
    return rising[0]


# ----------------------------------------------------------------------------
# Threshold on the slow ramp
# ----------------------------------------------------------------------------

def _one_crossing(edges, first, last, rising, what):
    found = [moment for moment, up in edges if first <= moment <= last]
    if len(found) != 1 or [up for moment, up in edges if first <= moment <= last] != [rising]:
        raise BenchError(f"rx must {'rise' if rising else 'fall'} exactly once on the {what} ramp "
                         f"({first:.4g} to {last:.4g} s), not {len(found)} times that way")
    return found[0]


def ramp_threshold(time, rx, out_time, out, level, start, ramp, hold, peak):
    """Threshold of the channel from a slow ramp of photocurrent, 0 to peak, a hold, and back.

    rx rises while the current ramps up and falls while it ramps down.
    The mean of the two switching currents, less half the peak, is the
    threshold offset, and the transimpedance from dark to the hold refers
    it to volts at out. Positive offsets lie toward the peak, so they
    shorten the pulses. The slicer delay moves both switching currents
    apart alike and leaves the mean.
    """
    time, rx = np.asarray(time, dtype=float), np.asarray(rx, dtype=float)
    out_time, out = np.asarray(out_time, dtype=float), np.asarray(out, dtype=float)
    for name, value in (("start", start), ("ramp", ramp), ("hold", hold), ("peak", peak), ("level", level)):
        if not math.isfinite(value):
            raise BenchError(f"the ramp's {name} must be finite")
    if min(ramp, hold, peak) <= 0:
        raise BenchError("the ramp, its hold and its peak must be above zero")
    top, end = start + ramp, start + 2 * ramp + hold
    if time[0] > start - hold or out_time[0] > start - hold or time[-1] < end or out_time[-1] < end:
        raise BenchError(f"the records must span {start - hold:.4g} to {end:.4g} s, the ramp and the dark before it")

    # switching currents, read from the ramp at the crossings
    edges = crossings(time, rx, level)
    up = _one_crossing(edges, start, top + hold, True, "rising")
    down = _one_crossing(edges, top + hold, end + hold, False, "falling")
    if up > top or down > end:
        raise BenchError("rx switched only after its ramp had ended, so the threshold lies beyond the peak")
    current_up = peak * (up - start) / ramp
    current_down = peak * (end - down) / ramp

    # transimpedance from dark to the hold, over the last half of each
    dark = out[(out_time >= start - hold / 2) & (out_time <= start)]
    held = out[(out_time >= top + hold / 2) & (out_time <= top + hold)]
    if dark.size == 0 or held.size == 0:
        raise BenchError("the out record holds no sample in the dark or in the hold")
    transimpedance = (float(np.mean(held)) - float(np.mean(dark))) / peak
    if transimpedance <= 0:
        raise BenchError(f"out does not rise with light (transimpedance {transimpedance:.4g} ohm)")

    offset = (current_up + current_down) / 2 - peak / 2
    return {"threshold_up_a": current_up, "threshold_down_a": current_down, "threshold_offset_a": offset,
            "zt_ramp_ohm": transimpedance, "threshold_offset_v": offset * transimpedance}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.decode", description="decode the rx output of the prbs bench")
    parser.add_argument("file", type=Path, help="wrdata file of v(rx); a relative path is taken in $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, default=prbs.START_S)
    parser.add_argument("--ui", type=float, default=prbs.UI_S)
    parser.add_argument("--bits", type=int, default=prbs.BITS)
    parser.add_argument("--threshold", type=float, help="volts; default half of $SIGNOFF_VDDD")
    parser.add_argument("--level", type=Path, help="wrdata file of v(out) over the slow ramp, for the threshold figures")
    parser.add_argument("--dark", action="store_true", help="no pattern: print only the time rx is high over the whole record")
    parser.add_argument("--ready", type=Path, help="wrdata file of v(ready), for the time it first rises")
    parser.add_argument("--after-ready", type=float,
                        help="seconds; the pattern starts this long after ready first rises, instead of at --start")
    parser.add_argument("--loss", type=float,
                        help="seconds; moment of a bias loss or supply dip, for the time ready takes to fall after it")
    options = parser.parse_args()
    if (options.after_ready is not None or options.loss is not None) and options.ready is None:
        raise BenchError("--after-ready and --loss need the ready record (--ready)")

    time, voltage = read_rx(spice.in_run_folder(options.file))
    threshold = spice.logic_threshold(options.threshold)

    ready_time = ready = None
    if options.ready is not None:
        ready_time, ready = read_rx(spice.in_run_folder(options.ready))
    start = options.start
    if options.after_ready is not None:
        if not (math.isfinite(options.after_ready) and options.after_ready >= 0):
            raise BenchError("--after-ready must be finite and not negative")
        start = first_rise(ready_time, ready, threshold) + options.after_ready

    # dark power-up record or pattern
    if options.dark:
        if options.level is not None:
            raise BenchError("a dark record has no threshold ramp, so --level does not apply")
        result = {"dark_high_s": time_high(time, voltage, threshold, time[-1])}
    else:
        result = decode(time, voltage, threshold, start, options.ui, prbs.prbs7(options.bits))
        result["dark_high_s"] = time_high(time, voltage, threshold, start)
    if ready is not None:
        result["ready_s"] = first_rise(ready_time, ready, threshold)
    if options.loss is not None:
        fall = first_fall(ready_time, ready, threshold, options.loss)
        result["ready_fall_s"] = fall - options.loss
        result["ready_return_s"] = next_rise(ready_time, ready, threshold, fall) - options.loss
    if options.level is not None:
        out_time, out = read_rx(spice.in_run_folder(options.level))
        result.update(ramp_threshold(time, voltage, out_time, out, threshold, prbs.RAMP_START_S,
                                     prbs.RAMP_S, prbs.RAMP_HOLD_S, prbs.PEAK_A))
    spice.print_figures(result)


if __name__ == "__main__":
    spice.main_guard(main)
