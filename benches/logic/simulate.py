"""Builds purtick_logic with Verilator through cocotb's runner and runs jobs of cases."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "purtick_logic"


def sources():
    """Every module of the logic: the top and the files it needs, without the co-simulation top."""
    files = sorted(path for path in RTL.glob("*.sv") if path.name != "purtick_cosim.sv")
    if not (RTL / f"{TOP}.sv").exists():
        raise FileNotFoundError(f"rtl/{TOP}.sv is missing")
    return files


def build(build_dir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("verilator")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=Path(build_dir),
                 timescale=("1ns", "1ps"), build_args=["-Wno-fatal"],
                 defines={"PURTICK_RANDOM_SYNC": 1},
                 log_file=Path(build_dir) / "build.log")
    return runner


def run(build_dir, entries, name):
    """Run a list of case files (or inline case dicts) in one simulation; returns the results."""
    build_dir = Path(build_dir).resolve()
    runner = build(build_dir)
    job = build_dir / f"{name}_job.json"
    results = build_dir / f"{name}_results.json"
    results.unlink(missing_ok=True)
    job.write_text(json.dumps({"cases": [str(entry) if isinstance(entry, Path) else entry
                                         for entry in entries],
                               "results": str(results)}))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="benches.logic.entry", hdl_toplevel=TOP, build_dir=build_dir,
                test_dir=build_dir, extra_env={"PURTICK_LOGIC_JOB": str(job)},
                plusargs=["+verilator+seed+1"],
                results_xml=str(build_dir / f"{name}_results.xml"),
                log_file=build_dir / f"{name}.log")
    if not results.exists():
        return []
    return json.loads(results.read_text())
