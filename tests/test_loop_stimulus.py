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


def test_ring_curve_passes_through_both_counts():
    fit = [(0, 0.70, 800e6), (256, 0.71, 850e6), (512, 0.72, 900e6), (768, 0.73, 950e6)]
    counts = [(256, 849e6), (768, 952e6)]
    currents, frequencies, (codes, code_frequencies), ratios = loop.ring_curve(fit, counts)
    assert list(currents) == [0.70, 0.71, 0.72, 0.73]
    assert frequencies[1] == pytest.approx(849e6)
    assert frequencies[3] == pytest.approx(952e6)
    assert codes == [0, 256, 512, 768]
    assert list(code_frequencies) == list(frequencies)
    assert ratios[0] < 1 < ratios[1]


def test_modulator_displacement_after_closure():
    # Integer mode has none. At 16.38 the first cycle still counts 16, and so do the two after
    # it while the modulator's pipeline fills, each 0.38 cycles short.
    assert loop.modulator_phase(18, 0) == 0.0
    assert loop.modulator_phase(16, round(0.38 * 2**20)) == pytest.approx(-3 * 0.38, abs=0.01)


def test_fractional_confirm_reaches_two_crossings_of_16():
    # the first ratio below 16 comes at the eleventh update and the next one above it at the twelfth
    assert loop.updates_for_crossings(16, round(0.38 * 2**20), 16, 2) == 12
    with pytest.raises(SystemExit):
        loop.updates_for_crossings(18, 0, 16, 2)


def test_slots_hold_two_runs_and_let_the_critical_chain_first():
    import threading
    import time

    slots = loop.Slots(2)
    order = []
    release = threading.Event()

    def run(name, urgent):
        with slots.taken(urgent):
            order.append(name)
            if name in ("first", "second"):
                release.wait(5)

    holders = [threading.Thread(target=run, args=(name, False)) for name in ("first", "second")]
    for thread in holders:
        thread.start()
    while len(order) < 2:
        time.sleep(0.01)
    queued = [threading.Thread(target=run, args=("plain", False)), threading.Thread(target=run, args=("urgent", True))]
    for thread in queued:
        thread.start()
        while len(slots.waiting) < queued.index(thread) + 1:
            time.sleep(0.01)
    # both slots are held, so nothing else started
    assert order == ["first", "second"]
    release.set()
    for thread in holders + queued:
        thread.join(5)
    assert order[2:] == ["urgent", "plain"]


def input_devices(path):
    """The ring's input diode and sink lines of a netlist, without their drain and gate nets."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in ("xdiode", "xsink"):
            devices[words[0].lower()] = [word for word in words[3:] if "=" in word or word.startswith("sky130")]
    return devices


def test_behavioural_ring_keeps_the_input_devices_of_the_ring():
    fixture = input_devices(ROOT / "benches" / "ring_events.spice")
    ring = input_devices(ROOT / "spice" / "ring.spice")
    assert set(ring) == {"xdiode", "xsink"}
    assert fixture == ring


def test_input_devices_tell_a_changed_mirror(tmp_path):
    changed = tmp_path / "ring.spice"
    changed.write_text((ROOT / "spice" / "ring.spice").read_text().replace(" m=34 ", " m=17 "))
    assert input_devices(changed)["xsink"] != input_devices(ROOT / "spice" / "ring.spice")["xsink"]
