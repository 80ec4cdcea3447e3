# ============================================================================
# headroom.py    saturation margins of the amplifier's devices, dark and lit
# ============================================================================

import argparse

from . import measure, netlist, spice
from .spice import BenchError

# DC photocurrent of each state. The row takes every state, because the
# level plan holds each saturated device 50 mV clear from the dark to the
# 1.5 uA peak.
STATES = (("dark", 0.0), ("lit", 1e-6), ("peak15", 1.5e-6))

# saturated devices: the core's by role, found in a schematic or an
# extraction; the replica's and the slicer's input stage by name
CORE_ROLES = {"xmt": "n", "xm1": "n", "xm2": "n", "xm4": "p", "xm5": "p"}
NAMED = (("xrep", "xmt", "n"), ("xrep", "xm1", "n"), ("xrep", "xm2", "n"), ("xrep", "xm4", "p"),
         ("xrep", "xm5", "p"), ("xslc", "xmn1", "n"), ("xslc", "xmn2", "n"), ("xslc", "xmn3", "n"))
MODEL = {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}


def devices(text):
    """(block, role, instance path, polarity) of every saturated device of the receiver."""
    found = []
    for name, role in netlist.core_roles(text).items():
        if role in CORE_ROLES:
            found.append(("core", role, f"xcore.{name.lower()}", CORE_ROLES[role]))
    for instance, role, polarity in NAMED:
        block = {"xrep": "replica", "xslc": "slicer"}[instance]
        found.append((block, role, f"{instance}.{role}", polarity))
    return found


def figure_name(state, path):
    return f"m_{state}_{path.replace('.', '_')}"


def control(found):
    lines = []
    for state, light in STATES:
        lines += [f"alter iph dc={light:g}", "op"]
        for _, _, path, polarity in found:
            device = f"@n.{path}.{MODEL[polarity]}"
            lines.append(f"let margin = abs({device}[vds]) - abs({device}[vdss])")
            lines.append(f'echo "{figure_name(state, path)} = $&margin"')
    return "\n".join(lines)


def worst_margins(figures, found):
    """Least margin of each block and role in each state, and headroom_v over all of them."""
    if not found:
        raise BenchError("no saturated device was found")
    margins, by_state = {}, {}
    for state, _ in STATES:
        for block, role, path, _ in found:
            name = figure_name(state, path)
            if name not in figures:
                raise BenchError(f"the run printed no margin for {path} in the {state} state")
            margins.setdefault(f"margin_{block}_{role}_{state}_v", []).append(figures[name])
            by_state.setdefault(state, []).append(figures[name])
    result = {key: measure.worst(values, lowest=True) for key, values in margins.items()}
    for state, values in by_state.items():
        result[f"headroom_{state}_v"] = measure.worst(values, lowest=True)
    result["headroom_v"] = measure.worst([result[f"headroom_{state}_v"] for state, _ in STATES], lowest=True)
    return result


def main():
    argparse.ArgumentParser(prog="python3 -m gigrx.headroom", description="saturation margins, dark and lit").parse_args()
    setup = spice.setup()
    text = setup.netlist.read_text(errors="replace")
    found = devices(text)
    fixture, _ = spice.receiver_fixture(text)

    # the range switch and its shifter, held in the high range, drive the clamp's range input
    fixture = "\n".join([fixture, spice.range_fixture(0, supply=False)])
    deck = spice.deck_text("gigrx headroom of the saturated devices", setup.header, setup.netlist, fixture,
                           control(found))
    log = spice.run_ngspice(setup.folder, "headroom", deck)
    spice.print_figures(worst_margins(spice.read_figures(log), found))


if __name__ == "__main__":
    spice.main_guard(main)
