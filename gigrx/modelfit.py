# ============================================================================
# modelfit.py    Verilog-A model of the TIA against the transistors
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from . import design, measure, spice, stage
from .spice import BenchError

MODULE = "gigrx_tia"
CARD   = "gigrx_tia_fit"

# model parameter, printed figure and scale from the figure to the parameter
PARAMETERS = (
    ("g",     "g_loop",        1.0),
    ("p1",    "p1_hz",         2 * math.pi),
    ("rf",    "rf_ohm",        1.0),
    ("tau_i", "tau_i_s",       1.0),
    ("tau_a", "stage_tau_a_s", 1.0),
    ("tau_s", "stage_lag_s",   1.0),
    ("v_os",  "v_os_v",        1.0),
)


# ----------------------------------------------------------------------------
# Measured parameters
# ----------------------------------------------------------------------------

def load_impedance(folder, prefix):
    """Impedance into RF from the probe, from the voltage injection of a loop run."""
    path = Path(folder) / f"{prefix}_v.txt"
    data = spice.read_wrdata(path, complex_data=True)
    current = spice.column(data, "i(vprobe)", path)
    if np.any(current == 0):
        raise BenchError(f"{path}: no current flows into RF")
    # ngspice counts the probe's current from rfp to out, away from RF
    return spice.column(data, "frequency", path), -spice.column(data, "v(rfp)", path) / current


def feedback_resistance(frequency, impedance, pole):
    """RF as the median real part of the load impedance within an octave of p1 (rad/s).

    Below that the input node's leakage adds to the real part, and far
    above it RF's own capacitance takes from it.
    """
    frequency, impedance = measure.sweep(frequency, impedance)
    pole_hz = measure.positive_number("open-loop pole p1", pole) / (2 * math.pi)
    keep = (frequency >= pole_hz / 2) & (frequency <= 2 * pole_hz)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"the sweep holds fewer than 3 points within an octave of {pole_hz:.4g} Hz")
    return measure.positive_number("feedback resistance", np.median(impedance[keep].real))


def input_offset(dark_offset, gain):
    """v_os that leaves out at dark_offset above vref in the closed loop, where in and out meet at DC."""
    dark_offset = measure.finite_number("dark output offset", dark_offset)
    gain = measure.positive_number("loop gain G", gain)
    return dark_offset * (1 + gain) / gain


def read_dark_offset(path):
    """v(out) - v(vref) at the first point of a DC sweep of the photocurrent from dark."""
    data = spice.read_wrdata(path)
    if spice.column(data, "i-sweep", path)[0] != 0:
        raise BenchError(f"{path} does not start in the dark")
    offset = spice.column(data, "v(out)", path) - spice.column(data, "v(vref)", path)
    return float(offset[0])


# ----------------------------------------------------------------------------
# Model card and fixture
# ----------------------------------------------------------------------------

def input_capacitance(pole, resistance, photodiode=spice.PHOTODIODE_F):
    """c_in that puts the loop pole at p1 (rad/s) with RF and the photodiode, as the model computes it."""
    pole = measure.positive_number("open-loop pole p1", pole)
    resistance = measure.positive_number("feedback resistance", resistance)
    capacitance = 1 / (pole * resistance) - photodiode
    if capacitance < 0:
        raise ValueError(f"RF = {resistance:.4g} ohm with the {photodiode:.3g} F photodiode puts the loop pole "
                         f"below p1 = {pole / (2 * math.pi):.4g} Hz")
    return capacitance


def model_card(figures, name=CARD):
    """.model line of the Verilog-A TIA from the printed figures of a fit."""
    values = []
    for parameter, figure, scale in PARAMETERS:
        if figure not in figures:
            raise BenchError(f"the fit gave no {figure}")
        values.append(f"{parameter}={measure.finite_number(figure, figures[figure]) * scale:.6g}")
    input_capacitance(figures["p1_hz"] * 2 * math.pi, figures["rf_ohm"])
    return " ".join([f".model {name} {MODULE}", f"c_pd={spice.PHOTODIODE_F:g}"] + values)


def model_fixture(figures, node="in", card=CARD):
    """The model in place of the core, with RF from out back to its input node."""
    return "\n".join([f"Ntia {node} vref out {card}", f"Rf out {node} {figures['rf_ohm']:.6g}"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def model_closed_loop(bench, figures):
    """Frequency and v(out) of the model's closed loop with 1 A AC from the photodiode."""
    body = "\n".join([model_card(figures), spice.supplies(), spice.photodiode("DC 0 AC 1"),
                      model_fixture(figures), spice.SLICER_LOAD])
    bench.run("model_loop", bench.text, body, f"ac {spice.AC_SWEEP}\nwrdata model_loop.txt v(out)", ["model_loop.txt"])
    path = bench.folder / "model_loop.txt"
    data = spice.read_wrdata(path, complex_data=True)
    return spice.column(data, "frequency", path), spice.column(data, "v(out)", path)


def closed_loop_figures(prefix, frequency, response):
    return {f"{prefix}_zt_ohm": measure.low_frequency_value(frequency, response),
            f"{prefix}_bw_hz": measure.bandwidth_3db(frequency, response),
            f"{prefix}_peaking_db": measure.peaking_db(frequency, response)}


def main():
    bench = design.Design(spice.setup())
    figures = {}

    # open loop without C_D
    frequency, loop_without, _ = bench.open_loop()
    gain, pole = design.loop_parameters(frequency, loop_without)
    resistance = feedback_resistance(*load_impedance(bench.folder, "open_loop"), pole)
    figures.update(g_loop=gain, p1_hz=pole / (2 * math.pi), rf_ohm=resistance,
                   c_in_f=input_capacitance(pole, resistance))

    # dark output level, which the long records need against the replica's threshold
    bench.run("dark", bench.text, spice.core_fixture(), "dc iph 0 1u 1u\nwrdata dark.txt v(out) v(vref)", ["dark.txt"])
    figures["v_os_v"] = input_offset(read_dark_offset(bench.folder / "dark.txt"), gain)

    # delays
    figures["tau_i_s"] = bench.tone_delay("tone_no_cd", bench.no_capacitor)
    found, fit = bench.stage_figures(frequency, loop_without)
    figures.update(found)

    # A stage that the model cannot carry leaves the model's figures out,
    # so that its fitted figures still reach their own rows.
    try:
        stage.check_form(fit)
    except ValueError as error:
        spice.print_figures(figures)
        print(f"note: no model is fitted, because {error}", file=sys.stderr)
        return

    # closed loops
    figures.update(closed_loop_figures("transistor", *spice.closed_loop_response(bench.setup, "closed_loop", bench.text)))
    figures.update(closed_loop_figures("model", *model_closed_loop(bench, figures)))
    figures["bw_error_pct"] = 100 * abs(figures["model_bw_hz"] - figures["transistor_bw_hz"]) / figures["transistor_bw_hz"]
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.main_guard(main)
