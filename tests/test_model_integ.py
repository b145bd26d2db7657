import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import tool

from model import integ

ROOT = Path(__file__).resolve().parents[1]


def stimulus(count, seed):
    """Random integ inputs with long runs of one decision, so that the accumulator saturates.

    track and dither have their own generators, so the other inputs are those of the stimulus
    without them. Feed-forwards and closures are rare in the second half of each 8,000 updates,
    so that the 512-update holds of dithered feed-forwards run out there.
    """
    rng = np.random.default_rng(seed)
    track_rng = np.random.default_rng(seed + 1)
    dither_rng = np.random.default_rng(seed + 2)
    rows = []
    late = 1
    closed = 0
    track = 0
    dither = 0
    preset = 512
    ki = 13
    for index in range(count):
        if track_rng.random() < 0.02:
            track = 1 - track
        quiet = index % 8000 >= 4000
        if rng.random() < 0.01 and (not quiet or dither_rng.random() < 0.05):
            closed = 1 - closed if rng.random() < 0.5 else 1
        if rng.random() < 0.005:
            preset = int(rng.integers(0, 1024))
        if rng.random() < 0.005:
            ki = int(rng.integers(0, 256))
        if rng.random() < (0.02 if index % 4000 < 2000 else 0.5):
            late = 1 - late
        freeze = int(rng.random() < 0.02)
        valid = int(rng.random() < 0.005)
        delta = int(rng.integers(-(1 << 20), 1 << 20)) if valid else 0
        if dither_rng.random() < 0.01:
            dither = 1 - dither
        if quiet:
            valid = int(dither_rng.random() < 0.001)
            delta = int(dither_rng.integers(-(1 << 12), 1 << 12)) if valid else 0
        rows.append((late, closed, track, freeze, preset, ki, valid, delta, dither))
    return rows


def python_trace(rows):
    state = integ.reset_state()
    trace = []
    for late, closed, track, freeze, preset, ki, valid, delta, dither in rows:
        integ.update(state, late, closed, freeze, preset, ki, valid, delta, track, dither)
        trace.append((integ.code_out(state, preset), state[integ.GEAR_HIGH]))
    return trace


def closing_gears(rows, trace):
    """The gear after each closing update, split by the track input of the update before it."""
    gears = {0: [], 1: []}
    for index in range(1, len(rows)):
        if rows[index][1] and not rows[index - 1][1]:
            gears[rows[index - 1][2]].append(trace[index][1])
    return gears


def dithered_hold_ends(rows, trace):
    """Updates from each feed-forward taken with dither to the gear's drop, where none came between."""
    ends = []
    start = None
    for index, (row, (_, gear)) in enumerate(zip(rows, trace)):
        if row[1] == 0:
            start = None
        elif row[6]:
            start = index if row[8] else None
        elif start is not None and not gear:
            ends.append(index - start)
            start = None
    return ends


