# ============================================================================
# bwgain.py    bandwidth gain of the delay capacitor
# ============================================================================

from . import measure, netlist, spice

CELL = "gigrx_tia_core"


def bandwidth(setup, name, text):
    return measure.bandwidth_3db(*spice.closed_loop_response(setup, name, text, CELL))


def main():
    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    # C_D is the one MIM on out, wherever its top plate is drawn
    capacitor = netlist.find_device(text, CELL, "cap_cmim", [None, "out"])
    no_capacitor = spice.remove_instance(text, CELL, capacitor)
    with_capacitor = bandwidth(setup, "with_cd", text)
    without_capacitor = bandwidth(setup, "without_cd", no_capacitor)
    spice.print_figures({"bw_hz": with_capacitor, "bw_nocd_hz": without_capacitor,
                         "ratio": with_capacitor / without_capacitor})


if __name__ == "__main__":
    spice.main_guard(main)
