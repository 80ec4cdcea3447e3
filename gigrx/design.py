# ============================================================================
# design.py    sizing of the delay capacitor C_D
# ============================================================================

import math
from pathlib import Path

import numpy as np

from . import flatness, measure, netlist, spice, stage
from .measure import positive_number
from .spice import BenchError

CELL           = "gigrx_tia_core"
RANGE_CELL     = "gigrx_range"
DESIGN_FACTOR  = 0.9
TONE_HZ        = 2e6
TONE_A         = 20e-9
TONE_PERIODS   = 12
FIT_PERIODS    = 6
TRIAL_SIDE_UM  = 10.0
MIM_SIDES_UM   = (10.0, 30.0)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def loop_parameters(frequency, loop_gain):
    """Loop gain G at low frequency and the open-loop pole p1 in rad/s."""
    gain = measure.low_frequency_value(frequency, loop_gain)
    pole = 2 * math.pi * measure.bandwidth_3db(frequency, loop_gain)
    return positive_number("loop gain G", gain), positive_number("open-loop pole p1", pole)


def solve_delay(gain, pole, intrinsic_delay, tone_hz=TONE_HZ, factor=DESIGN_FACTOR):
    """Target delay from the flatness condition, with phi = tau_i / tau at its fixed point.

    pole is p1 in rad/s and every delay is in seconds. Both delays must stay
    within a quarter of the tone's period, because they are measured on it.
    """
    gain = positive_number("loop gain G", gain)
    pole = positive_number("open-loop pole p1", pole)
    intrinsic_delay = positive_number("intrinsic delay tau_i", intrinsic_delay)
    quarter = 0.25 / positive_number("tone frequency", tone_hz)
    factor = positive_number("design factor", factor)
    if intrinsic_delay >= quarter:
        raise ValueError(f"intrinsic delay {intrinsic_delay:.4g} s is not below a quarter of the tone's period ({quarter:.4g} s)")

    phi = 0.0
    for _ in range(200):
        delta = factor * flatness.delta_star(gain, phi)
        tau = delta / pole
        updated = intrinsic_delay / tau
        if not 0 < updated < 1:
            raise ValueError(f"phi = tau_i / tau = {updated:.4g} lies outside (0, 1): the intrinsic delay "
                             f"{intrinsic_delay:.4g} s is not below the target delay {tau:.4g} s")
        if abs(updated - phi) < 1e-12:
            break
        phi = updated
    else:
        raise ValueError("phi did not settle to a fixed point")

    if tau >= quarter:
        raise ValueError(f"target delay {tau:.4g} s is not below a quarter of the tone's period ({quarter:.4g} s)")
    return {"delta": delta, "delta_star": flatness.delta_star(gain, phi), "tau": tau, "phi": phi}


def size_capacitor(target_delay, intrinsic_delay, trial_delay, trial_capacitance):
    """C_D for the target delay, taking the delay as linear in C_D through the trial point.

    Returns the capacitance per second of added delay and C_D in farads.
    """
    target_delay = positive_number("target delay", target_delay)
    intrinsic_delay = positive_number("intrinsic delay tau_i", intrinsic_delay)
    trial_delay = positive_number("delay with the trial C_D", trial_delay)
    trial_capacitance = positive_number("trial C_D", trial_capacitance)
    if trial_delay <= intrinsic_delay:
        raise ValueError(f"the trial C_D gave {trial_delay:.4g} s, no more than the {intrinsic_delay:.4g} s without it")
    if target_delay <= intrinsic_delay:
        raise ValueError(f"the target delay {target_delay:.4g} s is not above the intrinsic delay {intrinsic_delay:.4g} s")
    per_delay = trial_capacitance / (trial_delay - intrinsic_delay)
    return per_delay, per_delay * (target_delay - intrinsic_delay)


def refine_capacitor(target_delay, first, second):
    """One secant step through two (C_D, delay) points, for the delay's curvature in C_D."""
    target_delay = positive_number("target delay", target_delay)
    (c1, tau1), (c2, tau2) = [(positive_number("C_D", c), positive_number("delay", delay)) for c, delay in (first, second)]
    if c1 == c2 or (tau2 - tau1) / (c2 - c1) <= 0:
        raise ValueError("the delay does not grow with C_D between the two runs")
    return positive_number("refined C_D", c2 + (target_delay - tau2) * (c2 - c1) / (tau2 - tau1))


