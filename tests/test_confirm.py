import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.figures import (code_mean, correction_faults, count_errors, decision_threshold, edge_pairs, levels_at,
                           pulse_areas, ratio_in_force, separating_threshold)

T_VCO = 1 / 0.9e9
T_REF = 20e-9

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def divider(ratios, start=1e-9, delay=0.3e-9):
    """Oscillator edges and the divider's edges for a ratio sequence, the divider late by delay."""
    total = int(sum(ratios)) + 4
    vco = start + T_VCO * np.arange(total)
    div = vco[np.concatenate(([0], np.cumsum(ratios)))] + delay
    return vco, div


# cycle counts

def test_counts_match_the_ratios():
    ratios = [18, 18, 17, 19, 16, 15, 24, 13]
    vco, div = divider(ratios)
    assert count_errors(vco, div, ratios) == 0


def test_a_short_cycle_is_counted_once():
    ratios = [18, 18, 17, 19, 16, 15, 24, 13]
    vco, div = divider(ratios)
    applied = list(ratios)
    applied[3] = 20
    assert count_errors(vco, div, applied) == 1
    # a divider that skips its load applies last cycle's ratio twice
    assert count_errors(vco, div, [18] * 8) == 6


def test_count_needs_one_ratio_a_cycle():
    vco, div = divider([18, 18, 18])
    with pytest.raises(ValueError):
        count_errors(vco, div, [18, 18])
    with pytest.raises(ValueError):
        count_errors(vco[10:], div, [18, 18, 18])
    with pytest.raises(ValueError):
        count_errors(None, div, [18, 18, 18])


def test_ratio_in_force_is_the_bus_before_the_edge():
    # the modulator moves the bus 0.3 ns after each divider edge
    edges = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    bus_times = np.array([0, 20.3e-9, 40.3e-9, 60.3e-9])
    bus = np.array([16, 15, 17, 16])
    assert list(ratio_in_force(bus_times, bus, edges)) == [16, 15, 17, 16]
    with pytest.raises(ValueError):
        ratio_in_force(bus_times, bus, np.array([1e-9]))


def test_levels_and_code_mean():
    times = np.array([0.0, 1.0, 3.0])
    values = np.array([10, 20, 40])
    assert list(levels_at(times, values, [0.5, 1.0, 2.9, 5.0])) == [10, 20, 20, 40]
    assert code_mean(times, values, 0.0, 4.0) == pytest.approx((10 + 40 + 40) / 4)
    assert code_mean(times, values, 1.0, 3.0) == pytest.approx(20)
    with pytest.raises(ValueError):
        code_mean(times, values, 2.0, 1.0)
    with pytest.raises(ValueError):
        levels_at(times, values[:2], [1.0])


# edge pairs and pump charge

def test_pairs_read_late_feedback_as_positive():
    ref = T_REF * np.arange(1, 8)
    div = ref + 150e-12
    pairs = edge_pairs(ref, div)
    assert np.allclose(pairs[:, 1] - pairs[:, 0], 150e-12)
    pairs = edge_pairs(ref, ref - 80e-12)
    assert np.allclose(pairs[:, 1] - pairs[:, 0], -80e-12)


def test_pairs_end_with_the_divider_record():
    ref = T_REF * np.arange(1, 8)
    pairs = edge_pairs(ref, ref[:5] + 50e-12)
    assert len(pairs) == 5


def test_a_slip_has_no_pair():
    ref = T_REF * np.arange(1, 8)
    div = ref + 50e-12
    div[3:] += 11e-9
    with pytest.raises(ValueError):
        edge_pairs(ref, div)


def test_pulse_area_is_the_time_high():
    t = np.linspace(0, 100e-9, 100001)
    pairs = np.array([[20e-9, 20.15e-9], [40e-9, 39.9e-9]])
    level = np.zeros_like(t)
    level[(t >= 20e-9) & (t < 20.35e-9)] = 1        # 350 ps pulse
    level[(t >= 39.9e-9) & (t < 40.1e-9)] = 1       # 200 ps pulse
    areas = pulse_areas(t, level, pairs)
    assert areas[0] == pytest.approx(350e-12, rel=0.01)
    assert areas[1] == pytest.approx(200e-12, rel=0.01)
    with pytest.raises(ValueError):
        pulse_areas(t[:40000], level[:40000], pairs)


# correction judgement

def shrinking(start=150e-12, cycles=10, rate=0.85):
    return start * rate ** np.arange(cycles)


def test_a_good_correction_has_no_fault():
    offsets = shrinking()
    late = (offsets > 0).astype(int)
    assert correction_faults(offsets, offsets, offsets, late, 30e-12) == []
    # early feedback, pushed the other way
    assert correction_faults(-offsets, -offsets, -offsets, 1 - late, 30e-12) == []


def test_a_growing_offset_is_a_fault():
    offsets = shrinking(rate=1.05)
    faults = correction_faults(offsets, offsets, offsets, np.ones(10), 30e-12)
    assert len(faults) == 1 and "did not shrink" in faults[0]


