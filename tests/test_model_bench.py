import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# counts to frequencies

def test_edge_frequency_reads_a_known_clock():
    edges = 3.7e-9 + np.arange(40) / 0.9e9
    assert bench.edge_frequency(edges, 5e-9, 30e-9) == pytest.approx(0.9e9, rel=1e-9)
    assert bench.edge_frequency(edges / 2, 2e-9, 15e-9) == pytest.approx(1.8e9, rel=1e-9)


def test_edge_frequency_refuses_a_missed_edge_and_a_short_window():
    edges = np.delete(3.7e-9 + np.arange(40) / 0.9e9, 20)
    with pytest.raises(ValueError, match="uneven"):
        bench.edge_frequency(edges, 5e-9, 40e-9)
    with pytest.raises(ValueError, match="fewer"):
        bench.edge_frequency(edges, 5e-9, 7e-9)


# the control-node sources as a Norton equivalent

def test_norton_known_answer():
    # 390 kohm: 10 mV more across the sources, less 0.05 mV that the diode gives back, costs 25.5 nA
    current, v_ictl, resistance = bench.norton([81.6e-6, 81.6e-6 - 9.95e-3 / 390e3], [0.8232, 0.82315])
    assert current == pytest.approx(81.6e-6)
    assert v_ictl == pytest.approx(0.8232)
    assert resistance == pytest.approx(390e3, rel=1e-6)


def test_norton_refuses_a_source_that_gains_current_or_a_short_step():
    with pytest.raises(ValueError, match="not a current source"):
        bench.norton([81.6e-6, 81.7e-6], [0.8232, 0.8232])
    with pytest.raises(ValueError, match="not a current source"):
        bench.norton([-1e-6, -1.1e-6], [0.8232, 0.8232])
    with pytest.raises(ValueError, match="two points"):
        bench.norton([81.6e-6], [0.8232])


# charge per pulse

def pump_record(current_up, current_dn, skews, reset=200e-12, period=20e-9, step=1e-12):
    """Pump output current of a tristate pfd: up for skew + reset, dn for reset, or the reverse."""
    t = np.arange(0, period * len(skews), step)
    current = np.zeros_like(t)
    for cycle, skew in enumerate(skews):
        ref = 5e-9 + cycle * period
        div = ref + skew
        end = max(ref, div) + reset
        current += current_up * ((t >= ref) & (t < end))
        current -= current_dn * ((t >= div) & (t < end))
    return t, current


def test_charge_per_pulse_gives_both_pump_currents():
    skews = [0.5e-9, 1.0e-9, 1.5e-9, -0.5e-9, -1.0e-9, -1.5e-9]
    t, current = pump_record(6.0e-6, 5.7e-6, skews)
    starts = 5e-9 + 20e-9 * np.arange(len(skews)) - 5e-9
    charges = bench.cycle_charges(t, current, starts, starts + 19e-9)
    assert charges[0] == pytest.approx(6.0e-6 * 0.5e-9 + 0.3e-6 * 200e-12, rel=1e-2)
    current_up, current_dn = bench.pump_currents(skews, charges)
    assert current_up == pytest.approx(6.0e-6, rel=5e-3)
    assert current_dn == pytest.approx(5.7e-6, rel=5e-3)


def test_pump_currents_refuse_a_swapped_sign_and_one_side():
    skews = np.array([0.5e-9, 1.0e-9, -0.5e-9, -1.0e-9])
    charges = 6e-6 * skews
    with pytest.raises(ValueError, match="wrong way"):
        bench.pump_currents(-skews, charges)
    with pytest.raises(ValueError, match="two skews"):
        bench.pump_currents(skews[:3], charges[:3])
    with pytest.raises(ValueError, match="not finite"):
        bench.pump_currents(skews, [1e-15, np.nan, -1e-15, -2e-15])


def test_cycle_charges_refuse_a_window_off_the_record():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="cover"):
        bench.cycle_charges(t, np.ones_like(t), [5e-9], [12e-9])
    with pytest.raises(ValueError, match="length"):
        bench.cycle_charges(t, np.ones(5), [1e-9], [2e-9])


