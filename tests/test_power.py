"""Power of one conversion."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import power  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_supplies_give_known_power():
    parts = power.analog_power_uw(power.values_of(read("power_conversion.log"), power.ANALOG))
    assert parts["vdda"] == pytest.approx(264.0, abs=1e-6)
    assert parts["vddd"] == pytest.approx(6.0, abs=1e-6)
    assert parts["vrefp"] == pytest.approx(13.3068, abs=1e-4)


def test_sinking_supply_fails():
    with pytest.raises(power.PowerError):
        power.analog_power_uw(power.values_of(read("power_sinking.log"), power.ANALOG))


def test_missing_value_fails():
    with pytest.raises(power.PowerError):
        power.values_of(read("power_missing.log"), power.ANALOG)


def test_decisions_move_to_first_conversion():
    rows = power.shifted_decisions(read("power_decisions.txt"))
    assert rows[0] == (0.0, 0.0)
    assert rows[1][0] == pytest.approx(0.2e-6)
    assert rows[1][1] == pytest.approx(1.2)
    assert rows[2][0] == pytest.approx(0.4e-6)


def test_garbled_decisions_fail():
    with pytest.raises(power.PowerError):
        power.shifted_decisions(read("power_decisions_garbled.txt"))