def lead_capacitor(drawn_delay, target_delay, resistance):
    """CF across RF2 whose zero at R_low CF takes the excess delay off the low range's loop.

    The zero of the feedback network acts as a negative delay R_low CF at
    the frequencies that set flatness, so the low range's effective delay
    is its drawn delay less R_low CF.
    """
    drawn_delay = positive_number("low-range delay", drawn_delay)
    target_delay = positive_number("low-range target delay", target_delay)
    resistance = positive_number("low-range feedback resistance", resistance)
    if drawn_delay <= target_delay:
        raise ValueError(f"the low range's delay {drawn_delay:.4g} s is already below its target "
                         f"{target_delay:.4g} s, so no lead is wanted")
    return (drawn_delay - target_delay) / resistance


def lead_delta_ratio(drawn_delay, resistance, capacitance, pole, delta_star):
    """delta over delta* of the low range with its lead, (tau - R_low CF) p1 / delta*."""
    effective = positive_number("low-range delay", drawn_delay) - \
        positive_number("low-range feedback resistance", resistance) * positive_number("CF", capacitance)
    if not effective > 0:
        raise ValueError(f"CF of {capacitance:.4g} F takes more than the whole {drawn_delay:.4g} s delay")
    return effective * positive_number("open-loop pole p1", pole) / positive_number("delta*", delta_star)


def mim_constants(small, large, sides=MIM_SIDES_UM):
    """Area (F/um2) and edge (F/um) capacitance of cap_cmim from two square plates."""
    small = positive_number("small MIM capacitance", small)
    large = positive_number("large MIM capacitance", large)
    matrix = np.array([[side * side, 4 * side] for side in sides])
    area, edge = np.linalg.solve(matrix, [small, large])
    if not area > 0 or not math.isfinite(edge):
        raise ValueError(f"MIM plates of {small:.4g} F and {large:.4g} F give no sensible area capacitance")
    return float(area), float(edge)


def mim_capacitance(side_um, area, edge):
    return area * side_um**2 + 4 * edge * side_um


def square_side_um(capacitance, area, edge):
    """Side of the square cap_cmim with this capacitance, to 0.01 um."""
    capacitance = positive_number("C_D", capacitance)
    area = positive_number("MIM area capacitance", area)
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * capacitance)) / (2 * area)
    return round(positive_number("C_D side", side), 2)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def tone_source(light=0.0):
    # a transient follows the SIN's own offset and not the DC value, so both carry the light
    return f"DC {light:g} SIN({light:g} {TONE_A:g} {TONE_HZ:g})"


def tone_control(name, input_node="in"):
    stop = TONE_PERIODS / TONE_HZ
    return f"tran 0.5n {stop:g} 0 1n\nwrdata {name}.txt v({input_node}) v(out)"


def read_tone_delay(folder, name, input_node="in"):
    """Delay from the core's input to -v(out) over the last periods, since the core inverts."""
    path = Path(folder) / f"{name}.txt"
    data = spice.read_wrdata(path)
    time = spice.column(data, "time", path)
    keep = time >= time[-1] - FIT_PERIODS / TONE_HZ
    return measure.tone_delay(time[keep], spice.column(data, f"v({input_node})", path)[keep],
                              -spice.column(data, "v(out)", path)[keep], TONE_HZ)


def delay_capacitor(text):
    """C_D, found by its nets so that an extraction serves too.

    C_D is the one MIM with its bottom plate on out, wherever its top plate
    is drawn, so that a C_D on the wrong net is still sized and judged.
    """
    return netlist.find_device(text, CELL, "cap_cmim", [None, "out"])


def capacitor_side(text, side_um):
    return spice.set_parameters(text, CELL, delay_capacitor(text), w=f"{side_um:.2f}e-6", l=f"{side_um:.2f}e-6")


def lead_capacitor_name(text):
    return netlist.find_device(text, RANGE_CELL, "cap_cmim", [None, "out"])


def plate_capacitance(text, name, area, edge):
    """Capacitance of a drawn cap_cmim from its w and l in metres."""
    values = spice.instance_parameters(text, RANGE_CELL, name)
    try:
        width, length = (metres(values[key]) * 1e6 for key in ("w", "l"))
    except KeyError:
        raise BenchError(f"{name} in {RANGE_CELL} has no w and l: {values}") from None
    return area * width * length + 2 * edge * (width + length)


def metres(value):
    """A length as netlisted, 18e-6 or 18u."""
    text = value.strip().lower()
    scale = 1e-6 if text.endswith("u") else 1.0
    try:
        number = float(text[:-1] if text.endswith("u") else text) * scale
    except ValueError:
        raise BenchError(f"{value} is not a length") from None
    if not 0 < number < 1e-3:
        raise BenchError(f"{value} is not a plate side in metres")
    return number


