"""Tests of the PWL source writer."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_pwl  # noqa: E402


def convert(tmp_path, name):
    output = tmp_path / "wave.inc"
    status = logic_pwl.main([str(CASES / name), str(output)])
    return status, output


def test_levels_follow_vddd(tmp_path):
    status, output = convert(tmp_path, "logic_wave_known.txt")
    assert status == 0
    text = output.read_text()
    assert text.splitlines()[1] == "vdec_wave dec_src 0 pwl("

    # Check times in order and levels as shares of the recording supply
    pairs = re.findall(r"(\S+) \{vddd\*(\S+)\}", text)
    assert [float(time) for time, _ in pairs] == [0.0, 1.0e-6, 1.2e-6, 2.0e-6, 2.2e-6]
    assert [float(share) for _, share in pairs] == [0.0, 0.0, 1.0, 1.0, 0.5]


def test_recorded_decisions_convert(tmp_path):
    status, output = convert(tmp_path, "logic_dec_2630.txt")
    assert status == 0
    assert output.read_text().count("{vddd*1}") == 6


def test_time_going_back_fails(tmp_path):
    status, output = convert(tmp_path, "logic_wave_backwards.txt")
    assert status == 1
    assert not output.exists()


def test_garbled_line_fails(tmp_path):
    status, output = convert(tmp_path, "logic_wave_garbled.txt")
    assert status == 1


def test_level_above_supply_fails(tmp_path):
    status, output = convert(tmp_path, "logic_wave_too_high.txt")
    assert status == 1


def test_missing_file_fails(tmp_path):
    status, output = convert(tmp_path, "logic_wave_absent.txt")
    assert status == 1
