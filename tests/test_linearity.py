"""Parameters of one linearity sample."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_blocks  # noqa: E402
import linearity  # noqa: E402

BANK = {"c_group": [320e-15] * 16, "c_unit": 20e-15, "r_segment": [4e3] * 16}
COLUMN = {"c_p": 247e-15, "inp_gain": 0.93, "a_bend": [(-0.01, 0.0), (0.5, -150e-6), (0.995, 0.0)],
          "inp_bend": [(-0.01, 0.0), (0.5, -600e-6), (0.995, 0.0)], "coarse_residual": 0.0014, "tap_residual": 0.006,
          "preamp_gain": -16.5, "c_a": 5.4e-12}


def test_sample_carries_its_own_column_and_holds_only_the_offsets():
    print("test_linearity: building one sample's parameters")
    parameters = linearity.sample_parameters(ROOT, BANK, COLUMN)
    assert parameters["vrefp"] == column_blocks.deck_param(ROOT / "benches" / "vrefp.inc", "vrefp")
    assert parameters["c_p"] == 247e-15
    assert parameters["inp_gain"] == 0.93
    assert parameters["a_bend"] == COLUMN["a_bend"]
    assert parameters["coarse_residual"] == 0.0014
    assert parameters["tap_residual"] == 0.006
    assert parameters["offset"] == 0.0
    assert parameters["sh_injection"] == 0.0


def test_sample_parameters_read_back():
    text = column_blocks.parameter_lines(linearity.sample_parameters(ROOT, BANK, COLUMN))
    assert column_blocks.read_parameter_lines(text)["a_bend"] == COLUMN["a_bend"]


def test_sample_without_a_residual_fails():
    column = {name: value for name, value in COLUMN.items() if name != "tap_residual"}
    with pytest.raises(KeyError):
        linearity.sample_parameters(ROOT, BANK, column)


def deck_times():
    text = (ROOT / "benches" / "column_linearity.sp").read_text()
    return {name: float(value) * 1e-9 for name, value in re.findall(r"\b(t_\w+)=(\d+)n\b", text)}


@pytest.mark.parametrize("name, deck, offset", [
    ("COLUMN_AUTOZERO", "t_open", -1e-9), ("COLUMN_SWEEP_START", "t_sweep", 5e-9), ("COLUMN_COARSE_STEP", "t_coarse", 0.0),
    ("COLUMN_TAP_STEP", "t_tap", 0.0)])
def test_reading_instants_follow_the_deck(name, deck, offset):
    times = deck_times()
    print(f"test_linearity: {name} against {deck} of the column deck")
    assert getattr(column_blocks, name) == pytest.approx(times[deck] + offset, abs=1e-12)


def test_sweep_window_ends_with_the_ramp():
    times = deck_times()
    assert column_blocks.COLUMN_SWEEP_END == pytest.approx(times["t_sweep"] + times["t_ramp"], abs=1e-12)
