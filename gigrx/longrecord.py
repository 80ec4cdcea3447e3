# ============================================================================
# longrecord.py    long PRBS records through the Verilog-A TIA
# ============================================================================

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import decode, measure, modelfit, prbs, spice
from .spice import BenchError

CORNERS      = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PATTERNS     = {"prbs7": (prbs.prbs7, 16 * 127), "prbs9": (prbs.prbs9, 4 * 511)}
RAMP_S       = 5e-6
TAIL_BITS    = 4
NOISE_STEP_S = 50e-9
EYE_PHASES   = 100
DARK_S       = 10e-6
HISTOGRAM_UI = 0.005
THRESHOLD_INSTANCES = ("Xbias", "Xref", "Xrep", "Xslc", "Xpwr", "Xlamb", "Xamb")


# ----------------------------------------------------------------------------
# Noise source
# ----------------------------------------------------------------------------

def noise_sigma(rms, frequency, response, step=NOISE_STEP_S):
    """Standard deviation of held Gaussian samples whose power through response is rms^2.

    Samples held for step seconds have the one-sided density
    2 sigma^2 step sinc^2(f step), which response (V/A, or 1 for the
    current itself) shapes over the frequencies of its sweep.
    """
    rms = measure.positive_number("rms noise", rms)
    step = measure.positive_number("noise step", step)
    frequency, response = measure.sweep(frequency, response)
    density = 2 * step * np.sinc(frequency * step) ** 2 * np.abs(response) ** 2
    power = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))
    if not power > 0:
        raise ValueError("the response passes no noise")
    return rms / math.sqrt(power)


def read_response(path):
    """Frequency and complex v(out) of a closed-loop run with 1 A AC from the photodiode."""
    data = spice.read_wrdata(path, complex_data=True)
    return spice.column(data, "frequency", path), spice.column(data, "v(out)", path)


# ----------------------------------------------------------------------------
# Pulse widths and eye
# ----------------------------------------------------------------------------

def pulse_errors(time, voltage, threshold, first, last, ui):
    """Width of every pulse between first and last less its nearest whole number of bits, in UI."""
    edges = [moment for moment, _ in decode.crossings(np.asarray(time), np.asarray(voltage), threshold)
             if first <= moment <= last]
    if len(edges) < 2:
        raise BenchError(f"rx switches fewer than twice between {first:.4g} and {last:.4g} s")
    widths = np.diff(edges) / ui
    return widths - np.maximum(1, np.round(widths))


def histogram(errors, step=HISTOGRAM_UI):
    """(bin centre in UI, count) of the pulse-width errors, for every bin that holds one."""
    errors = measure.finite_array("pulse-width errors", errors)
    bins = np.round(errors / step).astype(int)
    return [(float(k * step), int(np.count_nonzero(bins == k))) for k in sorted(set(bins))]


def eye_height(time, level, start, ui, bits, phases=EYE_PHASES):
    """Vertical opening of level at the best sampling phase, and that phase in seconds after each bit starts.

    The opening is the lowest sample of the ones less the highest sample
    of the zeros, so a closed eye gives a negative height.
    """
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    bits = np.array([int(bit) for bit in bits])
    if not (bits.any() and (1 - bits).any()):
        raise BenchError("the pattern needs ones and zeros for an eye")
    boundaries = start + np.arange(len(bits)) * ui
    if time[0] > start or time[-1] < boundaries[-1] + 2 * ui:
        raise BenchError(f"the record must span {start:.4g} to {boundaries[-1] + 2 * ui:.4g} s")

    best = (-math.inf, 0.0)
    for phase in np.arange(phases) * ui / phases + ui / 2:
        samples = np.interp(boundaries + phase, time, level)
        height = samples[bits == 1].min() - samples[bits == 0].max()
        best = max(best, (float(height), float(phase)))
    return best


