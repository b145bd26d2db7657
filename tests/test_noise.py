import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise  # noqa: E402

PERIOD = 1.1e-9
Q_MAX = 200e-15


def gamma(phase):
    return 0.3 + math.cos(2 * math.pi * phase)


def kicked_record(period=PERIOD, q_max=Q_MAX, sign=1):
    """Rising edges of a reference ring and of a copy whose kicks move it by Gamma q / q_max."""
    kicks, spacing = noise.kick_times(period)
    stop = kicks[-1] + spacing
    reference = np.arange(0, stop, period) + 0.123e-9
    lead = np.zeros_like(reference)
    for kick in kicks:
        previous = (reference - lead)[reference - lead < kick][-1]
        phase = (kick - previous) / period
        shift = gamma(phase) * noise.KICK_CHARGE / q_max
        lead[reference - lead > kick] += sign * shift * period / (2 * math.pi)
    return reference, reference - lead, kicks, stop


def test_sinusoidal_isf_gives_its_dc_and_rms():
    reference, kicked, kicks, stop = kicked_record()
    phases, shifts = noise.phase_steps(reference, kicked, kicks, stop)
    assert len(phases) == noise.KICK_SLOTS
    assert np.allclose(shifts * Q_MAX / noise.KICK_CHARGE, [gamma(p) for p in phases], atol=1e-9)
    dc, rms = noise.isf_statistics(phases, shifts * Q_MAX / noise.KICK_CHARGE)
    assert dc == pytest.approx(0.3, abs=0.02)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.5), rel=0.02)


def test_retarding_kicks_read_negative():
    reference, kicked, kicks, stop = kicked_record(sign=-1)
    phases, shifts = noise.phase_steps(reference, kicked, kicks, stop)
    dc, _ = noise.isf_statistics(phases, shifts * Q_MAX / noise.KICK_CHARGE)
    assert dc == pytest.approx(-0.3, abs=0.02)


def test_swapped_copies_flip_the_sign():
    reference, kicked, kicks, stop = kicked_record()
    phases, shifts = noise.phase_steps(kicked, reference, kicks, stop)
    dc, _ = noise.isf_statistics(phases, shifts * Q_MAX / noise.KICK_CHARGE)
    assert dc == pytest.approx(-0.3, abs=0.02)


def test_lost_edge_or_large_kick_fails():
    reference, kicked, kicks, stop = kicked_record()
    with pytest.raises(ValueError, match="edge was lost"):
        noise.phase_steps(reference, kicked[:-1], kicks, stop)
    with pytest.raises(ValueError, match="quarter cycle"):
        noise.phase_steps(reference, kicked - 0.4 * PERIOD * (kicked > kicks[5]), kicks, stop)


def test_resample_is_periodic():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.resample(phases, values, [0.0])[0] == pytest.approx(9 + (1 - 9) * 0.1 / 0.2)
    assert noise.resample(phases, values, [0.25])[0] == pytest.approx(2.5)


def test_white_formula_by_hand():
    # 0.5^2 * 1e-22 / (2 * (100 fC)^2 * (2 pi 1 MHz)^2) = 3.166e-11, -105.0 dBc/Hz
    value = noise.white_phase_noise(0.5, 1e-22, 100e-15, 1e6)
    assert value == pytest.approx(3.1662e-11, rel=1e-3)
    assert 10 * math.log10(value) == pytest.approx(-104.99, abs=0.01)


def test_flicker_formula_by_hand():
    # 0.1^2 * 1e-20 / (2 * (100 fC)^2 * (2 pi 10 kHz)^2) = 1e-22 / 7.896e-17 = 1.2665e-6
    assert noise.flicker_phase_noise(0.1, 1e-20, 100e-15, 1e4) == pytest.approx(1.2665e-6, rel=1e-3)


def test_combine_matches_the_formulas():
    grid = np.arange(8) / 8
    h = 2.0e12 * np.cos(2 * np.pi * grid) + 0.5e12         # rad/C
    offsets = np.array([1e4, 1e6])
    white = {"xp1": {"n1": np.full(8, 1e-22)}}
    flicker = {"xp1": {"n1": np.tile([1e-20, 1e-22], (8, 1))}}
    signs = {"xp1": {"n1": -1}}
    result = noise.combine(offsets, {"n1": h}, grid, white, flicker, signs)["xp1"]
    gamma_rms = math.sqrt(np.mean(h ** 2)) * Q_MAX
    gamma_dc = np.mean(h) * Q_MAX
    expected = [noise.white_phase_noise(gamma_rms, 1e-22, Q_MAX, f)
                + noise.flicker_phase_noise(gamma_dc, s, Q_MAX, f) for f, s in zip(offsets, (1e-20, 1e-22))]
    assert result == pytest.approx(expected, rel=1e-9)


