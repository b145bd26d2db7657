import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spur  # noqa: E402
from measure import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
T_REF = 20e-9
F_REF = 50e6


def uneven_grid(stop, seed=3):
    """Sample times with a step that wanders between 5 and 150 ps, as a simulator's does."""
    steps = np.random.default_rng(seed).uniform(5e-12, 150e-12, int(2 * stop / 75e-12))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


# spectrum

def test_harmonics_of_a_known_ripple():
    times = uneven_grid(1.5e-6)
    current = (80e-6 + 2e-9 * np.cos(2 * np.pi * F_REF * times + 0.3)
               + 0.5e-9 * np.sin(2 * np.pi * 3 * F_REF * times))
    amplitudes = spur.harmonic_amplitudes(times, current, T_REF, 0.1e-6, 64, 4)
    assert amplitudes[0] == pytest.approx(2e-9, rel=1e-3)
    assert amplitudes[1] < 1e-12
    assert amplitudes[2] == pytest.approx(0.5e-9, rel=1e-3)
    assert amplitudes[3] < 1e-12


def test_pulse_train_harmonics():
    # 200 ps pulses of 1 uA every period: the k-th harmonic is 2 I tau f |sinc(k f tau)|
    times = np.sort(np.concatenate((uneven_grid(1.0e-6), T_REF * np.arange(50) + 0.5e-9,
                                    T_REF * np.arange(50) + 0.7e-9)))
    phase = np.mod(times, T_REF)
    current = np.where((phase > 0.5e-9) & (phase < 0.7e-9), 1e-6, 0.0)
    amplitudes = spur.harmonic_amplitudes(times, current, T_REF, 0.0, 40, 3, points=20000)
    for k, amplitude in enumerate(amplitudes, start=1):
        expected = 2 * 1e-6 * 200e-12 * F_REF * abs(np.sinc(k * F_REF * 200e-12))
        assert amplitude == pytest.approx(expected, rel=0.02)


def test_sideband_of_a_simulated_fm_carrier():
    # A carrier frequency-modulated by a current tone through the gain: the FFT's first
    # sideband must read what sideband_dbc says.
    gain, amplitude, f_mod = 9e12, 3e-9, F_REF
    beta = gain * amplitude / f_mod
    samples = 1 << 16
    rate = f_mod * samples / 512
    bin_hz = rate / samples
    f_carrier = 900e6
    times = np.arange(samples) / rate
    signal = np.cos(2 * np.pi * f_carrier * times + beta * np.sin(2 * np.pi * f_mod * times))
    spectrum = np.abs(np.fft.rfft(signal))
    carrier = spectrum[round(f_carrier / bin_hz)]
    upper = spectrum[round((f_carrier + f_mod) / bin_hz)]
    measured = 20 * math.log10(upper / carrier)
    assert spur.sideband_dbc(gain, amplitude, f_mod) == pytest.approx(measured, abs=0.05)


def test_sideband_value():
    # 1 nA at 1e13 Hz/A is 10 kHz of deviation, beta 2e-4 at 50 MHz, sidebands at -80 dBc
    assert spur.sideband_dbc(1e13, 1e-9, F_REF) == pytest.approx(-80.0, abs=1e-9)
    # twice the current, 6 dB more
    assert spur.sideband_dbc(1e13, 2e-9, F_REF) - spur.sideband_dbc(1e13, 1e-9, F_REF) == pytest.approx(
        20 * math.log10(2))


def test_spectrum_of_a_ripple_with_a_known_sideband():
    times = uneven_grid(1.5e-6)
    current = 80e-6 + 1e-9 * np.cos(2 * np.pi * F_REF * times) + 0.1e-9 * np.cos(4 * np.pi * F_REF * times)
    sidebands, amplitudes = spur.spur_spectrum(times, current, 1e13, 0.2e-6, 64)
    assert sidebands[0] == pytest.approx(-80.0, abs=0.01)
    assert sidebands[1] == pytest.approx(20 * math.log10(1e13 * 0.1e-9 / (2 * F_REF) / 2), abs=0.01)
    assert amplitudes[0] == pytest.approx(1e-9, rel=1e-3)