def dark_noise(time, level, first, last, points=4001):
    """rms of level between first and last about a cubic trend, on an even grid.

    The cubic takes out the threshold's settling, which at ss_cold still
    moves thr by several millivolts in the last 10 us before the pattern.
    """
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if not (first < last and time[0] <= first and time[-1] >= last):
        raise BenchError(f"the record must span {first:.4g} to {last:.4g} s")
    share = np.linspace(0, 1, points)
    samples = np.interp(first + share * (last - first), time, level)
    return float(np.std(samples - np.polyval(np.polyfit(share, samples, 3), share)))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def header_parameter(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not found:
        raise BenchError(f"the header sets no {name}")
    return float(found[-1])


def record_deck(title, header, cells, figures, bits, sigma):
    """The receiver with the model in place of the core, from a supply ramp, with the pattern and the noise."""
    fixture, _ = spice.receiver_fixture(cells.read_text(errors="replace"), instances=THRESHOLD_INSTANCES, ramp_s=RAMP_S)
    stop = prbs.START_S + (len(bits) + TAIL_BITS) * prbs.UI_S
    source = prbs.pwl_lines("Idata", prbs.pwl_points(bits, prbs.START_S, prbs.UI_S, prbs.EDGE_S, prbs.PEAK_A))
    body = "\n".join([modelfit.model_card(figures), fixture, modelfit.model_fixture(figures, node="pd"),
                      *source, f"Inoise pdi 0 DC 0 TRRANDOM(2 {NOISE_STEP_S:g} 0 {sigma:.6g} 0)"])
    control = "\n".join(["save v(out) v(thr) v(slc)", f"tran 5n {stop:.6g} 0 5n",
                         "wrdata slc.txt v(slc)", "wrdata level.txt v(out) v(thr)"])
    return spice.deck_text(title, header, cells, body, control)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def corner_inputs(fit, noise, corner):
    """Fitted figures, header, model response and noise of one corner from the model_fit and tia_noise runs."""
    fit_folder = Path(fit) / "spec" / "model_fit" / corner
    noise_folder = Path(noise) / "spec" / "tia_noise" / corner
    for path in (fit_folder / "command.log", fit_folder / "header.spice", fit_folder / "model_loop_dark.txt",
                 noise_folder / "in_rms_a.txt", noise_folder / "out_wide_rms_v.txt", noise_folder / "cells.spice"):
        if not path.is_file():
            raise BenchError(f"{path} does not exist; run the model_fit and tia_noise benches at {corner} first")
    figures = spice.read_figures((fit_folder / "command.log").read_text(errors="replace"))
    if "bw_error_pct" not in figures:
        raise BenchError(f"the model_fit run at {corner} fitted no model")
    # the figure has a file of its own, because the simulator's notes can break a line of run.log
    noise = {}
    for name in ("in_rms_a", "out_wide_rms_v"):
        noise.update(spice.read_figures((noise_folder / f"{name}.txt").read_text(errors="replace")))
        if name not in noise:
            raise BenchError(f"the tia_noise run at {corner} wrote no {name}")
    return (figures, fit_folder / "header.spice", noise_folder / "cells.spice", noise,
            read_response(fit_folder / "model_loop_dark.txt"))


def run_record(fit, noise, out, corner, pattern, osdi):
    figures, header, cells, noise, response = corner_inputs(fit, noise, corner)
    generator, count = PATTERNS[pattern]
    bits = generator(count)
    folder = Path(out) / corner / pattern
    folder.mkdir(parents=True, exist_ok=True)

    # the decision point's noise over the whole band that the model passes
    sigma = noise_sigma(noise["out_wide_rms_v"], *response)
    deck = record_deck(f"gigrx long record, {pattern} at {corner}", header.resolve(), cells.resolve(), figures, bits, sigma)
    spice.run_ngspice(folder, "record", deck, ["slc.txt", "level.txt"], minutes=60, osdi=osdi)

    # decision at rx
    threshold = header_parameter(header.read_text(), "vdd") / 2
    time, slc = decode.read_rx(folder / "slc.txt")
    result = decode.decode(time, slc, threshold, prbs.START_S, prbs.UI_S, bits)
    end = prbs.START_S + (len(bits) + 0.5) * prbs.UI_S + result["latency_s"]
    errors = pulse_errors(time, slc, threshold, prbs.START_S + result["latency_s"] - prbs.UI_S / 2, end, prbs.UI_S)

    # eye at the decision point
    data = spice.read_wrdata(folder / "level.txt")
    decision = data["v(out)"] - data["v(thr)"]
    height, phase = eye_height(data["time"], decision, prbs.START_S, prbs.UI_S, bits)
    noise_rms = noise["out_wide_rms_v"]
    result.update(pulses=len(errors), eye_height_v=height, eye_phase_s=phase, in_rms_a=noise["in_rms_a"],
                  noise_sigma_a=sigma, noise_rms_v=noise_rms, noise_margin=height / noise_rms,
                  record_noise_v=dark_noise(data["time"], decision, prbs.START_S - DARK_S, prbs.START_S))
    return result, histogram(errors)


def report(corner, pattern, result, bins):
    lines = [f"# {pattern} at {corner}"]
    lines += [f"{name} = {value:.6g}" for name, value in result.items()]
    lines += [f"histogram {centre:+.3f} UI: {count}" for centre, count in bins]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.longrecord", description="long PRBS records through the model TIA")
    parser.add_argument("--fit", type=Path, required=True, help="output folder of the model_fit runs")
    parser.add_argument("--noise", type=Path, required=True, help="output folder of the tia_noise runs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--osdi", type=Path, required=True, help="the compiled Verilog-A model")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--patterns", default=",".join(PATTERNS))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    options = parser.parse_args()

    runs = [(corner, pattern) for corner in options.corners.split(",") for pattern in options.patterns.split(",")]
    unknown = [pattern for _, pattern in runs if pattern not in PATTERNS]
    if unknown:
        raise BenchError(f"unknown pattern {unknown[0]}")

    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = {pool.submit(run_record, options.fit, options.noise, options.out, corner, pattern, [options.osdi]):
                   (corner, pattern) for corner, pattern in runs}
        reports = {}
        for future in concurrent.futures.as_completed(futures):
            corner, pattern = futures[future]
            try:
                reports[(corner, pattern)] = report(corner, pattern, *future.result())
            except (BenchError, ValueError) as error:
                failed += 1
                reports[(corner, pattern)] = f"# {pattern} at {corner}\nerror: {error}"
    text = "\n\n".join(reports[run] for run in runs) + "\n"
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "summary.txt").write_text(text)
    print(text, end="")
    if failed:
        print(f"error: {failed} of {len(runs)} records failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    spice.main_guard(main)
