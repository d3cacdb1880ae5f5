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


def test_decisions_keep_their_edges():
    rows = power.decision_points(read("power_decisions.txt"))
    assert rows == [(0.0, 0.0), (1.0e-6, 0.0), (1.0005e-6, 1.2), (1.2e-6, 1.2), (1.2005e-6, 0.0), (5.8e-6, 0.0)]


def test_garbled_decisions_fail():
    with pytest.raises(power.PowerError):
        power.decision_points(read("power_decisions_garbled.txt"))


def test_decisions_start_at_zero():
    rows = power.decision_points("5e-12 0.1\n1e-6 0.1\n6e-6 0.1\n")
    assert rows[0] == (0.0, 0.1)


def test_late_decisions_fail():
    with pytest.raises(power.PowerError):
        power.decision_points("0.2e-6 0\n3e-6 1.2\n6e-6 0\n")


def test_short_decisions_fail():
    with pytest.raises(power.PowerError):
        power.decision_points("0 0\n1e-6 1.2\n2e-6 0\n")


def test_backward_decisions_fail():
    with pytest.raises(power.PowerError):
        power.decision_points("0 0\n3e-6 1.2\n2e-6 0\n6e-6 0\n")


def test_includes_are_read_in(tmp_path):
    (tmp_path / "inner.inc").write_text("* inner\nr1 a b 1k\n")
    (tmp_path / "outer.inc").write_text("* outer\n.include $ROOT/inner.inc\nc1 a 0 1p\n")
    text = power.inlined("x\n.include $ROOT/outer.inc\nsim_args=[\"$ROOT/model.vvp\"]\n", tmp_path)
    assert "r1 a b 1k" in text
    assert "c1 a 0 1p" in text
    assert ".include" not in text
    assert f'"{tmp_path}/model.vvp"' in text


def test_include_that_holds_itself_fails(tmp_path):
    (tmp_path / "loop.inc").write_text(".include $ROOT/loop.inc\n")
    with pytest.raises(power.PowerError):
        power.inlined(".include $ROOT/loop.inc\n", tmp_path)


def test_flat_stretches_and_inner_points_are_dropped():
    points = [(0.0, 0.0), (1e-9, 0.0), (2e-9, 0.0), (3e-9, 0.6), (4e-9, 1.2), (5e-9, 1.2), (6e-9, 1.2)]
    assert power.edges_only(points) == [(0.0, 0.0), (2e-9, 0.0), (4e-9, 1.2), (6e-9, 1.2)]


def test_move_at_the_end_keeps_its_last_point():
    points = [(0.0, 1.2), (1e-9, 1.2), (2e-9, 0.8), (3e-9, 0.3), (4e-9, 0.1)]
    assert power.edges_only(points) == [(0.0, 1.2), (1e-9, 1.2), (4e-9, 0.1)]
