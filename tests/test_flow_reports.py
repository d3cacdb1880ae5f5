"""Slack and violations read from the flow's reports."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_reports  # noqa: E402


def reordered(tmp_path, name, order):
    text = (CASES / name).read_text()
    head, *blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    path = tmp_path / name
    path.write_text(head + "".join(blocks[index] for index in order))
    return path


def test_known_slacks():
    setup, hold = flow_reports.worst_slacks(CASES / "flow_corner_slow.rpt", "slow")
    assert setup == pytest.approx(3.348)
    assert hold == pytest.approx(0.391)


def test_negative_slacks_stay_negative():
    setup, hold = flow_reports.worst_slacks(CASES / "flow_corner_fast_violated.rpt", "fast")
    assert setup == pytest.approx(-1.652)
    assert hold == pytest.approx(-0.250)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (1, 0, 3, 2), (3, 1, 2, 0)])
def test_worst_in_any_order(tmp_path, order):
    path = reordered(tmp_path, "flow_corner_slow.rpt", order)
    assert flow_reports.worst_slacks(path, "slow") == (pytest.approx(3.348), pytest.approx(0.391))


def test_wrong_corner_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(CASES / "flow_corner_slow.rpt", "fast")


@pytest.mark.parametrize("name", ["flow_corner_sign_garbled.rpt", "flow_corner_cut.rpt", "flow_no_such.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(CASES / name, "slow")


def test_report_without_hold_paths_fails(tmp_path):
    path = reordered(tmp_path, "flow_corner_slow.rpt", (0, 1))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(path, "slow")


def test_route_counts():
    assert flow_reports.route_violations(CASES / "flow_route_clean.log") == (0, 0)
    assert flow_reports.route_violations(CASES / "flow_route_left.log") == (3, 2)


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log", "flow_no_such.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(CASES / name)


def test_known_strobe_gate_arrivals():
    assert flow_reports.strobe_gate_arrivals(CASES / "flow_strobe_gate_fast.rpt", "fast") == (
        pytest.approx(0.360), pytest.approx(0.125))
    assert flow_reports.strobe_gate_arrivals(CASES / "flow_strobe_gate_slow.rpt", "slow") == (
        pytest.approx(0.843), pytest.approx(0.291))


def test_late_clock_stays_late():
    search, clock = flow_reports.strobe_gate_arrivals(CASES / "flow_strobe_gate_clock_late.rpt", "fast")
    assert search - clock == pytest.approx(-0.088)


@pytest.mark.parametrize("rise, fall", [("0.300", "0.360"), ("0.360", "0.300")])
def test_earliest_edge_of_search(tmp_path, rise, fall):
    text = (CASES / "flow_strobe_gate_fast.rpt").read_text()
    text = text.replace("r 0.361:0.415 f 0.360:0.414", f"r {rise}:0.415 f {fall}:0.414")
    path = tmp_path / "6_strobe_gate_fast.rpt"
    path.write_text(text)
    search, clock = flow_reports.strobe_gate_arrivals(path, "fast")
    assert search == pytest.approx(0.300)
    assert clock == pytest.approx(0.125)


@pytest.mark.parametrize("name, corner", [
    ("flow_strobe_gate_fast.rpt", "slow"),
    ("flow_strobe_gate_garbled.rpt", "fast"),
    ("flow_strobe_gate_cut.rpt", "fast"),
    ("flow_strobe_gate_no_rise.rpt", "fast"),
    ("flow_no_such.rpt", "fast"),
])
def test_bad_strobe_gate_report_fails(name, corner):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.strobe_gate_arrivals(CASES / name, corner)
