# ==============================================================================
# test_flow.py         report parsing of the stock flow bench
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from spicelib import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def flow_tree(tmp_path, corners="corners_slow_worse.rpt", finish="finish.rpt", metrics="metrics.json",
              route="route.log", report="report.log"):
    """A flow output folder holding the given case files under the flow's own names."""
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((corners, reports, "6_corners.rpt"), (finish, reports, "6_finish.rpt"),
                                 (metrics, logs, "6_report.json"), (route, logs, "5_2_route.log"),
                                 (report, logs, "6_report.log")):
        if name:
            shutil.copy(CASES / name, folder / target)
    return tmp_path


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

def test_corner_slacks_are_read():
    slacks = flow.corner_slacks(case("corners_slow_worse.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(4.1234)
    assert slacks["slow", "hold"] == pytest.approx(0.15)
    assert slacks["fast", "setup"] == pytest.approx(9.8765)
    assert slacks["fast", "hold"] == pytest.approx(0.31)


def test_worst_is_the_slow_corner_when_slow_is_worse():
    slacks = flow.corner_slacks(case("corners_slow_worse.rpt"))
    assert flow.worst(slacks, "setup") == pytest.approx(4.1234)
    assert flow.worst(slacks, "hold") == pytest.approx(0.15)


def test_worst_is_the_fast_corner_when_fast_is_worse():
    slacks = flow.corner_slacks(case("corners_fast_worse.rpt"))
    assert flow.worst(slacks, "setup") == pytest.approx(2.5034)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1207)


def test_negative_slack_stays_negative():
    slacks = flow.corner_slacks(case("corners_negative.rpt"))
    assert flow.worst(slacks, "setup") == pytest.approx(-0.3456)
    assert flow.worst(slacks, "hold") == pytest.approx(-0.0789)


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_bad_number.rpt", "corners_missing_fast.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(BenchError):
        flow.corner_slacks(case(name))


def test_corner_report_with_a_swapped_side_fails():
    text = case("corners_slow_worse.rpt").replace("setup worst slack max", "setup worst slack min", 1)
    with pytest.raises(BenchError):
        flow.corner_slacks(text)


def test_corner_report_with_a_repeated_line_fails():
    text = case("corners_slow_worse.rpt")
    with pytest.raises(BenchError):
        flow.corner_slacks(text + text.splitlines()[0] + "\n")


# ------------------------------------------------------------------------------
# Finish metrics and report, route log and area
# ------------------------------------------------------------------------------

def test_finish_metrics_are_read():
    assert flow.metric_worst(case("metrics.json")) == {"setup": pytest.approx(4.123412),
                                                      "hold": pytest.approx(0.150031)}


@pytest.mark.parametrize("name", ["metrics_no_hold.json", "metrics_garbled.json"])
def test_bad_finish_metrics_fail(name):
    with pytest.raises(BenchError):
        flow.metric_worst(case(name))


def test_power_of_each_corner_is_read():
    power = flow.corner_power(case("finish.rpt"))
    assert power["slow"] == pytest.approx(1.02e-3)
    assert power["fast"] == pytest.approx(2.31e-3)


def test_power_without_a_corner_fails():
    with pytest.raises(BenchError):
        flow.corner_power(case("finish.rpt").replace("Corner: fast", "Corner: "))


def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("route.log")) == 0
    assert flow.route_violations(case("route_left.log")) == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(BenchError):
        flow.route_violations(case("route.log").replace("Number of violations", "Number of markers"))


def test_area_is_read():
    assert flow.design_area(case("report.log")) == pytest.approx(11284.0)


def test_area_missing_fails():
    with pytest.raises(BenchError):
        flow.design_area(case("route.log"))


# ------------------------------------------------------------------------------
# Whole output folder
# ------------------------------------------------------------------------------

def test_figures_of_a_flow_tree(tmp_path):
    values = flow.figures(flow_tree(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(4.1234)
    assert values["hold_slack_ns"] == pytest.approx(0.15)
    assert values["setup_slack_fast_ns"] == pytest.approx(9.8765)
    assert values["route_violations"] == 0
    assert values["area_um2"] == pytest.approx(11284.0)
    assert values["power_slow_mw"] == pytest.approx(1.02)
    assert values["power_mw"] == pytest.approx(2.31)


@pytest.mark.parametrize("missing", ["corners", "finish", "metrics", "route", "report"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(BenchError):
        flow.figures(flow_tree(tmp_path, **{missing: None}))


def test_corner_report_against_finish_metrics_fails_when_they_differ(tmp_path):
    with pytest.raises(BenchError):
        flow.figures(flow_tree(tmp_path, corners="corners_fast_worse.rpt"))
