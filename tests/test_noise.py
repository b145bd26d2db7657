import importlib.util
import json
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
    ring = {"f_carrier_hz": 1e9, "offset_hz": offsets, "by_source": {"ring stages": l_dbc}, "k_i_hz_per_a": 1e13}
    ictl = {"freq_hz": offsets, "by_source": {"bias mirrors": np.full(26, 1e-40)}}
    jitter = noise.closed_loop_jitter(ring, ictl)
    level = 10 ** (-9.4)
    variance = 2 * level * 1e12 / 1e6 * (math.atan(25) - math.atan(0.01))
    assert jitter["ring stages"] == pytest.approx(math.sqrt(variance) / (2 * math.pi * 1e9), rel=0.01)
    assert 5.0e-12 < jitter["ring stages"] < 6.0e-12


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
    sources = noise.current_by_source(frequency, {**devices, "xictl.xdac.xsrc0": (total, flicker),
                                                  "xdetectors.xcp.xnd": (total, flicker),
                                                  "xictl.xvtoi.xa1": (2 * total, flicker),
                                                  "xictl.xbias.xb1": (3 * total, flicker)})
    assert sources["bias mirrors"][0] == pytest.approx(9e-20)
    assert sources["R_p and R_d"][0] == pytest.approx(1e-22)
    assert sources["V-to-I devices"][0] == pytest.approx(4 * 9e-20)
    assert sources["vref"][0] == pytest.approx(9 * 9e-20)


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
    with pytest.raises(ValueError, match="no noise from V-to-I devices"):
        noise.current_by_source(frequency, devices)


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


# control-node sources

def test_sources_of_device_paths():
    assert noise.source_of("xictl.xvtoi.xrp1.rbody") == "R_p and R_d"
    assert noise.source_of("xictl.xvtoi.xmout") == "V-to-I devices"
    assert noise.source_of("xictl.xd_code3.xp") == "DAC"
    assert noise.source_of("xictl.xdac.xsrc9") == "DAC"
    assert noise.source_of("xictl.xbias.xodac") == "bias mirrors"
    assert noise.source_of("xictl.xbias.xrv.rbody") == "vref"
    assert noise.source_of("xdetectors.xcp.xnd") == "pump"
    assert noise.source_of("xring.xdiode") is None
    with pytest.raises(ValueError, match="belongs to no source"):
        noise.source_of("xictl.xnew.xm1")


def test_vref_follows_its_table(monkeypatch):
    monkeypatch.setattr(noise, "VREF_DEVICES", ("xbuf",))
    assert noise.source_of("xictl.xbias.xbuf.xm3") == "vref"
    assert noise.source_of("xictl.xbias.xsh") == "bias mirrors"


# the ring's mirror from a netlist

RING = Path(__file__).resolve().parents[1] / "spice" / "ring.spice"


def test_sink_mirror_of_the_schematic_both_ways(tmp_path):
    assert noise.sink_mirror(RING) == pytest.approx(34 / 48)
    text = RING.read_text().replace("w=8 l=4 m=48 ", "w=8 l=4 m=4 ")
    assert noise.sink_mirror(write(tmp_path / "ring.spice", [text])) == pytest.approx(34 / 4)
    diodes, sinks = noise.mirror_devices(tmp_path / "ring.spice")
    assert list(diodes) == ["xdiode"] and list(sinks) == ["xsink"]


EXTRACTED = """* ring, extracted by Magic, fingers merged
.subckt other vdd vss ictl
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
.ends other
.subckt ring vdd vss ictl band3 band2 band1 band0 en vco
Cw0 band0 band1 5.4e-15
xsink vgnd ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=1.22824 pd=8.77765 as=1.33059
+ ps=9.50912 m=34
XM12 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=1.16 pd=8.29 as=1.45 ps=10.3625 m=40
xdiode ictl ictl vss vss sky130_fd_pr__nfet_01v8 m=8 l=4u w=8u ad=1.16 pd=8.29 as=1.45 ps=10.3625
xn2 n2 n1 vgnd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends ring
"""


