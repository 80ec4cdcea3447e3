# ============================================================================
# make_noise_cases.py    writes the noise budget's test spectra
# ============================================================================

import math
import sys
from pathlib import Path

FREQUENCY = [957.3 * 10 ** (k / 10) for k in range(35)]

# flat input-referred densities (A/rtHz) behind a gain that rises with frequency
INPUT = {
    "onoise_n.xrx.xcore.xrf.nr1":          3e-13,
    "onoise_n.xrx.xcore.xm1.nsg13_lv_nmos": 4e-13,
    "onoise_n.xrx.xrep.xm4.nsg13_lv_pmos":  5e-13,
    "onoise_rpd":                           1e-13,
}

# a device's own sources, as shares of its total power
SOURCES = {"onoise_n.xrx.xcore.xm1.nsg13_lv_nmos": {"_flicker": 0.36, "_idid": 0.64}}


def gain(frequency):
    return 1e5 * (1 + frequency / 1e6)


def columns():
    table = {"frequency": FREQUENCY}
    table["inoise_spectrum"] = [math.sqrt(sum(value**2 for value in INPUT.values()))] * len(FREQUENCY)
    for name, density in INPUT.items():
        table[name] = [density * gain(f) for f in FREQUENCY]
        for suffix, share in SOURCES.get(name, {}).items():
            table[name + suffix] = [math.sqrt(share) * value for value in table[name]]
    table["onoise_spectrum"] = [table["inoise_spectrum"][0] * gain(f) for f in FREQUENCY]
    return table


def raw(table, plot="Noise Spectral Density Curves"):
    names = list(table)
    lines = ["Title: test spectra written by tests/cases/make_noise_cases.py",
             f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'density'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{table[names[0]][point]:.15e}")
        lines += [f"\t{table[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# the same spectra with the core's devices named as in the layout extraction
# (tests/cases/noise_core_extracted.spice), RF in two segments of equal noise
EXTRACTED = {"onoise_n.xrx.xcore.xrf.nr1": ("onoise_n.xrx.xcore.x3.nr1", "onoise_n.xrx.xcore.x4.nr1"),
             "onoise_n.xrx.xcore.xm1.nsg13_lv_nmos": ("onoise_n.xrx.xcore.x7.nsg13_lv_nmos",)}


def extracted(table):
    renamed = {}
    for name, values in table.items():
        base = next((key for key in EXTRACTED if name == key or (name.startswith(key + "_") and key != name)), None)
        if base is None:
            renamed[name] = values
            continue
        parts = EXTRACTED[base]
        for part in parts:
            renamed[part + name[len(base):]] = [value / math.sqrt(len(parts)) for value in values]
    return renamed


def write(folder):
    folder = Path(folder)
    table = columns()
    (folder / "noise_known.raw").write_text(raw(table))
    (folder / "noise_extracted.raw").write_text(raw(extracted(table)))

    (folder / "noise_missing_column.raw").write_text(raw({k: v for k, v in table.items() if k != "inoise_spectrum"}))

    garbled = raw(table).split("\n")
    garbled[40] = "\t3.1e-08x"
    (folder / "noise_garbled.raw").write_text("\n".join(garbled))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_noise_cases.py FOLDER")
    write(sys.argv[1])
