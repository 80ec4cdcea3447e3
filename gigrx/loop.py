# ============================================================================
# loop.py    phase margin of the TIA loops at their operating states
# ============================================================================

import argparse
import sys

from . import measure, netlist, spice
from .spice import BenchError

PROBE_NETS = ("rfp", "rfd")

# States as (name, DC photocurrent into pd, judged). pm_deg is the worst of
# the judged states. The core is judged dark and at the 1 uA peak, and the
# 1.5 uA peak (50 % margin) is printed alone. The replica only ever takes the
# half-peak current, so its loop has one operating point. The photocurrent
# on the core moves only the slicer, which loads the replica's output
# differently with rx low and high. The low range takes RANGE_RATIO times
# the core's light.
STATES = {
    "gigrx_tia_core":    (("dark", 0.0, True), ("lit", 1e-6, True), ("peak15", 1.5e-6, False)),
    "gigrx_tia_replica": (("rx_low", 0.0, True), ("rx_high", 1e-6, True)),
}


def control(states, driver, scale=1):
    steps = []
    for name, light, _ in states:
        steps += [f"alter iph dc={light * scale:g}", spice.tian_control(spice.AC_SWEEP, name, driver=driver)]
    return "\n".join(steps)


def margins(folder, states, driver):
    """Loop gain and phase margin of each state, and pm_deg over the judged ones."""
    figures, judged = {}, []
    for name, _, counted in states:
        frequency, loop_gain = spice.tian_from_files(folder, name, driver)
        figures[f"g_{name}"] = measure.low_frequency_value(frequency, loop_gain)
        try:
            margin = measure.phase_margin_deg(frequency, loop_gain)
        except ValueError as error:
            if counted:
                raise BenchError(f"{name}: {error} (low-frequency |T| = {abs(loop_gain[0]):.3g})") from None
            print(f"note: {name} has no phase margin: {error}", file=sys.stderr)
            continue
        figures[f"pm_{name}_deg"] = margin
        if counted:
            judged.append(margin)
    figures["pm_deg"] = measure.worst(judged, lowest=True)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.loop", description="loop phase margin by Tian's method")
    parser.add_argument("--cell", required=True, choices=sorted(STATES))
    cell = parser.parse_args().cell
    states = STATES[cell]

    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    resistor, inner = netlist.feedback_segment(text, cell)
    text, added, driven = spice.open_loop(text, cell, resistor, input_node=inner)
    cells_path = setup.folder / "loop.cells.spice"
    cells_path.write_text(text)

    fixture, nets = spice.receiver_fixture(text, cell, PROBE_NETS[:len(added)])
    driver = nets[driven]

    # RF2 lands on the probe's RF side with RF, or the low range's loop stays closed
    selected = spice.gain_range()
    scale = spice.RANGE_RATIO if selected and cell == "gigrx_tia_core" else 1
    switch = spice.range_fixture(selected, {driver: PROBE_NETS[0]} if cell == "gigrx_tia_core" else {}, supply=False)
    deck = spice.deck_text(f"gigrx loop gain of {cell}", setup.header, cells_path,
                           "\n".join([fixture, switch, spice.probe_sources(driver)]), control(states, driver, scale))
    spice.run_ngspice(setup.folder, "loop", deck, [f"{name}_{part}.txt" for name, _, _ in states for part in "vi"])
    spice.print_figures(margins(setup.folder, states, driver))


if __name__ == "__main__":
    spice.main_guard(main)
