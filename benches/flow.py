#!/usr/bin/env python3
"""Purtick flow bench: the logic through the stock OpenROAD flow, and its figures from the flow's reports."""

import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN_SCRIPT = ROOT / "flow" / "run.sh"
FLOW_FOLDER = Path("sky130hd") / "purtick_logic" / "base"

SLOW = "slow"
FAST = "fast"

# the flow's metrics keep the worst slack over both corners; they must agree with the corner report
AGREEMENT_NS = 0.001

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
ANNOTATION_LINE = re.compile(r"^(unannotated|partially_annotated) (\d+)$")

# the last line of each step's log, written by the flow's time command
STEP_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


class FlowReportError(Exception):
    pass


def read_metrics(path):
    """The metrics JSON that the flow writes for one step."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text(), object_pairs_hook=latest)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def latest(pairs):
    # A metric set again later in a step (detailed routing rerun after an antenna repair) is
    # written again further down the file, and the last one stands.
    metrics = {}
    for name, value in pairs:
        metrics[name] = value
    return metrics


def metric(metrics, name, source, integer=False):
    if name not in metrics:
        raise FlowReportError(f"{source} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{source}: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{source}: {name} is {value}")
    if integer:
        if value != int(value) or value < 0:
            raise FlowReportError(f"{source}: {name} is {value}, not a count")
        return int(value)
    return float(value)


def route_counts(metrics, source="route metrics"):
    """Detailed-routing violations and nets that break the antenna rule, after the last repair."""
    violations = metric(metrics, "detailedroute__route__drc_errors", source, integer=True)
    antenna_nets = metric(metrics, "detailedroute__antenna__violating__nets", source, integer=True)
    antenna_pins = metric(metrics, "detailedroute__antenna__violating__pins", source, integer=True)
    if (antenna_nets == 0) != (antenna_pins == 0):
        raise FlowReportError(f"{source}: {antenna_nets} antenna nets against {antenna_pins} pins")
    return violations, antenna_nets


def corner_slacks(text, source="corner report"):
    """Worst setup and hold slack of each corner, from the report written at the end of the flow."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or ANNOTATION_LINE.match(line.strip()):
            continue
        match = CORNER_LINE.match(line.strip())
        if match is None:
            raise FlowReportError(f"{source}, line {number}: can't read {line!r}")
        corner, kind, value = match.group(1), match.group(2), float(match.group(3))
        if abs(value) > 1e6:
            raise FlowReportError(f"{source}, line {number}: {corner} {kind} has no constrained path")
        if (corner, kind) in slacks:
            raise FlowReportError(f"{source}, line {number}: {corner} {kind} given twice")
        slacks[(corner, kind)] = value
    for corner in (SLOW, FAST):
        for kind in ("setup", "hold"):
            if (corner, kind) not in slacks:
                raise FlowReportError(f"{source} has no {kind} slack at the {corner} corner")
    return slacks


def unannotated_drivers(text, source="corner report"):
    """Drivers that the final extraction left with no parasitics or only part of them."""
    counts = {}
    for line in text.splitlines():
        match = ANNOTATION_LINE.match(line.strip())
        if match is None:
            continue
        if match.group(1) in counts:
            raise FlowReportError(f"{source}: {match.group(1)} given twice")
        counts[match.group(1)] = int(match.group(2))
    for name in ("unannotated", "partially_annotated"):
        if name not in counts:
            raise FlowReportError(f"{source} has no {name} count")
    return counts["unannotated"] + counts["partially_annotated"]


def worst_over_corners(slacks, kind):
    return min(value for (corner, which), value in slacks.items() if which == kind)


def step_time(text, source="step log"):
    """Wall and CPU seconds of one step from its log, or None where the flow timed nothing."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("Elapsed time:")]
    if not lines:
        return None
    if len(lines) > 1:
        raise FlowReportError(f"{source} is timed {len(lines)} times")
    match = STEP_TIME.match(lines[0])
    if match is None:
        raise FlowReportError(f"{source}: can't read {lines[0]!r}")
    hours, minutes, seconds, user, system = match.groups()
    wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return wall, float(user) + float(system)


def step_times(logs):
    """Each timed step of the flow, in the flow's order, as (step, wall seconds, CPU seconds)."""
    steps = []
    for log in sorted(Path(logs).glob("*.log")):
        timed = step_time(log.read_text(errors="replace"), log.name)
        if timed is not None:
            steps.append((log.stem, *timed))
    return steps


def figures(work):
    """The bench's four figures from a finished flow under work."""
    work = Path(work)
    logs = work / "logs" / FLOW_FOLDER
    reports = work / "reports" / FLOW_FOLDER

    route_violations, antenna_violations = route_counts(
        read_metrics(logs / "5_2_route.json"), "5_2_route.json")

    corner_report = reports / "6_corner_slack.rpt"
    if not corner_report.is_file():
        raise FlowReportError(f"{corner_report} is missing")
    corner_text = corner_report.read_text()
    slacks = corner_slacks(corner_text, corner_report.name)
    unannotated = unannotated_drivers(corner_text, corner_report.name)
    if unannotated:
        raise FlowReportError(f"the final extraction left {unannotated} drivers without parasitics")

    finish = read_metrics(logs / "6_report.json")
    for kind, name in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        flow_worst = metric(finish, name, "6_report.json")
        ours = worst_over_corners(slacks, kind)
        if abs(flow_worst - ours) > AGREEMENT_NS:
            raise FlowReportError(
                f"worst {kind} slack {flow_worst} ns in 6_report.json against {ours} ns over the corners")

    return {
        "setup_slack_ns": worst_over_corners(slacks, "setup"),
        "hold_slack_ns": worst_over_corners(slacks, "hold"),
        "route_violations": route_violations,
        "antenna_violations": antenna_violations,
    }


def tail(path, count=40):
    if not path.is_file():
        return f"({path} was not written)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def main():
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = (time.monotonic() - start) / 60
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"# flow: {wall:.1f} minutes of wall time, {cpu:.1f} CPU minutes")

    try:
        for step, step_wall, step_cpu in step_times(WORK / "logs" / FLOW_FOLDER):
            print(f"# {step}: {step_wall / 60:.2f} minutes of wall time, {step_cpu / 60:.2f} CPU minutes")
        steps_read = True
    except FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        steps_read = False

    if result.returncode != 0:
        print(result.stderr, file=sys.stderr)
        print(tail(WORK / "make.log"), file=sys.stderr)
        print(f"flow bench: flow/run.sh exited with {result.returncode}", file=sys.stderr)
        return 1

    try:
        values = figures(WORK)
    except FlowReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0 if steps_read else 1


if __name__ == "__main__":
    sys.exit(main())
