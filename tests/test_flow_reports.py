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


# the corner report's last lines, after a clean extraction
ANNOTATED = "unannotated 0\npartially_annotated 0\n"

# a corner report without the slow corner, and one from a hierarchical run's extraction
NO_SLOW = "fast setup 0.3000\nfast hold 0.2000\n" + ANNOTATED
UNANNOTATED = ("slow setup 0.0720\nslow hold -0.3569\nfast setup 1.8665\nfast hold 0.0903\n"
               "unannotated 1966\npartially_annotated 0\n")

# the end of a detailed-routing log
DETAIL_ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0267] cpu time = 00:20:11, elapsed time = 00:05:46, memory = 912.11 (MB), peak = 1021.45 (MB)
Elapsed time: 6:11.52[h:]min:sec. CPU time: user 1281.40 sys 23.50 (351%). Peak memory: 1045988KB.
Log                        Elapsed/s Peak Memory/MB  sha1sum .odb [0:20)
5_2_route                        371           1021 3f0c2a9d41e6b7c8d9e0
"""


def case_text(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, route="route_clean.json", corners="corner_slack.rpt", finish="finish.json",
              annotation=ANNOTATED):
    """A finished flow's folders holding the given cases; None leaves that report out. A corner
    case is a file name, or the report's whole text where it has a newline."""
    logs = tmp_path / "logs" / flow.FLOW_FOLDER
    reports = tmp_path / "reports" / flow.FLOW_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if finish:
        shutil.copy(CASES / finish, logs / "6_report.json")
    if corners:
        text = corners if "\n" in corners else case_text(corners) + annotation
        (reports / "6_corner_slack.rpt").write_text(text)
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


def test_missing_slow_corner_fails():
    with pytest.raises(flow.FlowReportError, match="setup slack at the slow corner"):
        flow.corner_slacks(NO_SLOW)


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowReportError, match="no constrained path"):
        flow.corner_slacks(case_text("corner_slack_unconstrained.rpt"))


def test_repeated_corner_line_fails():
    text = case_text("corner_slack.rpt") + "slow setup 0.5000\n"
    with pytest.raises(flow.FlowReportError, match="twice"):
        flow.corner_slacks(text)


# parasitic annotation of the final extraction

def test_annotated_report_counts_nothing():
    assert flow.unannotated_drivers(case_text("corner_slack.rpt") + ANNOTATED) == 0


def test_partly_annotated_drivers_count():
    text = case_text("corner_slack.rpt") + "unannotated 2\npartially_annotated 3\n"
    assert flow.unannotated_drivers(text) == 5


def test_missing_annotation_count_fails():
    with pytest.raises(flow.FlowReportError, match="no unannotated count"):
        flow.unannotated_drivers(case_text("corner_slack.rpt"))


def test_repeated_annotation_count_fails():
    with pytest.raises(flow.FlowReportError, match="twice"):
        flow.unannotated_drivers(case_text("corner_slack.rpt") + ANNOTATED + "unannotated 0\n")


def test_figures_fail_on_unannotated_drivers(tmp_path):
    with pytest.raises(flow.FlowReportError, match="1966 drivers without parasitics"):
        flow.figures(work_tree(tmp_path, corners=UNANNOTATED))


def test_figures_fail_without_annotation_counts(tmp_path):
    with pytest.raises(flow.FlowReportError, match="no unannotated count"):
        flow.figures(work_tree(tmp_path, annotation=""))


# the bench's four figures

def test_figures_take_setup_worst_at_slow_and_hold_worst_at_fast(tmp_path):
    values = flow.figures(work_tree(tmp_path))
    assert values == {
        "setup_slack_ns": pytest.approx(-7.748),
        "hold_slack_ns": pytest.approx(0.1003),
        "route_violations": 0,
        "antenna_violations": 0,
    }


def test_figures_take_setup_worst_at_fast_and_hold_worst_at_slow(tmp_path):
    values = flow.figures(work_tree(tmp_path, corners="corner_slack_unusual.rpt",
                                    finish="finish_unusual.json"))
    assert values["setup_slack_ns"] == pytest.approx(0.3)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("corners, corner", [("corner_slack_no_fast.rpt", "fast"), (NO_SLOW, "slow")])
def test_figures_fail_without_a_corner(tmp_path, corners, corner):
    with pytest.raises(flow.FlowReportError, match=f"{corner} corner"):
        flow.figures(work_tree(tmp_path, corners=corners))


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


# step times

def test_step_time_in_minutes_and_seconds():
    wall, cpu = flow.step_time(DETAIL_ROUTE_LOG)
    assert wall == pytest.approx(371.52)
    assert cpu == pytest.approx(1304.9)


def test_step_time_with_hours():
    line = "Elapsed time: 1:02:03[h:]min:sec. CPU time: user 7000.25 sys 20.75 (188%). Peak memory: 9KB.\n"
    assert flow.step_time(line) == pytest.approx((3723.0, 7021.0))


def test_untimed_log_gives_nothing():
    assert flow.step_time("Running noop.tcl\n") is None


def test_garbled_step_time_fails():
    line = "Elapsed time: 0:04.26[h:]min:sec. CPU time: user n/a sys 0.17 (99%). Peak memory: 9KB.\n"
    with pytest.raises(flow.FlowReportError, match="can't read"):
        flow.step_time(line, "5_2_route.log")


def test_step_timed_twice_fails():
    text = DETAIL_ROUTE_LOG * 2
    with pytest.raises(flow.FlowReportError, match="timed 2 times"):
        flow.step_time(text, "5_2_route.log")


def test_step_times_in_the_flow_order(tmp_path):
    (tmp_path / "5_2_route.log").write_text(DETAIL_ROUTE_LOG)
    (tmp_path / "2_1_floorplan.log").write_text(
        "Elapsed time: 0:12.50[h:]min:sec. CPU time: user 11.00 sys 0.50 (92%). Peak memory: 9KB.\n")
    (tmp_path / "6_report.tmp").write_text("a step still running\n")
    steps = flow.step_times(tmp_path)
    assert [step for step, _, _ in steps] == ["2_1_floorplan", "5_2_route"]
    assert steps[0][1:] == pytest.approx((12.5, 11.5))
