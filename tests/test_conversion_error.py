"""Conversion code error."""

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import conversion_error  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "conversion_error.py"


def read(name):
    return (CASES / name).read_text()


def test_known_input_gives_code_and_error():
    result = conversion_error.report(read("conversion_1023_7.log"))
    assert result["code"] == 1023
    assert result["ideal_lsb"] == pytest.approx(1023.7, abs=1e-3)
    assert result["signed_error_lsb"] == pytest.approx(-0.2, abs=1e-3)
    assert result["error_lsb"] == pytest.approx(0.2, abs=1e-3)


def test_error_sign_follows_code():
    below = conversion_error.report(read("conversion_2048_below.log"))
    above = conversion_error.report(read("conversion_2048_above.log"))
    assert below["signed_error_lsb"] == pytest.approx(-8.0, abs=1e-3)
    assert above["signed_error_lsb"] == pytest.approx(9.0, abs=1e-3)
    assert below["error_lsb"] == pytest.approx(8.0, abs=1e-3)
    assert above["error_lsb"] == pytest.approx(9.0, abs=1e-3)


def test_swapped_levels_are_not_a_small_error():
    values = conversion_error.read_values(read("conversion_1023_7.log"))
    values["col_reset"], values["col_signal"] = values["col_signal"], values["col_reset"]
    code = conversion_error.code_of(values)
    assert abs(conversion_error.error_of(code, conversion_error.ideal_of(values))) > 1000


def test_range_ends_are_clamped():
    assert conversion_error.error_of(4095, 4100.0) == pytest.approx(0.0)
    assert conversion_error.error_of(0, -3.0) == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["conversion_missing_bit.log", "conversion_undecided_bit.log", "conversion_not_valid.log"])
def test_bad_run_fails(name):
    with pytest.raises(conversion_error.MeasurementError):
        conversion_error.report(read(name))


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout


def test_command_prints_figures():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "conversion_1023_7.log")], capture_output=True, text=True)
    assert done.returncode == 0
    assert "code = 1023" in done.stdout
    assert "error_lsb = 0.2000" in done.stdout