def test_sink_mirror_of_an_extracted_netlist(tmp_path):
    # a diode split over two instances, parameters in any order, a continued line, another cell
    path = write(tmp_path / "extracted.spice", [EXTRACTED])
    assert noise.sink_mirror(path) == pytest.approx(34 / 48)
    diodes, sinks = noise.mirror_devices(path)
    assert sorted(diodes) == ["xdiode", "xm12"] and list(sinks) == ["xsink"]
    merged = Path(__file__).resolve().parents[1] / "build" / "layout" / "ring_merged.spice"
    if merged.exists():
        assert noise.sink_mirror(merged) == pytest.approx(noise.sink_mirror(RING), rel=1e-6)


def test_sink_mirror_fails_without_a_diode_or_a_size(tmp_path):
    with pytest.raises(ValueError, match="no input diode"):
        noise.sink_mirror(write(tmp_path / "a.spice", [EXTRACTED.replace("ictl ictl", "x ictl")]))
    with pytest.raises(ValueError, match="no readable"):
        noise.sink_mirror(write(tmp_path / "b.spice", [EXTRACTED.replace("l=4u ", "")]))
    with pytest.raises(ValueError, match="no ring"):
        noise.sink_mirror(write(tmp_path / "c.spice", [".subckt dac a b\n.ends dac"]))


# the measured point that stands for each N

def test_nearest_point_in_both_orders():
    for measured in ((16.0, 18.0, 20.0), (20.0, 18.0, 16.0)):
        assert noise.points_for(16, measured) == [16.0]
        assert noise.points_for(16.38, measured) == [16.0]
        assert noise.points_for(19.7, measured) == [20.0]
        assert noise.points_for(17, measured) == [16.0, 18.0]
        assert noise.points_for(19, measured) == [18.0, 20.0]


def test_a_missing_point_fails():
    with pytest.raises(ValueError, match="within 1 of N 16"):
        noise.points_for(16, (18.0, 20.0))
    with pytest.raises(ValueError, match="no noise points"):
        noise.points_for(18, {})


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Parameters:
    def replace(self, ring_noise, ictl_noise):
        return ring_noise["f_carrier_hz"]


def test_the_worse_neighbour_is_taken_in_both_orders(monkeypatch):
    from model import linear

    bench = load_model_bench()
    point = {"ring": {"f_carrier_hz": 0, "offset_hz": [1e3], "l_dbc_hz": [-80]},
             "ictl": {"freq_hz": [1e3], "a2_per_hz": [1e-22]}}
    for jitters in ({16.0: 3e-12, 18.0: 5e-12}, {16.0: 5e-12, 18.0: 3e-12}):
        points = {n: {**point, "ring": {**point["ring"], "f_carrier_hz": n}} for n in (16.0, 18.0, 20.0)}
        monkeypatch.setattr(linear, "budget", lambda carrier, n: type("B", (), {"jitter_s": jitters[carrier]}))
        budget, taken, candidates = bench.noise_budget(Parameters(), 17.0, points)
        assert taken == max(jitters, key=jitters.get) and budget.jitter_s == 5e-12
        assert candidates == [16.0, 18.0]
        _, taken, candidates = bench.noise_budget(Parameters(), 16.0, points)
        assert taken == 16.0 and candidates == [16.0]


# the jitter split by source

def test_a_known_density_splits_into_known_jitters():
    # A/f^2 over 10 kHz to 25 MHz integrates to A (1/f1 - 1/f2); one source flat, one rising as f/f0
    frequency = np.geomspace(1e2, 1e9, 40001)
    level, corner = 1e-20, 1e6
    density = level / frequency ** 2
    sources = {"flat": np.ones_like(frequency), "rising": frequency / corner}
    jitter = noise.split_jitter(frequency, density, frequency, sources)
    low, high = noise.JITTER_BAND

    def flat_part(f):
        # the integral of 1 / (f^2 (1 + f/f0))
        return -1 / f - math.log(f) / corner + math.log(f + corner) / corner

    total = level * (1 / low - 1 / high)
    flat = level * (flat_part(high) - flat_part(low))
    assert jitter["flat"] == pytest.approx(math.sqrt(flat), rel=1e-3)
    assert jitter["rising"] == pytest.approx(math.sqrt(total - flat), rel=1e-3)
    assert jitter["flat"] > 3 * jitter["rising"]