def test_a_swapped_pump_or_detector_is_a_fault():
    offsets = shrinking()
    late = (offsets > 0).astype(int)
    pump_faults = correction_faults(offsets, offsets, -offsets, late, 30e-12)
    assert pump_faults and all("pump" in fault for fault in pump_faults)
    detector_faults = correction_faults(offsets, offsets, offsets, 1 - late, 30e-12)
    assert detector_faults and all("detector" in fault for fault in detector_faults)
    # inside the margin neither is judged
    small = np.full(6, 20e-12) * 0.9 ** np.arange(6)
    assert correction_faults(small, small, -small, np.zeros(6), 30e-12) == []


def test_correction_needs_whole_records():
    offsets = shrinking()
    with pytest.raises(ValueError):
        correction_faults(offsets, offsets[:-1], offsets, np.ones(10), 30e-12)
    with pytest.raises(ValueError):
        correction_faults(offsets, offsets, offsets, np.full(10, 2), 30e-12)
    with pytest.raises(ValueError):
        correction_faults(offsets[:3], offsets[:3], offsets[:3], np.ones(3), 30e-12)


def test_decision_threshold_falling_offsets():
    offsets = np.array([250e-12, 150e-12, 60e-12, 10e-12, -30e-12, -80e-12])
    late = np.array([1, 1, 1, 1, 0, 0])
    assert decision_threshold(offsets, late) == pytest.approx(-10e-12)


def test_decision_threshold_rising_offsets():
    offsets = np.array([-200e-12, -100e-12, -40e-12, 20e-12, 90e-12])
    late = np.array([0, 0, 0, 1, 1])
    assert decision_threshold(offsets, late) == pytest.approx(-10e-12)


def test_decision_threshold_takes_the_first_change():
    offsets = np.array([100e-12, 50e-12, -50e-12, -20e-12, 40e-12])
    late = np.array([1, 1, 0, 0, 1])
    assert decision_threshold(offsets, late) == pytest.approx(0.0)


def test_decision_threshold_against_the_offsets_fails():
    with pytest.raises(ValueError):
        decision_threshold(np.array([100e-12, 50e-12]), np.array([0, 1]))


def test_decision_threshold_without_a_change_fails():
    with pytest.raises(ValueError):
        decision_threshold(np.array([100e-12, 50e-12]), np.array([1, 1]))


def test_decision_threshold_garbled_input_fails():
    with pytest.raises(ValueError):
        decision_threshold(np.array([100e-12, np.nan]), np.array([1, 0]))
    with pytest.raises(ValueError):
        decision_threshold(np.array([100e-12, 50e-12]), np.array([1, 2]))
    with pytest.raises(ValueError):
        decision_threshold(np.array([100e-12]), np.array([1, 0]))


def dither(threshold, offsets):
    """Decisions of an ideal detector: late wherever the feedback is later than the threshold."""
    return (np.asarray(offsets) > threshold).astype(int)


def test_separating_threshold_known_answer():
    offsets = np.array([-31e-12, -27e-12, -33e-12, -26e-12, -30e-12, -28e-12])
    threshold, gap = separating_threshold(offsets, dither(-29e-12, offsets))
    # between -30 ps (early) and -28 ps (late)
    assert threshold == pytest.approx(-29e-12)
    assert gap == pytest.approx(2e-12)


def test_separating_threshold_in_either_order():
    offsets = np.array([12e-12, 4e-12, 9e-12, 1e-12])
    late = dither(6e-12, offsets)
    forward, _ = separating_threshold(offsets, late)
    backward, _ = separating_threshold(offsets[::-1], late[::-1])
    assert forward == pytest.approx(6.5e-12)
    assert backward == pytest.approx(forward)


def test_separating_threshold_small_overlap_takes_its_middle():
    offsets = np.array([-1e-12, 1e-12, 0.2e-12, 0.4e-12])
    late = np.array([0, 1, 0, 1])
    threshold, gap = separating_threshold(offsets, late)
    # largest early 0.2 ps, smallest late 0.4 ps
    assert threshold == pytest.approx(0.3e-12)
    assert gap == pytest.approx(0.2e-12)
    threshold, gap = separating_threshold(np.array([0.5e-12, 0.1e-12]), np.array([0, 1]))
    assert threshold == pytest.approx(0.3e-12)
    assert gap == pytest.approx(-0.4e-12)


def test_separating_threshold_swapped_decisions_fail():
    offsets = np.array([-40e-12, -20e-12, 20e-12, 40e-12])
    with pytest.raises(ValueError):
        separating_threshold(offsets, 1 - dither(0.0, offsets))


def test_separating_threshold_without_both_decisions_fails():
    with pytest.raises(ValueError):
        separating_threshold(np.array([1e-12, 2e-12]), np.array([1, 1]))