def test_a_device_between_two_held_nodes_adds_before_squaring():
    grid = np.arange(4) / 4
    h = {"n2": np.full(4, 1e12), "vgnd": np.full(4, 1e12)}
    white = {"xn2": {"n2": np.full(4, 1e-22), "vgnd": np.full(4, 1e-22)}}
    flicker = {"xn2": {"n2": np.zeros((4, 1)), "vgnd": np.zeros((4, 1))}}
    opposite = noise.combine([1e6], h, grid, white, flicker, {"xn2": {"n2": -1, "vgnd": +1}})
    assert opposite["xn2"][0] == pytest.approx(0, abs=1e-30)


def test_injection_signs_follow_the_channel():
    terminals = {"xn1": ("n1", "foot1"), "xen": ("foot1", "vgnd"), "xn2": ("n2", "vgnd"),
                 "xp2": ("n2", "vdd"), "xsink": ("vgnd", "vss"), "xdiode": ("ictl", "vss")}
    signs = noise.injection_signs(terminals)
    assert signs["xn2"] == {"n2": -1, "vgnd": +1}
    assert signs["xen"] == {"n1": -1, "vgnd": +1}
    assert signs["xn1"] == {"n1": -1, "vgnd": +1}
    assert signs["xp2"] == {"n2": -1}
    assert signs["xsink"] == {"vgnd": -1}
    assert signs["xdiode"] == {"ictl": -1}


