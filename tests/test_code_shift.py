"""Code shift of a delayed control line."""

import pathlib
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import code_shift  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return code_shift.figures((CASES / name).read_text(), name)


def test_shift_has_sign_and_size():
    plain, delayed = read("shift_plain.txt"), read("shift_delayed.txt")
    assert code_shift.shift_of(plain, delayed) == pytest.approx(1.0)
    assert code_shift.shift_of(delayed, plain) == pytest.approx(-1.0)


def test_garbled_run_fails():
    with pytest.raises(code_shift.ShiftError):
        read("shift_garbled.txt")


def test_command_fails_on_large_shift():
    done = subprocess.run([sys.executable, str(SCRIPTS / "code_shift.py"), str(CASES / "shift_plain.txt"),
                           str(CASES / "shift_delayed.txt"), "az"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "NOT within" in done.stdout


def test_command_passes_on_no_shift():
    done = subprocess.run([sys.executable, str(SCRIPTS / "code_shift.py"), str(CASES / "shift_plain.txt"),
                           str(CASES / "shift_plain.txt"), "az"], capture_output=True, text=True)
    assert done.returncode == 0