def test_budget_lines_mark_the_source_over():
    jitter = {"ring stages": 2e-12, "ring input diode": 5e-12, "ring sink": 1e-12,
              "R_p and R_d": 0.5e-12, "V-to-I devices": 2e-12, "DAC": 0.2e-12, "bias mirrors": 0.1e-12,
              "vref": 0.1e-12, "pump": 0.1e-12}
    total = math.sqrt(sum(value ** 2 for value in jitter.values())) * 1.1
    lines = noise.budget_lines(jitter, total)
    over = [line[:20].strip() for line in lines if "(over)" in line]
    assert over == ["ring input diode", "V-to-I devices"]
    assert lines[0].startswith("ring ") and "5.48 ps" in lines[0]
    assert any(line.strip().startswith("pump") and "no budget line" in line for line in lines)
    diode = next(line for line in lines if "input diode" in line)
    assert f"{(5e-12 / total) ** 2 * 100:.1f} %" in diode


# deck lines of the noise runs

def test_each_point_has_its_own_band_and_start():
    lines = noise.copies(1.8, "n16", 7, {"ref": 84.6e-6, "n1": 84.6e-6}, "ring_copy", False)
    assert "Vn16_band3 n16_band3 0 0" in lines and "Vn16_band2 n16_band2 0 1.8" in lines
    assert "Xn16_ref vdd 0 ictl_n16_ref n16_band3 n16_band2 n16_band1 n16_band0 en vco_n16_ref ring_copy" in lines
    assert "Ictl_n16_n1 vdd ictl_n16_n1 8.460000e-05" in lines
    inverted = noise.copies(1.8, "n20", 10, {"mid": 1e-4}, "ring_core", True)
    assert "Vn20_band_n3 n20_band_n3 0 0" in inverted and "Vn20_band_n0 n20_band_n0 0 1.8" in inverted
    start = noise.ring_start(1.8, ["n16_ref"], {"vgnd": 0.41234, "ictl": 0.82311})
    assert start == ("v(xn16_ref.xring.n1)=0 v(xn16_ref.xring.n2)=1.8 v(xn16_ref.xring.n3)=0 "
                     "v(xn16_ref.xring.vgnd)=0.41234 v(ictl_n16_ref)=0.82311")


def test_cycle_mean_of_whole_cycles():
    time = np.linspace(0, 8e-9, 8001)
    assert noise.cycle_mean(time, 0.4 + 0.1 * np.sin(2 * np.pi * 1e9 * time)) == pytest.approx(0.4, abs=1e-6)
    assert noise.cycle_mean(time, time / 8e-9) == pytest.approx(0.5)


# the phase-noise plot's corner

def test_the_plot_takes_the_corner_with_the_most_jitter(tmp_path):
    spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    records = []
    for corner, jitter in (("tt", 21.1e-12), ("ss_hot", 20.9e-12), ("ff_cold", 19.5e-12)):
        records.append(write(tmp_path / f"{corner}.json", [json.dumps({"corner": corner, "worst": {"jitter_s": jitter}})]))
    assert plots.worst_corner(records)["corner"] == "tt"
    assert plots.worst_corner(records[::-1])["corner"] == "tt"
    assert plots.worst_corner(records[1:])["corner"] == "ss_hot"
    with pytest.raises(FileNotFoundError):
        plots.worst_corner([tmp_path / "absent.json"])
    with pytest.raises(ValueError, match="no noise records"):
        plots.worst_corner([])