def test_pulse_widths_of_the_reset_overlap():
    t = np.arange(0, 5e-9, 1e-12)
    up = 1.8 * ((t >= 1e-9) & (t < 1.7e-9))
    dn = 1.8 * ((t >= 1.5e-9) & (t < 1.7e-9))
    widths = bench.pulse_widths(t, np.minimum(up, dn), 0.9, 0, 5e-9)
    assert widths[0] == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(ValueError, match="no whole pulse"):
        bench.pulse_widths(t, np.zeros_like(t), 0.9, 0, 5e-9)


# V-to-I pole and delay

def pulse_record(gain=2.1, pole=6e6, delay=7e-9, pump=6e-6, stop=110e-9):
    """A 400 ps pump pulse at 10 ns into gain w / (s + w) exp(-s delay), sampled unevenly."""
    fine = np.arange(0, stop, 1e-12)
    drive = pump * np.clip(np.minimum((fine - 10e-9) / 30e-12, (10.43e-9 - fine) / 30e-12), 0, 1)
    answer = bench.delayed_pole(fine, drive, gain, pole, delay)
    t = np.unique(np.concatenate([np.linspace(0, stop - 1e-12, 900), np.arange(9.9e-9, 10.6e-9, 10e-12)]))
    return t, 1e-9 + np.interp(t, fine, drive), 81.6e-6 + np.interp(t, fine, answer)


def test_pulse_fit_known_answer():
    gain, pole, delay = bench.pulse_fit(*pulse_record(), 10e-9)
    assert gain == pytest.approx(2.1, rel=2e-3)
    assert pole == pytest.approx(6e6, rel=2e-3)
    assert delay == pytest.approx(7e-9, abs=30e-12)
    gain, pole, delay = bench.pulse_fit(*pulse_record(gain=1.0, pole=4e6, delay=2e-9), 10e-9)
    assert (gain, pole) == (pytest.approx(1.0, rel=2e-3), pytest.approx(4e6, rel=2e-3))
    assert delay == pytest.approx(2e-9, abs=30e-12)
    assert bench.pulse_fit(*pulse_record(delay=0.0), 10e-9)[2] == pytest.approx(0, abs=30e-12)
    # a fast pole fades inside the record, as with R_p of one unit
    gain, pole, delay = bench.pulse_fit(*pulse_record(gain=1.0, pole=13e6, delay=5e-9), 10e-9)
    assert (gain, pole) == (pytest.approx(1.0, rel=2e-3), pytest.approx(13e6, rel=2e-3))
    assert delay == pytest.approx(5e-9, abs=30e-12)


def test_pulse_fit_reads_a_sinking_pulse_alike():
    t, pump, response = pulse_record()
    gain, pole, delay = bench.pulse_fit(t, -pump, 2 * response[0] - response, 10e-9)
    assert gain == pytest.approx(2.1, rel=2e-3)
    assert delay == pytest.approx(7e-9, abs=30e-12)


def test_pulse_fit_keeps_the_gain_and_phase_of_a_second_pole():
    # the transconductor's own pole at 30 MHz reads as a delay near its time constant, and the
    # phase at 1 MHz stays within a tenth of a degree of the two poles'
    t, pump, _ = pulse_record()
    fine = np.arange(0, 110e-9, 1e-12)
    drive = np.interp(fine, t, pump - pump[0])
    answer = bench.delayed_pole(fine, bench.delayed_pole(fine, drive, 1.0, 30e6, 0.0), 2.1, 6.2e6, 1.5e-9)
    gain, pole, delay = bench.pulse_fit(t, pump, np.interp(t, fine, answer), 10e-9)
    two = np.degrees(np.arctan(1 / 6.2) + np.arctan(1 / 30)) + 360 * 1e6 * 1.5e-9
    one = np.degrees(np.arctan(1e6 / pole)) + 360 * 1e6 * delay
    assert one == pytest.approx(two, abs=0.1)
    assert gain == pytest.approx(2.1, rel=0.01)
    assert 5e-9 < delay < 8e-9


