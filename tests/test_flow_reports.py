"""Reading the flow bench's figures from report excerpts typed in the shape the flow writes them."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def flow_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = flow_bench()


def case_text(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, route="route_clean.json", corners="corner_slack.rpt", finish="finish.json"):
    """A finished flow's folders holding the given cases; None leaves that report out."""
    logs = tmp_path / "logs" / flow.FLOW_FOLDER
    reports = tmp_path / "reports" / flow.FLOW_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if finish:
        shutil.copy(CASES / finish, logs / "6_report.json")
    if corners:
        shutil.copy(CASES / corners, reports / "6_corner_slack.rpt")
    return tmp_path


# route and antenna counts

def test_clean_route_reads_zero():
    assert flow.route_counts(flow.read_metrics(CASES / "route_clean.json")) == (0, 0)


def test_last_route_counts_stand_when_the_repair_made_them_worse():
    assert flow.route_counts(flow.read_metrics(CASES / "route_worse_after_repair.json")) == (4, 1)


def test_last_route_counts_stand_when_the_repair_cleared_them():
    assert flow.route_counts(flow.read_metrics(CASES / "route_clean_after_repair.json")) == (0, 0)


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowReportError, match="antenna"):
        flow.route_counts(flow.read_metrics(CASES / "route_no_antenna.json"))


def test_truncated_metrics_fail():
    with pytest.raises(flow.FlowReportError, match="not JSON"):
        flow.read_metrics(CASES / "route_truncated.json")


def test_count_that_is_not_a_number_fails():
    with pytest.raises(flow.FlowReportError, match="not a number"):
        flow.route_counts(flow.read_metrics(CASES / "route_not_a_count.json"))


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(flow.FlowReportError, match="missing"):
        flow.read_metrics(tmp_path / "5_2_route.json")


# corner slacks

def test_corner_report_keeps_sign_and_corner():
    slacks = flow.corner_slacks(case_text("corner_slack.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-7.748)
    assert slacks[("fast", "setup")] == pytest.approx(1.6144)
    assert slacks[("slow", "hold")] == pytest.approx(0.2717)
    assert slacks[("fast", "hold")] == pytest.approx(0.1003)


@pytest.mark.parametrize("kind, worst", [("setup", -7.748), ("hold", 0.1003)])
def test_worst_over_corners_slow_first(kind, worst):
    slacks = flow.corner_slacks(case_text("corner_slack.rpt"))
    assert flow.worst_over_corners(slacks, kind) == pytest.approx(worst)


@pytest.mark.parametrize("kind, worst", [("setup", 0.3), ("hold", 0.05)])
def test_worst_over_corners_fast_first(kind, worst):
    slacks = flow.corner_slacks(case_text("corner_slack_unusual.rpt"))
    assert flow.worst_over_corners(slacks, kind) == pytest.approx(worst)


def test_garbled_corner_line_fails():
    with pytest.raises(flow.FlowReportError, match="line 4"):
        flow.corner_slacks(case_text("corner_slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(flow.FlowReportError, match="fast corner"):
        flow.corner_slacks(case_text("corner_slack_no_fast.rpt"))


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowReportError, match="no constrained path"):
        flow.corner_slacks(case_text("corner_slack_unconstrained.rpt"))


def test_repeated_corner_line_fails():
    text = case_text("corner_slack.rpt") + "slow setup 0.5000\n"
    with pytest.raises(flow.FlowReportError, match="twice"):
        flow.corner_slacks(text)


# the bench's four figures

def test_figures_take_setup_at_slow_and_hold_at_fast(tmp_path):
    values = flow.figures(work_tree(tmp_path))
    assert values == {
        "setup_slack_ns": pytest.approx(-7.748),
        "hold_slack_ns": pytest.approx(0.1003),
        "route_violations": 0,
        "antenna_violations": 0,
    }


def test_figures_keep_their_corner_when_the_other_corner_is_worse(tmp_path):
    values = flow.figures(work_tree(tmp_path, corners="corner_slack_unusual.rpt",
                                    finish="finish_unusual.json"))
    assert values["setup_slack_ns"] == pytest.approx(0.8)
    assert values["hold_slack_ns"] == pytest.approx(0.2)


def test_figures_carry_route_violations(tmp_path):
    values = flow.figures(work_tree(tmp_path, route="route_worse_after_repair.json"))
    assert values["route_violations"] == 4
    assert values["antenna_violations"] == 1


def test_corner_report_that_disagrees_with_the_flow_fails(tmp_path):
    with pytest.raises(flow.FlowReportError, match="worst setup slack"):
        flow.figures(work_tree(tmp_path, finish="finish_unusual.json"))


@pytest.mark.parametrize("missing", ["route", "corners", "finish"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowReportError, match="missing"):
        flow.figures(work_tree(tmp_path, **{missing: None}))


def test_empty_work_folder_fails(tmp_path):
    with pytest.raises(flow.FlowReportError):
        flow.figures(tmp_path)
