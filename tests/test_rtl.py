"""Icarus testbenches of integ and mash111."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import tool

from model.mash import mash111_ratios

ROOT = Path(__file__).resolve().parents[1]
DUMP_UPDATES = 4096


def run_testbench(bench, sources, workdir, *plusargs):
    image = workdir / f"{bench}.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(ROOT / "tests" / "rtl" / f"{bench}.sv")]
        + [str(ROOT / "rtl" / source) for source in sources],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "FAIL" not in log, log
    assert re.search(r"^errors = 0$", log, re.M), log
    checks = re.search(r"^checks = (\d+)$", log, re.M)
    assert checks, log
    return int(checks.group(1)), log


@pytest.fixture(scope="module")
def mash_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("mash111")
    dump = workdir / "ratios.txt"
    checks, log = run_testbench("tb_mash111", ["mash111.sv"], workdir, f"+dump={dump}")
    return checks, log, dump


def test_integ(tmp_path):
    checks, _ = run_testbench("tb_integ", ["integ.sv"], tmp_path)
    assert checks >= 300


def test_mash111(mash_run):
    checks, log, _ = mash_run
    assert checks >= 120
    # the 0.38 run spans the whole swing
    assert re.search(r"^frac 398459 over 2097152 updates: sum 796918 expected 796918, offsets -3 to 4$", log, re.M), log


def test_mash111_matches_model(mash_run):
    _, _, dump = mash_run
    ratios = np.loadtxt(dump, dtype=np.int64)
    assert ratios.shape == (DUMP_UPDATES,)
    expected = mash111_ratios(16, 398459, DUMP_UPDATES)
    mismatches = np.flatnonzero(ratios != expected)
    assert mismatches.size == 0, f"first mismatch at update {mismatches[0]}"