def test_integrated_jitter_of_a_known_spectrum():
    # S = A / f^2 over 10 kHz to 25 MHz integrates to A (1/f1 - 1/f2)
    frequency = np.logspace(3, 8, 51)
    psd = 1e3 / frequency ** 2
    expected = math.sqrt(1e3 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert noise.integrated_jitter(frequency, psd, 1e9) == pytest.approx(expected, rel=1e-3)


def test_ring_at_its_budget_gives_about_six_picoseconds():
    offsets = np.logspace(3, 8, 26)
    l_dbc = -94 - 20 * np.log10(offsets / 1e6)
    ring = {"f_carrier_hz": 1e9, "offset_hz": offsets, "by_device": {"all": l_dbc}, "k_i_hz_per_a": 1e13}
    ictl = {"freq_hz": offsets, "by_block": {"bias": np.full(26, 1e-40)}}
    jitter = noise.closed_loop_jitter(ring, ictl)
    level = 10 ** (-9.4)
    variance = 2 * level * 1e12 / 1e6 * (math.atan(25) - math.atan(0.01))
    assert jitter["ring.all"] == pytest.approx(math.sqrt(variance) / (2 * math.pi * 1e9), rel=0.01)
    assert 5.0e-12 < jitter["ring.all"] < 6.0e-12


NOISE_HEADER = ("frequency frequency inoise_spectrum onoise.m.xictl.xbias.xn1.msky130_fd_pr__nfet_01v8 "
                "onoise.m.xictl.xbias.xn1.msky130_fd_pr__nfet_01v8.1overf onoise_r.xictl.xvtoi.xrp1.rbody "
                "onoise_r.xictl.xvtoi.xrp1.rbody_1overf onoise_spectrum")


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_table_reads_devices(tmp_path):
    path = write(tmp_path / "ok.dat", [NOISE_HEADER, "1e3 1e3 1 3e-10 2e-10 1e-11 0 4e-10",
                                       "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"])
    frequency, devices = noise.noise_table(path)
    assert list(frequency) == [1e3, 1e4]
    total, flicker = devices["xictl.xbias.xn1"]
    assert total[0] == pytest.approx(9e-20) and flicker[0] == pytest.approx(4e-20)
    assert devices["xictl.xvtoi.xrp1.rbody"][0][1] == pytest.approx(1e-22)
    blocks = noise.current_by_block(frequency, {**devices, "xictl.xdac.xsrc0": (total, flicker),
                                                "xdetectors.xcp.xnd": (total, flicker)})
    assert blocks["bias"][0] == pytest.approx(9e-20)
    assert blocks["vtoi"][0] == pytest.approx(1e-22)


def test_noise_table_fails_on_missing_or_garbled_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.noise_table(tmp_path / "absent.dat")
    with pytest.raises(ValueError, match="no noise table"):
        noise.noise_table(write(tmp_path / "empty.dat", [NOISE_HEADER]))
    with pytest.raises(ValueError, match="not a number"):
        noise.noise_table(write(tmp_path / "text.dat", [NOISE_HEADER, "1e3 1e3 1 3e-10 2e-10 1e-11 0 x",
                                                        "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"]))
    with pytest.raises(ValueError, match="ragged"):
        noise.noise_table(write(tmp_path / "short.dat", [NOISE_HEADER, "1e3 1e3 1 3e-10 2e-10",
                                                         "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"]))
    no_flicker = NOISE_HEADER.replace(" onoise.m.xictl.xbias.xn1.msky130_fd_pr__nfet_01v8.1overf", "")
    with pytest.raises(ValueError, match="no flicker column"):
        noise.noise_table(write(tmp_path / "flicker.dat", [no_flicker, "1e3 1e3 1 3e-10 1e-11 0 4e-10",
                                                           "1e4 1e4 1 1e-10 1e-11 0 2e-10"]))
    with pytest.raises(ValueError, match="not finite"):
        noise.noise_table(write(tmp_path / "nan.dat", [NOISE_HEADER, "1e3 1e3 1 nan 2e-10 1e-11 0 4e-10",
                                                       "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"]))
    with pytest.raises(ValueError, match="negative"):
        noise.noise_table(write(tmp_path / "negative.dat", [NOISE_HEADER, "1e3 1e3 1 -3e-10 2e-10 1e-11 0 4e-10",
                                                            "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"]))


def test_an_unread_component_may_be_nan(tmp_path):
    header = NOISE_HEADER.replace(" onoise_spectrum", " onoise.m.xring.xn2.msky130_fd_pr__nfet_01v8.id onoise_spectrum")
    path = write(tmp_path / "id.dat", [header, "1e3 1e3 1 3e-10 2e-10 1e-11 0 nan 4e-10",
                                       "1e4 1e4 1 1e-10 5e-11 1e-11 0 nan 2e-10"])
    _, devices = noise.noise_table(path)
    assert devices["xictl.xbias.xn1"][0][1] == pytest.approx(1e-20)


def test_a_block_without_noise_fails(tmp_path):
    path = write(tmp_path / "ok.dat", [NOISE_HEADER, "1e3 1e3 1 3e-10 2e-10 1e-11 0 4e-10",
                                       "1e4 1e4 1 1e-10 5e-11 1e-11 0 2e-10"])
    frequency, devices = noise.noise_table(path)
    with pytest.raises(ValueError, match="no noise from block dac"):
        noise.current_by_block(frequency, devices)


# settled frequency after a start or a band change

def settling_edges(f_settled, step, tau, t_change, stop):
    """Rising edges of a clock whose frequency is f_settled + step exp(-(t - t_change) / tau)."""
    t = np.linspace(t_change, stop, 400001)
    cycles = f_settled * (t - t_change) + step * tau * (1 - np.exp(-(t - t_change) / tau))
    return np.interp(np.arange(1, int(cycles[-1]) + 1) + 0.3, cycles, t)


def test_settled_frequency_from_above_and_below():
    for step in (+0.015 * 0.9e9, -0.012 * 0.9e9):
        edges = settling_edges(0.9e9, step, 12.5e-9, 48.37e-9, 72.37e-9)
        frequency, tau = noise.settled_frequency(edges, 48.37e-9, 54.37e-9, 72.37e-9)
        assert frequency == pytest.approx(0.9e9, rel=2e-5)
        assert tau == pytest.approx(12.5e-9, rel=0.02)
        # a plain count over the same window reads the settling
        last = edges[edges > 60.37e-9]
        assert abs((len(last) - 1) / (last[-1] - last[0]) / 0.9e9 - 1) > 1e-3


def test_settled_frequency_of_a_settled_clock_and_a_slow_band():
    edges = 0.123e-9 + np.arange(60) / 0.55e9
    assert noise.settled_frequency(edges, 0.0, 20e-9, 50e-9)[0] == pytest.approx(0.55e9, rel=1e-9)
    edges = settling_edges(0.41e9, 0.01 * 0.41e9, 16e-9, 0.0, 48.37e-9)
    assert noise.settled_frequency(edges, 0.0, 20e-9, 48.37e-9)[0] == pytest.approx(0.41e9, rel=1e-4)


def test_settled_frequency_with_the_time_constant_given():
    # the tail of a start 0.75 above, read after a band change as in the band sweep
    edges = settling_edges(0.55e9, 0.75 * 0.55e9, 12.5e-9, 0.0, 72.37e-9)
    tail = edges[edges > 54.37e-9]
    plain = (len(tail) - 1) / (tail[-1] - tail[0])
    assert plain / 0.55e9 - 1 > 1e-3
    frequency, tau = noise.settled_frequency(edges, 0.0, 54.37e-9, 72.37e-9, tau=12.5e-9)
    assert frequency == pytest.approx(0.55e9, rel=1e-6)
    assert tau == pytest.approx(12.5e-9)
    # a time constant twice too long leaves the tail in the answer
    wrong, _ = noise.settled_frequency(edges, 0.0, 54.37e-9, 72.37e-9, tau=25e-9)
    assert abs(wrong / 0.55e9 - 1) > 1e-4


def test_settled_frequency_refuses_a_drift_a_missed_edge_and_a_short_record():
    t = np.linspace(0, 30e-9, 300001)
    cycles = 0.9e9 * t * (1 + 0.01 * t / 30e-9)
    drifting = np.interp(np.arange(1, int(cycles[-1]) + 1), cycles, t)
    with pytest.raises(ValueError, match="drifting"):
        noise.settled_frequency(drifting, 0.0, 6e-9, 30e-9)
    edges = np.delete(settling_edges(0.9e9, 0.01 * 0.9e9, 12e-9, 0.0, 30e-9), 15)
    with pytest.raises(ValueError, match="uneven"):
        noise.settled_frequency(edges, 0.0, 6e-9, 30e-9)
    with pytest.raises(ValueError, match="fewer"):
        noise.settled_frequency(edges, 0.0, 6e-9, 10e-9)
