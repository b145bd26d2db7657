import json
from pathlib import Path

import pytest

from model.calibrate import calibrate, split_ratio
from model.params import Parameters

CASE = Path(__file__).resolve().parent / "cases" / "model" / "params_tt.json"
F_REF = 50e6


def toy(mid_hz, slope_hz=F_REF / 256):
    """Straight bands f = mid + slope (code - 512), each an exact multiple of f_ref at the
    codes the logic counts at, so every count is exact: G m / 16 for f = m f_ref."""
    data = json.loads(CASE.read_text())
    slopes = slope_hz if isinstance(slope_hz, list) else [slope_hz] * len(mid_hz)
    data["band_table_hz"] = [[mid + slope * (code - 512) for code in data["band_codes"]]
                             for mid, slope in zip(mid_hz, slopes)]
    return Parameters.from_dict(data)


# bands 50 MHz apart, band 8 at 900 MHz and band 9 at 950 MHz at mid code
STEPPED = [900e6 + 50e6 * (band - 8) for band in range(16)]


def test_hand_arithmetic():
    # N = 18.3: FRAC = round(0.3 2^20) = 314573, N in 2^-20 is 19188941
    result = calibrate(toy(STEPPED), 18.3)

    # counts at mid code: band 8 reads 72 (64 x 18 / 16), band 12 reads 88, band 10 80, band 9 76
    # against 4 N = 73.2, so the binary search ends on band 9. The neighbour, band 8, reads 144
    # over 128 cycles against 146.4: |144 2^17 - 19188941| = 314573 is below
    # |76 2^18 - 19188941| = 734003, so band 8 is kept.
    assert result.band == 8

    # trim counts: 850 MHz and 950 MHz over 256 cycles read 272 and 304
    assert (result.count_low, result.count_high, result.delta_count) == (272, 304, 32)

    # N in 2^-8 is 4684; cp_trim = (floor(floor(5271 * 4684 / 2^15) / 32) + 1) / 2 = (23 + 1) / 2
    assert result.cp_trim == 12
    # k_I = (floor(floor(5667 * 4684 / 2^15) / 32) + 1) / 2 = (25 + 1) / 2
    assert result.k_i == 13
    # preset = 256 + (floor(floor((19188941 - 272 2^16) / 2^6) / 32) + 1) / 2 = 256 + 333
    assert result.preset == 589
    assert not result.error


def test_nearer_band_above():
    # N = 18.7 lies nearer band 9 (935 MHz against 900 and 950)
    result = calibrate(toy(STEPPED), 18.7)
    assert result.band == 9
    # counts 288 and 320 at 900 and 1000 MHz: preset = 256 + round((299.2 - 288) 512 / 32) = 435
    assert (result.count_low, result.delta_count, result.preset) == (288, 32, 435)


def test_preset_out_of_range_moves_to_the_neighbour():
    # band 8 tunes 100 kHz/LSB and band 9 195 kHz/LSB: 948 MHz is nearer band 8's mid code but
    # needs code 992 there, so the logic trims once more in band 9 and presets near 246
    slopes = [F_REF / 256] * 16
    slopes[8] = 100e3
    result = calibrate(toy([900e6 + 100e6 * (band - 8) for band in range(16)], slopes), 18.96)
    assert not result.error, result.reason
    assert result.band == 9
    assert result.preset == pytest.approx(512 - 52e6 / (F_REF / 256), abs=2)


@pytest.mark.parametrize("slope", [0.0, -F_REF / 256])
def test_flat_or_falling_gain_is_an_error(slope):
    result = calibrate(toy(STEPPED, slope_hz=slope), 18.0)
    assert result.error
    assert result.delta_count <= 0


def test_weak_gain_puts_cp_trim_out_of_range():
    # one count between the trim codes asks for cp_trim near 370
    result = calibrate(toy(STEPPED, slope_hz=F_REF / 8192), 18.0)
    assert result.error
    assert "cp_trim" in result.reason


def test_typical_corner():
    parameters = Parameters.from_json(CASE)
    for n_ratio in (16, 17, 18, 19, 20, 16.38, 19.7):
        result = calibrate(parameters, n_ratio)
        assert not result.error
        assert 64 <= result.preset <= 959
        assert 4 <= result.cp_trim <= 31
        band_frequency = parameters.frequency_at_code(result.band, result.preset)
        assert band_frequency == pytest.approx(n_ratio * F_REF, rel=0.005)


def test_split_ratio():
    assert split_ratio(16.38) == (16, 398459)
    assert split_ratio(18) == (18, 0)
    with pytest.raises(ValueError):
        split_ratio(40)
