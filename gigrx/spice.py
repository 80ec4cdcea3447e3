# ============================================================================
# spice.py    netlist edits and ngspice runs for the command benches
# ============================================================================

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure


class BenchError(Exception):
    """A bench that cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path


def environment_path(variable, folder=False):
    value = os.environ.get(variable, "").strip()
    if not value:
        raise BenchError(f"{variable} is not set; run this bench through signoff")
    path = Path(value)
    if folder and not path.is_dir():
        raise BenchError(f"{variable} names {path}, which is not a folder")
    if not folder and not path.is_file():
        raise BenchError(f"{variable} names {path}, which does not exist")
    return path.resolve()


def setup():
    return Setup(environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
                 environment_path("SIGNOFF_DIR", folder=True))


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


# ----------------------------------------------------------------------------
# Netlist statements
# ----------------------------------------------------------------------------
# A statement is one element or control line with its '+' continuations,
# kept as the indices of its physical lines so that untouched lines are
# copied exactly.

TOKEN = re.compile(r"""(?:[^\s{}'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "m": 4, "e": 4, "g": 4}


def _statements(lines):
    statements = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and any(kind == "code" for kind, _ in statements):
            last = max(k for k, (kind, _) in enumerate(statements) if kind == "code")
            statements[last][1].append(number)
        elif not stripped or stripped.startswith("*"):
            statements.append(("comment", [number]))
        else:
            statements.append(("code", [number]))
    return statements


def _joined(lines, numbers):
    parts = []
    for k, number in enumerate(numbers):
        text = re.sub(r"\s(\$|;).*$", "", lines[number]).strip()
        parts.append(text[1:].strip() if k and text.startswith("+") else text)
    return re.sub(r"\s*=\s*", "=", " ".join(parts))


def tokens(statement_text):
    return TOKEN.findall(statement_text)


def _subckt_range(lines, statements, subckt):
    """Indices into statements of the first definition of subckt, from .subckt to .ends."""
    start = None
    for k, (kind, numbers) in enumerate(statements):
        if kind != "code":
            continue
        words = tokens(_joined(lines, numbers))
        first = words[0].lower()
        if start is None and first == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = k
        elif start is not None and first == ".ends":
            return start, k
        elif start is not None and first == ".subckt":
            raise BenchError(f"subcircuit {subckt} holds a nested .subckt, which these edits do not handle")
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {subckt}")
    raise BenchError(f"subcircuit {subckt} has no .ends")


def _find(text, subckt, instance):
    lines = text.split("\n")
    statements = _statements(lines)
    start, end = _subckt_range(lines, statements, subckt)
    found = [k for k in range(start + 1, end)
             if statements[k][0] == "code" and tokens(_joined(lines, statements[k][1]))[0].lower() == instance.lower()]
    if not found:
        raise BenchError(f"subcircuit {subckt} holds no instance {instance}")
    if len(found) > 1:
        raise BenchError(f"subcircuit {subckt} holds instance {instance} more than once")
    return lines, statements, found[0]


def _replace(lines, numbers, new_line):
    return "\n".join(lines[:numbers[0]] + [new_line] + [line for k, line in enumerate(lines)
                                                         if k > numbers[0] and k not in numbers])


def _node_count(words):
    kind = words[0][0].lower()
    if kind == "x":
        named = [k for k, word in enumerate(words) if "=" in word]
        last = (named[0] if named else len(words)) - 1
        return last - 1
    if kind in NODE_COUNT:
        return NODE_COUNT[kind]
    raise BenchError(f"instance {words[0]} is of a kind whose nodes are not known here")


def instance_nodes(text, subckt, instance):
    lines, statements, k = _find(text, subckt, instance)
    words = tokens(_joined(lines, statements[k][1]))
    return words[1:1 + _node_count(words)]


def instance_parameters(text, subckt, instance):
    lines, statements, k = _find(text, subckt, instance)
    words = tokens(_joined(lines, statements[k][1]))
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def remove_instance(text, subckt, instance):
    lines, statements, k = _find(text, subckt, instance)
    dropped = set(statements[k][1])
    return "\n".join(line for number, line in enumerate(lines) if number not in dropped)


def rename_node(text, subckt, instance, old, new):
    """Connect one terminal of an instance to another node, in that subcircuit alone."""
    lines, statements, k = _find(text, subckt, instance)
    words = tokens(_joined(lines, statements[k][1]))
    count = _node_count(words)
    places = [n for n in range(1, 1 + count) if words[n].lower() == old.lower()]
    if len(places) != 1:
        raise BenchError(f"instance {instance} in {subckt} has {len(places)} terminals on node {old}, not one")
    words[places[0]] = new
    return _replace(lines, statements[k][1], " ".join(words))


def set_parameters(text, subckt, instance, **values):
    lines, statements, k = _find(text, subckt, instance)
    words = tokens(_joined(lines, statements[k][1]))
    for name, value in values.items():
        places = [n for n, word in enumerate(words) if word.split("=", 1)[0].lower() == name.lower() and "=" in word]
        if places:
            words[places[0]] = f"{words[places[0]].split('=', 1)[0]}={value}"
        else:
            words.append(f"{name}={value}")
    return _replace(lines, statements[k][1], " ".join(words))


def add_port(text, subckt, port):
    lines = text.split("\n")
    statements = _statements(lines)
    start, _ = _subckt_range(lines, statements, subckt)
    words = tokens(_joined(lines, statements[start][1]))
    named = [k for k, word in enumerate(words) if "=" in word or word.lower() == "params:"]
    at = named[0] if named else len(words)
    if port.lower() in (word.lower() for word in words[2:at]):
        raise BenchError(f"subcircuit {subckt} already has a port {port}")
    return _replace(lines, statements[start][1], " ".join(words[:at] + [port] + words[at:]))


def subckt_ports(text, subckt):
    lines = text.split("\n")
    statements = _statements(lines)
    start, _ = _subckt_range(lines, statements, subckt)
    words = tokens(_joined(lines, statements[start][1]))
    named = [k for k, word in enumerate(words) if "=" in word or word.lower() == "params:"]
    return words[2:named[0] if named else len(words)]


def open_loop(text, subckt, resistor="XRF", input_node="in", probe_node="rfp", driven_port="rfd"):
    """Open the loop at the driven end of the feedback resistor, the end away from input_node.

    Returns the netlist, the ports that the subcircuit gains (the probe
    node first) and the port on the driven side. A driven end that is an
    inner node, for example ahead of an output filter, becomes a port too.
    """
    ends = [node.lower() for node in instance_nodes(text, subckt, resistor)[:2]]
    if ends.count(input_node.lower()) != 1:
        raise BenchError(f"{resistor} in {subckt} has no single end on {input_node}: {' '.join(ends)}")
    driven = ends[1] if ends[0] == input_node.lower() else ends[0]
    ports = [port.lower() for port in subckt_ports(text, subckt)]

    text = add_port(rename_node(text, subckt, resistor, driven, probe_node), subckt, probe_node)
    if driven in ports:
        return text, [probe_node], driven
    if driven in ("0", "gnd"):
        raise BenchError(f"{resistor} in {subckt} is driven from ground")
    return add_port(text, subckt, driven), [probe_node, driven], driven


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|no such vector|unable to open|^too (few|many) parameters for subcircuit",
                        re.I)


def configured_osdi():
    """Compiled models that signoff loads for [spice] osdi, from the .spiceinit that it gives the run.

    run_ngspice points ngspice at its own .spiceinit, so these are carried
    over. The kit's models are left out, because they are loaded anyway.
    """
    given = os.environ.get("SPICE_USERINIT_DIR", "").strip()
    path = Path(given) / ".spiceinit" if given else None
    if path is None or not path.is_file():
        return []
    found = []
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == "osdi":
            model = Path(words[1].strip().strip("'\""))
            if model.name not in OSDI_MODELS:
                found.append(model)
    return found


def write_spiceinit(folder, osdi=()):
    kit = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{kit / name}'" for name in OSDI_MODELS]
    extra = dict.fromkeys(Path(model).resolve() for model in list(osdi) + configured_osdi())
    lines += [f"osdi '{model}'" for model in extra]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_text(title, header, netlist, body, control):
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "", body.strip(), "",
                      ".control", "set wr_singlescale", "set wr_vecnames", control.strip(), ".endc", ".end", ""])


