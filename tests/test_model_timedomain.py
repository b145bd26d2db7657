import math
from pathlib import Path

import numba
import numpy as np
import pytest

from measure import figures
from model import integ, timedomain
from model.params import Parameters

CASE = Path(__file__).resolve().parent / "cases" / "model" / "params_tt.json"
F_REF = 50e6
T_REF = 1 / F_REF


@pytest.fixture(scope="module")
def parameters():
    return Parameters.from_json(CASE)


@pytest.fixture(scope="module")
def quiet(parameters):
    """No detector offset, so that `late` means exactly that the div edge follows ref."""
    return parameters.replace(bbpd_offset_s=0.0, bbpd_aperture_s=0.0)


def worst_ppm(record, t_from):
    _, errors = timedomain.frequency_errors(record, t_from, record.vco_rises[-1])
    return figures.largest_magnitude(errors)


@pytest.mark.parametrize("n_ratio", [16, 18, 20])
def test_integer_lock_is_exact(parameters, n_ratio):
    record = timedomain.run(parameters, n_ratio, 2000, noise=False)
    assert worst_ppm(record, 20e-6) < 2


@pytest.mark.parametrize("n_ratio", [16.38, 19.7])
def test_fractional_lock_reads_below_30_ppm(parameters, n_ratio):
    # design review R1: the modulator's wander stays inside the sliding least-squares slope
    record = timedomain.run(parameters, n_ratio, 2000, noise=False)
    assert worst_ppm(record, 20e-6) < 30


def test_divider_counts_the_ratio_in_force(parameters):
    record = timedomain.run(parameters, 16.38, 600, noise=False)
    edges = record.update_times[1:]
    ratios = figures.ratio_in_force(record.update_times, record.ratios, edges[:-1])
    assert figures.count_errors(record.vco_rises, edges, ratios) == 0
    assert set(np.unique(ratios)) >= {15, 16}


def test_static_phase_is_the_detector_offset(parameters):
    record = timedomain.run(parameters, 18, 3000, noise=False)
    # the mean decision is zero where t_div - t_ref = -offset
    assert np.mean(record.phase_errors()[-1000:]) == pytest.approx(-parameters.bbpd_offset_s, abs=1.5e-12)
    flipped = timedomain.run(parameters.replace(bbpd_offset_s=-5e-12), 18, 3000, noise=False)
    assert np.mean(flipped.phase_errors()[-1000:]) == pytest.approx(5e-12, abs=1.5e-12)


def test_run_steps_in_compiled_code(parameters):
    # judged by what ran, not by seconds, which depend on the machine
    timedomain.run(parameters, 18, 100, noise=True)
    for kernel in (timedomain._advance, timedomain._piece, timedomain._crossings):
        assert isinstance(kernel, numba.core.registry.CPUDispatcher)
        assert kernel.signatures, kernel.__name__


def test_acquisition_starts_at_the_preset(parameters):
    times, codes = timedomain.acquisition(parameters, 18, 8, 340, 13, 14, 1.5e-9, 6e-6)
    assert codes[0] == 340
    assert times[0] == pytest.approx(1.5e-9, abs=0.1e-9)
    settled = figures.code_mean(times, codes, 4e-6, 6e-6)
    assert settled == pytest.approx(parameters.lock_code(8, 900e6), abs=2)


def test_phase_step_response(parameters):
    times, error = timedomain.phase_step(parameters, 18, 8, 369, 13, 14)
    # A later reference makes the feedback early by the step. Closed in tracking gear at the lock
    # point, the proportional path takes most of it back within a loop time constant and the
    # integral path the rest, with no overshoot.
    assert error[0] == pytest.approx(-200e-12, abs=15e-12)
    assert np.all(error[times < 40e-9] < -120e-12)
    assert np.all(np.diff(error[times < 200e-9]) > 0)
    assert abs(error[times > 0.4e-6]).max() < 30e-12
    assert times[-1] >= 0.49e-6


