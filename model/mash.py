"""MASH-1-1-1 ratio sequence, bit-exact with the mash111 register model."""

import numba
import numpy as np

ACC_BITS = 20
MODULUS = 1 << ACC_BITS
MASK = MODULUS - 1


def mash111_ratios(n_int, frac, count):
    """Divider ratios n_int + c for `count` updates from reset, frac in units of 2^-20."""
    n_int = _as_int(n_int, "n_int")
    frac = _as_int(frac, "frac")
    count = _as_int(count, "count")
    if not 0 <= frac < MODULUS:
        raise ValueError(f"frac must lie in 0 ... 2^20 - 1, got {frac}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")

    return _modulate(n_int, frac, count)


@numba.njit(cache=False)
def _modulate(n_int, frac, count):
    ratios = np.empty(count, dtype=np.int64)
    acc1 = acc2 = acc3 = 0
    c2_d = c3_d = c3_dd = 0
    for index in range(count):
        # each stage adds the residue its predecessor left this update
        acc1 += frac
        c1, acc1 = acc1 >> ACC_BITS, acc1 & MASK
        acc2 += acc1
        c2, acc2 = acc2 >> ACC_BITS, acc2 & MASK
        acc3 += acc2
        c3, acc3 = acc3 >> ACC_BITS, acc3 & MASK

        ratios[index] = n_int + c1 + (c2 - c2_d) + (c3 - 2 * c3_d + c3_dd)
        c2_d = c2
        c3_dd, c3_d = c3_d, c3
    return ratios


def _as_int(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    return int(value)


# state vector of one modulator, for a loop stepped one update at a time
STAGE1, STAGE2, STAGE3, CARRY2_D, CARRY3_D, CARRY3_DD, RATIO, RUNNING = range(8)
STATE_SIZE = 8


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
        state[STAGE1] = state[STAGE2] = state[STAGE3] = 0
        state[CARRY2_D] = state[CARRY3_D] = state[CARRY3_DD] = 0
        state[RATIO] = n_int
        return n_int

    sum1 = state[STAGE1] + frac
    sum2 = state[STAGE2] + (sum1 & MASK)
    sum3 = state[STAGE3] + (sum2 & MASK)
    c1, c2, c3 = sum1 >> ACC_BITS, sum2 >> ACC_BITS, sum3 >> ACC_BITS
    offset = c1 + (c2 - state[CARRY2_D]) + (c3 - 2 * state[CARRY3_D] + state[CARRY3_DD])

    state[STAGE1], state[STAGE2], state[STAGE3] = sum1 & MASK, sum2 & MASK, sum3 & MASK
    state[CARRY2_D] = c2
    state[CARRY3_DD] = state[CARRY3_D]
    state[CARRY3_D] = c3
    state[RATIO] = (n_int + offset) & 31
    return state[RATIO]
