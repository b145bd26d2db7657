from fractions import Fraction

import numpy as np
import pytest

from model.mash import mash111_ratios

MODULUS = 1 << 20

# whole periods: 2^20 updates for even fractions, 2^21 for odd ones
PERIOD = 1 << 21

# updates the pipelined modulator takes before its sequence starts
LATENCY = 2

FRACTIONS = [398459, 734003, 1, MODULUS - 1, 370085, MODULUS // 2]


def reference_ratios(n_int, frac, count):
    """Plain MASH-1-1-1 with explicit differentiators on the carries."""
    residues = [0, 0, 0]
    carries = [[], [], []]
    for _ in range(count):
        stage_input = frac
        for stage in range(3):
            total = residues[stage] + stage_input
            carries[stage].append(total // MODULUS)
            residues[stage] = total % MODULUS
            stage_input = residues[stage]

    def past(sequence, index):
        return sequence[index] if index >= 0 else 0

    ratios = []
    for k in range(count):
        first = carries[0][k]
        second = carries[1][k] - past(carries[1], k - 1)
        third = carries[2][k] - 2 * past(carries[2], k - 1) + past(carries[2], k - 2)
        ratios.append(n_int + first + second + third)
    return ratios


@pytest.mark.parametrize("n_int, frac", [(16, 398459), (19, 734003), (18, 1), (17, MODULUS - 1)])
def test_matches_reference_two_updates_later(n_int, frac):
    ratios = mash111_ratios(n_int, frac, 1000)
    assert ratios.dtype == np.int64
    assert ratios[:LATENCY].tolist() == [n_int] * LATENCY
    assert ratios[LATENCY:].tolist() == reference_ratios(n_int, frac, 1000 - LATENCY)


@pytest.mark.parametrize("frac", FRACTIONS)
def test_mean_is_exact_over_a_period(frac):
    ratios = mash111_ratios(18, frac, PERIOD + LATENCY)[LATENCY:]
    mean = Fraction(int(ratios.sum()), PERIOD)
    assert mean == 18 + Fraction(frac, MODULUS)


@pytest.mark.parametrize("frac", FRACTIONS)
def test_offset_stays_in_range(frac):
    offsets = mash111_ratios(16, frac, 1 << 16) - 16
    assert offsets.min() >= -3
    assert offsets.max() <= 4


def test_busy_fraction_reaches_both_ends():
    offsets = mash111_ratios(16, 398459, 1 << 16) - 16
    assert offsets.min() == -3
    assert offsets.max() == 4


def test_integer_mode_is_constant():
    assert np.all(mash111_ratios(18, 0, 5000) == 18)


@pytest.mark.parametrize("frac", [-1, MODULUS])
def test_fraction_out_of_range_raises(frac):
    with pytest.raises(ValueError):
        mash111_ratios(16, frac, 10)


@pytest.mark.parametrize("args", [(16.0, 1, 10), (16, 0.5, 10), (16, 1, None), (16, None, 10)])
def test_non_integer_arguments_raise(args):
    with pytest.raises(TypeError):
        mash111_ratios(*args)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        mash111_ratios(16, 1, -1)
