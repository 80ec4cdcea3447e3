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
    """The one instance of model whose leading nodes are exactly nodes, in that order."""
    nodes = [node.lower() for node in nodes]
    matches = [name for name, terminals, kind in subckt_instances(text, subckt)
               if kind == model.lower() and terminals[:len(nodes)] == nodes]
    if len(matches) != 1:
        raise BenchError(f"{subckt} holds {len(matches)} {model} from {' to '.join(nodes)}, not one")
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
