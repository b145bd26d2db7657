import json

import pytest

from model import timedomain
from model.bias import BiasStart
from model.params import Parameters
from tests.test_model_timedomain import CASE

BAND = 8


@pytest.fixture(scope="module")
def quiet():
    return Parameters.from_json(CASE).replace(bbpd_offset_s=0.0, bbpd_aperture_s=0.0)


def test_start_reads_between_samples_and_refuses_past_its_end():
    start = BiasStart([0, 1e-6, 3e-6], [-4000, -100, 0], [0, 0.5, 1], [0, 1, 1])
    assert start.at(-1e-6) == (-4000, 0, 0)
    assert start.at(2e-6) == pytest.approx((-50, 0.75, 1))
    assert start.at(3e-6) == (0, 1, 1)
    with pytest.raises(ValueError, match="recorded to 3.0 us"):
        start.at(3.1e-6)


def test_start_refuses_a_garbled_file(tmp_path):
    good = {"time_s": [0, 1e-6], "code_offset": [-4000, 0], "code_gain": [0, 1], "pump_scale": [0, 1]}
    assert BiasStart.from_dict(good).end == 1e-6
    with pytest.raises(ValueError, match="lacks pump_scale"):
        BiasStart.from_dict({key: value for key, value in good.items() if key != "pump_scale"})
    with pytest.raises(ValueError, match="unknown"):
        BiasStart.from_dict(dict(good, settled=1))
    with pytest.raises(ValueError, match="as long as"):
        BiasStart.from_dict(dict(good, code_gain=[0, 1, 1]))
    with pytest.raises(ValueError, match="rise from 0"):
        BiasStart.from_dict(dict(good, time_s=[1e-6, 0]))
    with pytest.raises(ValueError, match="not finite"):
        BiasStart.from_dict(dict(good, code_offset=[float("nan"), 0]))
    path = tmp_path / "start.json"
    path.write_text(json.dumps(good)[:-3])
    with pytest.raises(ValueError, match="not valid JSON"):
        BiasStart.from_json(path)


def steady_frequency(quiet, start, bias_en=True, code=512):
    loop = timedomain.Loop(quiet, seed=1, noise=False, bias_start=start)
    for _ in range(20):
        period = loop.step(BAND, code, 0, 18, False, True, bias_en=bias_en)
    return period.frequency


def test_the_ring_runs_at_the_code_the_sources_give(quiet):
    # a floor 100 LSB high and a DAC of 0.75 times its LSB: code 512 runs as the settled 484
    start = BiasStart([0, 1e-3], [100, 100], [0.75, 0.75], [1, 1])
    assert steady_frequency(quiet, start) == pytest.approx(quiet.frequency_at_code(BAND, 484), rel=1e-9)
    settled = BiasStart([0, 1e-3], [0, 0], [1, 1], [1, 1])
    assert steady_frequency(quiet, settled) == pytest.approx(quiet.frequency_at_code(BAND, 512), rel=1e-9)
    # with bias_en low the sources stay at the first sample, the bias off
    off = BiasStart([0, 1e-3], [-300, 0], [0.5, 1], [0, 1])
    assert steady_frequency(quiet, off, bias_en=False) == pytest.approx(
        quiet.frequency_at_code(BAND, -300 + 0.5 * 512), rel=1e-9)


def test_the_sources_follow_the_enable(quiet):
    # code offset rising 1 LSB a period: 20 periods after the enable the ring runs 20 LSB up
    periods = 400
    start = BiasStart([0, periods * 20e-9], [0, periods], [1, 1], [1, 1])
    loop = timedomain.Loop(quiet, seed=1, noise=False, bias_start=start)
    for _ in range(10):
        loop.step(BAND, 512, 0, 18, False, True, bias_en=False)
    frequencies = [loop.step(BAND, 512, 0, 18, False, True, bias_en=True).frequency for _ in range(21)]
    assert frequencies[20] == pytest.approx(quiet.frequency_at_code(BAND, 512 + 20.5), rel=1e-9)
    again = [loop.step(BAND, 512, 0, 18, False, True, bias_en=False).frequency,
             loop.step(BAND, 512, 0, 18, False, True, bias_en=True).frequency]
    assert again[1] == pytest.approx(quiet.frequency_at_code(BAND, 512 + 0.5), rel=1e-9)
