# ============================================================================
# gigrx_tia_core.py    scripted layout of the TIA core
# ============================================================================

import os
import re
import shutil
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import pya

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them after loading, so two layout runs
# at once (two fault copies built side by side) delete each other's files.
# Each run loads the library through a folder of its own.
_PCELL_TMP = tempfile.mkdtemp(prefix="gigrx_layout_")
tempfile.tempdir = _PCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TMP, ignore_errors=True)

CELL = "gigrx_tia_core"
PORTS = ["in", "vref", "out", "bias", "vdda", "vss"]

# ----------------------------------------------------------------------------
# Device forms
# ----------------------------------------------------------------------------
# Sizes come from the core's netlist. This table only says how each device is
# cut up: MOS devices into equal instances (each instance takes ng/instances
# fingers), resistors into series segments of equal length. A resistor of one
# segment is drawn turned, so that both of its heads face the channel below.
# A guarded resistor sits in its own substrate ring, tied to vss.

FORMS = {
    "MB1": dict(instances=1),
    "MT":  dict(instances=4),
    "M1":  dict(instances=2),
    "M2":  dict(instances=2),
    "M3":  dict(instances=2),
    "M4":  dict(instances=2),
    "M5":  dict(instances=1),
    "RB":  dict(segments=8),
    "RE":  dict(segments=1),
    "RC":  dict(segments=2),
    "RF":  dict(segments=4, guard=True),
    "R1":  dict(segments=4),
}

# ----------------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------------
# Terminals are g, d and s on a MOS device, heads a and b (in netlist order)
# on a resistor and top and bottom on a MIM. DN and DP are the end dummies,
# PT and NT the taps.

