# ============================================================================
# test_model.py    Verilog-A TIA and the figures that set it
# ============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gigrx import measure, modelfit, spice
from gigrx.spice import BenchError

ROOT   = Path(__file__).parent.parent
SOURCE = ROOT / "model" / "gigrx_tia.va"

DARK = {"g_loop": 26.0, "p1_hz": 124e3, "rf_ohm": 163e3, "tau_i_s": 6e-9,
        "stage_tau_a_s": 1e-9, "stage_lag_s": 15e-9, "v_os_v": 16e-3}

# the lit point equal to the dark one leaves the model linear
FIGURES = dict(DARK, g_loop_lit=26.0, p1_lit_hz=124e3, tau_i_lit_s=6e-9, stage_tau_a_lit_s=1e-9,
               stage_lag_lit_s=15e-9, level_dark_v=15.5e-3, level_lit_v=0.17)

# a lit point with every parameter apart from the dark one
LIT = dict(FIGURES, g_loop_lit=19.0, p1_lit_hz=150e3, tau_i_lit_s=4.5e-9, stage_tau_a_lit_s=2e-9,
           stage_lag_lit_s=9e-9)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_input_capacitance_puts_the_pole_at_p1():
    pole = 2 * math.pi * 124e3
    capacitance = modelfit.input_capacitance(pole, 163e3)
    assert 1 / (163e3 * (5e-12 + capacitance)) == pytest.approx(pole, rel=1e-12)
    assert capacitance == pytest.approx(2.874e-12, rel=1e-3)


@pytest.mark.parametrize("pole, resistance", [(2 * math.pi * 300e3, 163e3), (2 * math.pi * 124e3, 400e3),
                                              (124e3, math.nan), (-1.0, 163e3)])
def test_input_capacitance_refused(pole, resistance):
    with pytest.raises(ValueError):
        modelfit.input_capacitance(pole, resistance)


def test_model_card_scales_each_figure():
    card = modelfit.model_card(FIGURES)
    values = dict(word.split("=") for word in card.split()[3:])
    assert card.startswith(".model gigrx_tia_fit gigrx_tia ")
    assert float(values["p1"]) == pytest.approx(2 * math.pi * 124e3, rel=1e-5)
    assert float(values["tau_s"]) == pytest.approx(15e-9, rel=1e-5)
    assert float(values["tau_a"]) == pytest.approx(1e-9, rel=1e-5)
    assert float(values["tau_i"]) == pytest.approx(6e-9, rel=1e-5)
    assert float(values["g"]) == 26.0 and float(values["rf"]) == 163e3 and float(values["c_pd"]) == 5e-12
    assert float(values["v_os"]) == 16e-3


def test_model_card_refuses_a_missing_or_bad_figure():
    with pytest.raises(BenchError, match="stage_lag_s"):
        modelfit.model_card({name: value for name, value in FIGURES.items() if name != "stage_lag_s"})
    with pytest.raises(ValueError):
        modelfit.model_card(dict(FIGURES, tau_i_s=math.nan))


def test_input_offset_of_the_dark_level():
    assert modelfit.input_offset(15.5e-3, 26.4) == pytest.approx(15.5e-3 * 27.4 / 26.4, rel=1e-12)
    assert modelfit.input_offset(-15.5e-3, 26.4) < 0
    with pytest.raises(ValueError):
        modelfit.input_offset(15.5e-3, 0)


def write_sweep(path, first="0.00000000e+00", out="4.50247103e-01", lit="6.05788248e-01"):
    path.write_text(" i-sweep v(out) v(vref)\n"
                    f" {first} {out} 4.34713987e-01\n"
                    " 5.00000000e-07 5.28000000e-01 4.34713900e-01\n"
                    f" 1.00000000e-06 {lit} 4.34713780e-01\n")


def test_levels_from_the_sweep(tmp_path):
    write_sweep(tmp_path / "levels.txt")
    dark, lit = modelfit.read_levels(tmp_path / "levels.txt")
    assert dark == pytest.approx(15.533e-3, rel=1e-4)
    assert lit == pytest.approx(0.171074468, rel=1e-6)


@pytest.mark.parametrize("first, out, lit", [("1.00000000e-07", "4.50247103e-01", "6.05788248e-01"),
                                             ("0.00000000e+00", "4.502x7103e-01", "6.05788248e-01"),
                                             ("0.00000000e+00", "6.05788248e-01", "4.50247103e-01")])