def test_pulse_fit_refuses_garbled_records():
    t, pump, response = pulse_record()
    with pytest.raises(ValueError, match="sixteen"):
        bench.pulse_fit([], [], [], 10e-9)
    with pytest.raises(ValueError, match="sixteen"):
        bench.pulse_fit(t, pump[:-1], response, 10e-9)
    with pytest.raises(ValueError, match="not finite"):
        bench.pulse_fit(t, pump, np.where(t > 50e-9, np.nan, response), 10e-9)
    with pytest.raises(ValueError, match="start"):
        bench.pulse_fit(t[t > 9e-9], pump[t > 9e-9], response[t > 9e-9], 10e-9)
    with pytest.raises(ValueError, match="no pulse"):
        bench.pulse_fit(t, np.full_like(t, 1e-9), response, 10e-9)
    with pytest.raises(ValueError, match="does not follow"):
        bench.pulse_fit(t, pump, 2 * response[0] - response, 10e-9)
    with pytest.raises(ValueError, match="does not follow"):
        bench.pulse_fit(t, pump, np.full_like(t, 81.6e-6), 10e-9)
    with pytest.raises(ValueError, match="decay"):
        bench.pulse_fit(t, pump, 81.6e-6 + 1e-7 * (t > 10e-9), 10e-9)
    with pytest.raises(ValueError, match="tail"):
        bench.pulse_fit(t[t < 30e-9], pump[t < 30e-9], response[t < 30e-9], 10e-9)
    ringing = 81.6e-6 + 1e-7 * np.where(t > 10e-9, np.exp(-(t - 10e-9) / 30e-9)
                                        * np.sin(2 * np.pi * 30e6 * (t - 10e-9)), 0)
    with pytest.raises(ValueError):
        bench.pulse_fit(t, pump, ringing, 10e-9)
    _, _, echo = pulse_record(delay=30e-9)
    with pytest.raises(ValueError, match="not a delayed single pole"):
        bench.pulse_fit(t, pump, pulse_record(delay=0.0)[2] + echo - echo[0], 10e-9)


# detector

def test_bisection_brackets_the_threshold():
    calls = []

    def decide(skew):
        calls.append(skew)
        return skew > -43.54e-12

    low, high = bench.bisect_threshold(decide, -301.3e-12, 298.7e-12, 14)
    assert low < -43.54e-12 < high
    assert high - low == pytest.approx(600e-12 / 2**14)
    assert len(calls) == 16


def test_bisection_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="low end"):
        bench.bisect_threshold(lambda skew: skew < 0, -300e-12, 300e-12, 10)
    with pytest.raises(ValueError, match="high end"):
        bench.bisect_threshold(lambda skew: False, -300e-12, 300e-12, 10)


def test_late_level_refuses_an_undecided_output():
    data = {"time": np.linspace(0, 10e-9, 11), "v(late)": np.full(11, 1.8)}
    assert bench.late_level(data, 2e-9, 5e-9, 1.8) == 1
    data["v(late)"] = np.full(11, 0.9)
    with pytest.raises(ValueError, match="sits at"):
        bench.late_level(data, 2e-9, 5e-9, 1.8)
    with pytest.raises(ValueError, match="no samples"):
        bench.late_level(data, 20e-9, 30e-9, 1.8)


# lock point and decks

def test_lock_point_picks_the_band_nearest_at_mid_code():
    rows = [[f0 + 0.18e6 * code for code in bench.BAND_CODES] for f0 in np.linspace(0.5e9, 1.9e9, 16)]
    band, code, trim, k_dac = bench.lock_point(rows, 18.0)
    mid = [row[2] for row in rows]
    assert band == int(np.argmin(np.abs(np.array(mid) - 0.9e9)))
    assert rows[band][0] + 0.18e6 * code == pytest.approx(0.9e9, abs=0.1e6)
    assert k_dac == pytest.approx(0.18e6)
    assert 4 <= trim <= 31