def test_phase_step_follows_its_start_offset(parameters):
    _, centred = timedomain.phase_step(parameters, 18, 8, 369, 13, 14)
    _, offset = timedomain.phase_step(parameters, 18, 8, 369, 13, 14, phase_error_s=-40e-12)
    # the difference of the two runs removes most of the start, never the step
    assert offset[0] == pytest.approx(centred[0], abs=5e-12)
    with pytest.raises(ValueError):
        timedomain.phase_step(parameters, 18, 8, 369, 13, 14, phase_error_s=11e-9)


def test_lock_time_from_band_search(parameters):
    lock = timedomain.lock_time(parameters, 18)
    # the trim alone takes 2 x 272 reference cycles
    assert 10.88e-6 < lock < 20e-6


def test_integrated_jitter_of_white_time_noise():
    rng = np.random.default_rng(4)
    count = 1 << 16
    record = timedomain.Record(
        f_target=900e6, t_ref=T_REF, ref_rises=np.arange(count) * T_REF,
        ref_phase=np.arange(count) * 18.0 - 900e6 * 3e-12 * rng.standard_normal(count),
        update_times=np.zeros(0), late=np.zeros(0), codes=np.zeros(0), ratios=np.zeros(0),
        gear_high=np.zeros(0), accumulator=np.zeros(0), vco_rises=np.zeros(0))
    # 3 ps rms, white up to f_ref/2: almost all of it lies in 10 kHz ... 25 MHz
    assert timedomain.band_jitter(record, start=0) == pytest.approx(3e-12, rel=0.03)
    assert timedomain.band_jitter(record, f_low=12.5e6, start=0) == pytest.approx(3e-12 / math.sqrt(2), rel=0.03)


def test_spur_of_a_known_tone():
    count = 1 << 16
    times = np.arange(count) * T_REF
    beta = 0.02
    # phase modulation beta sin(2 pi 3.1 MHz t): sidebands at 20 log10(beta / 2) = -40 dBc
    phase = np.arange(count) * 18.0 + beta / (2 * math.pi) * np.sin(2 * math.pi * 3.1e6 * times)
    record = timedomain.Record(
        f_target=900e6, t_ref=T_REF, ref_rises=times, ref_phase=phase,
        update_times=np.zeros(0), late=np.zeros(0), codes=np.zeros(0), ratios=np.zeros(0),
        gear_high=np.zeros(0), accumulator=np.zeros(0), vco_rises=np.zeros(0))
    assert timedomain.largest_spur_dbc(record, start=0) == pytest.approx(-40.0, abs=0.3)


# stepping interface

def test_step_timing_and_edges(quiet):
    loop = timedomain.Loop(quiet, seed=1, noise=False)
    periods = [loop.step(band=8, dac_code=512, cp_trim=0, ratio=18, pfd_en=False, ring_en=True)
               for _ in range(40)]
    for number, period in enumerate(periods):
        assert period.ref_rise == pytest.approx((number + 1) * T_REF)
        start = period.ref_rise - T_REF / 2
        for edge in period.div_rises + period.tap_rises + period.tap_falls + period.div_falls:
            assert start <= edge <= start + T_REF
    frequency = quiet.frequency_at_code(8, 512)
    assert periods[-1].frequency == pytest.approx(frequency, rel=1e-9)

    taps = np.concatenate([period.tap_rises for period in periods])
    falls = np.concatenate([period.tap_falls for period in periods])
    assert np.diff(taps) == pytest.approx(16 / frequency, rel=1e-9)
    assert (falls[falls > taps[0]][0] - taps[0]) == pytest.approx(8 / frequency, rel=1e-9)

    rises = np.concatenate([period.div_rises for period in periods])
    div_falls = np.concatenate([period.div_falls for period in periods])
    assert np.diff(rises) == pytest.approx(18 / frequency, rel=1e-9)
    assert (div_falls[div_falls > rises[0]][0] - rises[0]) == pytest.approx(2 / frequency, rel=1e-9)


