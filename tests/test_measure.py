import math

import numpy as np
import pytest

from measure.figures import (code_drift, crossings, frequency_error_ppm, largest_magnitude,
                           lock_time, mean_phase_error)

VDD = 1.8
T_REF = 20e-9
WINDOW = 1e-6
STOP = 3e-6


def sample_times(frequency, stop, seed, extra=()):
    """Irregular steps of 1/50 to 1/20 of a period, as a simulator's time grid."""
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    steps = rng.uniform(period / 50, period / 20, int(stop * frequency * 50) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.union1d(times[times <= stop], np.asarray(extra))
    return times[times <= stop]


def sine(frequency, stop=STOP, seed=1):
    t = sample_times(frequency, stop, seed)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * frequency * t))


def trapezoid(frequency, duty, rise, fall, stop=STOP, seed=2):
    """Pulse train with its corners on the time grid, as a simulator's breakpoints."""
    period = 1 / frequency
    starts = period * np.arange(int(stop * frequency) + 1)
    high = duty * period
    corner_t = np.stack([starts, starts + rise, starts + rise + high,
                         starts + rise + high + fall], axis=1).ravel()
    corner_v = np.tile([0.0, VDD, VDD, 0.0], len(starts))
    t = sample_times(frequency, stop, seed, extra=corner_t)
    return t, np.interp(t, corner_t, corner_v)


def vco_error(frequency, f_target, seed=1):
    edges = crossings(*sine(frequency, seed=seed), VDD / 2)
    centres, errors = frequency_error_ppm(edges, f_target, WINDOW, T_REF, 0.1e-6, STOP)
    return centres, errors


# frequency error on ideal sources

def test_plus_50_ppm_reads_50():
    centres, errors = vco_error(900e6 * (1 + 50e-6), 900e6)
    assert len(errors) == 96
    assert np.all(np.abs(errors - 50) < 2)


def test_minus_50_ppm_reads_minus_50():
    _, errors = vco_error(900e6 * (1 - 50e-6), 900e6)
    assert np.all(np.abs(errors + 50) < 2)


def test_fractional_target_reads_zero():
    _, errors = vco_error(912.5e6, 18.25 * 50e6)
    assert largest_magnitude(errors) < 2


def test_half_frequency_is_caught():
    _, errors = vco_error(450e6, 900e6)
    assert np.all(np.abs(errors + 500000) < 2)


def test_trapezoid_reads_50_ppm():
    t, v = trapezoid(900e6 * (1 + 50e-6), 0.5, 60e-12, 60e-12)
    edges = crossings(t, v, VDD / 2)
    _, errors = frequency_error_ppm(edges, 900e6, WINDOW, T_REF, 0.0, STOP)
    assert np.all(np.abs(errors - 50) < 2)


def test_edge_jitter_stays_small():
    # 40 ps rms, as the modulator's wander leaves in fractional lock; a cycle count reads ~1000 ppm
    rng = np.random.default_rng(3)
    edges = np.arange(2800) / 912.5e6 + rng.normal(0, 40e-12, 2800)
    _, errors = frequency_error_ppm(edges, 912.5e6, WINDOW, T_REF, 0.05e-6, 3e-6)
    assert largest_magnitude(errors) < 30


def test_windows_slide_one_reference_period():
    centres, _ = vco_error(900e6, 900e6)
    assert centres[0] == pytest.approx(0.6e-6)
    assert np.allclose(np.diff(centres), T_REF)
    assert centres[-1] + WINDOW / 2 <= STOP * (1 + 1e-12)


def test_window_follows_a_frequency_step():
    edges = np.concatenate((np.arange(1000) / 900e6, 1000 / 900e6 + np.arange(1900) / 901e6))
    centres, errors = frequency_error_ppm(edges, 900e6, WINDOW, T_REF, 0.0, edges[-1])
    assert errors[0] == pytest.approx(0, abs=0.01)
    assert errors[-1] == pytest.approx(1e6 / 900, rel=1e-6)


# crossings

def test_rise_and_fall_on_asymmetric_pulse():
    frequency = 900e6
    rise, fall = 40e-12, 100e-12
    t, v = trapezoid(frequency, 0.3, rise, fall)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    period = 1 / frequency
    assert rises[0] == pytest.approx(rise / 2, abs=1e-15)
    assert np.allclose(falls[:len(rises)] - rises[:len(falls)],
                       rise / 2 + 0.3 * period + fall / 2, rtol=0, atol=1e-15)


def test_crossings_of_sine_are_interpolated():
    frequency = 900e6
    t, v = sine(frequency, stop=20e-9)
    rises = crossings(t, v, VDD / 2, "rise")
    falls = crossings(t, v, VDD / 2, "fall")
    periods = np.arange(1, len(rises) + 1)
    assert np.allclose(rises, periods / frequency, rtol=0, atol=0.2e-12)
    assert np.allclose(falls, (np.arange(len(falls)) + 0.5) / frequency, rtol=0, atol=0.2e-12)


def test_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert crossings(t, v, 0.9, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.9, "fall").tolist() == [3.0]


@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, 1.0, 2.0], ["0", "x", "1"]),
])
def test_bad_waveform_raises(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.9)


def test_bad_edge_name_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.8], 0.9, "rising")


# frequency error inputs

def uniform_edges(frequency=900e6, stop=STOP):
    return np.arange(int(stop * frequency)) / frequency


@pytest.mark.parametrize("change", [
    lambda edges: None,
    lambda edges: [],
    lambda edges: np.where(np.arange(len(edges)) == 500, np.nan, edges),
    lambda edges: edges[::-1],
    lambda edges: np.delete(edges, 1200),
    lambda edges: np.insert(edges, 1200, edges[1200] + 0.1e-9),
    lambda edges: edges[edges < 2.5e-6],
])
def test_bad_edge_record_raises(change):
    with pytest.raises(ValueError):
        frequency_error_ppm(change(uniform_edges()), 900e6, WINDOW, T_REF, 0.0, STOP - 1e-9)