class Design:
    """The core's loop, alone on the photodiode (the model fit) or in the receiver as the top level wires it.

    In the receiver the core's input is the top level's pd, and the range
    switch, the clamp, the servo, the replica and the slicer load it as
    they do in every other AC bench.
    """

    def __init__(self, setup, light=0.0, receiver=False):
        self.setup = setup
        self.folder = setup.folder
        self.light = light
        self.receiver = receiver
        self.input_node = "pd" if receiver else "in"
        self.text = setup.netlist.read_text(errors="replace")
        self.no_capacitor = spice.remove_instance(self.text, CELL, delay_capacitor(self.text))
        self.resistor, self.inner = netlist.feedback_segment(self.text, CELL)
        self.selected = None

    def switch(self, probe=False):
        """The range switch on the core's input, landing on the probe's RF side when the loop is opened.

        A bench that leaves selected at None (the model fit) runs the core
        without the switch, so its netlist needs no range cells.
        """
        if self.selected is None:
            return ""
        nets = {"out": "rfp"} if probe else {}
        if self.receiver:
            return spice.range_fixture(self.selected, nets, supply=False)
        return spice.range_fixture(self.selected, {"pd": "in", **nets})

    def fixture(self, text, source, probe=False):
        if self.receiver:
            body, _ = spice.receiver_fixture(text, CELL if probe else None, ["rfp"] if probe else [], source=source)
        else:
            body = spice.core_fixture(source=source, probe=probe)
        return "\n".join([body, self.switch(probe)]).strip()

    def netlist(self, name, text):
        path = self.folder / f"{name}.cells.spice"
        path.write_text(text)
        return path

    def run(self, name, text, body, control, outputs):
        deck = spice.deck_text(f"gigrx design: {name}", self.setup.header, self.netlist(name, text), body, control)
        spice.run_ngspice(self.folder, name, deck, outputs)

    def loop_gain(self, name, text, body="", vectors="i(vprobe)"):
        """Loop gain by Tian's probe at the driven end of RF, opened as in the loop benches."""
        opened, added, driven = spice.open_loop(text, CELL, self.resistor, input_node=self.inner)
        if added != ["rfp"] or driven.lower() != "out":
            raise BenchError(f"RF in {CELL} is driven from {driven}, not from out")
        fixture = "\n".join([self.fixture(opened, f"DC {self.light:g}", probe=True), spice.probe_sources(), body]).strip()
        self.run(name, opened, fixture, spice.tian_control(spice.AC_SWEEP, name, vectors), [f"{name}_v.txt", f"{name}_i.txt"])
        return spice.tian_from_files(self.folder, name)

    def open_loop(self):
        """The loop gain with C_D removed, and the MIM constants of this corner."""
        mim = "\n".join(f"Vmim{k} mim{k} 0 DC 0 AC 1\nXmim{k} mim{k} 0 cap_cmim w={side:g}e-6 l={side:g}e-6"
                        for k, side in enumerate(MIM_SIDES_UM))
        frequency, loop = self.loop_gain("open_loop", self.no_capacitor, mim, "i(vprobe) i(vmim0) i(vmim1)")
        data = spice.read_wrdata(self.folder / "open_loop_v.txt", complex_data=True)
        # a source's current is counted into its positive node, so a capacitor draws -j w C
        plates = [float(np.median(-np.imag(spice.column(data, f"i(vmim{k})")) / (2 * math.pi * frequency))) for k in range(2)]
        return frequency, loop, mim_constants(*plates)

    def stage_figures(self, frequency, loop_without, name="loop_netlist_cd"):
        """Figures and fit of the lag and all-pass parts of the netlist's own C_D, against the loop gain without it."""
        other, loop_with = self.loop_gain(name, self.text)
        if not np.array_equal(other, frequency):
            raise BenchError("the loop runs with and without C_D have different sweeps")
        return stage.figures(frequency, loop_with, loop_without)

    def tone_delay(self, name, text):
        self.run(name, text, self.fixture(text, tone_source(self.light)), tone_control(name, self.input_node),
                 [f"{name}.txt"])
        return read_tone_delay(self.folder, name, self.input_node)

    def closed_loop(self, name, text):
        self.run(name, text, self.fixture(text, f"DC {self.light:g} AC 1"),
                 f"ac {spice.AC_SWEEP}\nwrdata {name}.txt v(out)", [f"{name}.txt"])
        path = self.folder / f"{name}.txt"
        data = spice.read_wrdata(path, complex_data=True)
        frequency, response = spice.column(data, "frequency", path), spice.column(data, "v(out)", path)
        return (measure.low_frequency_value(frequency, response), measure.bandwidth_3db(frequency, response),
                measure.peaking_db(frequency, response))

