"""Figures that the flow bench assembles from its reports."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_reports  # noqa: E402
import logic_flow  # noqa: E402


def run_folder(tmp_path, fast="flow_corner_fast_violated.rpt", gate_fast="flow_strobe_gate_clock_late.rpt"):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "adc_ctrl" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "adc_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_slow.rpt", reports / "6_corner_slow.rpt")
    if fast:
        shutil.copy(CASES / fast, reports / "6_corner_fast.rpt")
    shutil.copy(CASES / "flow_strobe_gate_slow.rpt", reports / "6_strobe_gate_slow.rpt")
    if gate_fast:
        shutil.copy(CASES / gate_fast, reports / "6_strobe_gate_fast.rpt")
    shutil.copy(CASES / "flow_route_left.log", logs / "5_2_route.log")
    return tmp_path


def test_figures_of_each_corner(tmp_path):
    values = logic_flow.figures(run_folder(tmp_path))
    assert values["route_violations"] == 5
    assert values["setup_slack_slow_ns"] == pytest.approx(3.348)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.391)
    assert values["setup_slack_fast_ns"] == pytest.approx(-1.652)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.250)
    assert values["strobe_gate_margin_slow_ns"] == pytest.approx(0.552)
    assert values["strobe_gate_margin_fast_ns"] == pytest.approx(-0.088)


def test_strobe_gate_margin_of_the_routed_design(tmp_path):
    values = logic_flow.figures(run_folder(tmp_path, gate_fast="flow_strobe_gate_fast.rpt"))
    assert values["strobe_gate_margin_fast_ns"] == pytest.approx(0.235)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        logic_flow.figures(run_folder(tmp_path, fast=None))


def test_missing_strobe_gate_report_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        logic_flow.figures(run_folder(tmp_path, gate_fast=None))


def test_strobe_gate_report_of_the_other_corner_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        logic_flow.figures(run_folder(tmp_path, gate_fast="flow_strobe_gate_slow.rpt"))


def test_report_of_the_other_corner_fails(tmp_path):
    with pytest.raises(flow_reports.ReportError):
        logic_flow.figures(run_folder(tmp_path, fast="flow_corner_slow.rpt"))


def test_flow_home_is_required(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.flow_environment(ROOT, tmp_path)
