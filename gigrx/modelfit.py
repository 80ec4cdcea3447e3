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

# The lit point is the 1 uA peak, where the delay device's current has risen
# the most within the decoded span's design peak.
LIT_A = 1e-6

# model parameter, printed figure and scale from the figure to the parameter
PARAMETERS = (
    ("g",          "g_loop",            1.0),
    ("p1",         "p1_hz",             2 * math.pi),
    ("rf",         "rf_ohm",            1.0),
    ("tau_i",      "tau_i_s",           1.0),
    ("tau_a",      "stage_tau_a_s",     1.0),
    ("tau_s",      "stage_lag_s",       1.0),
    ("v_os",       "v_os_v",            1.0),
    ("g_lit",      "g_loop_lit",        1.0),
    ("p1_lit",     "p1_lit_hz",         2 * math.pi),
    ("tau_i_lit",  "tau_i_lit_s",       1.0),
    ("tau_a_lit",  "stage_tau_a_lit_s", 1.0),
    ("tau_s_lit",  "stage_lag_lit_s",   1.0),
    ("level_dark", "level_dark_v",      1.0),
    ("level_lit",  "level_lit_v",       1.0),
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


def read_levels(path, light=LIT_A):
    """v(out) - v(vref) in the dark and at light, from a DC sweep of the photocurrent that starts dark."""
    data = spice.read_wrdata(path)
    sweep = spice.column(data, "i-sweep", path)
    if sweep[0] != 0:
        raise BenchError(f"{path} does not start in the dark")
    lit = np.flatnonzero(np.isclose(sweep, light, rtol=1e-6, atol=0))
    if lit.size == 0:
        raise BenchError(f"{path} holds no point at {light:g} A")
    offset = spice.column(data, "v(out)", path) - spice.column(data, "v(vref)", path)
    if not offset[lit[0]] > offset[0]:
        raise BenchError(f"{path}: the output does not rise with light ({offset[0]:.4g} V dark, {offset[lit[0]]:.4g} V lit)")
    return float(offset[0]), float(offset[lit[0]])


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

def model_closed_loop(bench, figures, light=0.0, name="model_loop"):
    """Frequency and v(out) of the model's closed loop with 1 A AC from the photodiode, at a DC photocurrent."""
    body = "\n".join([model_card(figures), spice.supplies(), spice.photodiode(f"DC {light:g} AC 1"),
                      model_fixture(figures), spice.SLICER_LOAD])
    bench.run(name, bench.text, body, f"ac {spice.AC_SWEEP}\nwrdata {name}.txt v(out)", [f"{name}.txt"])
    path = bench.folder / f"{name}.txt"
    data = spice.read_wrdata(path, complex_data=True)
    return spice.column(data, "frequency", path), spice.column(data, "v(out)", path)


def closed_loop_figures(prefix, frequency, response):
    return {f"{prefix}_zt_ohm": measure.low_frequency_value(frequency, response),
            f"{prefix}_bw_hz": measure.bandwidth_3db(frequency, response),
            f"{prefix}_peaking_db": measure.peaking_db(frequency, response)}


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


def fit_point(bench):
    """Loop gain, pole, delays and the stage's fit at the bench's photocurrent."""
    frequency, loop_without, _ = bench.open_loop()
    gain, pole = design.loop_parameters(frequency, loop_without)
    found, fit = bench.stage_figures(frequency, loop_without)
    found.update(g_loop=gain, p1_hz=pole / (2 * math.pi), tau_i_s=bench.tone_delay("tone_no_cd", bench.no_capacitor))
    return found, fit, (frequency, pole)


def lit_names(found):
    """Figures of the lit point under names of their own, with the unit left last."""
    renamed = {}
    for name, value in found.items():
        stem, _, unit = name.rpartition("_")
        renamed[f"{stem}_lit_{unit}" if unit in ("s", "hz", "db", "deg") else f"{name}_lit"] = value
    return renamed


def main():
    setup = spice.setup()
    bench = design.Design(setup)
    lit_folder = setup.folder / "lit"
    lit_folder.mkdir(exist_ok=True)
    lit = design.Design(spice.Setup(setup.header, setup.netlist, lit_folder), light=LIT_A)

    # dark point and RF
    figures, fit, (frequency, pole) = fit_point(bench)
    resistance = feedback_resistance(*load_impedance(bench.folder, "open_loop"), pole)
    figures.update(rf_ohm=resistance, c_in_f=input_capacitance(pole, resistance))

    # lit point
    found, fit_lit, _ = fit_point(lit)
    figures.update(lit_names(found))

    # output levels, which set the model's interpolation and the long records' dark level
    bench.run("levels", bench.text, spice.core_fixture(), f"dc iph 0 {LIT_A:g} {LIT_A / 2:g}\nwrdata levels.txt v(out) v(vref)",
              ["levels.txt"])
    figures["level_dark_v"], figures["level_lit_v"] = read_levels(bench.folder / "levels.txt")
    figures["v_os_v"] = input_offset(figures["level_dark_v"], figures["g_loop"])

    # A stage that the model cannot carry leaves the model's figures out,
    # so that its fitted figures still reach their own rows.
    try:
        stage.check_form(fit)
        stage.check_form(fit_lit)
    except ValueError as error:
        spice.print_figures(figures)
        print(f"note: no model is fitted, because {error}", file=sys.stderr)
        return

    # closed loops, dark and lit
    for state, light, folder in (("dark", 0.0, bench), ("lit", LIT_A, lit)):
        transistors = closed_loop_figures(f"transistor_{state}", *spice.closed_loop_response(
            folder.setup, "closed_loop", folder.text, light=light))
        model = closed_loop_figures(f"model_{state}", *model_closed_loop(bench, figures, light, f"model_loop_{state}"))
        figures.update(transistors, **model)
        figures[f"bw_error_{state}_pct"] = error_pct(model[f"model_{state}_bw_hz"], transistors[f"transistor_{state}_bw_hz"])
    spice.print_figures(figures)

    # the model row judges both states
    for state in ("dark", "lit"):
        print(f"bw_error_pct = {figures[f'bw_error_{state}_pct']:.6g}")


if __name__ == "__main__":
    spice.main_guard(main)