def test_late_follows_the_edge_order(quiet):
    # the ring runs faster than 18 f_ref, so the div edges walk earlier through every phase
    loop = timedomain.Loop(quiet, seed=1, noise=False)
    checked = 0
    for _ in range(200):
        period = loop.step(band=8, dac_code=512, cp_trim=0, ratio=18, pfd_en=False, ring_en=True)
        for edge, late in zip(period.div_rises, period.late):
            lag = edge - period.ref_rise
            if abs(lag) > 1e-12:
                assert late == (lag > 0)
                checked += 1
    assert checked > 150


def test_stopped_ring_has_no_edges(quiet):
    loop = timedomain.Loop(quiet, seed=1, noise=False)
    loop.step(band=8, dac_code=512, cp_trim=0, ratio=18, pfd_en=False, ring_en=True)
    period = loop.step(band=8, dac_code=512, cp_trim=0, ratio=18, pfd_en=False, ring_en=False)
    assert period.div_rises == [] and period.tap_rises == [] and period.frequency == 0


def test_ratio_loads_for_the_next_cycle(quiet):
    loop = timedomain.Loop(quiet, seed=1, noise=False)
    rises = []
    for number in range(30):
        ratio = 18 if number < 10 else 24
        rises += loop.step(band=8, dac_code=512, cp_trim=0, ratio=ratio, pfd_en=False,
                           ring_en=True).div_rises
    cycles = np.round(np.diff(rises) * quiet.frequency_at_code(8, 512)).astype(int)
    assert set(cycles) == {18, 24}
    assert list(cycles).index(24) in (9, 10)


def test_loop_closed_by_outside_logic_locks(parameters):
    # the stepping interface around the Python integral path, as the logic bench closes it
    loop = timedomain.Loop(parameters, seed=2, noise=True)
    state = integ.reset_state()
    late = 0
    code = 340
    frequencies = []
    for _ in range(1500):
        period = loop.step(band=8, dac_code=code, cp_trim=13, ratio=18, pfd_en=True, ring_en=True)
        for decision in period.late:
            integ.update(state, late, 1, 0, 340, 14, 0, 0)
            code = integ.code_out(state, 340)
            late = int(decision)
        frequencies.append(period.frequency)
    assert np.mean(frequencies[-500:]) == pytest.approx(900e6, abs=900e6 * 20e-6)
    assert state[integ.GEAR_HIGH] == 0


def test_pump_pulse_reaches_the_current_after_the_vtoi_delay(quiet):
    # With the tuning blind to the control current both runs have the same edges and pulses, so
    # after the pulse the delayed current is the prompt one from a delay earlier on its decay.
    blind = quiet.replace(dac_lsb_a=1.0)
    delay = 2e-9
    currents = {}
    for value in (0.0, delay):
        loop = timedomain.Loop(blind.replace(vtoi_delay_s=value), seed=1, noise=False)
        loop.step(band=8, dac_code=512, cp_trim=13, ratio=18, pfd_en=True, ring_en=True)
        loop.step(band=8, dac_code=512, cp_trim=13, ratio=18, pfd_en=False, ring_en=True)
        currents[value] = loop.machine.analog[timedomain.CURRENT]
    omega = 2 * math.pi * blind.ripple_pole_hz
    assert abs(currents[0.0]) > 1e-9
    assert currents[delay] / currents[0.0] == pytest.approx(math.exp(omega * delay), rel=1e-6)


def test_vtoi_delay_slows_the_step_response(parameters):
    # the proportional path answers a delay later, so less of the step is taken back at first
    prompt = timedomain.phase_step(parameters, 18, 8, 369, 13, 14)
    late = timedomain.phase_step(parameters.replace(vtoi_delay_s=2e-9), 18, 8, 369, 13, 14)
    first = slice(1, 3)
    assert np.all(late[1][first] < prompt[1][first])
    assert late[1][-1] == pytest.approx(prompt[1][-1], abs=5e-12)


def test_bad_control_fails(quiet):
    loop = timedomain.Loop(quiet, seed=1, noise=False)
    with pytest.raises(ValueError):
        loop.step(band=16, dac_code=512, cp_trim=12, ratio=18, pfd_en=False, ring_en=True)
    with pytest.raises(ValueError):
        loop.step(band=8, dac_code=1024, cp_trim=12, ratio=18, pfd_en=False, ring_en=True)