def test_levels_refuse_a_bad_sweep(tmp_path, first, out, lit):
    # a sweep not from dark, a garbled value, and an output that falls with light
    write_sweep(tmp_path / "levels.txt", first, out, lit)
    with pytest.raises(BenchError):
        modelfit.read_levels(tmp_path / "levels.txt")


def test_levels_need_the_lit_point(tmp_path):
    write_sweep(tmp_path / "levels.txt")
    with pytest.raises(BenchError, match="no point at 2e-06"):
        modelfit.read_levels(tmp_path / "levels.txt", light=2e-6)


def test_lit_figures_take_names_of_their_own():
    found = {"g_loop": 1, "p1_hz": 2, "tau_i_s": 3, "stage_tau_a_s": 4, "stage_lag_s": 5, "stage_change_db": 6,
             "stage_fit_deg": 7}
    assert modelfit.lit_names(found) == {"g_loop_lit": 1, "p1_lit_hz": 2, "tau_i_lit_s": 3, "stage_tau_a_lit_s": 4,
                                         "stage_lag_lit_s": 5, "stage_change_lit_db": 6, "stage_fit_lit_deg": 7}
    assert {figure for _, figure, _ in modelfit.PARAMETERS} <= set(FIGURES)


# ----------------------------------------------------------------------------
# Feedback resistor from the loop run
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 9, 301)


# RF, the photodiode's series resistance as the input node shares it, and
# the input capacitance with a 10 Gohm leakage
def load(resistance=163e3, capacitance=5.4e-12, leakage=10e9):
    node = 1 / (1 / leakage + 2j * math.pi * FREQUENCY * capacitance)
    return resistance + 86 + node


def test_feedback_resistance_despite_the_leakage():
    assert modelfit.feedback_resistance(FREQUENCY, load(), 2 * math.pi * 124e3) == pytest.approx(163086, rel=1e-4)
    assert modelfit.feedback_resistance(FREQUENCY, load(81.5e3), 2 * math.pi * 248e3) == pytest.approx(81586, rel=1e-4)


def test_feedback_resistance_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        modelfit.feedback_resistance(FREQUENCY, load(), 2 * math.pi * 2e9)
    impedance = load()
    impedance[40] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        modelfit.feedback_resistance(FREQUENCY, impedance, 2 * math.pi * 124e3)
    with pytest.raises(ValueError):
        modelfit.feedback_resistance(FREQUENCY, -load(), 2 * math.pi * 124e3)


def write_loop_record(path, impedance, columns=("v(out)", "v(rfp)", "i(vprobe)")):
    # 1 V across the probe drives -i(vprobe) into RF
    vectors = {"v(out)": np.zeros_like(impedance), "v(rfp)": np.ones_like(impedance), "i(vprobe)": -1 / impedance}
    rows = [" ".join(["frequency"] + [name for name in columns for _ in range(2)])]
    for k, frequency in enumerate(FREQUENCY):
        rows.append(" ".join([f"{frequency:.9e}"] + [f"{part:.9e}" for name in columns
                                                     for part in (vectors[name][k].real, vectors[name][k].imag)]))
    path.write_text("\n".join(rows) + "\n")


def test_load_impedance_from_the_loop_record(tmp_path):
    write_loop_record(tmp_path / "open_loop_v.txt", load())
    frequency, impedance = modelfit.load_impedance(tmp_path, "open_loop")
    assert np.allclose(frequency, FREQUENCY) and np.allclose(impedance, load(), rtol=1e-6)


def test_load_impedance_needs_the_probe_current(tmp_path):
    write_loop_record(tmp_path / "open_loop_v.txt", load(), columns=("v(out)", "v(rfp)"))
    with pytest.raises(BenchError, match="i\\(vprobe\\)"):
        modelfit.load_impedance(tmp_path, "open_loop")
    with pytest.raises(BenchError):
        modelfit.load_impedance(tmp_path, "missing")


# ----------------------------------------------------------------------------
# Compiled models from the configuration
# ----------------------------------------------------------------------------

def test_configured_osdi_leaves_the_kit_out(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi /kit/psp103.osdi\nosdi '/project/build/model/gigrx_tia.osdi'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spice.configured_osdi() == [Path("/project/build/model/gigrx_tia.osdi")]
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "missing"))
    assert spice.configured_osdi() == []


