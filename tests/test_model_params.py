import json
from pathlib import Path

import numpy as np
import pytest

from model.params import Parameters

CASE = Path(__file__).resolve().parent / "cases" / "model" / "params_tt.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def test_reads_the_test_case():
    parameters = Parameters.from_json(CASE)
    assert parameters.corner == "tt"
    assert len(parameters.band_table_hz) == 16
    assert parameters.frequency_at_code(8, 512) == pytest.approx(925.7e6)


def test_round_trip(tmp_path):
    parameters = Parameters.from_json(CASE)
    parameters.to_json(tmp_path / "copy.json")
    assert Parameters.from_json(tmp_path / "copy.json") == parameters


@pytest.mark.parametrize("key", ["f_ref", "band_table_hz", "pump_mismatch", "vtoi_delay_s", "bbpd_offset_s",
                                 "ring_noise"])
def test_missing_key_fails(data, key):
    del data[key]
    with pytest.raises(ValueError, match=key):
        Parameters.from_dict(data)


def test_missing_noise_entry_fails(data):
    del data["ictl_noise"]["a2_per_hz"]
    with pytest.raises(ValueError):
        Parameters.from_dict(data)


def test_unknown_key_fails(data):
    data["pump_missmatch"] = 0.02
    with pytest.raises(ValueError, match="pump_missmatch"):
        Parameters.from_dict(data)


@pytest.mark.parametrize("change", [
    {"f_ref": "50e6"}, {"f_ref": -50e6}, {"dac_lsb_a": float("nan")}, {"pump_unit_a": None},
    {"band_codes": [0, 512, 256, 768, 1023]}, {"band_table_hz": [[1e9] * 5] * 15},
    {"band_table_hz": [[1e9] * 4] * 16}, {"vtoi_ratio": True}, {"vtoi_delay_s": -1e-9},
    {"vtoi_delay_s": float("inf")},
])
def test_garbled_value_fails(data, change):
    data.update(change)
    with pytest.raises(ValueError):
        Parameters.from_dict(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_flat_table_is_accepted(data):
    # a ring that has stopped or lost its gain is a test case, not a broken file
    data["band_table_hz"] = [[0.0] * 5] * 16
    parameters = Parameters.from_dict(data)
    assert parameters.k_dac(8, 512) == 0


def test_curve_passes_through_the_table():
    parameters = Parameters.from_json(CASE)
    row = parameters.band_table_hz[8]
    assert np.allclose(parameters.frequency_at_code(8, parameters.band_codes), row)


def test_slopes_and_current():
    parameters = Parameters.from_json(CASE)
    # band 8 rises by 91.8 MHz from code 256 to 768
    assert parameters.k_dac(8, 512) == pytest.approx(91.8e6 / 512, rel=0.03)
    assert parameters.k_i(8, 512) == pytest.approx(parameters.k_dac(8, 512) / 1.976e-8)
    current = 300 * parameters.dac_lsb_a
    assert parameters.frequency(8, current) == pytest.approx(parameters.frequency_at_code(8, 300))
    code = parameters.lock_code(8, 900e6)
    assert parameters.frequency_at_code(8, code) == pytest.approx(900e6, rel=1e-9)


def test_falling_slope_keeps_its_sign(data):
    data["band_table_hz"] = [row[::-1] for row in data["band_table_hz"]]
    parameters = Parameters.from_dict(data)
    assert parameters.k_dac(8, 512) < 0
    with pytest.raises(ValueError):
        parameters.lock_code(8, 900e6)
