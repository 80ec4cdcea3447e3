# ============================================================================
# test_design.py    sizing of the delay capacitor
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gigrx import design, flatness, spice
from gigrx.spice import BenchError

CASES     = Path(__file__).parent / "cases"
GAIN      = 8.0
POLE      = 2 * math.pi * 190e3
INTRINSIC = 8e-9


def test_solution_is_a_fixed_point():
    solution = design.solve_delay(GAIN, POLE, INTRINSIC)
    assert solution["phi"] == pytest.approx(INTRINSIC * POLE / solution["delta"], rel=1e-9)
    assert solution["delta"] == pytest.approx(0.9 * flatness.delta_star(GAIN, solution["phi"]), rel=1e-9)
    assert solution["tau"] == pytest.approx(solution["delta"] / POLE, rel=1e-12)
    assert solution["tau"] == pytest.approx(45.6e-9, rel=0.01)
    assert 0 < solution["phi"] < 0.25


def test_intrinsic_delay_doubled_moves_the_capacitor():
    per_delay, trial = 3e-6, 150e-15
    single = design.solve_delay(GAIN, POLE, INTRINSIC)
    double = design.solve_delay(GAIN, POLE, 2 * INTRINSIC)
    assert double["phi"] == pytest.approx(2 * single["phi"], rel=0.02)
    single_cd = design.size_capacitor(single["tau"], INTRINSIC, INTRINSIC + trial / per_delay, trial)[1]
    double_cd = design.size_capacitor(double["tau"], 2 * INTRINSIC, 2 * INTRINSIC + trial / per_delay, trial)[1]
    assert single_cd == pytest.approx((single["tau"] - INTRINSIC) * per_delay, rel=1e-9)
    assert double_cd == pytest.approx((double["tau"] - 2 * INTRINSIC) * per_delay, rel=1e-9)
    assert double_cd < 0.85 * single_cd


def test_trial_delay_doubled_halves_the_capacitor():
    target = 45e-9
    _, normal = design.size_capacitor(target, INTRINSIC, INTRINSIC + 40e-9, 150e-15)
    _, doubled = design.size_capacitor(target, INTRINSIC, INTRINSIC + 80e-9, 150e-15)
    assert normal == pytest.approx(150e-15 * 37 / 40, rel=1e-9)
    assert doubled == pytest.approx(normal / 2, rel=1e-9)


def test_swapped_pole_and_delay_refused():
    with pytest.raises(ValueError, match="quarter"):
        design.solve_delay(GAIN, INTRINSIC, POLE)


def test_pole_in_hertz_refused():
    # 2 pi too low a pole asks for 287 ns, more than the tone can measure
    with pytest.raises(ValueError, match="quarter"):
        design.solve_delay(GAIN, POLE / (2 * math.pi), INTRINSIC)


@pytest.mark.parametrize("gain, pole, delay", [
    (math.nan, POLE, INTRINSIC), (GAIN, math.nan, INTRINSIC), (GAIN, POLE, math.nan),
    (-GAIN, POLE, INTRINSIC), (GAIN, -POLE, INTRINSIC), (GAIN, POLE, -481e-9),
    (0, POLE, INTRINSIC), (GAIN, 0, INTRINSIC), (GAIN, POLE, 0), (GAIN, POLE, "8n")])
def test_bad_inputs_refused(gain, pole, delay):
    with pytest.raises(ValueError):
        design.solve_delay(gain, pole, delay)


def test_intrinsic_delay_above_target_refused():
    # 60 ns intrinsic against a 45 ns target puts phi above 1
    with pytest.raises(ValueError, match="phi"):
        design.solve_delay(GAIN, POLE, 60e-9)


def test_trial_without_added_delay_refused():
    with pytest.raises(ValueError):
        design.size_capacitor(45e-9, INTRINSIC, INTRINSIC, 150e-15)
    with pytest.raises(ValueError):
        design.size_capacitor(45e-9, INTRINSIC, INTRINSIC - 1e-9, 150e-15)


def test_refinement_hits_a_curved_delay():
    def delay(cd):
        return INTRINSIC + 0.25e6 * cd - 2e17 * cd**2

    first = (150e-15, delay(150e-15))
    _, linear = design.size_capacitor(45e-9, INTRINSIC, first[1], first[0])
    refined = design.refine_capacitor(45e-9, first, (linear, delay(linear)))
    assert abs(delay(refined) - 45e-9) < 0.25 * abs(delay(linear) - 45e-9)
    with pytest.raises(ValueError):
        design.refine_capacitor(45e-9, (150e-15, 40e-9), (300e-15, 30e-9))


# ----------------------------------------------------------------------------
# Loop figures and capacitor geometry
# ----------------------------------------------------------------------------

def test_loop_parameters_of_one_pole():
    frequency = np.logspace(3, 9, 601)
    loop = GAIN / (1 + 2j * math.pi * frequency / POLE)
    gain, pole = design.loop_parameters(frequency, loop)
    assert gain == pytest.approx(GAIN, rel=1e-4)
    assert pole == pytest.approx(POLE, rel=5e-3)