def run_ngspice(folder, name, deck, outputs=(), minutes=10, osdi=()):
    """Run one deck in batch mode in folder and return its standard output, or raise on any sign of failure.

    osdi lists compiled models to load beside the kit's and the configured
    ones. ngspice writes its notes to standard error, and they can land in
    the middle of a figure's line when both streams share a file, so the two
    are kept apart and figures are read from standard output alone.
    """
    folder = Path(folder)
    for model in osdi:
        if not Path(model).is_file():
            raise BenchError(f"the compiled model {model} does not exist; run make build")
    write_spiceinit(folder, osdi)
    deck_path, log_path, notes_path = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.err"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log, open(notes_path, "w") as notes:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=notes, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {name} within {minutes} minutes; see {log_path}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None

    text = log_path.read_text(errors="replace")
    both = text + "\n" + notes_path.read_text(errors="replace")
    errors = [line.strip() for line in both.split("\n") if ERROR_LINE.search(line)]
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}: {errors[0] if errors else 'no message'}; see {log_path}")
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}' on {name}; see {log_path}")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise BenchError(f"ngspice wrote no {output} on {name}; see {log_path}")
    return text


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Lines 'name = number' as a dictionary, the last value of each name."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"figure {match[1]} is not a number: {match[2]}") from None
    return figures