def test_separating_threshold_garbled_input_fails():
    with pytest.raises(ValueError):
        separating_threshold(np.array([1e-12, np.nan]), np.array([1, 0]))
    with pytest.raises(ValueError):
        separating_threshold(np.array([1e-12, 2e-12]), np.array([1, 2]))
    with pytest.raises(ValueError):
        separating_threshold(np.array([1e-12]), np.array([1, 0]))


# records cut short

def test_transient_stop_is_read_from_the_deck():
    assert loop.transient_stop("* deck\n.control\ntran 20p 1.100000e-06 0 2e-11\n.endc\n") == pytest.approx(1.1e-6)
    assert loop.transient_stop(".tran 10p 350n\n") == pytest.approx(350e-9)
    assert loop.transient_stop("  tran 1p 2.5u uic\n") == pytest.approx(2.5e-6)
    assert loop.transient_stop(".op\n.noise v(out) vin dec 10 1k 1g\n") is None
    with pytest.raises(ValueError):
        loop.transient_stop("tran 20p 1u\ntran 20p 2u\n")
    with pytest.raises(ValueError):
        loop.transient_stop("tran 20p later\n")


def test_spice_numbers_with_scale():
    assert loop.spice_number("20p") == pytest.approx(20e-12)
    assert loop.spice_number("3meg") == pytest.approx(3e6)
    assert loop.spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert loop.spice_number("2ns") == pytest.approx(2e-9)


def test_a_record_cut_short_fails():
    times = np.linspace(0, 1.1e-6, 1000)
    loop.check_record_end(times, 1.1e-6, "run")
    loop.check_record_end(times, None, "run")
    with pytest.raises(SystemExit, match="ended at"):
        loop.check_record_end(times[:900], 1.1e-6, "run")
    with pytest.raises(SystemExit):
        loop.check_record_end(times[:1], 1.1e-6, "run")


def test_closed_cycles_as_asked():
    ref = 300e-9 + T_REF * np.arange(12)
    div = ref + 20e-12
    pairs = loop.closed_pairs(ref, div, ref[0], 10, "run")
    assert len(pairs) == 10
    assert np.allclose(pairs[:, 1] - pairs[:, 0], 20e-12)
    # the reference edges before closure are not counted
    early = np.concatenate(([ref[0] - T_REF], ref))
    assert np.allclose(loop.closed_pairs(early, np.concatenate(([early[0] + 1e-9], div)), ref[0], 10, "run")[:, 0],
                       ref[:10])


def test_fewer_closed_cycles_than_asked_fail():
    ref = 300e-9 + T_REF * np.arange(12)
    div = ref + 20e-12
    # a record cut after eight closed cycles
    with pytest.raises(SystemExit, match="8 closed cycles of the 10"):
        loop.closed_pairs(ref[:8], div[:8], ref[0], 10, "run")
    # the divider stops early
    with pytest.raises(SystemExit):
        loop.closed_pairs(ref, div[:6], ref[0], 10, "run")
    with pytest.raises(SystemExit):
        loop.closed_pairs(np.array([]), div, 300e-9, 10, "run")


def test_a_slip_before_the_asked_cycles_fails():
    ref = 300e-9 + T_REF * np.arange(12)
    div = np.delete(ref + 20e-12, 4)
    with pytest.raises(SystemExit):
        loop.closed_pairs(ref, div, ref[0], 10, "run")


def test_bounded_threshold_always_late_lies_below_the_offsets():
    from measure.figures import bounded_threshold
    offsets = np.array([-40e-12, -38e-12, -35e-12, -33e-12])
    late = np.ones(4, dtype=int)
    assert bounded_threshold(offsets, late, -60e-12) == pytest.approx(-60e-12)
    assert bounded_threshold(offsets, late, -20e-12) == pytest.approx(-41e-12)


def test_bounded_threshold_never_late_lies_above_the_offsets():
    from measure.figures import bounded_threshold
    offsets = np.array([-33e-12, -35e-12, -38e-12, -40e-12])
    late = np.zeros(4, dtype=int)
    assert bounded_threshold(offsets, late, -20e-12) == pytest.approx(-20e-12)
    assert bounded_threshold(offsets, late, -60e-12) == pytest.approx(-32e-12)


def test_bounded_threshold_refuses_changing_or_garbled_decisions():
    from measure.figures import bounded_threshold
    offsets = np.array([-40e-12, -20e-12, 0.0, 20e-12])
    with pytest.raises(ValueError):
        bounded_threshold(offsets, np.array([0, 0, 1, 1]), 0.0)
    with pytest.raises(ValueError):
        bounded_threshold(offsets, np.array([2, 2, 2, 2]), 0.0)
    with pytest.raises(ValueError):
        bounded_threshold(offsets[:3], np.ones(4, dtype=int), 0.0)
    with pytest.raises(ValueError):
        bounded_threshold(offsets, np.ones(4, dtype=int), float("nan"))
