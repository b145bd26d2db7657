import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_bits_most_significant_first():
    assert loop.bits(8, 4) == [1, 0, 0, 0]
    assert loop.bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        loop.bits(16, 4)


def test_analog_bus_is_inverted_per_bit():
    stimulus = loop.Stimulus()
    stimulus.analog_bus("band", 4, [(0, 8)])
    assert stimulus.analog["band_n3"] == [(0, 0)]
    assert stimulus.analog["band_n0"] == [(0, 1)]


def test_logic_bus_follows_schedule():
    stimulus = loop.Stimulus()
    stimulus.logic_bus("preset", 10, [(0, 256), (2e-7, 768)])
    assert stimulus.logic["preset8"] == [(0, 1), (2e-7, 1)]
    assert stimulus.logic["preset9"] == [(0, 0), (2e-7, 1)]


def test_pwl_holds_then_steps():
    text = loop.pwl_levels([(0, 0), (1e-7, 1)], 1.8)
    assert text == "PWL(0 0 1.000000e-07 0 1.000600e-07 1.8)"