def test_mim_constants_and_side():
    area, edge = 1.5e-15, 40e-18
    plates = [design.mim_capacitance(side, area, edge) for side in design.MIM_SIDES_UM]
    assert design.mim_constants(*plates) == pytest.approx((area, edge), rel=1e-9)
    assert design.square_side_um(design.mim_capacitance(12.34, area, edge), area, edge) == 12.34
    assert design.square_side_um(150e-15, area, 0) == 10.0


@pytest.mark.parametrize("small, large", [(-1.5e-13, 1.35e-12), (math.nan, 1.35e-12), (1.35e-12, 1.5e-13)])
def test_bad_mim_plates_refused(small, large):
    with pytest.raises(ValueError):
        design.mim_constants(small, large)


# ----------------------------------------------------------------------------
# Tone records
# ----------------------------------------------------------------------------

def write_tone(path, delay, inverted=True):
    time = np.arange(0, design.TONE_PERIODS / design.TONE_HZ, 1e-9)
    phase = 2 * math.pi * design.TONE_HZ
    v_in = 0.62 + 3e-4 * np.sin(phase * time)
    v_out = 0.62 + (-1 if inverted else 1) * 2.8e-3 * np.sin(phase * (time - delay))
    lines = ["time v(in) v(out)"] + [f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, v_in, v_out)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_delay_from_record(tmp_path):
    write_tone(tmp_path / "tone.txt", 8e-9)
    assert design.read_tone_delay(tmp_path, "tone") == pytest.approx(8e-9, rel=1e-3)


def test_tone_without_inversion_refused(tmp_path):
    write_tone(tmp_path / "tone.txt", 8e-9, inverted=False)
    with pytest.raises(ValueError):
        design.read_tone_delay(tmp_path, "tone")


def test_garbled_tone_record_refused(tmp_path):
    write_tone(tmp_path / "tone.txt", 8e-9)
    lines = (tmp_path / "tone.txt").read_text().split("\n")
    lines[500] = lines[500][:12] + " ?"
    (tmp_path / "tone.txt").write_text("\n".join(lines))
    with pytest.raises(BenchError):
        design.read_tone_delay(tmp_path, "tone")
    with pytest.raises(BenchError):
        design.read_tone_delay(tmp_path, "missing")


# ----------------------------------------------------------------------------
# Netlist checks
# ----------------------------------------------------------------------------

def test_design_refuses_a_core_without_its_capacitor(monkeypatch, tmp_path):
    text = spice.remove_instance((CASES / "core_netlist.spice").read_text(), "gigrx_tia_core", "XCD")
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="0 cap_cmim from any net to out"):
        design.Design(spice.setup())


def test_tone_carries_the_light_into_the_transient():
    # a SIN's own offset sets the transient, so a DC value alone would drop the light
    assert design.tone_source() == "DC 0 SIN(0 2e-08 2e+06)"
    assert design.tone_source(1e-6) == "DC 1e-06 SIN(1e-06 2e-08 2e+06)"


def design_on(monkeypatch, tmp_path, receiver):
    (tmp_path / "cells.spice").write_text((CASES / "receiver_cells.spice").read_text())
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = design.Design(spice.setup(), receiver=receiver)
    bench.selected = 0
    return bench


def test_design_solves_the_loop_of_the_receiver(monkeypatch, tmp_path):
    bench = design_on(monkeypatch, tmp_path, receiver=True)
    opened = spice.open_loop(bench.text, "gigrx_tia_core")[0]
    probed = bench.fixture(opened, "DC 0", probe=True)
    assert re.search(r"(?m)^Xcore pd vref out icore vdda 0 rfp gigrx_tia_core$", probed)
    assert re.search(r"(?m)^Xrange pd rfp rng rng_b vdda 0 gigrx_range$", probed)
    for instance in ("Xrep", "Xslc", "Xclamp", "Xamb"):
        assert re.search(rf"(?m)^{instance} ", probed)
    assert re.search(r"(?m)^Rpd pdi pd 100$", probed)
    closed = bench.fixture(bench.text, "DC 0 AC 1")
    assert re.search(r"(?m)^Xrange pd out rng rng_b vdda 0 gigrx_range$", closed)
    assert "v(pd) v(out)" in design.tone_control("tone", bench.input_node)


def test_model_fit_keeps_the_core_alone(monkeypatch, tmp_path):
    bench = design_on(monkeypatch, tmp_path, receiver=False)
    closed = bench.fixture(bench.text, "DC 0 AC 1")
    assert re.search(r"(?m)^Xdut in vref out icore vdda 0 gigrx_tia_core$", closed)
    assert not re.search(r"(?m)^X(rep|slc|clamp|amb) ", closed)
    assert "v(in) v(out)" in design.tone_control("tone", bench.input_node)