def read_wrdata(path, complex_data=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} holds no data")

    names = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not numbers") from None
    if any(len(row) != len(names) for row in rows[1:]) or data.ndim != 2:
        raise BenchError(f"{path} has lines of unequal length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds NaN or infinite values")

    columns = {names[0]: data[:, 0]}
    if complex_data:
        if (len(names) - 1) % 2 or any(names[k] != names[k + 1] for k in range(1, len(names), 2)):
            raise BenchError(f"{path} is not complex data in pairs of columns")
        for k in range(1, len(names), 2):
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
    else:
        for k in range(1, len(names)):
            columns[names[k]] = data[:, k]
    return columns


def column(columns, name, path="the results"):
    if name.lower() not in columns:
        raise BenchError(f"{path}: no vector {name}")
    return columns[name.lower()]


AC_SWEEP = "dec 50 1k 1g"


# ----------------------------------------------------------------------------
# Receiver fixtures
# ----------------------------------------------------------------------------
# The photodiode is a current out of pdi, 5 pF and 100 ohm in series with
# the TIA input. Outputs of the bias cell that a bench does not use are left
# on their own nodes.

PHOTODIODE_F   = 5e-12
PHOTODIODE_OHM = 100
SLICER_LOAD    = "Cslicer out 0 20f"


def photodiode(source="DC 0", node="in"):
    return "\n".join([f"Iph pdi 0 {source}", f"Cpd pdi 0 {PHOTODIODE_F:g}", f"Rpd pdi {node} {PHOTODIODE_OHM:g}"])


def supplies(half_sink="ihalf"):
    return "\n".join(["Vdda vdda 0 {vdd}", "Ibias vdda ibias DC 2u",
                      f"Xbias ibias iref icore irep {half_sink} islc iinj pgate nbias vdda 0 gigrx_bias",
                      "Xref vref iref vdda 0 gigrx_reference"])


def core_fixture(cell="gigrx_tia_core", source="DC 0", probe=False):
    ports = "in vref out icore vdda 0" + " rfp" * probe
    return "\n".join([supplies(), photodiode(source), f"Xdut {ports} {cell}", SLICER_LOAD])


# The receiver fixture takes its instances and wire loads from the top level,
# so every block sees its real neighbours. The injector and the pin buffers
# are left out, which drops well under 1 fF from pd and a buffer input from
# slc. The power-up cell stays in, because it drives the slicer's blanking
# gates, which would float without it, and so does the ambient servo with
# its enable shifter, because it drives the power-up cell's acquired input
# and loads pd. The amb pin follows amb_on (SIGNOFF_AMB_ON), 0 by default.
# The clamp stays in, because it is in the receiver in every state.

TOP_LEVEL       = Path(__file__).resolve().parent.parent / "spice" / "gigrx.spice"
TOP_CELL        = "gigrx"
TOP_INSTANCES   = ("Xbias", "Xref", "Xcore", "Xrep", "Xslc", "Xpwr", "Xclamp", "Xlamb", "Xamb")
ENABLE_INSTANCE = "Xlamb"


