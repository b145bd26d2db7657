"""MASH-1-1-1 ratio sequence, bit-exact with rtl/mash111.sv."""

import numba
import numpy as np

ACC_BITS = 20
MODULUS = 1 << ACC_BITS
MASK = MODULUS - 1


def mash111_ratios(n_int, frac, count):
    """Divider ratios n_int + c for `count` updates from reset, frac in units of 2^-20.

    These are the ratios mash111 puts out after each update, in order. Its pipeline shows n_int
    for the first two updates, and then the unpipelined MASH's sequence follows.
    """
    n_int = _as_int(n_int, "n_int")
    frac = _as_int(frac, "frac")
    count = _as_int(count, "count")
    if not 0 <= frac < MODULUS:
        raise ValueError(f"frac must lie in 0 ... 2^20 - 1, got {frac}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")

    return _modulate(n_int, frac, count)


def _as_int(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    return int(value)


# state vector of one modulator, for a loop stepped one update at a time
STAGE1, STAGE2, STAGE3, CARRY1_D, CARRY1_DD, CARRY2_D, CARRY2_DD, CARRY3_D, CARRY3_DD, RATIO, \
    RUNNING = range(11)
STATE_SIZE = 11


def reset_state():
    return np.zeros(STATE_SIZE, dtype=np.int64)


@numba.njit(cache=False)
def ratio_out(state, n_int):
    """The ratio mash111 drives: n_int until its first update."""
    return state[RATIO] if state[RUNNING] else n_int


@numba.njit(cache=False)
def update(state, n_int, frac, frac_en):
    """One rising div_clk edge of mash111; returns the new ratio."""
    state[RUNNING] = 1
    if not frac_en:
        state[STAGE1:RATIO] = 0
        state[RATIO] = n_int
        return n_int

    # each stage adds the residue its predecessor held before this update
    sum1 = state[STAGE1] + frac
    sum2 = state[STAGE2] + state[STAGE1]
    sum3 = state[STAGE3] + state[STAGE2]
    c1, c2, c3 = sum1 >> ACC_BITS, sum2 >> ACC_BITS, sum3 >> ACC_BITS
    offset = state[CARRY1_DD] + (state[CARRY2_D] - state[CARRY2_DD]) \
        + (c3 - 2 * state[CARRY3_D] + state[CARRY3_DD])

    state[STAGE1], state[STAGE2], state[STAGE3] = sum1 & MASK, sum2 & MASK, sum3 & MASK
    state[CARRY1_DD], state[CARRY1_D] = state[CARRY1_D], c1
    state[CARRY2_DD], state[CARRY2_D] = state[CARRY2_D], c2
    state[CARRY3_DD], state[CARRY3_D] = state[CARRY3_D], c3
    state[RATIO] = (n_int + offset) & 31
    return state[RATIO]


@numba.njit(cache=False)
def _modulate(n_int, frac, count):
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    ratios = np.empty(count, dtype=np.int64)
    for index in range(count):
        ratios[index] = update(state, n_int, frac, 1)
    return ratios
