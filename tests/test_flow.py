import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402


# ROUTING DRC REPORT
# The twelve entries are this block's after a single iteration of detailed routing.
def test_drc_report_counts_entries():
    assert flow.count_drc_violations(CASES / "route_drc_twelve.rpt") == 12


def test_clean_drc_report_is_empty():
    assert flow.count_drc_violations(CASES / "route_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["route_drc_truncated.rpt", "route_drc_garbled.rpt"])
def test_broken_drc_report_raises(name):
    with pytest.raises(ValueError):
        flow.count_drc_violations(CASES / name)


def test_missing_drc_report_raises(tmp_path):
    with pytest.raises(ValueError):
        flow.count_drc_violations(tmp_path / "5_route_drc.rpt")


# ANTENNA REPORT
# The two nets broke Metal3's cumulative ratio once it was lowered from 200 to 15 for this report.
def test_antenna_report_counts_nets():
    assert flow.count_antenna_nets(CASES / "antennas_two_nets.log") == 2


def test_clean_antenna_report_is_empty():
    assert flow.count_antenna_nets(CASES / "antennas_clean.log") == 0


def test_truncated_antenna_report_raises():
    with pytest.raises(ValueError):
        flow.count_antenna_nets(CASES / "antennas_truncated.log")


def test_antenna_report_with_stray_text_raises(tmp_path):
    report = tmp_path / "drt_antennas.log"
    report.write_text("Found 2 net violations.\n" + (CASES / "antennas_two_nets.log").read_text())
    with pytest.raises(ValueError):
        flow.count_antenna_nets(report)


# ROUTER METRICS
def test_metrics_take_the_last_value():
    values = flow.read_metrics(CASES / "route_metrics.json", (flow.METRIC_DRC, flow.METRIC_ANTENNA))
    assert values == {flow.METRIC_DRC: 0, flow.METRIC_ANTENNA: 0}


def test_repeated_metric_keeps_its_last_value(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__antenna__violating__nets": 3, "detailedroute__antenna__violating__nets": 1}')
    assert flow.read_metrics(metrics, (flow.METRIC_ANTENNA,)) == {flow.METRIC_ANTENNA: 1}


@pytest.mark.parametrize("name", ["route_metrics_truncated.json", "route_metrics_no_antenna.json"])
def test_broken_metrics_raise(name):
    with pytest.raises(ValueError):
        flow.read_metrics(CASES / name, (flow.METRIC_DRC, flow.METRIC_ANTENNA))


def test_metric_that_is_not_a_count_raises(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": -1}')
    with pytest.raises(ValueError):
        flow.read_metrics(metrics, (flow.METRIC_DRC,))


# VIOLATIONS
def routed(tmp_path, drc_report, antenna_report):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / drc_report, reports / "5_route_drc.rpt")
    shutil.copy(CASES / antenna_report, reports / "drt_antennas.log")
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    return reports, logs


def test_clean_block_has_no_violations(tmp_path):
    assert flow.violations(*routed(tmp_path, "route_drc_clean.rpt", "antennas_clean.log")) == (0, 0)


@pytest.mark.parametrize("drc_report, antenna_report", [
    ("route_drc_twelve.rpt", "antennas_clean.log"),
    ("route_drc_clean.rpt", "antennas_two_nets.log"),
])
def test_report_against_metrics_raises(tmp_path, drc_report, antenna_report):
    with pytest.raises(ValueError):
        flow.violations(*routed(tmp_path, drc_report, antenna_report))


def test_missing_antenna_report_raises(tmp_path):
    reports, logs = routed(tmp_path, "route_drc_clean.rpt", "antennas_clean.log")
    (reports / "drt_antennas.log").unlink()
    with pytest.raises(ValueError):
        flow.violations(reports, logs)


# SLACK SESSIONS
def test_slack_log_figures():
    path = CASES / "slack_fast.log"
    figures = flow.read_sta_figures(path.read_text(), path)
    assert figures == {
        "setup_slack_ns": 4.1885,
        "hold_slack_ns": 0.1174,
        "die_area_um2": 15697.58,
        "core_area_um2": 7803.73,
        "cells": 230,
        "cell_area_um2": 3084.48,
    }


@pytest.mark.parametrize("name", ["slack_truncated.log", "slack_unclocked.log"])
def test_broken_slack_log_raises(name):
    path = CASES / name
    with pytest.raises(ValueError):
        flow.read_sta_figures(path.read_text(), path)


def test_figure_printed_twice_raises():
    text = (CASES / "slack_fast.log").read_text() + "hold_slack_ns = 0.5000\n"
    with pytest.raises(ValueError):
        flow.read_sta_figures(text, "slack_fast.log")


def test_figure_that_is_not_a_number_raises():
    text = (CASES / "slack_fast.log").read_text().replace("hold_slack_ns = 0.1174", "hold_slack_ns = nan")
    with pytest.raises(ValueError):
        flow.read_sta_figures(text, "slack_fast.log")


# WORST OVER THE CORNERS
# Slow has the worse setup and fast the worse hold, then the other way round.
@pytest.mark.parametrize("slow, fast, worst", [
    ((4.0834, 0.2773), (4.1885, 0.1174), (4.0834, 0.1174)),
    ((4.1885, 0.1174), (4.0834, 0.2773), (4.0834, 0.1174)),
    ((-0.5, 0.3), (1.0, -0.2), (-0.5, -0.2)),
])
def test_worst_slack_is_the_least_of_either_corner(slow, fast, worst):
    figures = {"slow": {"setup_slack_ns": slow[0], "hold_slack_ns": slow[1]},
               "fast": {"setup_slack_ns": fast[0], "hold_slack_ns": fast[1]}}
    assert flow.worst_slacks(figures) == worst


def test_no_corner_timed_raises():
    with pytest.raises(ValueError):
        flow.worst_slacks({})