def test_too_few_edges_per_window_raises():
    with pytest.raises(ValueError, match="fewer than 100"):
        frequency_error_ppm(uniform_edges(50e6), 50e6, WINDOW, T_REF, 0.0, STOP)


def test_no_whole_window_raises():
    with pytest.raises(ValueError, match="no whole"):
        frequency_error_ppm(uniform_edges(), 900e6, WINDOW, T_REF, 2.5e-6, STOP)


@pytest.mark.parametrize("f_target, window, step", [
    (0.0, WINDOW, T_REF), (900e6, -WINDOW, T_REF), (900e6, WINDOW, 0.0), (None, WINDOW, T_REF),
    (math.nan, WINDOW, T_REF),
])
def test_bad_settings_raise(f_target, window, step):
    with pytest.raises(ValueError):
        frequency_error_ppm(uniform_edges(), f_target, window, step, 0.0, 2e-6)


# worst and lock

@pytest.mark.parametrize("values, worst", [
    ([-120, 80], 120), ([80, -120], 120), ([120, -80], 120), ([-80, 120], 120),
])
def test_largest_magnitude_picks_worst(values, worst):
    assert largest_magnitude(values) == worst


@pytest.mark.parametrize("values", [[], None, [1.0, math.nan]])
def test_largest_magnitude_bad_input_raises(values):
    with pytest.raises(ValueError):
        largest_magnitude(values)


def test_lock_time_is_end_of_first_window_of_final_run():
    centres = 0.5e-6 + T_REF * np.arange(7)
    errors = [500, -150, 90, -120, 80, -50, 40]
    assert lock_time(centres, errors, WINDOW) == pytest.approx(centres[4] + WINDOW / 2)


def test_lock_time_when_locked_throughout():
    centres = 0.5e-6 + T_REF * np.arange(3)
    assert lock_time(centres, [10, -20, 5], WINDOW) == pytest.approx(1e-6)


def test_unlocked_run_never_locks():
    centres = 0.5e-6 + T_REF * np.arange(3)
    assert lock_time(centres, [10, -20, -101], WINDOW) == math.inf


# phase error

def test_lagging_divider_reads_positive():
    ref = T_REF * np.arange(200)
    assert mean_phase_error(ref, ref + 30e-12, 0.2e-6, 3.8e-6) == pytest.approx(30e-12, abs=1e-16)


def test_leading_divider_reads_negative():
    ref = T_REF * np.arange(200)
    assert mean_phase_error(ref, ref - 30e-12, 0.2e-6, 3.8e-6) == pytest.approx(-30e-12, abs=1e-16)


def test_phase_error_averages_only_the_window():
    ref = T_REF * np.arange(200)
    div = ref + np.where(ref < 2e-6, 100e-12, -20e-12)
    assert mean_phase_error(ref, div, 2e-6, 3.8e-6) == pytest.approx(-20e-12, abs=1e-16)


def test_too_few_pairs_raise():
    ref = T_REF * np.arange(200)
    with pytest.raises(ValueError, match="fewer than 10"):
        mean_phase_error(ref, ref + 30e-12, 1e-6, 1.15e-6)


def test_divider_past_reference_record_raises():
    ref = T_REF * np.arange(100)
    div = T_REF * np.arange(120) + 30e-12
    with pytest.raises(ValueError, match="half"):
        mean_phase_error(ref, div, 0.0, 3e-6)


def test_cycle_slip_raises():
    ref = T_REF * np.arange(100)
    div = np.sort(np.append(ref[:60] + 30e-12, ref[40] + 5e-9))
    with pytest.raises(ValueError, match="slip"):
        mean_phase_error(ref, div, 0.0, 2e-6)


@pytest.mark.parametrize("ref, div", [
    (None, [0.0]), ([], [0.0, 1.0]), ([0.0, math.nan], [0.0]), ([1.0, 0.0], [0.0]),
])
def test_bad_phase_records_raise(ref, div):
    with pytest.raises(ValueError):
        mean_phase_error(ref, div, 0.0, 1.0)


# accumulator drift

def test_rising_ramp_drifts_up():
    times = 10e-9 * np.arange(300)
    assert code_drift(times, np.arange(300), 0.0, 2e-6) == pytest.approx(100)


def test_falling_ramp_drifts_down():
    times = 10e-9 * np.arange(300)
    assert code_drift(times, 600 - np.arange(300), 0.0, 2e-6) == pytest.approx(-100)


def test_drift_is_time_weighted():
    # code 10 for 0.9 us then 11, 20 from 1.5 us: halves average 10.1 and 15.5
    times = [0.0, 0.9e-6, 1.5e-6]
    assert code_drift(times, [10, 11, 20], 0.0, 2e-6) == pytest.approx(5.4)


def test_steady_code_does_not_drift():
    assert code_drift([0.0, 1e-6], [512, 512], 0.5e-6, 2.5e-6) == 0


@pytest.mark.parametrize("times, codes, t_from", [
    (None, [1.0], 0.0),
    ([], [], 0.0),
    ([0.0, 1e-6], [1.0], 0.0),
    ([0.0, 1e-6, 0.5e-6], [1.0, 2.0, 3.0], 0.0),
    ([0.0, 1e-6], [1.0, math.nan], 0.0),
    ([0.5e-6, 1e-6], [1.0, 2.0], 0.0),
])
def test_bad_code_record_raises(times, codes, t_from):
    with pytest.raises(ValueError):
        code_drift(times, codes, t_from, 2e-6)
