import json
import os

import pytest

import flow_report
from conftest import run

FOLDER = os.path.join("sky130hd", "trimcal", "base")
ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {
    "finish__design__instance__count__class:fill_cell": 490,
    "finish__design__instance__area__class:fill_cell": 2431.08,
    "finish__design__instance__count__class:tap_cell": 77,
    "finish__design__instance__area__class:tap_cell": 96.3424,
    "finish__design__instance__count__class:sequential_cell": 64,
    "finish__design__instance__area__class:sequential_cell": 1619.05,
    "finish__design__instance__count__class:inverter": 19,
    "finish__design__instance__area__class:inverter": 71.3184,
}
CORNERS = """slow setup_slack_ns 15.4851
slow hold_slack_ns 0.2060
fast setup_slack_ns 17.3185
fast hold_slack_ns 0.1642
typical power_w 1.2852e-04
"""


def flow_folder(tmp_path, corners=CORNERS, route=ROUTE, final=FINAL):
    logs = tmp_path / "logs" / FOLDER
    reports = tmp_path / "reports" / FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route is not None:
        (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if corners is not None:
        (reports / "7_corners.rpt").write_text(corners)
    return str(tmp_path)


def test_known_answer(tmp_path):
    figures = flow_report.figures(flow_folder(tmp_path))
    assert figures["route_violations"] == 0
    assert figures["slack_slow_ns"] == pytest.approx(0.2060)
    assert figures["slack_fast_ns"] == pytest.approx(0.1642)
    assert figures["cells"] == 83
    assert figures["area_um2"] == pytest.approx(1690.3684)
    assert figures["idle_power_uw"] == pytest.approx(128.52)
    assert figures["idle_current_ua"] == pytest.approx(71.4)


def test_routing_and_antenna_violations_add_up(tmp_path):
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow_report.figures(flow_folder(tmp_path, route=route))["route_violations"] == 5


@pytest.mark.parametrize("setup, hold, worst", [(-0.35, 0.12, -0.35), (2.5, -0.04, -0.04)])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    corners = (f"slow setup_slack_ns {setup}\nslow hold_slack_ns {hold}\n"
               f"fast setup_slack_ns {hold}\nfast hold_slack_ns {setup}\ntypical power_w 1e-4\n")
    figures = flow_report.figures(flow_folder(tmp_path, corners=corners))
    assert figures["slack_slow_ns"] == pytest.approx(worst)
    assert figures["slack_fast_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("corners", [
    None,
    CORNERS.replace("fast hold_slack_ns 0.1642\n", ""),
    CORNERS.replace("0.2060", "nan"),
    CORNERS.replace("0.2060", "0.2060 ns"),
    CORNERS.replace("17.3185", "1e+30"),
    "Error: no timing\n" + CORNERS,
])
def test_missing_or_garbled_corner_report_fails(tmp_path, corners):
    with pytest.raises((flow_report.FlowReportError, OSError)):
        flow_report.figures(flow_folder(tmp_path, corners=corners))


@pytest.mark.parametrize("route", [None, "{\"detailedroute__route__drc_errors\": ", {"other": 1}])
def test_missing_or_garbled_route_metrics_fail(tmp_path, route):
    with pytest.raises((flow_report.FlowReportError, OSError)):
        flow_report.figures(flow_folder(tmp_path, route=route))


def test_command_fails_without_reports(tmp_path):
    result = run("flow_report.py", str(tmp_path))
    assert result.returncode != 0
    assert "flow_report:" in result.stderr