def main():
    design = Design(spice.setup(), receiver=True)
    design.selected = 0
    figures = {}

    # open loop and intrinsic delay
    frequency, loop_without, (area, edge) = design.open_loop()
    gain, pole = loop_parameters(frequency, loop_without)
    intrinsic = design.tone_delay("tone_no_cd", design.no_capacitor)
    figures.update(g_loop=gain, p1_hz=pole / (2 * math.pi), tau_i_s=intrinsic)

    # flat point
    solution = solve_delay(gain, pole, intrinsic)
    figures.update(design_factor=DESIGN_FACTOR, delta_star=solution["delta_star"], delta=solution["delta"],
                   phi=solution["phi"], tau_s=solution["tau"])

    # delay per unit C_D
    trial_capacitance = mim_capacitance(TRIAL_SIDE_UM, area, edge)
    trial_delay = design.tone_delay("tone_trial_cd", capacitor_side(design.text, TRIAL_SIDE_UM))
    per_delay, capacitance = size_capacitor(solution["tau"], intrinsic, trial_delay, trial_capacitance)
    side = square_side_um(capacitance, area, edge)
    figures.update(mim_area_f_um2=area, mim_edge_f_um=edge, tau_trial_s=trial_delay, cd_per_delay=per_delay,
                   cd_f=capacitance, cd_side_um=side)

    # secant step when the first sizing misses by more than 2 %
    sized = capacitor_side(design.text, side)
    sized_delay = design.tone_delay("tone_sized_cd", sized)
    if abs(sized_delay / solution["tau"] - 1) > 0.02:
        capacitance = refine_capacitor(solution["tau"], (trial_capacitance, trial_delay),
                                       (mim_capacitance(side, area, edge), sized_delay))
        side = square_side_um(capacitance, area, edge)
        sized = capacitor_side(design.text, side)
        sized_delay = design.tone_delay("tone_refined_cd", sized)
        figures.update(cd_f=capacitance, cd_side_um=side)
    figures["tau_sized_s"] = sized_delay

    # confirmation at the sized C_D
    zt, bandwidth, peaking = design.closed_loop("closed_loop", sized)
    figures.update(zt_ohm=zt, bw_hz=bandwidth, peaking_db=peaking)

    # the netlist's own C_D at this corner
    netlist_delay = design.tone_delay("tone_netlist_cd", design.text)
    figures.update(tau_netlist_s=netlist_delay, delta_ratio=netlist_delay * pole / solution["delta_star"])

    # lag and all-pass parts of the netlist's own delay stage
    figures.update(design.stage_figures(frequency, loop_without)[0])
    figures["delta_ratio_high"] = figures["delta_ratio"]
    spice.print_figures(figures)

    # Low range. Its loop is solved again at its own pole and gain, with
    # C_D as drawn, and CF across RF2 supplies the lead that the flat point
    # asks for. delta_ratio is printed again so that its row judges both.
    design.selected = 1
    low = {}
    drawn = design.text
    without_lead = spice.remove_instance(drawn, RANGE_CELL, lead_capacitor_name(drawn))
    bare = spice.remove_instance(without_lead, CELL, delay_capacitor(drawn))
    frequency, loop_low = design.loop_gain("open_loop_low", bare)
    gain_low, pole_low = loop_parameters(frequency, loop_low)
    intrinsic_low = design.tone_delay("tone_no_cd_low", bare)
    delay_low = design.tone_delay("tone_netlist_cd_low", without_lead)
    target = solve_delay(gain_low, pole_low, intrinsic_low)
    zt_low, _, _ = design.closed_loop("closed_loop_low_no_cf", without_lead)
    resistance = zt_low * (1 + gain_low) / gain_low
    low.update(g_loop_low=gain_low, p1_low_hz=pole_low / (2 * math.pi), tau_i_low_s=intrinsic_low,
               tau_low_s=delay_low, delta_star_low=target["delta_star"], tau_target_low_s=target["tau"],
               rf_low_ohm=resistance)

    # CF from the lead, then confirmed in the closed loop
    capacitance = lead_capacitor(delay_low, target["tau"], resistance)
    side = square_side_um(capacitance, area, edge)
    sized = spice.set_parameters(drawn, RANGE_CELL, lead_capacitor_name(drawn), w=f"{side:.2f}e-6", l=f"{side:.2f}e-6")
    zt_sized, bandwidth_sized, peaking_sized = design.closed_loop("closed_loop_low", sized)
    low.update(cf_f=capacitance, cf_side_um=side, zt_low_ohm=zt_sized, bw_low_hz=bandwidth_sized,
               peaking_low_db=peaking_sized)

    # the netlist's own CF at this corner
    drawn_lead = plate_capacitance(drawn, lead_capacitor_name(drawn), area, edge)
    ratio = lead_delta_ratio(delay_low, resistance, drawn_lead, pole_low, target["delta_star"])
    low.update(cf_netlist_f=drawn_lead, delta_ratio_low=ratio, delta_ratio=ratio)
    spice.print_figures(low)


if __name__ == "__main__":
    spice.main_guard(main)
