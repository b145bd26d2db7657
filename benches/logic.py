#!/usr/bin/env python3
"""Purtick logic bench: purtick_logic under cocotb and Verilator around the loop model."""

import importlib.util
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import simulate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
BUILD = ROOT / "build" / "logic"
RESET_BENCH = ROOT / "benches" / "logic_reset.py"


def tally(case_files, results):
    """Failed checks over every case; a case that did not run, or ran into an error, counts one.

    Returns (failures, cases that could not run, lines to print).
    """
    by_name = {result["case"]: result for result in results}
    failures = 0
    broken = []
    lines = []
    for path in case_files:
        result = by_name.get(path.stem)
        if result is None:
            failures += 1
            broken.append(path.stem)
            lines.append(f"# {path.stem}: did not run")
            continue
        for label, passed, detail in result["checks"]:
            if not passed:
                failures += 1
                lines.append(f"# {path.stem} miss: {label}" + (f" ({detail})" if detail else ""))
        if result["error"]:
            failures += 1
            broken.append(path.stem)
            last = result["error"].strip().splitlines()[-1]
            lines.append(f"# {path.stem}: could not finish: {last}")
        elif not result["checks"]:
            failures += 1
            broken.append(path.stem)
            lines.append(f"# {path.stem}: no check was made")
    return failures, broken, lines


# Figures that a row judges. The cases' other figures are printed for the log in a form that
# signoff does not read.
JUDGED = ("monitor_error_max_pct",)


def figure_lines(results):
    lines = []
    for result in results:
        for label, value in result["figures"].items():
            name = f"{result['case']}_{label}"
            if name in JUDGED:
                lines.append(f"{name} = {format_number(value)}")
            else:
                lines.append(f"# {name}: {format_number(value)}")
    return lines


def case_cpu_line(results):
    """Each case's CPU time in the simulator's process, for the log and without '='."""
    times = ", ".join(f"{result['case']} {result.get('cpu_s', math.nan):.1f}" for result in results)
    return f"# cpu of the cases in s: {times}"


def format_number(value):
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    if float(value).is_integer():
        return str(int(value))
    return f"{value:.4g}"


def reset_misses():
    if not RESET_BENCH.exists():
        raise FileNotFoundError("benches/logic_reset.py is missing")
    spec = importlib.util.spec_from_file_location("logic_reset", RESET_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.reset_misses(BUILD / "reset")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    case_files = sorted(CASES.glob("*.toml"))
    status = 0
    if not case_files:
        print("# no case file in tests/cases/logic")
        print("failures = 1")
        return 1

    try:
        results = simulate.run(BUILD, case_files, "cases")
    except Exception as error:  # noqa: BLE001 - a failed build or run is counted, then reported
        print(f"# the logic bench could not run: {error}")
        results = []

    failures, broken, lines = tally(case_files, results)
    for line in lines:
        print(line)
    for line in figure_lines(results):
        print(line)
    if results:
        print(case_cpu_line(results))
    print(f"failures = {failures}")
    if broken:
        status = 1

    try:
        misses = reset_misses()
        for miss in misses:
            print(f"# reset: {miss}")
        print(f"reset_unknown_outputs = {len(misses)}")
    except Exception as error:  # noqa: BLE001 - the row stays unprinted and the bench fails
        print(f"# the reset test could not run: {error}")
        status = 1

    return status


def cpu_line():
    """The bench's CPU time for the log, without '=', so that signoff does not take it for a figure."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_seconds = own.ru_utime + own.ru_stime
    children_seconds = children.ru_utime + children.ru_stime
    return (f"cpu {own_seconds + children_seconds:.1f} s in all, {own_seconds:.1f} s in the bench and "
            f"{children_seconds:.1f} s in its simulations and builds")


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        print(cpu_line(), flush=True)
