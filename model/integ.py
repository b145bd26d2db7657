"""The integral path, bit-exact with rtl/integ.sv, one div_clk update at a time."""

import numba
import numpy as np

FRACTION = 10
WIDTH = 10 + FRACTION
FULL = (1 << WIDTH) - 1
HOLD = 64
HOLD_DITHERED = 512     # the hold after a feed-forward in fractional mode
GEAR = 16

RESET_CODE = 512

# state vector
(ACCUMULATOR, ERROR, CODE, GEAR_HIGH, HOLD_COUNT, HOLD_LONG, LATE_PREVIOUS, RUNNING,
 LATE_REGISTERED) = range(9)
STATE_SIZE = 9


def reset_state():
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    state[CODE] = RESET_CODE
    state[GEAR_HIGH] = 1
    return state


@numba.njit(cache=False)
def code_out(state, preset):
    """The DAC code integ drives: the preset until its first update."""
    return state[CODE] if state[RUNNING] else preset


@numba.njit(cache=False)
def update(state, late, closed, freeze, preset, ki, ff_valid, ff_delta, track=0, dither=0):
    """One rising div_clk edge. `late` is the level on integ's input at this edge.

    integ registers `late` before its adder and takes the sigma-delta from the registered
    accumulator, so the decision on the pin reaches the accumulator one update later and the
    returned code two updates later. `track` set while open closes the loop in tracking gear.
    A feed-forward taken with `dither` set (fractional mode) holds high gear for HOLD_DITHERED
    updates instead of HOLD.
    """
    decision = state[LATE_REGISTERED]
    step = ki * GEAR if state[GEAR_HIGH] else ki
    if freeze:
        step = 0
    elif not decision:
        step = -step
    total = state[ACCUMULATOR] + step + (ff_delta if ff_valid else 0)
    accumulator_next = 0 if total < 0 else FULL if total > FULL else total

    # sigma-delta onto the DAC LSB, from the registered accumulator
    error_sum = state[ERROR] + (state[ACCUMULATOR] & ((1 << FRACTION) - 1))
    code_next = (state[ACCUMULATOR] >> FRACTION) + (error_sum >> FRACTION)

    running = state[RUNNING]
    state[RUNNING] = 1
    if not closed or not running:
        state[ACCUMULATOR] = preset << FRACTION
        state[ERROR] = 0
        state[CODE] = preset
        state[GEAR_HIGH] = 0 if track else 1
        state[HOLD_COUNT] = 0
        state[HOLD_LONG] = 0
    else:
        state[ACCUMULATOR] = accumulator_next
        state[ERROR] = error_sum & ((1 << FRACTION) - 1)
        state[CODE] = min(code_next, 1023)
        if ff_valid:
            state[GEAR_HIGH] = 1
            state[HOLD_COUNT] = 0
            state[HOLD_LONG] = 1 if dither else 0
        elif state[GEAR_HIGH] and not freeze:
            if state[HOLD_COUNT] < (HOLD_DITHERED if state[HOLD_LONG] else HOLD):
                state[HOLD_COUNT] += 1
            elif decision != state[LATE_PREVIOUS]:
                state[GEAR_HIGH] = 0
    state[LATE_PREVIOUS] = decision
    state[LATE_REGISTERED] = late
    return state[CODE]