def test_spectrum_needs_a_whole_record():
    times = uneven_grid(1.0e-6)
    current = 80e-6 + 1e-9 * np.cos(2 * np.pi * F_REF * times)
    with pytest.raises(ValueError):
        spur.harmonic_amplitudes(times, current, T_REF, 0.2e-6, 64, 3)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        spur.harmonic_amplitudes(times, broken, T_REF, 0.0, 40, 3)
    with pytest.raises(ValueError):
        spur.harmonic_amplitudes(times[::-1], current, T_REF, 0.0, 40, 3)


# lock point

def test_bisection_finds_the_detector_threshold():
    # late once the pump's net charge I_p (skew - offset) turns positive
    for offset in (-43e-12, 7e-12):
        def late_at(skew, offset=offset):
            return 6.5e-6 * (skew - offset) > 0
        assert spur.bisect_threshold(late_at, -300e-12, 300e-12, 10) == pytest.approx(offset, abs=0.6e-12)


def test_bisection_refuses_a_swapped_sign():
    def late_at(skew):
        return 6.5e-6 * (skew - 7e-12) < 0
    with pytest.raises(ValueError):
        spur.bisect_threshold(late_at, -300e-12, 300e-12, 10)


def test_bisection_refuses_a_threshold_outside_the_bracket():
    with pytest.raises(ValueError):
        spur.bisect_threshold(lambda skew: skew > 400e-12, -300e-12, 300e-12, 10)


def test_sigma_delta_codes():
    assert spur.sigma_delta_codes(369, 0.5, 6) == [369, 370, 369, 370, 369, 370]
    codes = spur.sigma_delta_codes(369, 0.25, 400)
    assert np.mean(codes) == pytest.approx(369.25)
    assert set(codes) == {369, 370}
    assert spur.sigma_delta_codes(369, 0.0, 5) == [369] * 5
    with pytest.raises(ValueError):
        spur.sigma_delta_codes(369, 1.0, 5)


def test_band_steps_toward_the_lock_code():
    assert spur.next_band(-90.9) == -1
    assert spur.next_band(1100.0) == 1
    assert spur.next_band(64.0) == 0
    assert spur.next_band(959.0) == 0
    assert spur.next_band(630.8) == 0


def test_edge_skew_sign():
    ref = 10e-9 + T_REF * np.arange(20)
    div = ref - 43e-12
    assert spur.edge_skew(ref, div, 0, 1e-6) == pytest.approx(-43e-12)
    assert spur.edge_skew(div, ref, 0, 1e-6) == pytest.approx(43e-12)
    with pytest.raises(ValueError):
        spur.edge_skew(ref, ref + T_REF / 2, 0, 1e-6)


# ripple record

def trapezoid(times, delay, vdd, edge=60e-12):
    """A 50 MHz clock with straight edges, crossing vdd/2 at delay + edge/2 + k T_REF."""
    phase = np.mod(times - delay, T_REF)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - T_REF / 2) / edge, 0, 1)
    return vdd * np.where(phase < T_REF / 2, rising, falling)


def ripple_record(cycles=spur.SETTLE_CYCLES + spur.WINDOW_CYCLES + 2, ripple=2e-9, vdd=1.8):
    """A locked record: div 40 ps ahead of ref and a control current with a known ripple."""
    stop = spur.FIRST_EDGE + cycles * T_REF
    times = np.arange(0, stop, 5e-12)
    current = 80e-6 + ripple * np.cos(2 * np.pi * F_REF * times)
    return {"time": times, "i(vsense)": current,
            "v(ref_clk)": trapezoid(times, spur.FIRST_EDGE, vdd),
            "v(div_clk)": trapezoid(times, spur.FIRST_EDGE - 40e-12, vdd),
            "v(late)": np.zeros_like(times), "v(vp)": np.full_like(times, 0.9025),
            "v(xictl.vref)": np.full_like(times, 0.9)}


