"""DNL and INL from code transitions."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import transfer_linearity  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
CODES = 16


def report(name):
    print(f"test_transfer_linearity: reading {name}")
    dnl, inl = transfer_linearity.profile(transfer_linearity.read_transitions((CASES / name).read_text(), CODES))
    dnl_index, dnl_value = transfer_linearity.worst(dnl)
    inl_index, inl_value = transfer_linearity.worst(inl)
    return dnl_index + 1, dnl_value, inl_index + 1, inl_value


def test_one_late_transition_gives_known_dnl_and_inl():
    # transition 8 half an LSB late: code 7 is 1.5 LSB wide, code 8 is 0.5
    assert report("linearity_known.txt") == (7, pytest.approx(0.5, abs=1e-12), 8, pytest.approx(0.5, abs=1e-12))


def test_worst_is_found_after_a_smaller_one():
    assert report("linearity_worst_late.txt") == (11, pytest.approx(-0.6, abs=1e-12), 12, pytest.approx(-0.6, abs=1e-12))


def test_worst_is_found_before_a_smaller_one():
    assert report("linearity_worst_early.txt") == (3, pytest.approx(-0.6, abs=1e-12), 4, pytest.approx(-0.6, abs=1e-12))


def test_missing_code_reads_minus_one():
    assert report("linearity_missing_code.txt") == (5, pytest.approx(-1.0, abs=1e-12), 6, pytest.approx(-1.0, abs=1e-12))


def test_gain_and_offset_drop_out_of_the_end_point_fit():
    code, dnl, _, inl = report("linearity_scaled.txt")
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_report_counts_a_missing_code():
    text = "".join(f"{k} {k}\n" for k in range(1, 4096)).replace("\n501 501\n", "\n501 500\n")
    result = transfer_linearity.report(text)
    assert result["missing_codes"] == 1
    assert result["dnl_code"] == 500
    assert result["dnl_signed_lsb"] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("name", ["linearity_gap.txt", "linearity_garbled.txt", "linearity_short.txt"])
def test_missing_or_garbled_transitions_fail(name):
    with pytest.raises(transfer_linearity.LinearityError):
        report(name)


def test_empty_input_fails():
    with pytest.raises(transfer_linearity.LinearityError):
        transfer_linearity.report("")


def test_falling_end_points_fail():
    with pytest.raises(transfer_linearity.LinearityError):
        transfer_linearity.profile([3.0, 2.0, 1.0])