CONNECTIONS = {
    "MB1": dict(g="bias",  d="bias", s="vss"),
    "MT":  dict(g="biasf", d="tail", s="vss"),
    "M1":  dict(g="in",    d="d",    s="tail"),
    "M2":  dict(g="vref",  d="x",    s="tail"),
    "M3":  dict(g="d",     d="d",    s="vdda"),
    "M4":  dict(g="d",     d="x",    s="vdda"),
    "M5":  dict(g="x",     d="out",  s="se"),
    "RB":  dict(a="bias",  b="biasf"),
    "RE":  dict(a="vdda",  b="se"),
    "RC":  dict(a="out",   b="vss"),
    "RF":  dict(a="out",   b="in", tap="vss"),
    "R1":  dict(a="d",     b="x"),
    "CD":  dict(top="x",     bottom="out"),
    "CB":  dict(top="biasf", bottom="vss"),
    "DN":  dict(g="vss",   d="vss",  s="vss"),
    "DP":  dict(g="vdda",  d="vdda", s="vdda"),
    "PT":  dict(tap="vss"),
    "NT":  dict(tap="vdda"),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom up, each placed left to right. The PMOS row is flipped,
# so its gates and drains face the pair. Terminals reach the channel on the
# gate side unless SIDES sends them the other way (up or down) or to both
# channels (through), which joins the net's two tracks without a riser.

ROWS = [
    ("filter",  False, ["PT", "CB", "PT"]),
    ("tail",    False, ["PT", "MT", "PT", "MT", "PT", "MB1", "PT"]),
    ("tail",    False, ["PT", "MT", "PT", "MT", "PT"]),
    ("pair",    False, ["PT", "DN", "M1", "M2", "M2", "M1", "DN", "PT"]),
    ("mirror",  True,  ["NT", "DP", "NT", "M3", "NT", "M4", "NT", "M5", "NT", "M4", "NT", "M3",
                        "NT", "DP", "NT"]),
    ("passive", False, ["PT", "RB", "PT", "RE", "R1", "CD", "RC", "RF", "PT"]),
]

# C_D is placed over M5, so that out and x stay inside the delay stage.
ALIGN = {"passive": ("CD", "M5")}

SIDES = {
    ("DN", "g"): "down", ("DN", "d"): "down",
    ("DP", "g"): "up",   ("DP", "d"): "up",
    ("M5", "g"): "through",
    ("M5", "d"): "up",
    ("M5", "s"): "up",
    ("PT", "tap"): "down",
    ("NT", "tap"): "up",
}

# A vss track and riser run between the two nets of each pair, because
# coupling from x to out adds straight to C_D.
SHIELDS = [("x", "out")]
SHIELD  = "vss"

GAP         = 1.0    # between parts in a row
SEGMENT_GAP = 0.9    # between resistor segments, clear of the SalBlock space
MARGIN      = 1.0    # between a row and the nearest track
PITCH       = 0.9    # Metal4 tracks and Metal3 risers
TRUNK       = 0.4    # Metal4 track width
SPUR        = 0.3    # Metal3 spur and riser width
NARROW      = 0.2    # track and spur width of the delay-stage nets
NARROW_NETS = ("x", "out")
MIN_AREA    = 0.144  # Metal3 and Metal4

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def size(value):
    return "%gu" % round(value, 3)


def to_um(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError("unreadable size %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0) * 1e6


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        dbox = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        cell.shapes(self.layers[layer]).insert(dbox.to_itype(self.layout.dbu))
        return dbox

    def cut(self, cell, layer, x, y):
        half = CUT[layer] / 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("SG13_dev has no PCell %s" % name)
        return cell

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((poly.bbox().to_dtype(self.layout.dbu) for poly in region.each()),
                      key=lambda b: (b.left, b.bottom))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_netlist(path):
    devices, inside = {}, False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise ValueError("%s: %s is no kit device and cannot be drawn" % (path, words[0]))
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = dict(model=nodes[-1], nodes=nodes[:-1], params=params)
    if not devices:
        raise ValueError("%s holds no subcircuit %s" % (path, CELL))
    return devices


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# A part is a cell holding one PCell and its own bars and heads. Each terminal
# is a point (x, y) on a metal from which a spur leaves up or down.

class Part:
    def __init__(self, kind, cell, terminals):
        self.kind, self.cell, self.terminals = kind, cell, terminals


def mos_part(drawing, kind, model, w, l, ng):
    finger = w / ng

    # The PCell draws a finger under 0.3 um off the 10 nm grid without contacts.
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError("%s: finger width %g um would be drawn broken" % (kind, finger))
    pcell = drawing.pcell(model, dict(w=size(w), l=size(l), ng=str(ng)))
    cell = drawing.layout.create_cell("%s_%s" % (kind, model))
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    stripes = drawing.shapes(pcell, "Metal1")
    gates = drawing.shapes(pcell, "GatPoly")
    if len(stripes) != ng + 1 or len(gates) != ng:
        raise RuntimeError("%s: PCell drew %d stripes and %d gates for ng=%d"
                           % (kind, len(stripes), len(gates), ng))
    centre = (stripes[0].left + stripes[-1].right) / 2

    # gate bar
    x0, x1 = gates[0].left, gates[-1].right
    drawing.box(cell, "GatPoly", x0, finger + 0.10, x1, finger + 0.55)
    contacts = int((x1 - x0 - 0.14 - 0.16) / 0.36) + 1
    start = snap((x0 + x1) / 2 - (contacts - 1) * 0.36 / 2)
    for k in range(contacts):
        drawing.box(cell, "Cont", start + k * 0.36 - 0.08, finger + 0.29,
                    start + k * 0.36 + 0.08, finger + 0.45)

    # source bar
    sources = stripes[0::2]
    source_x = snap(min(((s.left + s.right) / 2 for s in sources), key=lambda x: abs(x - centre)))
    for stripe in sources:
        drawing.box(cell, "Metal1", stripe.left, -0.70, stripe.right, 0.0)
    drawing.box(cell, "Metal1", min(sources[0].left, source_x - 0.3), -0.70,
                max(sources[-1].right, source_x + 0.3), -0.40)

    # drain bar
    drains = [snap((s.left + s.right) / 2) for s in stripes[1::2]]
    drain_y = snap(finger / 2)
    for x in drains:
        drawing.box(cell, "Metal1", x - 0.155, drain_y - 0.2, x + 0.155, drain_y + 0.2)
        drawing.cut(cell, "Via1", x, drain_y)
    drawing.box(cell, "Metal2", drains[0] - 0.2, drain_y - 0.2, drains[-1] + 0.2, drain_y + 0.2)
    drain_x = min(drains, key=lambda x: abs(x - centre))

    # gate spur over the first finger, or off the bar's far end when short fingers
    # would put it beside the drain spur
    gate_x = snap((gates[0].left + gates[0].right) / 2)
    if abs(gate_x - drain_x) < 0.55:
        if drain_x >= centre:
            gate_x = min(snap(x0 + 0.15), drain_x - 0.55)
        else:
            gate_x = max(snap(x1 - 0.15), drain_x + 0.55)
    drawing.box(cell, "Metal1", min(x0, gate_x - 0.15), finger + 0.24,
                max(x1, gate_x + 0.15), finger + 0.50)

    return Part(kind, cell, dict(g=(gate_x, finger + 0.37, "Metal1", "up"),
                                 d=(drain_x, drain_y, "Metal2", "up"),
                                 s=(source_x, -0.55, "Metal1", "down")))


def resistor_part(drawing, kind, model, w, l, segments):
    if segments > 1 and segments % 2:
        raise ValueError("%s: an odd number of segments leaves a head on top" % kind)
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-3 * l:
        raise ValueError("%s: %d segments of %g um miss l = %g um" % (kind, segments, length, l))
    params = dict(w=size(w), l=size(length), b="0")
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial",
                      SegmentSpacing=size(w + SEGMENT_GAP))
    pcell = drawing.pcell(model, params)
    cell = drawing.layout.create_cell("%s_%s" % (kind, model))
    turn = pya.DTrans(pya.DTrans.R90) if segments == 1 else pya.DTrans()
    cell.insert(pya.DCellInstArray(pcell.cell_index(), turn))
    heads = [turn * box for box in drawing.shapes(pcell, "Metal1")]
    if segments > 1:
        # the joins between segments are wider than one strip
        heads = [box for box in heads if box.width() < w and box.top < 0]
    heads.sort(key=lambda b: (b.left, b.bottom))
    first, last = heads[0], heads[-1]
    terminals = {}
    for name, head in (("a", first), ("b", last)):
        x, y = snap(head.center().x), snap(head.center().y)
        terminals[name] = (x, y, "Metal1", "down")
    return Part(kind, cell, terminals)


def guard_part(drawing, inner):
    cell = drawing.layout.create_cell("%s_guard" % inner.kind)
    cell.insert(pya.CellInstArray(inner.cell.cell_index(), pya.Trans()))
    box = inner.cell.dbbox()
    x0, y0 = snap(box.left - 1.5), snap(box.bottom - 1.5)
    x1, y1 = snap(box.right + 1.5), snap(box.top + 1.5)
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
             (x0, y0 + 0.5, x0 + 0.5, y1 - 0.5), (x1 - 0.5, y0 + 0.5, x1, y1 - 0.5)]
    for left, bottom, right, top in sides:
        drawing.box(cell, "Activ", left, bottom, right, top)
        drawing.box(cell, "Metal1", left, bottom, right, top)
        drawing.box(cell, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    # contacts every 0.5 um along each side, clear of the corners
    for left, bottom, right, top in sides:
        horizontal = right - left > top - bottom
        length = (right - left) if horizontal else (top - bottom)
        count = int((length - 0.5) / 0.5)
        for k in range(count):
            offset = snap((length - (count - 1) * 0.5) / 2 + k * 0.5)
            x = left + offset if horizontal else snap((left + right) / 2)
            y = snap((bottom + top) / 2) if horizontal else bottom + offset
            drawing.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    terminals = dict(inner.terminals)
    terminals["tap"] = (snap((x0 + x1) / 2), snap(y0 + 0.25), "Metal1", "down")
    return Part(inner.kind, cell, terminals)


def mim_part(drawing, kind, w, l):
    pcell = drawing.pcell("cmim", dict(w=size(w), l=size(l)))
    cell = drawing.layout.create_cell("%s_cmim" % kind)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

    # bottom plate tab
    xb = snap(0.75 * w)
    drawing.box(cell, "Metal5", xb - 0.5, -1.8, xb + 0.5, -0.6)
    drawing.cut(cell, "Via4", xb, -1.4)
    drawing.box(cell, "Metal4", xb - 0.3, -1.7, xb + 0.3, -1.1)
    drawing.cut(cell, "Via3", xb, -1.4)

    # top plate tab down to a Metal5 island
    xt = snap(0.25 * w)
    drawing.box(cell, "TopMetal1", xt - 0.9, -4.0, xt + 0.9, 1.0)
    drawing.box(cell, "Metal5", xt - 0.6, -3.9, xt + 0.6, -2.7)
    drawing.cut(cell, "TopVia1", xt, -3.3)
    drawing.cut(cell, "Via4", xt, -3.3)
    drawing.box(cell, "Metal4", xt - 0.3, -3.6, xt + 0.3, -3.0)
    drawing.cut(cell, "Via3", xt, -3.3)

    return Part(kind, cell, dict(top=(xt, -3.3, "Metal3", "down"),
                                 bottom=(xb, -1.4, "Metal3", "down")))


def tap_part(drawing, kind):
    pcell = drawing.pcell("ptap1" if kind == "PT" else "ntap1", dict(w="1u", l="1u"))
    cell = drawing.layout.create_cell("%s_tap" % kind)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    return Part(kind, cell, dict(tap=(0.5, 0.5, "Metal1", "up")))


def build_parts(drawing, devices):
    parts = {}
    for name, form in FORMS.items():
        device = devices[name]
        model, params = device["model"], device["params"]
        w, l = to_um(params["w"]), to_um(params["l"])
        if model.startswith("sg13_lv_"):
            ng, count = int(params.get("ng", "1")), form["instances"]
            if ng % count:
                raise ValueError("%s: ng=%d does not split into %d instances" % (name, ng, count))
            kind = model.split("_")[-1]
            parts[name] = mos_part(drawing, name, kind, w / count, l, ng // count)
        else:
            parts[name] = resistor_part(drawing, name, model, w, l, form["segments"])
            if form.get("guard"):
                parts[name] = guard_part(drawing, parts[name])
    for name, device in devices.items():
        if device["model"] == "cap_cmim":
            params = device["params"]
            parts[name] = mim_part(drawing, name, to_um(params["w"]), to_um(params["l"]))
    # end dummies take one finger of the devices beside them
    for kind, (neighbour, model) in {"DN": ("M1", "nmos"), "DP": ("M3", "pmos")}.items():
        params = devices[neighbour]["params"]
        ng = int(params.get("ng", "1"))
        parts[kind] = mos_part(drawing, kind, model, to_um(params["w"]) / ng,
                               to_um(params["l"]), 1)
    parts["PT"] = tap_part(drawing, "PT")
    parts["NT"] = tap_part(drawing, "NT")
    missing = set(devices) - set(parts)
    if missing:
        raise ValueError("no form for %s" % ", ".join(sorted(missing)))
    return parts


# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------
# Every terminal climbs to Metal3 and runs straight up or down, as a spur, to
# its net's Metal4 track in the channel beside its row. A net with tracks in
# more than one channel joins them by a Metal3 riser left of the rows, unless
# a through spur joins them.

NET_ORDER = ["vss", "vdda", "bias", "biasf", "tail", "in", "vref", "d", "x", "se", "out"]


def flipped(box, flip):
    return pya.DBox(box.left, -box.top, box.right, -box.bottom) if flip else box


def plan_channels(parts):
    spurs = []
    for row, (_, flip, names) in enumerate(ROWS):
        for slot, name in enumerate(names):
            for terminal, (x, y, layer, side) in parts[name].terminals.items():
                if flip:
                    side = {"up": "down", "down": "up"}[side]
                side = SIDES.get((name, terminal), side)
                for way in ("up", "down") if side == "through" else (side,):
                    spurs.append(dict(slot=(row, slot), part=name, terminal=terminal,
                                      layer=layer, net=CONNECTIONS[name][terminal],
                                      channel=row + 1 if way == "up" else row,
                                      source="below" if way == "up" else "above",
                                      through=side == "through"))
    tracks = {}
    for channel in range(len(ROWS) + 1):
        reach = {}
        for spur in spurs:
            if spur["channel"] == channel:
                reach.setdefault(spur["net"], set()).add(spur["source"])
        group = lambda net: 0 if reach[net] == {"below"} else 2 if reach[net] == {"above"} else 1
        tracks[channel] = shielded(sorted(reach, key=lambda net: (group(net), NET_ORDER.index(net))))
    return spurs, tracks


def shielded(order):
    for first, second in SHIELDS:
        if first in order and second in order:
            order = [net for net in order if net != SHIELD]
            order.insert(min(order.index(first), order.index(second)) + 1, SHIELD)
    return order


def width(net, default):
    return NARROW if net in NARROW_NETS else default


def place(drawing, top, parts, tracks):
    rows, y = [], 0.0
    for row, (label, flip, names) in enumerate(ROWS):
        count = len(tracks[row])
        y += 2 * MARGIN + (count - 1) * PITCH + TRUNK if count else GAP
        boxes = [flipped(parts[name].cell.dbbox(), flip) for name in names]
        base = min(b.bottom for b in boxes)
        height = max(b.top for b in boxes) - base
        offsets, x = [], 0.0
        for box in boxes:
            offsets.append(x - box.left)
            x += box.width() + GAP
        rows.append(dict(label=label, flip=flip, names=names, offsets=offsets,
                         centres=[o + b.center().x for o, b in zip(offsets, boxes)],
                         shift=y - base, bottom=y, top=y + height, width=x - GAP))
        y += height
    widest = max(r["width"] for r in rows if r["label"] not in ALIGN)

    # rows are centred on the widest, except that an aligned row puts its part
    # over the anchor part of another row
    for info in rows:
        info["indent"] = (widest - info["width"]) / 2
    for info in rows:
        if info["label"] in ALIGN:
            part, anchor = ALIGN[info["label"]]
            other = [r for r in rows if anchor in r["names"] and r["label"] not in ALIGN][0]
            centre = other["indent"] + other["centres"][other["names"].index(anchor)]
            info["indent"] = centre - info["centres"][info["names"].index(part)]
    left = min(r["indent"] for r in rows)
    for info in rows:
        info["indent"] = snap(info["indent"] - left)

    placed = []
    for row, info in enumerate(rows):
        indent = info["indent"]
        for slot, (name, offset) in enumerate(zip(info["names"], info["offsets"])):
            trans = pya.DTrans(pya.DTrans.M0 if info["flip"] else pya.DTrans.R0,
                               pya.DVector(snap(indent + offset), snap(info["shift"])))
            top.insert(pya.DCellInstArray(parts[name].cell.cell_index(), trans))
            placed.append(((row, slot), name, trans))
    return placed, rows


def draw_wires(drawing, top, parts, placed, rows, spurs, tracks):
    # track heights
    track_y = {}
    for channel, nets in tracks.items():
        floor = rows[channel - 1]["top"] if channel else 0.0
        for k, net in enumerate(nets):
            track_y[(channel, net)] = snap(floor + MARGIN + TRUNK / 2 + k * PITCH)

    # spur positions
    where = {slot: trans for slot, name, trans in placed}
    wires = []
    for spur in spurs:
        x, y, _, _ = parts[spur["part"]].terminals[spur["terminal"]]
        point = where[spur["slot"]] * pya.DPoint(x, y)
        wires.append(dict(spur, x=snap(point.x), y=snap(point.y)))

    # risers, except for a net whose only two tracks a through spur joins
    spread, joined = {}, {}
    for (channel, net) in track_y:
        spread.setdefault(net, []).append(channel)
    for spur in spurs:
        if spur["through"]:
            joined.setdefault(spur["net"], set()).add(spur["channel"])
    risers = shielded([net for net in NET_ORDER if len(spread.get(net, [])) > 1
                       and set(spread[net]) != joined.get(net)])
    riser_x = {net: snap(-MARGIN - SPUR / 2 - k * PITCH) for k, net in enumerate(risers)}

    metal4 = {}

    # terminal stacks and spurs
    landed, stacked = {}, set()
    for wire in sorted(wires, key=lambda w: w["x"]):
        x, y, net = wire["x"], wire["y"], wire["net"]
        track = (wire["channel"], net)
        ty = track_y[track]
        if (x, y) not in stacked:
            stacked.add((x, y))
            if wire["layer"] == "Metal1":
                drawing.cut(top, "Via1", x, y)
                drawing.box(top, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if wire["layer"] in ("Metal1", "Metal2"):
                drawing.cut(top, "Via2", x, y)
        spur = width(net, SPUR)

        # a narrow spur is lengthened to the minimum area
        low, high = min(y, ty) - 0.15, max(y, ty) + 0.15
        short = MIN_AREA / spur - (high - low)
        if short > 0:
            low, high = (low - short, high) if ty < y else (low, high + short)
        wire["span"] = (snap(low), snap(high))
        wire["width"] = spur
        drawing.box(top, "Metal3", x - spur / 2, wire["span"][0], x + spur / 2, wire["span"][1])

        # close vias on one track would break the via spacing, so they share one
        last = landed.get(track)
        if last is not None and x - last < 0.41:
            continue
        drawing.cut(top, "Via3", x, ty)
        landed[track] = x

    # Spurs of one net closer than the Metal3 space are filled in between, to
    # avoid a notch.
    for first in wires:
        for second in wires:
            gap = second["x"] - first["x"]
            if first["net"] != second["net"] or not 0 < gap < first["width"] + 0.21:
                continue
            low = max(first["span"][0], second["span"][0])
            high = min(first["span"][1], second["span"][1])
            if high > low:
                drawing.box(top, "Metal3", first["x"], low, second["x"], high)

    # tracks, a shield as long as the pair it parts
    for (channel, net), ty in track_y.items():
        covered = {net}
        if net == SHIELD:
            covered |= {n for pair in SHIELDS if set(pair) <= set(tracks[channel]) for n in pair}
        xs = [w["x"] for w in wires if w["net"] in covered and w["channel"] == channel]
        xs += [riser_x[n] for n in covered if n in riser_x]
        trunk = width(net, TRUNK)
        left, right = min(xs) - 0.25, max(xs) + 0.25
        short = MIN_AREA / trunk - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        metal4.setdefault(net, []).append(drawing.box(
            top, "Metal4", snap(left), ty - trunk / 2, snap(right), ty + trunk / 2))

    for net, x in riser_x.items():
        heights = [track_y[(channel, net)] for channel in spread[net]]
        drawing.box(top, "Metal3", x - SPUR / 2, min(heights) - 0.15, x + SPUR / 2, max(heights) + 0.15)
        for ty in heights:
            drawing.cut(top, "Via3", x, ty)

    return track_y, metal4


# ----------------------------------------------------------------------------
# Wells and ports
# ----------------------------------------------------------------------------

def draw_wells(drawing, top, placed, parts, rows):
    for row, info in enumerate(rows):
        boxes = [trans * parts[name].cell.dbbox() for (r, _), name, trans in placed
                 if r == row and (name in ("DP", "NT") or parts[name].cell.name.endswith("pmos"))]
        if not boxes:
            continue
        well = boxes[0]
        for box in boxes[1:]:
            well += box
        drawing.box(top, "NWell", well.left, well.bottom, well.right, well.top)


def draw_ports(drawing, top, track_y, metal4):
    dbu = drawing.layout.dbu
    for net in PORTS:
        channel = min(c for c, n in track_y if n == net)
        ty = track_y[(channel, net)]
        trunk = [b for b in metal4[net] if abs(b.center().y - ty) < 1e-6][0]
        x = snap(trunk.left + 0.25)
        half = trunk.height() / 2
        drawing.box(top, "Metal4.pin", x - 0.2, ty - half, x + 0.2, ty + half)
        for layer in ("Metal4.pin", "Metal4.text"):
            top.shapes(drawing.layers[layer]).insert(
                pya.DText(net, pya.DTrans(pya.DVector(x, ty))).to_itype(dbu))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(netlist, gds):
    drawing = Drawing()
    devices = read_netlist(netlist)
    parts = build_parts(drawing, devices)
    top = drawing.layout.create_cell(CELL)
    spurs, tracks = plan_channels(parts)
    placed, rows = place(drawing, top, parts, tracks)
    track_y, metal4 = draw_wires(drawing, top, parts, placed, rows, spurs, tracks)
    draw_wells(drawing, top, placed, parts, rows)
    draw_ports(drawing, top, track_y, metal4)
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(gds, options)
    box = top.dbbox()
    print("%s: %.2f um x %.2f um, %.0f um2" % (gds, box.width(), box.height(), box.area()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gigrx_tia_core.py NETLIST GDS")
    main(sys.argv[1], sys.argv[2])