def test_fill_refuses_missing_and_unfilled_placeholders(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BLOCKS", tmp_path)
    (tmp_path / "deck.sp").write_text("* deck\nV1 a 0 @VDD@\n.include @HEADER@\n")
    assert "V1 a 0 1.8" in bench.fill("deck.sp", {"VDD": 1.8, "HEADER": "h.spice"})
    with pytest.raises(ValueError, match="not filled"):
        bench.fill("deck.sp", {"VDD": 1.8})
    with pytest.raises(ValueError, match="no @STOP@"):
        bench.fill("deck.sp", {"VDD": 1.8, "HEADER": "h", "STOP": 1})


# parameter file

class Corner:
    name = "tt"


def block_results(swap_bands=False):
    codes = np.array(bench.BAND_CODES)
    starts = np.linspace(0.53e9, 1.67e9, 16)
    if swap_bands:
        starts[[7, 8]] = starts[[8, 7]]
    oscillator = [([start + 0.18e6 * code for start in starts], 71.6e-6 + 19.7e-9 * code) for code in codes]
    pumps = [{"trim": trim, "current_up": 0.49e-6 * trim * 1.01, "current_dn": 0.49e-6 * trim * 0.99,
              "reset": 198e-12} for trim in bench.PUMP_TRIMS]
    vtoi = {"ratio": 2.07, "pole": 6.1e6, "delay": 7.2e-9}
    detector = {"threshold": -43e-12, "width": 0.8e-12}
    return oscillator, pumps, vtoi, detector


def test_block_parameters_known_answer():
    parameters = bench.block_parameters(Corner(), *block_results())
    assert parameters["band_table_hz"][8][2] == pytest.approx(0.53e9 + 8 * 76e6 + 0.18e6 * 512)
    assert parameters["dac_lsb_a"] == pytest.approx(19.7e-9)
    assert parameters["pump_unit_a"] == pytest.approx(0.49e-6)
    assert parameters["pump_mismatch"] == pytest.approx(0.02)
    assert parameters["vtoi_ratio"] == pytest.approx(2.07)
    assert parameters["ripple_pole_hz"] == pytest.approx(6.1e6)
    assert parameters["vtoi_delay_s"] == pytest.approx(7.2e-9)
    # late = 1 when t_div - t_ref > -offset, so a threshold 43 ps early is an offset of +43 ps
    assert parameters["bbpd_offset_s"] == pytest.approx(43e-12)
    assert parameters["bbpd_aperture_s"] == pytest.approx(0.8e-12 / np.sqrt(12))


def test_block_parameters_refuse_bands_out_of_order():
    with pytest.raises(SystemExit, match="bands do not rise"):
        bench.block_parameters(Corner(), *block_results(swap_bands=True))


def test_worst_picks_in_either_order():
    assert bench.worst({16.0: 0.93, 17.0: 1.01}, min) == (0.93, 16.0)
    assert bench.worst({17.0: 1.01, 16.0: 0.93}, min) == (0.93, 16.0)
    assert bench.worst({16.0: 0.93, 17.0: 1.01}, max) == (1.01, 17.0)
    assert bench.worst({17.0: 1.01, 16.0: 0.93}, max) == (1.01, 17.0)


# the sources while the bias starts

def start_record(floor, lsb, pump, settled_floor=800e-6, settled_lsb=0.2e-6, step=10e-9):
    """A start-up record of the sources with the code stepping as the bench steps it, given the
    floor, LSB and pump current as functions of time since the enable."""
    time = np.arange(0, bench.START_EN_AT + 20e-6 + step / 2, step)
    since = np.maximum(time - bench.START_EN_AT, 0)
    hold = np.floor(np.maximum(since - 1e-12, 0) / bench.START_HOLD).astype(int)  # new code just after each step
    code = np.where(hold % 2 == 0, 256, 768)
    current = floor(since) + code * lsb(since)
    settled = {256: (settled_floor + 256 * settled_lsb, -20e-6),
               768: (settled_floor + 768 * settled_lsb, -20e-6)}
    return time, current, -20e-6 * pump(since), settled


def test_start_curves_read_a_known_start():
    # floor 10 % low and LSB 20 % low throughout, pump at half
    time, current, pump, settled = start_record(lambda t: 720e-6 + 0 * t, lambda t: 0.16e-6 + 0 * t,
                                                lambda t: 0.5 + 0 * t)
    curves, levels = bench.start_curves(time, current, pump, settled)
    assert levels["floor_a"] == pytest.approx(800e-6) and levels["lsb_a"] == pytest.approx(0.2e-6)
    assert curves["time_s"][0] == 0 and curves["code_gain"][0] == 0
    assert curves["code_offset"][0] == pytest.approx(-4000)
    assert np.allclose(curves["code_offset"][1:], -400, atol=1e-6)
    assert np.allclose(curves["code_gain"][1:], 0.8, atol=1e-9)
    assert np.allclose(curves["pump_scale"][1:], 0.5, atol=1e-9)
    assert curves["time_s"][1] == pytest.approx(bench.START_HOLD - bench.START_READ / 2)


def test_start_curves_follow_a_rising_floor_and_tell_it_from_the_lsb():
    # the floor rises 1 uA a microsecond, the LSB stays settled: the gain must stay 1
    time, current, pump, settled = start_record(lambda t: 790e-6 + 1.0 * t, lambda t: 0.2e-6 + 0 * t,
                                                lambda t: 1 + 0 * t)
    curves, _ = bench.start_curves(time, current, pump, settled)
    middle = np.array(curves["time_s"][2:-2])
    assert np.allclose(curves["code_gain"][2:-2], 1, atol=2e-4)
    assert np.allclose(curves["code_offset"][2:-2], (790e-6 + middle - 800e-6) / 0.2e-6, atol=0.05)


def test_start_curves_catch_swapped_codes():
    time, current, pump, settled = start_record(lambda t: 800e-6 + 0 * t, lambda t: 0.2e-6 + 0 * t,
                                                lambda t: 1 + 0 * t)
    swapped = {256: settled[768], 768: settled[256]}
    with pytest.raises(ValueError, match="not a working bias"):
        bench.start_curves(time, current, pump, swapped)


def test_start_curves_refuse_a_garbled_or_short_record():
    time, current, pump, settled = start_record(lambda t: 800e-6 + 0 * t, lambda t: 0.2e-6 + 0 * t,
                                                lambda t: 1 + 0 * t)
    with pytest.raises(ValueError, match="differ in length"):
        bench.start_curves(time, current[:-1], pump, settled)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bench.start_curves(time, broken, pump, settled)
    with pytest.raises(ValueError, match="three or more"):
        short = time < bench.START_EN_AT + 2.5e-6
        bench.start_curves(time[short], current[short], pump[short], settled)
    with pytest.raises(ValueError, match="codes 256 and 768"):
        bench.start_curves(time, current, pump, {256: settled[256]})


def test_settle_time_reads_a_known_decay_and_refuses_garbage():
    time = np.arange(0, 100e-6, 1e-6)
    falling = -0.5 * np.exp(-time / 5e-6)
    # |0.5 exp(-t / 5 us)| falls to 0.1 % at 5 us ln(500) = 31.07 us
    assert bench.settle_time(time, falling, 1e-3) == pytest.approx(32e-6)
    assert bench.settle_time(time, -falling + 0.2, 1e-3) == pytest.approx(32e-6)
    assert bench.settle_time(time, np.zeros(len(time)), 1e-3) == 0
    assert bench.settle_time(time[:20], falling[:20], 1e-3) is None
    with pytest.raises(ValueError, match="finite"):
        bench.settle_time(time, np.where(time > 50e-6, np.nan, falling), 1e-3)
    with pytest.raises(ValueError, match="as many"):
        bench.settle_time(time, falling[:-1], 1e-3)
