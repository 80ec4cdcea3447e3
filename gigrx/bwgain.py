# ============================================================================
# bwgain.py    bandwidth gain of the delay capacitor
# ============================================================================

from . import measure, netlist, spice

CELL   = "gigrx_tia_core"
OUTPUT = "v(xrx.out)"

# States as (name, DC photocurrent into pd), those of the bandwidth row.
# ratio is the worse of the two.
STATES = (("dark", 0.0), ("lit", 1e-6))


def control(name):
    steps = []
    for state, light in STATES:
        steps += [f"alter iph dc={light:g}", f"ac {spice.AC_SWEEP}", f"wrdata {name}_{state}.txt {OUTPUT}"]
    return "\n".join(steps)


def bandwidths(setup, name, text):
    """Bandwidth of the whole receiver in each state, with this netlist of its cells."""
    cells = setup.folder / f"{name}.cells.spice"
    cells.write_text(text)
    deck = spice.deck_text(f"gigrx bandwidth gain, {name}", setup.header, cells,
                           spice.top_fixture(source="dc 0 ac 1"), control(name))
    spice.run_ngspice(setup.folder, name, deck, [f"{name}_{state}.txt" for state, _ in STATES])
    found = {}
    for state, _ in STATES:
        path = setup.folder / f"{name}_{state}.txt"
        data = spice.read_wrdata(path, complex_data=True)
        found[state] = measure.bandwidth_3db(spice.column(data, "frequency", path), spice.column(data, OUTPUT, path))
    return found


def main():
    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    # C_D is the one MIM on out, wherever its top plate is drawn
    capacitor = netlist.find_device(text, CELL, "cap_cmim", [None, "out"])
    with_capacitor = bandwidths(setup, "with_cd", text)
    without_capacitor = bandwidths(setup, "without_cd", spice.remove_instance(text, CELL, capacitor))

    figures, ratios = {}, []
    for state, _ in STATES:
        ratio = with_capacitor[state] / without_capacitor[state]
        figures.update({f"bw_{state}_hz": with_capacitor[state], f"bw_nocd_{state}_hz": without_capacitor[state],
                        f"ratio_{state}": ratio})
        ratios.append(ratio)
    figures["ratio"] = measure.worst(ratios, lowest=True)
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.main_guard(main)