def statements_of(text, subckt):
    """Words of every element line inside subckt."""
    lines = text.split("\n")
    statements = _statements(lines)
    start, end = _subckt_range(lines, statements, subckt)
    return [tokens(_joined(lines, statements[k][1])) for k in range(start + 1, end) if statements[k][0] == "code"]


def receiver_fixture(cells_text, probed=None, added=(), source="DC 0", top_text=None, instances=TOP_INSTANCES,
                     ramp_s=None):
    """Bias, reference, core on the photodiode, replica and slicer as wired in the top level.

    probed names the cell whose instance gains the nets in added (the
    probe ports of open_loop). Returns the fixture and, for a probed cell,
    the net of each of its ports by port name. instances may leave one
    out for a model to stand in, and ramp_s ramps the supply and the bias
    current up from zero over that time.
    """
    if top_text is None:
        if not TOP_LEVEL.is_file():
            raise BenchError(f"the top level {TOP_LEVEL} does not exist")
        top_text = TOP_LEVEL.read_text(errors="replace")
    ground = {"vss": "0", "gnd": "0"}
    elements = {words[0].lower(): words for words in statements_of(top_text, TOP_CELL)}

    if ramp_s is None:
        lines = ["Vdda vdda 0 {vdd}", "Ibias vdda ibias DC 2u"]
    else:
        lines = [f"Vdda vdda 0 PWL(0 0 {ramp_s:g} {{vdd}})", f"Ibias vdda ibias PWL(0 0 {ramp_s:g} 2u)"]
    if any(name.lower() == ENABLE_INSTANCE.lower() for name in instances):
        lines += ["Vddd vddd 0 {vddd}", f"Vamb amb_d 0 {{{ambient_enable()} * vddd}}", "Ramb amb_d amb 1k"]
    lines, probed_nets = lines + [photodiode(source, "pd")], {}
    for name in instances:
        words = elements.get(name.lower())
        if words is None:
            raise BenchError(f"the top level holds no instance {name}")
        cell = words[-1]
        nodes = [ground.get(node.lower(), node) for node in words[1:-1]]
        ports = [port.lower() for port in subckt_ports(cells_text, cell)]
        if cell.lower() == (probed or "").lower():
            probed_nets = dict(zip(ports, nodes + list(added)))
            nodes = nodes + list(added)
        if len(nodes) != len(ports):
            raise BenchError(f"{name} in the top level has {len(nodes)} nodes, but {cell} has {len(ports)} ports")
        lines.append(" ".join([name] + nodes + [cell]))
    if probed and not probed_nets:
        raise BenchError(f"the top level holds no instance of {probed}")

    # estimated wire loads
    for words in elements.values():
        if words[0][0].lower() == "c":
            lines.append(" ".join([words[0]] + [ground.get(node.lower(), node) for node in words[1:3]] + words[3:]))
    return "\n".join(lines), probed_nets


# The range switch is driven through its own level shifter from a vddd pin
# source, as in receiver.inc. gain_range comes from the row's at = {...},
# which signoff passes to a command bench as SIGNOFF_GAIN_RANGE.

RANGE_INSTANCES = ("Xlrange", "Xrange")
RANGE_RATIO     = 8


def mode_pin(parameter):
    """The level, 0 or 1, of a mode pin that a row sets through its deck parameter."""
    variable = f"SIGNOFF_{parameter.upper()}"
    value = os.environ.get(variable, "0").strip() or "0"
    try:
        selected = float(value)
    except ValueError:
        raise BenchError(f"{variable} is {value!r}, not 0 or 1") from None
    if selected not in (0, 1):
        raise BenchError(f"{variable} is {value}, not 0 or 1")
    return int(selected)


def gain_range():
    return mode_pin("gain_range")


def ambient_enable():
    return mode_pin("amb_on")


def range_fixture(selected, nets=None, top_text=None, supply=True):
    """The range switch and its level shifter as wired in the top level, with the range pin at selected.

    nets renames top-level nets for this fixture, for example out to the
    loop probe's RF side, so that the probe opens RF2 as well as RF.
    supply leaves out the vddd source where the receiver fixture has one.
    """
    if top_text is None:
        top_text = TOP_LEVEL.read_text(errors="replace")
    renamed = {"vss": "0", "gnd": "0", **{key.lower(): value for key, value in (nets or {}).items()}}
    elements = {words[0].lower(): words for words in statements_of(top_text, TOP_CELL)}
    lines = ["Vddd vddd 0 {vddd}"] * supply + [f"Vrange range_d 0 {{{selected} * vddd}}", "Rrange range_d range 1k"]
    for name in RANGE_INSTANCES:
        words = elements.get(name.lower())
        if words is None:
            raise BenchError(f"the top level holds no instance {name}")
        lines.append(" ".join([name] + [renamed.get(node.lower(), node) for node in words[1:-1]] + [words[-1]]))
    return "\n".join(lines)