def test_matches_rtl(tmp_path):
    rows = stimulus(40000, seed=3)
    path = tmp_path / "stimulus.txt"
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    image = tmp_path / "integ_trace.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image),
                            str(ROOT / "tests/cases/model/integ_trace.sv"), str(ROOT / "rtl/integ.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={path}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.split("\n")
    assert "done" in lines, run.stdout[-2000:]
    rtl = [tuple(int(word) for word in line.split()) for line in lines[:lines.index("done")]]
    assert len(rtl) == len(rows)

    model = python_trace(rows)
    codes = np.array([code for code, _ in model])
    assert codes.min() == 0 and codes.max() == 1023, "the stimulus must reach both ends"
    gears = closing_gears(rows, model)
    assert len(gears[0]) >= 10 and len(gears[1]) >= 10, "the stimulus must close with track both ways"
    ends = dithered_hold_ends(rows, model)
    assert len(ends) >= 3 and min(ends) > integ.HOLD_DITHERED, "the stimulus must run out dithered holds"
    mismatches = [index for index, (a, b) in enumerate(zip(rtl, model)) if a != tuple(b)]
    assert not mismatches, f"first mismatch at update {mismatches[0]}: rtl {rtl[mismatches[0]]}, model {model[mismatches[0]]}"


def run_closed(decisions, preset=300, ki=37):
    """Load the preset, then one closed update for each decision on the pin.

    The loading update already sees the first decision, so the steps follow the decisions in order.
    """
    state = integ.reset_state()
    integ.update(state, decisions[0], 1, 0, preset, ki, 0, 0)
    return run_closed_from(state, decisions, preset, ki)


def test_first_update_loads_preset():
    state = integ.reset_state()
    assert integ.code_out(state, 417) == 417
    assert state[integ.CODE] == integ.RESET_CODE == 512
    integ.update(state, 1, 1, 0, 417, 50, 0, 0)
    assert integ.code_out(state, 0) == 417
    assert state[integ.ACCUMULATOR] == 417 << 10


def test_gear_ignores_early_reversals():
    # reversals at every update: high gear holds for 64 updates, then ends at the next reversal
    state, _, gears = run_closed([index % 2 for index in range(100)])
    assert all(gears[:64])
    assert gears[65] == 0


def test_step_is_sixteen_times_larger_in_high_gear():
    state, _, _ = run_closed([1] * 10, ki=37)
    assert state[integ.ACCUMULATOR] == (300 << 10) + 10 * 16 * 37
    state, _, _ = run_closed([0] * 10, ki=37)
    assert state[integ.ACCUMULATOR] == (300 << 10) - 10 * 16 * 37


def test_saturates_at_both_ends():
    state, codes, _ = run_closed([1] * 3000, preset=1000, ki=255)
    assert state[integ.ACCUMULATOR] == integ.FULL
    assert codes[-1] == 1023
    state, codes, _ = run_closed([0] * 3000, preset=20, ki=255)
    assert state[integ.ACCUMULATOR] == 0
    assert codes[-1] == 0


def test_sigma_delta_carries_the_fraction():
    # low gear, alternating decisions: the code dithers and its mean is the accumulator's value
    decisions = [1] * 70 + [1, 0] * 2000
    state, codes, gears = run_closed(decisions, preset=300, ki=5)
    assert gears[-1] == 0
    mean = np.mean(codes[-1024:])
    assert mean == pytest.approx(state[integ.ACCUMULATOR] / 1024, abs=2 / 1024 + 5 / 1024)
    assert len(set(codes[-1024:])) == 2


def test_decision_enters_the_accumulator_one_update_later():
    state = integ.reset_state()
    integ.update(state, 0, 1, 0, 300, 37, 0, 0)
    start = state[integ.ACCUMULATOR]
    integ.update(state, 1, 1, 0, 300, 37, 0, 0)
    assert state[integ.ACCUMULATOR] == start - 16 * 37
    integ.update(state, 0, 1, 0, 300, 37, 0, 0)
    assert state[integ.ACCUMULATOR] == start
    integ.update(state, 0, 1, 0, 300, 37, 0, 0)
    assert state[integ.ACCUMULATOR] == start - 16 * 37


def test_code_follows_the_accumulator_one_update_later():
    # about four LSB a step, so the code tells the accumulator before the update from the one after
    state = integ.reset_state()
    integ.update(state, 1, 1, 0, 300, 255, 0, 0)
    before = [state[integ.ACCUMULATOR]]
    codes = []
    for _ in range(60):
        codes.append(integ.update(state, 1, 1, 0, 300, 255, 0, 0))
        before.append(state[integ.ACCUMULATOR])
    for code, accumulator, after in zip(codes, before[:-1], before[1:]):
        assert code - (accumulator >> 10) in (0, 1)
        assert (after >> 10) - code >= 2


def test_track_set_while_open_closes_in_tracking_gear():
    state = integ.reset_state()
    integ.update(state, 1, 0, 0, 300, 37, 0, 0, 1)
    assert state[integ.GEAR_HIGH] == 0
    start = state[integ.ACCUMULATOR]
    for _ in range(10):
        integ.update(state, 1, 1, 0, 300, 37, 0, 0, 1)
        assert state[integ.GEAR_HIGH] == 0
    assert state[integ.ACCUMULATOR] == start + 10 * 37


def test_track_at_the_closing_update_is_too_late():
    state = integ.reset_state()
    integ.update(state, 1, 0, 0, 300, 37, 0, 0, 0)
    integ.update(state, 1, 1, 0, 300, 37, 0, 0, 1)
    assert state[integ.GEAR_HIGH] == 1
    assert state[integ.ACCUMULATOR] == (300 << 10) + 16 * 37


def test_feed_forward_raises_high_gear_under_track():
    state = integ.reset_state()
    integ.update(state, 1, 0, 0, 300, 37, 0, 0, 1)
    integ.update(state, 1, 1, 0, 300, 37, 0, 0, 1)
    integ.update(state, 1, 1, 0, 300, 37, 1, 5000, 1)
    assert state[integ.GEAR_HIGH] == 1
    # reversals at every update in the hold keep the high gear, as without track
    for index in range(64):
        integ.update(state, index % 2, 1, 0, 300, 37, 0, 0, 1)
        assert state[integ.GEAR_HIGH] == 1


def test_dithered_feed_forward_holds_512_updates():
    # reversals at every update: a feed-forward taken with dither holds high gear for 512 updates,
    # one without it for 64, and the reversal after the hold drops the gear
    for dither, hold in ((1, 512), (0, 64)):
        state = integ.reset_state()
        integ.update(state, 1, 1, 0, 300, 37, 0, 0)
        for index in range(100):
            integ.update(state, index % 2, 1, 0, 300, 37, 0, 0)
        assert state[integ.GEAR_HIGH] == 0
        integ.update(state, 1, 1, 0, 300, 37, 1, 5000, 0, dither)
        gears = []
        for index in range(hold + 1):
            integ.update(state, index % 2, 1, 0, 300, 37, 0, 0)
            gears.append(state[integ.GEAR_HIGH])
        assert all(gears[:hold]) and gears[hold] == 0, (dither, gears.index(0))


def test_closure_after_a_dithered_feed_forward_holds_64_updates():
    state = integ.reset_state()
    integ.update(state, 1, 1, 0, 300, 37, 0, 0)
    integ.update(state, 1, 1, 0, 300, 37, 1, 5000, 0, 1)
    integ.update(state, 1, 0, 0, 300, 37, 0, 0)
    _, _, gears = run_closed_from(state, [index % 2 for index in range(70)])
    assert all(gears[:64]) and gears[64] == 0


def run_closed_from(state, decisions, preset=300, ki=37):
    """One closed update for each decision on the pin, from a state already closed."""
    codes, gears = [], []
    for late in decisions:
        integ.update(state, late, 1, 0, preset, ki, 0, 0)
        codes.append(integ.code_out(state, preset))
        gears.append(state[integ.GEAR_HIGH])
    return state, codes, gears
