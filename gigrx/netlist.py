# ============================================================================
# netlist.py    core devices found by their nets, schematic or extracted
# ============================================================================

from . import spice
from .spice import BenchError


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

def subckt_instances(text, subckt):
    """(name, nodes, model) of every subcircuit instance in subckt, in netlist order."""
    lines = text.split("\n")
    statements = spice._statements(lines)
    start, end = spice._subckt_range(lines, statements, subckt)
    found = []
    for kind, numbers in statements[start + 1:end]:
        if kind != "code":
            continue
        words = spice.tokens(spice._joined(lines, numbers))
        if words[0][0].lower() != "x":
            continue
        count = spice._node_count(words)
        found.append((words[0], [node.lower() for node in words[1:1 + count]], words[1 + count].lower()))
    return found


def find_device(text, subckt, model, nodes):
    """The one instance of model whose leading nodes are nodes, in that order; None matches any net."""
    nodes = [node.lower() if node else None for node in nodes]
    matches = [name for name, terminals, kind in subckt_instances(text, subckt)
               if kind == model.lower() and len(terminals) >= len(nodes)
               and all(want is None or want == have for want, have in zip(nodes, terminals))]
    if len(matches) != 1:
        shown = " to ".join(node or "any net" for node in nodes)
        raise BenchError(f"{subckt} holds {len(matches)} {model} from {shown}, not one")
    return matches[0]


# ----------------------------------------------------------------------------
# Resistor chains
# ----------------------------------------------------------------------------
# A drawn resistor comes out of the extraction as segments in series, joined
# by nets that no other device touches. The chain is followed from one named
# net to the other.

def chain_segment(text, subckt, model, start, end):
    """The segment of a resistor chain of model that sits on net start and leads to net end."""
    start, end = start.lower(), end.lower()
    instances = subckt_instances(text, subckt)
    segments = [(name, terminals[:2]) for name, terminals, kind in instances if kind == model.lower()]
    touches = {}
    for name, terminals, _ in instances:
        for node in set(terminals):
            touches.setdefault(node, set()).add(name)

    ends = []
    for name, pair in segments:
        if start not in pair:
            continue
        node, current = pair[1] if pair[0] == start else pair[0], name
        for _ in range(len(segments)):
            if node == end:
                ends.append(name)
                break
            onward = [(other, terminals) for other, terminals in segments
                      if other != current and node in terminals]
            if node in (start, "vss", "vdda") or len(touches.get(node, ())) != 2 or len(onward) != 1:
                break
            current, terminals = onward[0]
            node = terminals[1] if terminals[0] == node else terminals[0]
    if len(ends) != 1:
        raise BenchError(f"{subckt} holds {len(ends)} {model} chains from {start} to {end}, not one")
    return ends[0]


SCHEMATIC_RESISTOR = "XRF"


def feedback_segment(text, cell):
    """RF and its input end in a schematic, or in an extraction the segment of RF on out and its other end."""
    if any(name.lower() == SCHEMATIC_RESISTOR.lower() for name, _, _ in subckt_instances(text, cell)):
        return SCHEMATIC_RESISTOR, "in"
    resistor = chain_segment(text, cell, "rhigh", "out", "in")
    ends = [node for node in spice.instance_nodes(text, cell, resistor)[:2] if node.lower() != "out"]
    if len(ends) != 1:
        raise BenchError(f"{resistor} in {cell} does not run from out to another net")
    return resistor, ends[0]


# ----------------------------------------------------------------------------
# Roles of the core's devices
# ----------------------------------------------------------------------------
# Each device of gigrx_tia_core is named by the schematic instance that it
# belongs to, found from its model and nets, so that an extraction, whose
# devices are renumbered and whose resistors are cut into segments, reads
# like the schematic. MOS devices are matched by gate and by the pair of
# drain and source nets, because the extraction may swap the two.

MOS_ROLES = (
    # role   model           gate     drain and source
    ("xmb1", "sg13_lv_nmos", "bias",  {"bias", "vss"}),
    ("xmt",  "sg13_lv_nmos", "biasf", {"tail", "vss"}),
    ("xm1",  "sg13_lv_nmos", "in",    {"d", "tail"}),
    ("xm2",  "sg13_lv_nmos", "vref",  {"x", "tail"}),
    ("xm3",  "sg13_lv_pmos", "d",     {"d", "vdda"}),
    ("xm4",  "sg13_lv_pmos", "d",     {"x", "vdda"}),
    ("xm5",  "sg13_lv_pmos", "x",     {"out", "se"}),
)

CHAIN_ROLES = (
    # role   model       from     to
    ("xrf",  "rhigh",    "out",   "in"),
    ("xrc",  "rhigh",    "out",   "vss"),
    ("xre",  "rhigh",    "vdda",  "se"),
    ("xrb",  "rhigh",    "bias",  "biasf"),
    ("xr1",  "rppd",     "d",     "x"),
    ("xcd",  "cap_cmim", "x",     "out"),
    ("xcb",  "cap_cmim", "biasf", "vss"),
)


def chain_members(text, subckt, model, start, end):
    """Every segment of the one chain of model from net start to net end."""
    first = chain_segment(text, subckt, model, start, end)
    instances = {name: terminals[:2] for name, terminals, kind in subckt_instances(text, subckt) if kind == model.lower()}
    members, node = [first], [n for n in instances[first] if n != start.lower()][0]
    while node != end.lower():
        onward = [name for name, pair in instances.items() if node in pair and name not in members]
        members.append(onward[0])
        node = [n for n in instances[onward[0]] if n != node][0]
    return members


def core_roles(text, subckt="gigrx_tia_core"):
    """Schematic role (xm1, xrf, ...) of every device in the core, by instance name.

    Devices whose terminals all sit on one net are end dummies and take the
    role 'dummy'. A device that matches no role, or a role that no device
    takes, fails.
    """
    instances = subckt_instances(text, subckt)
    roles = {}
    for role, model, start, end in CHAIN_ROLES:
        for name in chain_members(text, subckt, model, start, end):
            roles[name] = role
    for name, terminals, model in instances:
        if name in roles:
            continue
        if model.startswith("sg13_lv_") and len(set(terminals[:3])) == 1:
            roles[name] = "dummy"
            continue
        found = [role for role, kind, gate, channel in MOS_ROLES
                 if kind == model and len(terminals) >= 3 and terminals[1] == gate and {terminals[0], terminals[2]} == channel]
        if len(found) != 1:
            raise BenchError(f"{subckt}: device {name} ({model} on {' '.join(terminals)}) takes no core role")
        roles[name] = found[0]
    missing = {role for role, *_ in MOS_ROLES + CHAIN_ROLES} - set(roles.values())
    if missing:
        raise BenchError(f"{subckt}: no device takes the role {', '.join(sorted(missing))}")
    return roles
