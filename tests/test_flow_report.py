# ============================================================================
# test_flow_report.py  Known answers for the routed controller's figures
# ============================================================================

import shutil
from pathlib import Path

import pytest

from fesduplex import flow_report
from fesduplex.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ============================================================================
# Corner timing
# ============================================================================

def test_slack_in_ps_is_given_in_ns():
    slacks = flow_report.parse_timing(text("timing_slow_ps.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(0.03725)
    assert slacks["hold"] == pytest.approx(0.0125)


def test_slack_in_ns_stays_in_ns():
    slacks = flow_report.parse_timing(text("timing_fast_ns.rpt"), "fast")
    assert slacks["setup"] == pytest.approx(-0.41)
    assert slacks["hold"] == pytest.approx(0.0125)


def test_negative_slack_keeps_its_sign():
    slacks = flow_report.parse_timing(text("timing_slow_negative_ps.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(-1.78147)
    assert slacks["hold"] == pytest.approx(-0.0032)


def test_setup_and_hold_are_not_swapped():
    slacks = flow_report.parse_timing(text("timing_slow_ps.rpt"), "slow")
    assert slacks["setup"] > 2 * slacks["hold"]


@pytest.mark.parametrize("unit, scale", [("1ps", 1e-3), ("1ns", 1.0), ("10ps", 1e-2), ("1fs", 1e-6)])
def test_time_unit(unit, scale):
    assert flow_report.time_unit_ns(f" time {unit}\n capacitance 1fF\n") == pytest.approx(scale)


def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowReportError, match="slow corner"):
        flow_report.parse_timing(text("timing_fast_ns.rpt"), "slow")


@pytest.mark.parametrize("name, message", [
    ("timing_no_hold.rpt", "no hold section"),
    ("timing_garbled.rpt", "not a worst slack line"),
    ("timing_no_unit.rpt", "time unit"),
    ("timing_kinds_swapped.rpt", "setup holds the min slack"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.parse_timing(text(name), "slow")


def test_report_of_the_global_routes_is_not_routed_timing():
    with pytest.raises(FlowReportError, match="route stage"):
        flow_report.parse_timing(text("estimate_clean.rpt"), "slow")
    with pytest.raises(FlowReportError, match="global_route stage"):
        flow_report.parse_timing(text("timing_slow_ps.rpt"), "slow", stage="global_route")


def test_unknown_time_unit_fails():
    with pytest.raises(FlowReportError, match="not understood"):
        flow_report.time_unit_ns(" time 1s\n")


# ============================================================================
# Cells and area
# ============================================================================

def test_size():
    size = flow_report.parse_size(text("timing_slow_ps.rpt"))
    assert size == {"cells": 12345, "cell_area_um2": pytest.approx(2102.468),
                    "die_area_um2": pytest.approx(4215.3)}


@pytest.mark.parametrize("name, message", [
    ("timing_no_hold.rpt", "no size section"),
    ("timing_size_garbled.rpt", "not understood"),
    ("timing_no_die_area.rpt", "no die_area_um2"),
])
def test_bad_size_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.parse_size(text(name))


# ============================================================================
# Route violations
# ============================================================================

def test_route_violations():
    assert flow_report.route_violations(CASES / "route_clean.json") == 0
    assert flow_report.route_violations(CASES / "route_violations.json") == 14


@pytest.mark.parametrize("name, message", [
    ("route_no_count.json", "has no detailedroute__route__drc_errors"),
    ("route_garbled.json", "is not JSON"),
    ("route_missing.json", "no metrics file"),
])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(FlowReportError, match=message):
        flow_report.route_violations(CASES / name)


# ============================================================================
# Run folder
# ============================================================================

def run_folder(root, slow="timing_slow_ps.rpt", fast="timing_fast_ns.rpt"):
    logs = root / "logs" / flow_report.DESIGN
    logs.mkdir(parents=True)
    shutil.copy(CASES / "route_violations.json", logs / "5_2_route.json")
    for corner, name in (("slow", slow), ("fast", fast)):
        if name:
            shutil.copy(CASES / name, root / f"timing_{corner}.rpt")
    return root


def test_figures_of_a_run(tmp_path):
    values = flow_report.figures(run_folder(tmp_path))
    assert values["route_violations"] == 14
    assert values["setup_slack_slow_ns"] == pytest.approx(0.03725)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0125)
    assert values["setup_slack_fast_ns"] == pytest.approx(-0.41)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0125)
    assert values["cell_count"] == 12345
    assert values["cell_area_um2"] == pytest.approx(2102.468)
    assert values["die_area_um2"] == pytest.approx(4215.3)


def test_printed_figures(tmp_path, capsys):
    assert flow_report.main([str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 14" in lines
    assert "setup_slack_fast_ns = -0.4100" in lines


def test_missing_corner_report_fails(tmp_path, capsys):
    assert flow_report.main([str(run_folder(tmp_path, fast=None))]) == 1
    assert "no timing report" in capsys.readouterr().err


def test_corner_reports_swapped_fail(tmp_path):
    with pytest.raises(FlowReportError, match="slow corner"):
        flow_report.figures(run_folder(tmp_path, slow="timing_fast_ns.rpt", fast="timing_slow_ps.rpt"))


# ============================================================================
# Estimate on the global routes
# ============================================================================

def estimate_folder(root, name):
    shutil.copy(CASES / name, root / "estimate_slow.rpt")
    return root


def test_hopeless_estimate_is_the_slow_figure(tmp_path, capsys):
    assert flow_report.main(["--estimate", str(estimate_folder(tmp_path, "estimate_hopeless.rpt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "global_route_setup_slack_slow_ns = -0.9913" in lines
    assert "setup_slack_slow_ns = -0.9913" in lines
    assert any(line.startswith("setup_slack_slow_ns is the global-route estimate") for line in lines)


def test_clean_estimate_routes_on(tmp_path, capsys):
    assert flow_report.main(["--estimate", str(estimate_folder(tmp_path, "estimate_clean.rpt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["global_route_setup_slack_slow_ns = 0.0085"]


@pytest.mark.parametrize("slack_ps, stops", [(-199.0, False), (-201.0, True), (-200.0, False), (-2000.0, True)])
def test_stop_bound_in_ns(tmp_path, slack_ps, stops):
    report = text("estimate_clean.rpt").replace("worst slack max 8.50", f"worst slack max {slack_ps}")
    (tmp_path / "estimate_slow.rpt").write_text(report)
    values = flow_report.estimate(tmp_path)
    assert values["global_route_setup_slack_slow_ns"] == pytest.approx(slack_ps * 1e-3)
    assert ("setup_slack_slow_ns" in values) == stops


def test_estimate_takes_setup_not_hold(tmp_path):
    report = text("estimate_hopeless.rpt").replace("worst slack min 18.44", "worst slack min -500.00")
    (tmp_path / "estimate_slow.rpt").write_text(report)
    assert flow_report.estimate(tmp_path)["setup_slack_slow_ns"] == pytest.approx(-0.99127)


@pytest.mark.parametrize("name, message", [
    (None, "no timing report"),
    ("timing_slow_ps.rpt", "global_route stage"),
    ("timing_garbled.rpt", "global_route stage"),
])
def test_bad_estimate_fails(tmp_path, capsys, name, message):
    if name:
        estimate_folder(tmp_path, name)
    assert flow_report.main(["--estimate", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_garbled_estimate_fails(tmp_path):
    report = text("estimate_hopeless.rpt").replace("worst slack max -991.27", "worst slack max -991,27")
    (tmp_path / "estimate_slow.rpt").write_text(report)
    with pytest.raises(FlowReportError, match="not a number"):
        flow_report.estimate(tmp_path)
