# ============================================================================
# plots.py    datasheet curves from a run of the benches
# ============================================================================

import argparse
from pathlib import Path

import numpy as np

from . import decode, noise, spice
from .spice import BenchError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
WINDOW  = (38e-6, 62e-6)
SIZE    = (6.4, 3.6)
DPI     = 100


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise BenchError(f"no run of {bench} at {corner} in {spec}")
    return folder


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def transimpedance(spec, corner):
    path = run_folder(spec, "tia_ac", corner) / "tia_ac_dark.txt"
    data = spice.read_wrdata(path)
    return spice.column(data, "frequency", path), spice.column(data, "zt", path)


def noise_density(spec, corner):
    _, names, columns = noise.read_raw(run_folder(spec, "tia_noise", corner) / "noise_decision.raw")
    index = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum"):
        if needed not in index:
            raise BenchError(f"the noise plot at {corner} has no {needed} column")
    return columns[:, index["frequency"]], columns[:, index["inoise_spectrum"]]


def waveforms(spec, corner):
    folder = run_folder(spec, "prbs", corner)
    return {name: decode.read_rx(folder / f"prbs_{name}.txt") for name in ("out", "thr", "rx")}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def plot_transimpedance(spec, png):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, zt = transimpedance(spec, corner)
        axes.semilogx(frequency, zt / 1e3, label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="transimpedance (kohm)", xlim=(1e3, 1e8))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_noise(spec, png):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = noise_density(spec, corner)
        axes.loglog(frequency, density * 1e12, label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise at the decision (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def plot_prbs(spec, png, corner="tt"):
    plt = pyplot()
    traces = waveforms(spec, corner)
    figure, (analog, digital) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for name in ("out", "thr"):
        time, value = traces[name]
        keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
        analog.plot(time[keep] * 1e6, value[keep], label=name)
    time, value = traces["rx"]
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    digital.plot(time[keep] * 1e6, value[keep], color="black", label="rx")
    analog.set(ylabel="V")
    digital.set(xlabel="time (us)", ylabel="rx (V)")
    for axes in (analog, digital):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.plots", description="datasheet curves from a run")
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff sim run of tia_ac, tia_noise and prbs")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    options = parser.parse_args()
    options.output.mkdir(parents=True, exist_ok=True)
    plot_transimpedance(options.spec, options.output / "gigrx_transimpedance.png")
    plot_noise(options.spec, options.output / "gigrx_noise_density.png")
    plot_prbs(options.spec, options.output / "gigrx_prbs_waveform.png")


if __name__ == "__main__":
    spice.main_guard(main)