def test_ripple_figures_of_a_known_record():
    figures = spur.ripple_figures(ripple_record(), 1e13, 1.8)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(1e13 * 2e-9 / F_REF / 2), abs=0.02)
    assert figures["spur_harmonic"] == 1
    assert figures["ripple_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["lock_skew_ps"] == pytest.approx(-40, abs=0.1)
    assert figures["vp_offset_mv"] == pytest.approx(2.5)


def test_ripple_figures_pick_the_worst_harmonic():
    # the second harmonic sits 2 dB above the first once divided by 2 f_ref
    for first, second in ((1e-9, 2.5e-9), (2.5e-9, 1e-9)):
        record = ripple_record()
        times = record["time"]
        record["i(vsense)"] = (80e-6 + first * np.cos(2 * np.pi * F_REF * times)
                               + second * np.cos(4 * np.pi * F_REF * times))
        figures = spur.ripple_figures(record, 1e13, 1.8)
        expected = [20 * math.log10(1e13 * first / F_REF / 2), 20 * math.log10(1e13 * second / (2 * F_REF) / 2)]
        assert figures["ref_spur_dbc"] == pytest.approx(max(expected), abs=0.02)
        assert figures["spur_harmonic"] == 1 + int(np.argmax(expected))


def test_ripple_figures_refuse_a_short_or_partial_record():
    with pytest.raises(ValueError):
        spur.ripple_figures(ripple_record(cycles=spur.SETTLE_CYCLES + spur.WINDOW_CYCLES // 2), 1e13, 1.8)
    record = ripple_record()
    del record["i(vsense)"]
    with pytest.raises(ValueError):
        spur.ripple_figures(record, 1e13, 1.8)


WINDOW_START = spur.FIRST_EDGE + spur.SETTLE_CYCLES * T_REF - T_REF / 4
WINDOW = spur.WINDOW_CYCLES * T_REF
WINDOW_MIDDLE = WINDOW_START + WINDOW / 2


def enveloped_record(envelope):
    """A ripple at f_ref whose amplitude follows envelope(t)."""
    record = ripple_record()
    times = record["time"]
    record["i(vsense)"] = 80e-6 + envelope(times) * np.cos(2 * np.pi * F_REF * times)
    return record


def decay(amplitude):
    """Falls by e over the window: its halves read 4.3 dB apart."""
    return lambda times: amplitude * np.exp(-(times - WINDOW_MIDDLE) / WINDOW)


def test_ripple_figures_refuse_an_unsettled_record():
    # 2 uA at the middle of the window: its halves read -11.7 and -16.0 dBc
    with pytest.raises(ValueError):
        spur.ripple_figures(enveloped_record(decay(2e-6)), 1e13, 1.8)


def test_ripple_figures_accept_an_unsettled_ripple_under_the_floor():
    # the same decay 60 dB down: the halves read -71.7 and -76.0 dBc, and the figure is the
    # window's mean amplitude
    envelope = decay(2e-9)
    figures = spur.ripple_figures(enveloped_record(envelope), 1e13, 1.8)
    grid = np.linspace(WINDOW_START, WINDOW_START + WINDOW, 10001)
    expected = spur.sideband_dbc(1e13, np.mean(envelope(grid)), F_REF)
    assert figures["ref_spur_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["ripple_na"] == pytest.approx(np.mean(envelope(grid)) * 1e9, rel=0.01)
    assert figures["spur_harmonic"] == 1


def test_ripple_figures_refuse_a_ripple_growing_through_the_floor():
    # 10 nA at the middle of the window growing by e over it: halves -62.1 and -57.7 dBc
    with pytest.raises(ValueError):
        spur.ripple_figures(enveloped_record(lambda times: 10e-9 * np.exp((times - WINDOW_MIDDLE) / WINDOW)),
                            1e13, 1.8)


def test_garbled_or_missing_waveform_fails(tmp_path):
    garbled = tmp_path / "ripple.dat"
    garbled.write_text("1e-9 8e-5 1e-9 0.0\n2e-9 8e-5 2e-9 zz\n")
    with pytest.raises(ValueError):
        waveforms.read_wrdata(garbled, names=spur.RIPPLE_RECORD)
    with pytest.raises(FileNotFoundError):
        waveforms.read_wrdata(tmp_path / "missing.dat", names=spur.RIPPLE_RECORD)


# oscillator gain

def test_oscillator_gain_is_the_slope_between_the_trim_codes():
    # 9 MHz/uA between 72.6 and 82.9 uA, given in either order
    low, high = (72.6e-6, 824.0e6), (82.9e-6, 824.0e6 + 9e12 * 10.3e-6)
    assert spur.oscillator_gain([low, high]) == pytest.approx(9e12, rel=1e-9)
    assert spur.oscillator_gain([high, low]) == pytest.approx(9e12, rel=1e-9)
    assert spur.oscillator_gain([low, (82.9e-6, 824.0e6 + 4.5e12 * 10.3e-6)]) == pytest.approx(4.5e12, rel=1e-9)


def test_oscillator_gain_refuses_a_falling_or_flat_curve():
    with pytest.raises(ValueError):
        spur.oscillator_gain([(72.6e-6, 916.7e6), (82.9e-6, 823.6e6)])
    with pytest.raises(ValueError):
        spur.oscillator_gain([(72.6e-6, 823.6e6), (72.6e-6, 916.7e6)])
    with pytest.raises(ValueError):
        spur.oscillator_gain([(72.6e-6, 823.6e6), (82.9e-6, 823.6e6)])


# ring input

def test_ring_input_copies_the_ring_devices():
    lines = spur.ring_input(ROOT / "spice" / "ring.spice")
    assert lines[0] == "Vsense ictl diode_drain 0"
    assert lines[1].startswith("xdiode diode_drain ictl 0 0 sky130_fd_pr__nfet_01v8")
    assert lines[2].startswith("xsink vgnd ictl 0 0 sky130_fd_pr__nfet_01v8")
    assert "m=34" in lines[2]


def test_ring_input_needs_both_devices(tmp_path):
    netlist = tmp_path / "ring.spice"
    text = (ROOT / "spice" / "ring.spice").read_text()
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xsink")))
    with pytest.raises(SystemExit):
        spur.ring_input(netlist)


# processor time

def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def test_cpu_seconds_splits_the_bench_from_its_simulations():
    own_before, children_before = spur.cpu_seconds()
    burn(0.2)
    child = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    subprocess.run([sys.executable, "-c", child], check=True)
    own_after, children_after = spur.cpu_seconds()
    assert 0.18 <= own_after - own_before <= 0.35
    assert 0.55 <= children_after - children_before <= 0.9


def test_cpu_line_is_not_a_figure():
    line = spur.cpu_line(12.4, 600.2)
    assert line == "cpu 612.6 s in all, 12.4 s in the bench and 600.2 s in its simulations"
    assert spur.cpu_line(600.2, 12.4) == "cpu 612.6 s in all, 600.2 s in the bench and 12.4 s in its simulations"
    assert "=" not in line


def test_a_bench_that_stops_still_prints_its_cpu(monkeypatch, capsys):
    def stop():
        print("spur bench: no band")
        raise SystemExit("spur bench: no band")

    monkeypatch.setattr(spur, "bench", stop)
    with pytest.raises(SystemExit, match="no band"):
        spur.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "spur bench: no band"
    assert lines[-1].startswith("cpu ") and lines[-1].endswith(" s in its simulations")
