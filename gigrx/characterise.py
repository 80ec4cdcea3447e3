# ============================================================================
# characterise.py    decoded range of photocurrent from the range sweeps
# ============================================================================

import argparse
import re
from pathlib import Path

from . import spice
from .spice import BenchError

DUTY_LIMIT_UI = 0.15
REFERENCE_A   = 1e-6
SUFFIX        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER        = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_run(folder):
    """Figures of one run of the range bench, or the decoder's refusal as text.

    A run whose decoder refused the record (rx never rose, rx high at the
    pattern) is a run that did not decode. A run with no post log, or with a
    log that holds neither figures nor a refusal, cannot be judged.
    """
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    refusals = [line.strip() for line in text.split("\n") if line.strip().startswith("error:")]
    figures = spice.read_figures(text)
    if refusals:
        return refusals[0]
    for needed in ("errors", "bits", "duty_error_ui"):
        if needed not in figures:
            raise BenchError(f"{path} holds no {needed} figure and no refusal")
    return figures


def decoded(result, limit=DUTY_LIMIT_UI):
    return isinstance(result, dict) and result["errors"] == 0 and result["duty_error_ui"] <= limit


def sweep(folder, corner, parameter):
    """Every run of one corner in a sweep folder, by the swept value.

    A run folder is named CORNER_PARAMETER_VALUE, or CORNER_SETTINGS_PARAMETER_VALUE
    where the sweep held other parameters fixed (gain_range_1.0, amb_on_1.0).
    """
    runs = {}
    name = re.compile(rf"^{re.escape(corner)}_(?:.+_)?{re.escape(parameter)}_([^_]+)$")
    for run in Path(folder).iterdir():
        match = name.match(run.name)
        if run.is_dir() and match:
            value = spice_number(match[1])
            if value in runs:
                raise BenchError(f"{folder} holds two runs of {parameter} = {match[1]} at {corner}")
            runs[value] = read_run(run)
    if not runs:
        raise BenchError(f"{folder} holds no run of {parameter} at {corner}")
    return runs


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

def decoded_range(runs, reference=REFERENCE_A, limit=DUTY_LIMIT_UI):
    """Least and greatest peak of the unbroken span of decoded peaks around the reference.

    runs maps each peak to its figures or refusal, and must hold the
    reference peak. Each end is also returned with the first peak beyond
    it that failed, or None where the sweep decoded up to its end.
    """
    if reference not in runs:
        raise BenchError(f"the sweep holds no run at the reference peak {reference:g}")
    if not decoded(runs[reference], limit):
        raise BenchError(f"the reference peak {reference:g} does not decode")
    peaks = sorted(runs)
    at = peaks.index(reference)

    low, below = reference, None
    for peak in reversed(peaks[:at]):
        if not decoded(runs[peak], limit):
            below = peak
            break
        low = peak
    high, above = reference, None
    for peak in peaks[at + 1:]:
        if not decoded(runs[peak], limit):
            above = peak
            break
        high = peak
    return {"least_a": low, "failed_below_a": below, "greatest_a": high, "failed_above_a": above}


def largest_passing(runs, limit=DUTY_LIMIT_UI):
    """Greatest swept value up to which every run decodes, from the smallest value swept."""
    best = None
    for value in sorted(runs):
        if not decoded(runs[value], limit):
            break
        best = value
    if best is None:
        raise BenchError("the smallest value of the sweep does not decode")
    return best


def bound(value, failed, side):
    beyond = f"{failed / 1e-6:g} uA fails" if failed is not None else f"{side} end of the sweep"
    return f"{value / 1e-6:g} uA ({beyond})"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.characterise", description="decoded range from sweep runs")
    parser.add_argument("folder", type=Path, help="the spec/range folder of a signoff sim sweep")
    parser.add_argument("--parameter", choices=("peak", "ambient"), default="peak")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--reference", type=spice_number, default=REFERENCE_A,
                        help="a peak inside the span, from which it is searched both ways")
    options = parser.parse_args()

    for corner in options.corners.split(","):
        runs = sweep(options.folder, corner, options.parameter)
        if options.parameter == "peak":
            found = decoded_range(runs, options.reference)
            print(f"{corner}: least {bound(found['least_a'], found['failed_below_a'], 'low')}, "
                  f"greatest {bound(found['greatest_a'], found['failed_above_a'], 'high')}")
        else:
            print(f"{corner}: largest ambient {largest_passing(runs) / 1e-6:g} uA")
        for value in sorted(runs):
            result = runs[value]
            state = (f"errors {result['errors']:g}, duty {result['duty_error_ui']:.3f} UI"
                     if isinstance(result, dict) else result)
            print(f"  {value / 1e-6:g} uA: {state}")


if __name__ == "__main__":
    spice.main_guard(main)