def test_missing_compiled_model_refused(tmp_path):
    with pytest.raises(BenchError, match="make build"):
        spice.run_ngspice(tmp_path, "empty", "* empty\n.end\n", osdi=[tmp_path / "missing.osdi"])


# ----------------------------------------------------------------------------
# Verilog-A model in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "gigrx_tia.osdi")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "gigrx_tia.osdi"


def forward_deck(figures, control, input_v=0.0, extra=""):
    return "\n".join(["* forward amplifier of the model", modelfit.model_card(figures) + extra,
                      "Vref vref 0 DC 0.6", f"Vin in vref DC {input_v:g} AC 1 SIN(0 1m 2meg)",
                      "Ntia in vref out gigrx_tia_fit",
                      ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""])


def expected_forward(figures, frequency, point=""):
    s = 2j * math.pi * np.asarray(frequency)

    def pade(tau):
        return (1 - s * tau / 2) / (1 + s * tau / 2)

    return (-figures[f"g_loop{point}"] * pade(figures[f"tau_i{point}_s"]) * pade(figures[f"stage_tau_a{point}_s"])
            / (1 + s * figures[f"stage_lag{point}_s"]))


@pytest.mark.parametrize("point, level", [("", "level_dark_v"), ("_lit", "level_lit_v")])
def test_model_follows_the_output_level(compiled, tmp_path, point, level):
    # The input offset that puts the output at the fitted level makes x = 0
    # or 1. A tau_level of 1 s leaves the level's own slope below 1 Hz.
    input_v = LIT["v_os_v"] - LIT[level] / LIT[f"g_loop{point}"]
    deck = forward_deck(LIT, "ac dec 20 1k 1g\nwrdata forward.txt v(out) i(vin)", input_v, " tau_level=1")
    spice.run_ngspice(tmp_path, "forward", deck, ["forward.txt"], osdi=[compiled])
    data = spice.read_wrdata(tmp_path / "forward.txt", complex_data=True)
    frequency = data["frequency"]
    assert np.allclose(data["v(out)"], expected_forward(LIT, frequency, point), rtol=1e-4, atol=1e-9)

    # the lit input capacitance, whose pole differs by a fifth from the dark one
    capacitance = modelfit.input_capacitance(2 * math.pi * LIT[f"p1{point}_hz"], LIT["rf_ohm"])
    assert np.allclose(-data["i(vin)"], 2j * math.pi * frequency * capacitance, rtol=1e-4)


def test_forward_response_of_the_model(compiled, tmp_path):
    deck = forward_deck(FIGURES, "ac dec 20 1k 1g\nwrdata forward.txt v(out) i(vin)")
    spice.run_ngspice(tmp_path, "forward", deck, ["forward.txt"], osdi=[compiled])
    data = spice.read_wrdata(tmp_path / "forward.txt", complex_data=True)
    frequency = data["frequency"]
    assert np.allclose(data["v(out)"], expected_forward(FIGURES, frequency), rtol=1e-6, atol=1e-9)

    # the input draws the current of c_in alone, counted out of the source's positive node
    capacitance = modelfit.input_capacitance(2 * math.pi * FIGURES["p1_hz"], FIGURES["rf_ohm"])
    assert np.allclose(-data["i(vin)"], 2j * math.pi * frequency * capacitance, rtol=1e-6)


def test_delay_of_the_model_in_transient(compiled, tmp_path):
    deck = forward_deck(FIGURES, "tran 0.2n 6u 0 0.2n\nwrdata tone.txt v(in) v(out)")
    spice.run_ngspice(tmp_path, "tone", deck, ["tone.txt"], osdi=[compiled])
    data = spice.read_wrdata(tmp_path / "tone.txt")
    keep = data["time"] >= 3e-6
    delay = measure.tone_delay(data["time"][keep], data["v(in)"][keep], -data["v(out)"][keep], 2e6)
    expected = -np.angle(-expected_forward(FIGURES, [2e6]))[0] / (2 * math.pi * 2e6)
    assert delay == pytest.approx(expected, rel=0.01)
    assert 20e-9 < delay < 23e-9


def test_model_refuses_a_pole_below_rf_and_the_photodiode(compiled, tmp_path):
    deck = forward_deck(dict(FIGURES, p1_hz=124e3), "op\nwrdata op.txt v(out)")
    deck = deck.replace("rf=163000", "rf=400000")
    with pytest.raises(BenchError):
        spice.run_ngspice(tmp_path, "refused", deck, ["op.txt"], osdi=[compiled])
