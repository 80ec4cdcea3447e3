# ============================================================================
# bwgain.py    bandwidth gain of the delay capacitor
# ============================================================================

from . import measure, spice

CELL      = "gigrx_tia_core"
CAPACITOR = "XCD"
AC_SWEEP  = "dec 50 1k 1g"


def bandwidth(setup, name, text):
    netlist = setup.folder / f"{name}.cells.spice"
    netlist.write_text(text)
    deck = spice.deck_text(f"gigrx closed loop, {name}", setup.header, netlist,
                           spice.core_fixture(CELL, source="DC 0 AC 1"), f"ac {AC_SWEEP}\nwrdata {name}.txt v(out)")
    spice.run_ngspice(setup.folder, name, deck, [f"{name}.txt"])
    path = setup.folder / f"{name}.txt"
    data = spice.read_wrdata(path, complex_data=True)
    return measure.bandwidth_3db(spice.column(data, "frequency", path), spice.column(data, "v(out)", path))


def main():
    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    no_capacitor = spice.remove_instance(text, CELL, CAPACITOR)
    with_capacitor = bandwidth(setup, "with_cd", text)
    without_capacitor = bandwidth(setup, "without_cd", no_capacitor)
    spice.print_figures({"bw_hz": with_capacitor, "bw_nocd_hz": without_capacitor,
                         "ratio": with_capacitor / without_capacitor})


if __name__ == "__main__":
    spice.main_guard(main)
