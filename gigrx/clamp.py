# ============================================================================
# clamp.py    loop gain of the overload clamp
# ============================================================================

import argparse

from . import measure, spice
from .spice import BenchError

CELL      = "gigrx_clamp"
INSTANCE  = "Xclamp"
SENSE     = "XMA"
SENSED    = "pd"
PROBE_NET = "rfp"

# States as (name, range pin, DC photocurrent). Each is the largest peak of
# its range's span held as DC, where the clamp carries the most current.
STATES = (("high", 0, 10e-6), ("low", 1, 50e-6))

# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------
# The loop is opened at the gate of the sense device, which draws no DC
# current, so the probe leaves the operating point as it is and sees the
# real loads on both sides.


def open_clamp(text):
    ports = [port.lower() for port in spice.subckt_ports(text, CELL)]
    if SENSED not in ports:
        raise BenchError(f"{CELL} has no port {SENSED}")
    nodes = [node.lower() for node in spice.instance_nodes(text, CELL, SENSE)]
    if len(nodes) != 4 or nodes[1] != SENSED:
        raise BenchError(f"the gate of {SENSE} in {CELL} is not on {SENSED}")
    others = [words[0] for words in spice.statements_of(text, CELL)
              if words[0][0].lower() == "x" and words[0].lower() != SENSE.lower()]
    if not any(SENSED in [node.lower() for node in spice.instance_nodes(text, CELL, name)] for name in others):
        raise BenchError(f"no device of {CELL} besides {SENSE} reaches {SENSED}, so the clamp has no output")
    text = spice.rename_node(text, CELL, SENSE, SENSED, PROBE_NET)
    return spice.add_port(text, CELL, PROBE_NET)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def folded_margin_deg(margin):
    """A phase margin brought into -180 to +180 degrees."""
    margin = measure.finite_number("phase margin", margin)
    return (margin + 180) % 360 - 180


def state_figures(name, frequency, loop_gain):
    """Low-frequency gain, highest gain, crossover and phase margin of one state, with pm_deg for the row.

    A loop whose |T| stays below 1 at every frequency of the sweep cannot
    ring, so its margin is given as 180 degrees, with no crossover.

    At the slow corners the saturated core gives the open loop a resonance
    near 50 kHz, across which the phase climbs by half a turn, so the
    unwrapped phase reaches the crossover one turn high. The margin is
    therefore read modulo a turn.
    """
    frequency, loop_gain = measure.sweep(frequency, loop_gain)
    figures = {f"g_{name}": measure.low_frequency_value(frequency, loop_gain),
               f"gain_max_{name}": float(abs(loop_gain).max())}

    if figures[f"gain_max_{name}"] < 1:
        figures.update({f"pm_{name}_deg": 180.0, "pm_deg": 180.0})
        return figures

    try:
        margin = folded_margin_deg(measure.phase_margin_deg(frequency, loop_gain))
        crossover = measure.unity_gain_frequency(frequency, loop_gain)
    except ValueError as error:
        raise BenchError(f"{name}: {error} (low-frequency |T| = {abs(loop_gain[0]):.3g})") from None
    figures.update({f"crossover_{name}_hz": crossover, f"pm_{name}_deg": margin, "pm_deg": margin})
    return figures


def run_state(setup, cells_path, text, name, selected, light):
    fixture, nets = spice.receiver_fixture(text, CELL, (PROBE_NET,), source=f"DC {light:g}")
    driver = nets[SENSED]
    body = "\n".join([fixture, spice.range_fixture(selected, supply=False), spice.probe_sources(driver)])
    control = spice.tian_control(spice.AC_SWEEP, name, driver=driver)
    deck = spice.deck_text(f"gigrx clamp loop gain, {name} range", setup.header, cells_path, body, control)
    spice.run_ngspice(setup.folder, name, deck, [f"{name}_v.txt", f"{name}_i.txt"])
    return spice.tian_from_files(setup.folder, name, driver)


def main():
    argparse.ArgumentParser(prog="python3 -m gigrx.clamp", description="loop gain of the overload clamp").parse_args()
    setup = spice.setup()
    if INSTANCE not in spice.TOP_INSTANCES:
        raise BenchError(f"{INSTANCE} is not among the receiver fixture's instances")
    text = open_clamp(setup.netlist.read_text(errors="replace"))
    cells_path = setup.folder / "clamp.cells.spice"
    cells_path.write_text(text)

    for name, selected, light in STATES:
        frequency, loop_gain = run_state(setup, cells_path, text, name, selected, light)
        spice.print_figures(state_figures(name, frequency, loop_gain))


if __name__ == "__main__":
    spice.main_guard(main)