# The whole top cell as the plain decks instantiate it, through the
# receiver's own include with its pin drivers and output loads.

RECEIVER_PINS = TOP_LEVEL.parent.parent / "benches" / "receiver.inc"


def top_fixture(top_path=TOP_LEVEL, source="dc 0", ramp_s=None):
    """The top cell on the photodiode, with its supplies, the bias current and its pins held as in the plain decks."""
    for path in (Path(top_path), RECEIVER_PINS):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if ramp_s is None:
        supply = ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Ibias 0 ibias 2u"]
    else:
        supply = [f"Vdda vdda 0 pwl(0 0 {ramp_s:g} {{vdd}})", f"Vddd vddd 0 pwl(0 0 {ramp_s:g} {{vddd}})",
                  f"Ibias 0 ibias pwl(0 0 {ramp_s:g} 2u)"]
    return "\n".join([f'.include "{top_path}"', *supply, photodiode(source, "pd"), f'.include "{RECEIVER_PINS}"'])


def closed_loop_response(setup, name, text, cell="gigrx_tia_core", sweep=AC_SWEEP, extra="", light=0.0):
    """Frequency and v(out) of the core's closed loop with 1 A AC from the photodiode at a DC photocurrent.

    extra adds fixture lines.
    """
    netlist = setup.folder / f"{name}.cells.spice"
    netlist.write_text(text)
    fixture = "\n".join([core_fixture(cell, source=f"DC {light:g} AC 1"), extra]).strip()
    deck = deck_text(f"gigrx closed loop, {name}", setup.header, netlist,
                     fixture, f"ac {sweep}\nwrdata {name}.txt v(out)")
    run_ngspice(setup.folder, name, deck, [f"{name}.txt"])
    path = setup.folder / f"{name}.txt"
    data = read_wrdata(path, complex_data=True)
    return column(data, "frequency", path), column(data, "v(out)", path)


def probe_sources(driver="out"):
    """Tian's probe at the RF node: voltage in series, current into the RF side."""
    return "\n".join([f"Vprobe rfp {driver} DC 0 AC 1", "Iprobe 0 rfp DC 0 AC 0"])


def tian_control(sweep, prefix, extra="", driver="out"):
    return "\n".join([f"ac {sweep}", f"wrdata {prefix}_v.txt v({driver}) v(rfp) {extra}".rstrip(),
                      "alter vprobe acmag=0", "alter iprobe acmag=1",
                      f"ac {sweep}", f"wrdata {prefix}_i.txt i(vprobe)",
                      "alter vprobe acmag=1", "alter iprobe acmag=0"])


def tian_from_files(folder, prefix, driver="out"):
    voltage = read_wrdata(Path(folder) / f"{prefix}_v.txt", complex_data=True)
    current = read_wrdata(Path(folder) / f"{prefix}_i.txt", complex_data=True)
    frequency = column(voltage, "frequency")
    other = column(current, "frequency")
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9):
        raise BenchError(f"the two injection runs of {prefix} have different frequencies")

    # ngspice counts a source's current from its positive node, here the RF side
    loop = measure.tian_loop_gain(column(voltage, f"v({driver})"), column(voltage, "v(rfp)"), -column(current, "i(vprobe)"))
    return frequency, loop


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def in_run_folder(name):
    """A path as given, or under $SIGNOFF_DIR when it is relative and the run has a folder."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def logic_threshold(given=None):
    """The logic threshold in volts: the one given, or half of $SIGNOFF_VDDD."""
    if given is not None:
        return given
    try:
        return float(os.environ["SIGNOFF_VDDD"]) / 2
    except (KeyError, ValueError):
        raise BenchError("no threshold: give --threshold or set SIGNOFF_VDDD") from None


def main_guard(function):
    """Run a bench's main and turn every refusal into a message and exit code 1."""
    try:
        function()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
