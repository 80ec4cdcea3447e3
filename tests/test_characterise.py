# ============================================================================
# test_characterise.py    decoded range from synthetic sweep folders
# ============================================================================

import pytest

from gigrx import characterise
from gigrx.spice import BenchError

GOOD = "errors = 0\nbits = 64\nduty_error_ui = 0.02\nlatency_s = 9e-08\n"


def figures(errors=0, duty=0.02):
    return {"errors": errors, "bits": 64, "duty_error_ui": duty}


def write_sweep(folder, corner, parameter, logs, settings=""):
    for name, text in logs.items():
        run = folder / f"{corner}_{settings}{parameter}_{name}"
        run.mkdir()
        if text is not None:
            (run / "post.log").write_text(text)


@pytest.mark.parametrize("text, value", [("0.55u", 0.55e-6), ("2u", 2e-6), ("1.5e-6", 1.5e-6), ("100n", 1e-7),
                                         ("1meg", 1e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert characterise.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "1.2.3u"])
def test_bad_spice_numbers(text):
    with pytest.raises(BenchError):
        characterise.spice_number(text)


def test_range_stops_at_the_first_failure_each_way():
    runs = {0.5e-6: "error: rx never rises after the pattern starts", 0.6e-6: figures(), 0.8e-6: figures(),
            1e-6: figures(), 2e-6: figures(duty=0.1), 2.5e-6: figures(duty=0.48), 3e-6: figures()}
    found = characterise.decoded_range(runs)
    assert found == {"least_a": 0.6e-6, "failed_below_a": 0.5e-6, "greatest_a": 2e-6, "failed_above_a": 2.5e-6}


def test_range_in_either_order_of_the_runs():
    runs = {3e-6: figures(errors=6), 1e-6: figures(), 0.7e-6: figures(errors=1), 0.9e-6: figures(), 1.5e-6: figures()}
    backwards = dict(reversed(list(runs.items())))
    assert characterise.decoded_range(runs) == characterise.decoded_range(backwards)
    assert characterise.decoded_range(runs)["least_a"] == 0.9e-6
    assert characterise.decoded_range(runs)["greatest_a"] == 1.5e-6


def test_range_to_the_ends_of_the_sweep():
    found = characterise.decoded_range({0.6e-6: figures(), 1e-6: figures(), 4e-6: figures()})
    assert found["failed_below_a"] is None and found["failed_above_a"] is None
    assert (found["least_a"], found["greatest_a"]) == (0.6e-6, 4e-6)


def test_duty_at_the_limit_decodes_and_beyond_it_not():
    assert characterise.decoded(figures(duty=0.15))
    assert not characterise.decoded(figures(duty=0.151))


@pytest.mark.parametrize("runs", [{0.6e-6: figures()}, {1e-6: figures(errors=1), 2e-6: figures()}])
def test_range_needs_a_decoded_reference(runs):
    with pytest.raises(BenchError):
        characterise.decoded_range(runs)


def test_largest_ambient():
    runs = {0: figures(), 0.1e-6: figures(), 0.2e-6: figures(duty=0.2), 0.3e-6: figures()}
    assert characterise.largest_passing(runs) == 0.1e-6
    with pytest.raises(BenchError):
        characterise.largest_passing({0.1e-6: "error: rx is high when the pattern starts"})


def test_sweep_reads_runs_and_refusals(tmp_path):
    write_sweep(tmp_path, "tt", "peak", {"0.5u": "error: rx never rises after the pattern starts\n", "1u": GOOD,
                                         "2u": GOOD.replace("0.02", "0.2")})
    write_sweep(tmp_path, "ss_cold", "peak", {"1u": GOOD})
    runs = characterise.sweep(tmp_path, "tt", "peak")
    assert set(runs) == {0.5e-6, 1e-6, 2e-6}
    assert runs[0.5e-6].startswith("error:")
    assert runs[2e-6]["duty_error_ui"] == pytest.approx(0.2)


@pytest.mark.parametrize("logs", [{"1u": None}, {"1u": "errors = 0\nbits = 64\n"}, {"1u": "errors = x\n"}])
def test_sweep_refuses_runs_it_cannot_judge(tmp_path, logs):
    write_sweep(tmp_path, "tt", "peak", logs)
    with pytest.raises(BenchError):
        characterise.sweep(tmp_path, "tt", "peak")


def test_sweep_needs_the_corner(tmp_path):
    write_sweep(tmp_path, "tt", "peak", {"1u": GOOD})
    with pytest.raises(BenchError):
        characterise.sweep(tmp_path, "ff_hot", "peak")


def test_sweep_reads_runs_with_fixed_settings(tmp_path):
    write_sweep(tmp_path, "ss_cold", "peak", {"6e-06": GOOD, "5e-05": GOOD.replace("0.02", "0.3")},
                settings="gain_range_1.0_")
    write_sweep(tmp_path, "ss_hot", "peak", {"6e-06": "error: rx never rises after the pattern starts\n"},
                settings="gain_range_1.0_")
    runs = characterise.sweep(tmp_path, "ss_cold", "peak")
    assert set(runs) == {6e-6, 50e-6}
    assert runs[50e-6]["duty_error_ui"] == pytest.approx(0.3)
    assert characterise.decoded_range(runs, 6e-6)["failed_above_a"] == 50e-6


def test_sweep_refuses_two_runs_of_one_value(tmp_path):
    write_sweep(tmp_path, "tt", "peak", {"1u": GOOD})
    write_sweep(tmp_path, "tt", "peak", {"1e-06": GOOD}, settings="amb_on_1.0_")
    with pytest.raises(BenchError):
        characterise.sweep(tmp_path, "tt", "peak")
