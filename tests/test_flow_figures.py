import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_figures.py"
CASES = ROOT / "tests" / "cases"


def run(corners, drc="flow_route_drc_clean.rpt", metrics="flow_route_metrics_clean.json"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / corners), str(CASES / drc),
                           str(CASES / metrics)], capture_output=True, text=True)


def test_known_report_gives_its_figures():
    result = run("flow_corners_slow_first.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 124.803", "hold_slack_ns = 0.241",
                                          "route_violations = 0"]


def test_worst_corner_and_group_win_in_either_order():
    # Here setup is worst in the second corner listed and hold in the first, on its
    # asynchronous group and below zero
    result = run("flow_corners_fast_first.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["setup_slack_ns = 45.617", "hold_slack_ns = -0.052"]


def test_listed_violations_are_counted():
    result = run("flow_corners_slow_first.rpt", "flow_route_drc_three.rpt",
                 "flow_route_metrics_three.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "route_violations = 3"


@pytest.mark.parametrize("corners, message", [
    ("flow_corners_one_corner.rpt", "no section for fast max"),
    ("flow_corners_garbled.rpt", "cannot read 'CLK"),
    ("flow_corners_no_paths.rpt", "cannot read 'No paths found.'"),
    ("flow_corners_missing.rpt", "No such file"),
])
def test_missing_or_garbled_corners_fail(corners, message):
    result = run(corners)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("drc, metrics, message", [
    ("flow_route_drc_three.rpt", "flow_route_metrics_clean.json", "lists 3 violations"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_three.json", "lists 0 violations"),
    ("flow_route_drc_garbled.rpt", "flow_route_metrics_clean.json", "cannot read 'srcs"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_no_count.json", "no detailedroute"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_garbled.json", "cannot read"),
    ("flow_route_drc_missing.rpt", "flow_route_metrics_clean.json", "No such file"),
    ("flow_route_drc_clean.rpt", "flow_route_metrics_missing.json", "No such file"),
])
def test_missing_or_garbled_route_reports_fail(drc, metrics, message):
    result = run("flow_corners_slow_first.rpt", drc, metrics)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
