# ============================================================================
# loop.py    phase margin of the TIA loops, dark and lit
# ============================================================================

import argparse

from . import measure, spice
from .spice import BenchError

CELLS     = ("gigrx_tia_core", "gigrx_tia_replica")
RESISTOR  = "XRF"
LIGHT_A   = 1e-6

# The replica is a quarter of the core, so the 1 uA peak is 0.25 uA at its
# input, on top of the half-peak sink that it always takes.
REPLICA_SCALE = 0.25


def bench_body(cell):
    if cell == "gigrx_tia_replica":
        return spice.replica_fixture(cell, probe=True), "ilight", LIGHT_A * REPLICA_SCALE
    return spice.core_fixture(cell, probe=True), "iph", LIGHT_A


def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.loop", description="loop phase margin by Tian's method")
    parser.add_argument("--cell", required=True, choices=CELLS)
    cell = parser.parse_args().cell

    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    if spice.instance_nodes(text, cell, RESISTOR)[:1] != ["out"]:
        raise BenchError(f"{RESISTOR} in {cell} does not start on node out")
    netlist = setup.folder / "loop.cells.spice"
    netlist.write_text(spice.with_probe(text, cell))

    fixture, light_source, light = bench_body(cell)
    control = "\n".join([spice.tian_control(spice.AC_SWEEP, "dark"), f"alter {light_source} dc={light:g}",
                         spice.tian_control(spice.AC_SWEEP, "light")])
    deck = spice.deck_text(f"gigrx loop gain of {cell}", setup.header, netlist,
                           "\n".join([fixture, spice.probe_sources()]), control)
    spice.run_ngspice(setup.folder, "loop", deck, ["dark_v.txt", "dark_i.txt", "light_v.txt", "light_i.txt"])

    margins = {}
    for case in ("dark", "light"):
        frequency, loop_gain = spice.tian_from_files(setup.folder, case)
        try:
            margins[f"g_{case}"] = measure.low_frequency_value(frequency, loop_gain)
            margins[f"pm_{case}_deg"] = measure.phase_margin_deg(frequency, loop_gain)
        except ValueError as error:
            raise BenchError(f"{cell}, {case}: {error} (low-frequency |T| = {abs(loop_gain[0]):.3g})") from None
    margins["pm_deg"] = measure.worst([margins["pm_dark_deg"], margins["pm_light_deg"]], lowest=True)
    spice.print_figures(margins)


if __name__ == "__main__":
    spice.main_guard(main)
