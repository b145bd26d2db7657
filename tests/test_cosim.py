"""Co-simulated logic in ngspice: builds the d_cosim library and runs the smoke deck."""

import re
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from conftest import tool

from model.mash import mash111_ratios

ROOT = Path(__file__).resolve().parents[1]
DECK = "tests/cases/cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "purtick_cosim.so"

# stimulus of the deck
N_INT_INTEGER = 18
N_INT_FRACTIONAL = 16
FRAC = 398459
PRESET = 300
KI = 37
FRACTIONAL_UPDATES = 269


def parse(log):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.+)$", log, re.M):
        figures[name] = value.strip()
    return figures


@pytest.fixture(scope="module")
def smoke():
    build = subprocess.run([tool("make"), "-f", "rtl/rtl.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"

    run = subprocess.run([tool("ngspice"), "-b", DECK], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    for failure in ("Cannot open", "failed to load", "Error", "failed!"):
        assert failure not in log, log
    figures = parse(log)
    assert "codes" in figures, log
    return figures


def number(figures, name):
    assert name in figures, f"{name} missing from the deck's output"
    return float(figures[name])


def test_outputs_before_first_update(smoke):
    assert number(smoke, "reset_code") == PRESET
    assert number(smoke, "reset_ratio") == N_INT_INTEGER
    assert number(smoke, "reset_gear") == 1


def test_integer_mode(smoke):
    assert number(smoke, "integer_ratio_min") == N_INT_INTEGER
    assert number(smoke, "integer_ratio_max") == N_INT_INTEGER


def test_fractional_mean_and_range(smoke):
    ratios = np.array(smoke["fractional_ratios"].split(), dtype=float)
    assert ratios.size == FRACTIONAL_UPDATES == number(smoke, "fractional_updates")
    assert np.all(ratios == np.round(ratios))

    # Over M updates from reset the sum differs from M * N by less than 2 counts: the first
    # residue and the last carries of the second and third stages.
    target = N_INT_FRACTIONAL + Fraction(FRAC, 1 << 20)
    error = Fraction(int(ratios.sum())) / ratios.size - target
    assert abs(error) <= Fraction(2, ratios.size)
    assert abs(number(smoke, "fractional_ratio_mean") - float(target)) <= 2 / ratios.size
    assert 13 <= ratios.min() and ratios.max() <= 20


def test_fractional_sequence_matches_model(smoke):
    ratios = np.array(smoke["fractional_ratios"].split(), dtype=float).astype(np.int64)
    expected = mash111_ratios(N_INT_FRACTIONAL, FRAC, FRACTIONAL_UPDATES)
    mismatches = np.flatnonzero(ratios != expected)
    assert mismatches.size == 0, f"first mismatch at update {mismatches[0]}"


def test_acquisition_gain(smoke):
    assert number(smoke, "first_update_code") == PRESET
    assert number(smoke, "acquisition_gear_min") == 1

    # late = 1 from update 2 to 100, sixteen times k_I in 2^-10 LSB per update
    rise = number(smoke, "acquisition_code_end") - number(smoke, "acquisition_code_start")
    assert abs(rise - 16 * KI / 1024 * 98) <= 1

    # The sigma-delta may step back by one code, but the code stays within one LSB of the
    # accumulator of the update before. Update 1 loads the preset, and steps start at update 2.
    codes = np.array(smoke["codes"].split(), dtype=float)
    updates = np.arange(1, 101)
    ramp = PRESET + 16 * KI / 1024 * np.maximum(updates - 2, 0)
    assert np.all(np.abs(codes[updates] - ramp) <= 1)
    assert number(smoke, "open_code") == PRESET


def test_gear_drops_after_hold(smoke):
    # Closed at update 106: the reversal at 116 falls in the hold, the one at 186 does not.
    # integ registers late, so the reversal sampled at 186 drops the gear at 187.
    assert number(smoke, "reclosed_gear_170") == 1
    assert number(smoke, "reclosed_gear_185") == 1
    assert number(smoke, "reclosed_gear_186") == 1
    assert number(smoke, "reclosed_gear_187") == 0
    assert number(smoke, "tracking_gear_max") == 0

    # Codes 189 and 319 follow the accumulator after updates 188 and 318. Update 189 steps by
    # the low late of 188, and the 129 after it step up at tracking gain.
    rise = number(smoke, "tracking_code_end") - number(smoke, "tracking_code_start")
    assert abs(rise - KI / 1024 * 128) <= 1


def test_track_closes_in_tracking_gear(smoke):
    # Open at 321 without track, so the gear is high again; track from 326 while still open
    # drops it, and the loop closes at 331 with no hold. late = 1 from there, so the 87 updates
    # after code 333 step up at tracking gain (high gear would give 16 times the rise).
    assert number(smoke, "open_gear_325") == 1
    assert number(smoke, "open_track_gear_330") == 0
    assert number(smoke, "track_gear_max") == 0
    rise = number(smoke, "track_code_end") - number(smoke, "track_code_start")
    assert abs(rise - KI / 1024 * 87) <= 1
