# ============================================================================
# noise.py    input-referred noise budget by block
# ============================================================================

import argparse
import fnmatch
import math
import os
from pathlib import Path

import numpy as np

from . import measure, netlist, spice
from .spice import BenchError

BAND_HZ       = (1e3, 2e6)
BOLTZMANN     = 1.380649e-23
RF_RATIO      = (0.8, 1.25)
SUM_TOLERANCE = 0.01

# ----------------------------------------------------------------------------
# Grouping rules
# ----------------------------------------------------------------------------
# First match wins. A pattern matches an instance path and every device
# below it, so a kit device counts with the instance that places it.

RULES = (
    # instance path           group
    ("xrx.xcore.xrf",          "rf"),
    ("xrx.xcore.xm[12]",       "pair"),
    ("xrx.xcore.xm[34]",       "mirror"),
    ("xrx.xcore.xr1",          "mirror"),
    ("xrx.xcore.xm5",          "delay"),
    ("xrx.xcore.xre",          "delay"),
    ("xrx.xcore.xrc",          "delay"),
    ("xrx.xcore.xcd",          "delay"),
    ("xrx.xcore.dummy",        "pair"),
    ("xrx.xref",               "reference"),
    ("xrx.xbias.xmn[4567]",    "half_peak"),
    ("xrx.xcore.xmt",          "bias"),
    ("xrx.xcore.xmb1",         "bias"),
    ("xrx.xcore.xrb",          "bias"),
    ("xrx.xcore.xcb",          "bias"),
    ("xrx.xbias",              "bias"),
    ("xrx.xrep",               "replica"),
    ("xrx.xslc",               "slicer"),
    ("*",                      "other"),
)

TITLES = {
    "rf":        "RF",
    "pair":      "input pair (M1, M2)",
    "mirror":    "mirror (M3, M4) and R1",
    "delay":     "delay stage (M5, RE, RC, C_D)",
    "reference": "reference (gigrx_reference)",
    "bias":      "bias lines (tail, gigrx_bias)",
    "half_peak": "half-peak source",
    "replica":   "replica (gigrx_tia_replica)",
    "slicer":    "slicer",
    "other":     "other (Rpd, injector, buffers)",
}


def group_of(path):
    """Group of an instance path such as xrx.xcore.xm1.nsg13_lv_nmos."""
    path = path.lower()
    for pattern, group in RULES:
        if pattern == "*":
            return group
        parts = path.split(".")
        for depth in range(1, len(parts) + 1):
            if fnmatch.fnmatchcase(".".join(parts[:depth]), pattern):
                return group
    raise BenchError(f"no grouping rule covers {path}")


def instance_path(vector):
    """Instance path of a per-device noise vector (onoise_n.xrx.xcore.xm1.nsg13_lv_nmos)."""
    name = vector[len("onoise_"):] if vector.startswith("onoise_") else vector
    head, dot, rest = name.partition(".")
    return rest if dot and len(head) == 1 else name


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and columns of the first plot of an ASCII ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text(errors="replace").split("\n")

    header = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key in ("Variables", "Values", "Binary"):
            break
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path} is not an ngspice raw file")
    if key == "Binary":
        raise BenchError(f"{path} is a binary raw file; the bench must set filetype=ascii")
    if key != "Variables":
        raise BenchError(f"{path} has no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} lacks its variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise BenchError(f"{path} holds complex data, not noise densities")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise BenchError(f"{path}: garbled variable line: {line.strip()[:80]}")
        names.append(words[1].lower())
    rest = lines[number + 1 + count:]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise BenchError(f"{path}: the variable list is cut short")

    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise BenchError(f"{path} holds {len(words)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path}: the point numbers are out of order")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return header.get("Plotname", ""), names, table[:, 1:]


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

CORE_PATH = "xrx.xcore"


def named_by_role(path, roles, core=CORE_PATH):
    """A core device's path with its schematic role put in as the instance above it."""
    parts = path.lower().split(".")
    depth = len(core.split("."))
    if ".".join(parts[:depth]) != core or len(parts) <= depth:
        return path
    # elements that are no instance (the sign-off's tie resistors on floating
    # nets of an extraction) keep their path; every instance has a role
    role = roles.get(parts[depth])
    if role is None or role == parts[depth]:
        return path
    return ".".join(parts[:depth] + [role] + parts[depth:])


def device_spectra(names, columns, roles=None):
    """Frequency, input gain and each device's output density.

    ngspice keeps a device's total under its own name and each of its noise
    sources under the name and a suffix, so only names that are not another
    name plus a suffix are counted.
    """
    index = {}
    for k, name in enumerate(names):
        index.setdefault(name, k)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in index:
            raise BenchError(f"the noise plot has no {needed} column")

    frequency = columns[:, index["frequency"]]
    output = columns[:, index["onoise_spectrum"]]
    if np.any(output <= 0):
        raise BenchError("the output noise is zero at some frequency, so no input gain can be taken")
    gain = columns[:, index["inoise_spectrum"]] / output

    devices = {}
    for name, k in index.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name[:n] in index for n in range(len("onoise_") + 1, len(name)) if name[n] == "_"):
            continue
        path = instance_path(name)
        devices[named_by_role(path, roles) if roles else path] = columns[:, k]
    if not devices:
        raise BenchError("the noise plot holds no device contributions; run .noise with a summary count of 1")

    # every source counted exactly once
    total = sum(density**2 for density in devices.values())
    mismatch = np.max(np.abs(total / output**2 - 1))
    if mismatch > SUM_TOLERANCE:
        raise BenchError(f"the device contributions differ from the output noise by up to {100 * mismatch:.1f}%")
    return frequency, gain, devices


