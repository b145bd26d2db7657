import math

import pytest

from model import design


def test_trim_known_answer():
    # N = 18, K_dac = 0.17 MHz/LSB: trim = 18 * 2 pi 1 MHz / (2 * 25 * 0.17 MHz)
    assert design.pump_trim(18, 0.17e6) == pytest.approx(13.30, abs=0.01)


def test_trim_follows_n_over_gain():
    assert design.pump_trim(20, 0.17e6) / design.pump_trim(16, 0.17e6) == pytest.approx(20 / 16)
    assert design.pump_trim(18, 0.34e6) == pytest.approx(design.pump_trim(18, 0.17e6) / 2)


def test_integral_step_known_answer():
    k_bb = math.sqrt(2 / math.pi) / 8e-12
    expected = 18 * (2 * math.pi * 1e6) ** 2 / (3 * k_bb * 0.17e6) * 1024
    assert design.integral_step(18, 0.17e6) == pytest.approx(expected)
    assert expected == pytest.approx(14.3, abs=0.1)


def test_gain_from_two_codes_keeps_sign():
    assert design.dac_gain(0.90e9, 0.99e9, 256, 768) == pytest.approx(0.09e9 / 512)
    assert design.dac_gain(0.99e9, 0.90e9, 256, 768) == pytest.approx(-0.09e9 / 512)
    assert design.dac_gain(0.90e9, 0.99e9, 768, 256) == pytest.approx(-0.09e9 / 512)


def test_gain_from_counts_matches_frequencies():
    # 900 MHz and 990 MHz over 256 reference cycles give 288 and 316.8 tap cycles
    from_counts = design.dac_gain_from_counts(288.0, 316.8, 256, 256, 768)
    assert from_counts == pytest.approx(design.dac_gain(0.90e9, 0.99e9, 256, 768))


def test_preset_interpolates():
    assert design.preset_code(0.9e9, 0.88e9, 256, 0.1e6) == pytest.approx(456)


@pytest.mark.parametrize("k_dac", [0.0, -0.1e6])
def test_nonpositive_gain_fails(k_dac):
    with pytest.raises(ValueError):
        design.pump_trim(18, k_dac)
    with pytest.raises(ValueError):
        design.integral_step(18, k_dac)


def test_equal_codes_fail():
    with pytest.raises(ValueError):
        design.dac_gain(0.9e9, 0.9e9, 512, 512)