def budget(names, columns, band=BAND_HZ, roles=None):
    """Input-referred rms current of each group and of each device over band."""
    frequency, gain, devices = device_spectra(names, columns, roles)
    per_device = {path: measure.rms_in_band(frequency, density * gain, *band)
                  for path, density in devices.items()}
    groups = {group: 0.0 for group in TITLES}
    for path, value in per_device.items():
        groups[group_of(path)] += value**2
    groups = {group: math.sqrt(power) for group, power in groups.items()}
    total = math.sqrt(sum(value**2 for value in per_device.values()))
    return groups, total, per_device


def resistor_ratio(names, columns, path, resistance, temperature_c, roles=None):
    """A resistor's input-referred density at the lowest frequency against sqrt(4kT/R).

    A resistor drawn as segments in series is taken whole, its segments'
    densities added as powers.
    """
    resistance = measure.positive_number("resistance", resistance)
    kelvin = measure.finite_number("temperature", temperature_c) + 273.15
    frequency, gain, devices = device_spectra(names, columns, roles)
    found = [name for name in devices if name == path or name.startswith(path + ".")]
    if not found:
        raise BenchError(f"the noise plot holds no device under {path}")
    density = math.sqrt(sum(float(devices[name][0]) ** 2 for name in found))
    return density * float(gain[0]) / math.sqrt(4 * BOLTZMANN * kelvin / resistance)


def core_roles_of(cells_path):
    """Roles of the core's devices from the netlist that a run simulated."""
    cells_path = Path(cells_path)
    if not cells_path.is_file():
        raise BenchError(f"{cells_path} does not exist")
    roles = netlist.core_roles(cells_path.read_text(errors="replace"))
    return {name.lower(): role for name, role in roles.items()}


def spectra(path):
    plot, names, columns = read_raw(path)
    if plot != "Noise Spectral Density Curves":
        raise BenchError(f"{path} holds the plot '{plot}', not the noise spectra")
    return names, columns


# ----------------------------------------------------------------------------
# Bench figures and table
# ----------------------------------------------------------------------------

def bench_figures(spectra_path, rf_path, temperature_c, cells_path):
    """Grouped budget and the RF check of one tia_noise run."""
    names, columns = spectra(spectra_path)
    roles = core_roles_of(cells_path)
    if not Path(rf_path).is_file():
        raise BenchError(f"{rf_path} does not exist")
    logged = spice.read_figures(Path(rf_path).read_text(errors="replace"))
    if "rf_ohm" not in logged:
        raise BenchError(f"{rf_path} holds no rf_ohm figure")

    groups, total, _ = budget(names, columns, roles=roles)
    # RF's noise current also enters the output node, where the delay stage's
    # output resistance adds to it, so the ratio sits a few percent above one.
    ratio = resistor_ratio(names, columns, "xrx.xcore.xrf", logged["rf_ohm"], temperature_c, roles)
    if not RF_RATIO[0] <= ratio <= RF_RATIO[1]:
        raise BenchError(f"RF's noise is {ratio:.3f} times sqrt(4kT/R) at the lowest frequency; "
                         "the resistor model's noise is not being simulated")
    figures = {f"budget_{group}_a": value for group, value in groups.items()}
    figures.update(budget_total_a=total, rf_noise_ratio=ratio)
    return figures


POINTS = (("decision", "noise_decision.raw"), ("out", "noise_out.raw"))


def simple_table(header, rows):
    widths = [max(len(row[k]) for row in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def table(folders, devices=0):
    """reStructuredText tables of the grouped budget and of the largest devices of each run."""
    heads, budgets, largest = [], [], []
    for folder in folders:
        folder = Path(folder)
        for point, name in POINTS:
            groups, total, per_device = budget(*spectra(folder / name), roles=core_roles_of(folder / "cells.spice"))
            heads.append(f"{folder.name} {point}")
            budgets.append(dict(groups, total=total))
            largest.append(sorted(per_device.items(), key=lambda item: -item[1])[:devices])

    rows = [[TITLES.get(group, "total")] + [f"{values[group] * 1e9:.3f}" for values in budgets]
            for group in list(TITLES) + ["total"]]
    text = simple_table(["contribution (nA rms)"] + heads, rows)
    if devices:
        rows = [[head, f"{rank + 1}", path, f"{value * 1e9:.3f}"]
                for head, found in zip(heads, largest) for rank, (path, value) in enumerate(found)]
        text += "\n\n" + simple_table(["run", "rank", "device", "nA rms"], rows)
    return text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m gigrx.noise", description="input-referred noise budget by block")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="figures of one tia_noise run; relative paths are taken in $SIGNOFF_DIR")
    bench.add_argument("--spectra", default="noise_decision.raw")
    bench.add_argument("--rf", default="rf_ohm.txt", help="file of the rf_ohm figure, apart from the simulator's notes")
    bench.add_argument("--cells", default="cells.spice", help="the netlist that the run simulated")
    bench.add_argument("--temp", type=float, help="degrees C; default $SIGNOFF_TEMP")
    report = commands.add_parser("table", help="budget table of several tia_noise run folders")
    report.add_argument("folders", nargs="+", type=Path)
    report.add_argument("--devices", type=int, default=0, help="also list this many of the largest devices of each run")
    options = parser.parse_args()

    if options.command == "table":
        print(table(options.folders, options.devices))
        return
    temperature = options.temp
    if temperature is None:
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("no temperature: give --temp or set SIGNOFF_TEMP") from None
    spice.print_figures(bench_figures(spice.in_run_folder(options.spectra), spice.in_run_folder(options.rf), temperature,
                                      spice.in_run_folder(options.cells)))


if __name__ == "__main__":
    spice.main_guard(main)
