"""Measurements and bookkeeping of the logic bench, on records with known answers."""

import importlib.util
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from benches.logic import analysis
from benches.logic.analysis import SYNC_APERTURE
from benches.logic.harness import T_REF, IdealRing

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model" / "params_tt.json"


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def periods(count):
    return T_REF / 2 + T_REF * np.arange(count)


# VCO edges and frequency error

def test_vco_edges_follow_the_frequency():
    falls = periods(11)
    edges = analysis.vco_edges(falls, np.full(11, 900e6))
    assert len(edges) == 180
    assert np.allclose(np.diff(edges), 1 / 900e6)
    assert edges[0] == pytest.approx(falls[0] + 1 / 900e6)


def test_vco_edges_skip_a_stopped_period():
    frequencies = np.array([900e6, 0.0, 900e6, 900e6])
    edges = analysis.vco_edges(periods(4), frequencies)
    assert len(edges) == 36
    assert not np.any((edges > periods(4)[1]) & (edges < periods(4)[2]))


@pytest.mark.parametrize("error_ppm", [50.0, -50.0])
def test_frequency_error_reads_the_offset(error_ppm):
    falls = periods(120)
    frequencies = np.full(120, 900e6 * (1 + error_ppm * 1e-6))
    _, errors = analysis.frequency_error(falls, frequencies, 18.0, falls[0], falls[-1])
    assert np.allclose(errors, error_ppm, atol=2)


def test_frequency_error_at_a_fractional_ratio():
    falls = periods(120)
    _, errors = analysis.frequency_error(falls, np.full(120, 912.5e6), 18.25, falls[0], falls[-1])
    assert np.allclose(errors, 0, atol=2)


def test_lock_time_from_a_frequency_step():
    falls = periods(500)
    frequencies = np.where(falls < 4e-6, 900e6 * (1 + 500e-6), 900e6)
    lock = analysis.lock_time(falls, frequencies, 18.0, 1e-6, falls[-1])
    # counted from 1 us, to the end of the first window whose slope reads within 100 ppm; the
    # last quarter-microsecond of 500 ppm still fits inside a window that ends after the step
    assert 3.5e-6 <= lock <= 4.0e-6


def test_lock_time_is_infinite_when_never_locked():
    falls = periods(300)
    frequencies = np.full(300, 900e6 * (1 + 300e-6))
    assert math.isinf(analysis.lock_time(falls, frequencies, 18.0, falls[0], falls[-1]))


def test_final_error_is_the_last_window():
    falls = periods(300)
    frequencies = np.where(falls < 3e-6, 900e6, 900e6 * (1 - 80e-6))
    assert analysis.final_error_ppm(falls, frequencies, 18.0, falls[-1]) == pytest.approx(80, abs=2)


@pytest.mark.parametrize("falls, frequencies", [
    (periods(5), np.full(4, 900e6)),
    (periods(5)[::-1], np.full(5, 900e6)),
    (periods(5), np.array([900e6, np.nan, 900e6, 900e6, 900e6])),
    (periods(5), np.array([900e6, -1.0, 900e6, 900e6, 900e6])),
])
def test_garbled_records_fail(falls, frequencies):
    with pytest.raises(ValueError):
        analysis.vco_edges(falls, frequencies)


# slips

def test_no_slip_with_edges_on_the_reference():
    falls = periods(100)
    div = falls[:-1] + T_REF / 2 + 3e-12 * (-1) ** np.arange(99)
    assert analysis.slips(falls, div, falls[0], falls[-1]) == 0


def test_a_gained_and_a_lost_cycle_are_slips():
    falls = periods(100)
    div = list(falls[:-1] + T_REF / 2)
    gained = sorted(div + [falls[40] + 0.3 * T_REF])
    assert analysis.slips(falls, gained, falls[0], falls[-1]) == 1
    lost = div[:60] + div[61:]
    assert analysis.slips(falls, lost, falls[0], falls[-1]) == 1


def test_a_sustained_frequency_error_slips_repeatedly():
    falls = periods(1000)
    # feedback 0.2 % fast gains a cycle every 500 reference cycles
    div = T_REF + np.arange(1002) * T_REF / 1.002
    div = div[div < falls[-1]]
    assert analysis.slips(falls, div, falls[0], falls[-1]) == 2


def test_slip_span_must_hold_a_period():
    with pytest.raises(ValueError):
        analysis.slips(periods(10), [T_REF], 5 * T_REF, 4 * T_REF)


def cycles_to_lock_low(error, first_marker, late_reference):
    """The lock detector's rule, edge by edge: cycles from the bench's start to lock read low.

    Div edge k comes k / (1 + error) reference cycles after the first reference edge, on which it
    starts. In lock, marker k is captured at reference edge k or k + 1, and the reference marker
    at offset 1 when late_reference, else 0; the difference is the marker's offset less that one.
    """
    for marker in range(first_marker, 10**6, 64):
        time = marker / (1 + error)
        capture = math.floor(time) + 1
        difference = capture - marker - (1 if late_reference else 0)
        if abs(difference) > 1:
            return capture + 2 + 1
    raise AssertionError("no slip")


def test_slip_detection_windows_at_two_tenths_of_a_percent():
    (best, one_slip), (two_slips, worst) = analysis.slip_detection_windows(0.002)
    assert best == pytest.approx(503)
    assert one_slip == pytest.approx(500 + 64 / 1.002 + 4)
    assert two_slips == pytest.approx(1003)
    assert worst == pytest.approx(1000 + 64 / 1.002 + 4)
    (best, _), (_, worst) = analysis.slip_detection_windows(-0.002)
    assert best == pytest.approx(503)
    assert worst == pytest.approx(1000 + 64 / 0.998 + 4)


@pytest.mark.parametrize("error", [0.002, -0.002, 0.0125, -0.0007])
def test_slip_detection_windows_hold_every_marker_phase(error):
    windows = analysis.slip_detection_windows(error)
    for late_reference in (False, True):
        one_cycle = late_reference == (error > 0)
        low, high = windows[0] if one_cycle else windows[1]
        cycles = [cycles_to_lock_low(error, first, late_reference) for first in range(1, 65)]
        assert all(low < value <= high for value in cycles)
        # both ends are reached, to the reference edge
        assert min(cycles) < low + 2
        assert max(cycles) > high - 2


def test_slip_detection_needs_an_error():
    with pytest.raises(ValueError):
        analysis.slip_detection_windows(0.0)
    with pytest.raises(ValueError):
        analysis.slip_detection_windows(1 / 64)



def cycles_from_reference(error, offset, first_marker, window=1, aperture=0.0):
    """The detector's rule with a reference marker `offset` of a cycle from its reference edge.

    Div edge k comes offset + k / (1 + error) reference cycles after reference edge 0, and every
    marker before the error came `offset` from its edge. A marker is captured at the first edge
    after it, or after it plus the aperture, and its difference is its capture's offset from its
    own edge less the reference marker's. A slip leaves +-window.
    """
    reference = math.floor(offset) + 1
    for marker in range(first_marker, 10**6, 64):
        capture = math.floor(offset + marker / (1 + error) + aperture) + 1
        if abs(capture - marker - reference) > window:
            return capture + 2 + 1
    raise AssertionError("no slip")


def test_slip_detection_window_at_two_tenths_of_a_percent():
    # 20 ps is a thousandth of a cycle, which a 0.2 % error drifts in half a reference cycle
    low, high = analysis.slip_detection_window(0.002, 0.05)
    assert low == pytest.approx(1.05 / 0.002 + 0.05 + 3)
    assert high == pytest.approx(1.05 / 0.002 + 0.05 + 64 / 1.002 + 4 + 0.501)
    low, _ = analysis.slip_detection_window(0.002, -0.05)
    assert low == pytest.approx(1.95 / 0.002 - 0.05 + 3)
    low, _ = analysis.slip_detection_window(-0.002, 0.05)
    assert low == pytest.approx(1.95 / 0.002 + 0.05 + 3 - 0.5)
    low, high = analysis.slip_detection_window(-0.002, -0.05)
    assert low == pytest.approx(1.05 / 0.002 - 0.05 + 3 - 0.5)
    assert high == pytest.approx(1.05 / 0.002 - 0.05 + 64 / 0.998 + 4 + 0.001)


@pytest.mark.parametrize("error", [0.002, -0.002, 0.0125, -0.0007])
@pytest.mark.parametrize("offset", [0.05, -0.05, 0.3, -0.45])
def test_slip_detection_window_holds_every_marker_phase_and_not_a_wider_rule(error, offset):
    low, high = analysis.slip_detection_window(error, offset)
    aperture = SYNC_APERTURE / T_REF
    cycles = [cycles_from_reference(error, offset, first, aperture=late)
              for first in range(64) for late in (0.0, aperture)]
    assert all(low < value <= high for value in cycles)
    assert min(cycles) < low + 2
    assert max(cycles) > high - 2
    widened = [cycles_from_reference(error, offset, first, window=2) for first in range(64)]
    assert min(widened) > high


def test_slip_detection_window_needs_an_error_and_a_clear_side():
    with pytest.raises(ValueError):
        analysis.slip_detection_window(0.0, 0.05)
    with pytest.raises(ValueError):
        analysis.slip_detection_window(1 / 64, 0.05)
    for offset in (0.0, 0.0005, -0.0005, 0.5, -0.6):
        with pytest.raises(ValueError):
            analysis.slip_detection_window(0.002, offset)


# band search end and monitor reading

def test_band_search_ends_at_the_first_trim_code():
    falls = periods(8)
    codes = [0, 512, 512, 512, 256, 256, 768, 256]
    assert analysis.band_search_end(falls, codes) == falls[4]
    assert analysis.band_search_end(falls, [0, 256, 512, 512, 512, 512, 512, 512]) is None


def test_trim_cp_code_follows_the_logic():
    # N = 18 and a count difference of 28 give 13 in the logic's own testbench
    assert analysis.trim_cp_code(18.0, 28) == 13
    assert analysis.trim_cp_code(18.0, 106) == 3
    assert analysis.trim_cp_code(18.0, 105) == 4
    assert analysis.trim_cp_code(18.0, 12) == 31
    assert analysis.trim_cp_code(18.0, 11) == 34
    assert analysis.trim_cp_code(16.0, 28) == 12
    with pytest.raises(ValueError):
        analysis.trim_cp_code(18.0, 0)


def test_fastest_band_at_a_code():
    data = json.loads(PARAMETERS.read_text())
    typical = analysis.fastest_at_code(data, 959)
    slowed = analysis.fastest_at_code(analysis.scaled_parameters(data, speed=0.4), 959)
    assert slowed == pytest.approx(0.4 * typical, rel=1e-9)
    assert slowed < 0.9e9 < typical


def test_monitor_error():
    # 0.9 GHz over 2,048 reference cycles is 2,304 tap edges
    assert analysis.monitor_error_pct(2304, 2048, 0.9e9) == pytest.approx(0)
    assert analysis.monitor_error_pct(2305, 2048, 0.9e9) == pytest.approx(100 / 2304)
    assert analysis.monitor_error_pct(1152, 2048, 0.9e9) == pytest.approx(50)
    with pytest.raises(ValueError):
        analysis.monitor_error_pct(2304, 0, 0.9e9)


@pytest.mark.parametrize("frequency", [0.8e9, 1.0e9])
def test_monitor_flag_window_brackets_the_timeout(frequency):
    tap_cycle = 16 / frequency
    earliest, latest = analysis.monitor_flag_window(1e-6, 64, tap_cycle)
    assert earliest == pytest.approx(1e-6 + 63 * T_REF - 128 / frequency)
    assert latest == pytest.approx(1e-6 + 69 * T_REF)
    # a timeout of half or twice 64 cycles falls outside
    assert not earliest <= 1e-6 + 32 * T_REF <= latest
    assert not earliest <= 1e-6 + 128 * T_REF <= latest
    assert earliest <= 1e-6 + 62.5 * T_REF <= latest


def test_monitor_flag_window_needs_its_inputs():
    with pytest.raises(ValueError):
        analysis.monitor_flag_window(1e-6, 0, 16 / 0.9e9)
    with pytest.raises(ValueError):
        analysis.monitor_flag_window(1e-6, 64, -1.0)
    with pytest.raises(ValueError):
        analysis.monitor_flag_window(math.nan, 64, 16 / 0.9e9)
    with pytest.raises(TypeError):
        analysis.monitor_flag_window(None, 64, 16 / 0.9e9)


def test_expected_count_and_mean_frequency():
    from benches.logic import cases
    from benches.logic.harness import Record
    assert cases.expected_count(18, 2048) == 2304
    assert cases.expected_count(16.874, 2048) == pytest.approx(2159.872)

    record = Record()
    for index in range(10):
        period = types.SimpleNamespace(ref_rise=(index + 1) * T_REF, frequency=0.9e9 if index < 5 else 0.95e9,
                                       div_rises=[], late=[])
        record.add(index * T_REF + T_REF / 2, {name: 0 for name in ("band", "dac_code", "cp_trim",
                                                                      "ratio", "pfd_en", "ring_en")},
                   {name: 0 for name in ("lock", "cal_error", "monitor_flag", "bias_en", "outbuf_en")},
                   period)
    assert cases.mean_frequency(record, 0.0, 5 * T_REF) == pytest.approx(0.9e9)
    assert cases.mean_frequency(record, 5 * T_REF, 10 * T_REF) == pytest.approx(0.95e9)
    assert cases.mean_frequency(record, 3 * T_REF, 7 * T_REF) == pytest.approx(0.925e9)
    with pytest.raises(ValueError):
        cases.mean_frequency(record, 20 * T_REF, 30 * T_REF)


def test_a_stopped_tap_withholds_only_the_tap():
    from benches.logic import cases
    source = cases.StoppedTap(IdealRing(900e6, 18, T_REF / 2))
    controls = dict(band=8, dac_code=512, cp_trim=12, ratio=18, pfd_en=True, ring_en=True)
    running = [source.step(**controls) for _ in range(4)]
    last = source.last_tap
    assert last == running[-1].tap_rises[-1]
    source.stopped = True
    stopped = [source.step(**controls) for _ in range(4)]
    assert all(period.tap_rises == [] and period.tap_falls == [] for period in stopped)
    assert all(len(period.div_rises) == 1 for period in stopped)
    assert source.last_tap == last
    source.stopped = False
    assert source.step(**controls).tap_rises


# parameter sets

def typical():
    return json.loads(PARAMETERS.read_text())


def test_dac_gain_scales_the_slope_about_mid_code():
    data = typical()
    scaled = analysis.scaled_parameters(data, dac_gain=1.4)
    for row, new in zip(data["band_table_hz"], scaled["band_table_hz"]):
        assert new[2] == pytest.approx(row[2])
        assert new[4] - new[0] == pytest.approx(1.4 * (row[4] - row[0]))
    negative = analysis.scaled_parameters(data, dac_gain=-1.0)
    assert negative["band_table_hz"][8][0] > negative["band_table_hz"][8][4]


def test_speed_and_flat_tables():
    data = typical()
    slow = analysis.scaled_parameters(data, speed=0.45)
    assert np.allclose(slow["band_table_hz"], 0.45 * np.asarray(data["band_table_hz"]))
    flat = analysis.scaled_parameters(data, flat=True)
    assert np.allclose(np.ptp(flat["band_table_hz"], axis=1), 0)
    assert data["band_table_hz"] == typical()["band_table_hz"]


def test_garbled_parameter_sets_fail():
    data = typical()
    del data["band_codes"]
    with pytest.raises(KeyError):
        analysis.scaled_parameters(data)
    data = typical()
    data["band_table_hz"] = data["band_table_hz"][:15]
    with pytest.raises(ValueError):
        analysis.scaled_parameters(data)


def test_nearest_setting_meets_the_frequency():
    band, code, error = analysis.nearest_setting(typical(), 0.9e9 * 1.03)
    assert abs(error) < 2e-4
    assert 0 <= band <= 15 and 0 <= code <= 1023


# ideal ring

def test_ideal_ring_edges_and_decisions():
    ring = IdealRing(900e6, 18, T_REF / 2, offset=lambda index: 2e-12 if index % 2 else -2e-12)
    steps = [ring.step(8, 512, 12, 18, True, True) for _ in range(20)]
    rises = [period.div_rises for period in steps]
    assert all(len(edges) == 1 for edges in rises)
    assert [period.late[0] for period in steps[:4]] == [False, True, False, True]
    assert rises[3][0] == pytest.approx(4 * T_REF + 2e-12)
    taps = sum(len(period.tap_rises) for period in steps)
    assert taps == pytest.approx(20 * T_REF * 900e6 / 16, abs=1)
    stopped = ring.step(8, 512, 12, 18, True, False)
    assert stopped.div_rises == [] and stopped.tap_rises == [] and stopped.frequency == 0


def test_ideal_ring_swallows_cycles_and_retunes_from_the_next_edge():
    ring = IdealRing(900e6, 18, T_REF / 2, offset=lambda index: -1e-9)
    rises = [ring.step(8, 512, 12, 18, True, True).div_rises for _ in range(3)]
    ring.skip(4)
    rises += [ring.step(8, 512, 12, 18, True, True).div_rises for _ in range(6)]
    assert [len(edges) for edges in rises] == [1, 1, 1, 0, 0, 0, 0, 1, 1]
    assert rises[7][0] == pytest.approx(8 * T_REF - 1e-9)
    ring.retune(900e6 * 1.002)
    later = [ring.step(8, 512, 12, 18, True, True) for _ in range(3)]
    assert later[0].div_rises[0] == pytest.approx(10 * T_REF - 1e-9)
    assert later[1].div_rises[0] == pytest.approx(10 * T_REF + T_REF / 1.002 - 1e-9)
    assert later[1].frequency == pytest.approx(900e6 * 1.002)


# edges of a period

def test_free_edges_join_the_next_edge():
    from benches.logic.harness import _steps
    events = [(100, 2, "div_clk", 1), (700, 3, "late", 1), (900, 4, "tap_clk", 1),
              (1100, 2, "div_clk", 0), (1500, 9, "end", 0)]
    assert _steps(events) == [(100, [("div_clk", 1)]), (900, [("late", 1), ("tap_clk", 1)]),
                              (1500, [("div_clk", 0), ("end", 0)])]


def test_a_free_edge_keeps_ahead_of_the_edge_it_precedes():
    from benches.logic.harness import _steps
    # the tap's fall may not join the divider's rise, because the tap rises at that same edge
    events = [(500, 4, "tap_clk", 0), (650, 2, "div_clk", 0), (800, 2, "div_clk", 1),
              (800, 4, "tap_clk", 1), (900, 3, "late", 0), (1000, 9, "end", 0)]
    assert _steps(events) == [(650, [("tap_clk", 0), ("div_clk", 0)]), (800, [("div_clk", 1)]),
                              (800, [("tap_clk", 1)]), (1000, [("late", 0), ("end", 0)])]


def test_steps_keep_every_edge_of_a_running_ring():
    from benches.logic.harness import LATE_DELAY, PS, _steps
    ring = IdealRing(911.3e6, 18, T_REF / 2, offset=lambda index: 3e-12 * (index % 5))
    level = {"div_clk": 0, "tap_clk": 0}
    rises = {"div_clk": 0, "tap_clk": 0}
    expected = {"div_clk": 0, "tap_clk": 0}
    pending = []
    late_at_rise = []
    for number in range(400):
        fall = number * T_REF
        period = ring.step(8, 512, 12, 18, True, True)
        end = round((fall + T_REF) / PS)
        events = pending + [(round((fall + T_REF / 2) / PS), 0, "ref_rise", 1), (end, 9, "end", 0)]
        events += [(round(time / PS), 2, "div_clk", 1) for time in period.div_rises]
        events += [(round((time + LATE_DELAY) / PS), 3, "late", 1) for time in period.div_rises]
        events += [(round(time / PS), 2, "div_clk", 0) for time in period.div_falls]
        events += [(round(time / PS), 4, "tap_clk", 1) for time in period.tap_rises]
        events += [(round(time / PS), 4, "tap_clk", 0) for time in period.tap_falls]
        expected["div_clk"] += len(period.div_rises)
        expected["tap_clk"] += len(period.tap_rises)
        events.sort()
        pending = [event for event in events if event[0] > end]
        last = -1
        changed = {}
        for time, changes in _steps([event for event in events if event[0] <= end]):
            assert time >= last
            if time > last:
                changed = {}
            last = time
            for signal, value in changes:
                if signal in level:
                    assert signal not in changed and level[signal] != value
                    changed[signal] = value
                    level[signal] = value
                    rises[signal] += value
                if signal == "late":
                    late_at_rise.append("div_clk" in changed)
    assert rises == expected
    assert not any(late_at_rise)


# bookkeeping of the command bench

def test_tally_counts_misses_and_cases_that_did_not_run(tmp_path):
    bench = logic_bench()
    files = [tmp_path / f"{name}.toml" for name in ("passing", "missing", "failing", "broken", "empty")]
    results = [
        {"case": "passing", "figures": {"slips": 0}, "checks": [["a", True, ""]], "error": None},
        {"case": "failing", "figures": {}, "checks": [["a", False, ""], ["b", False, "x"],
                                                       ["c", True, ""]], "error": None},
        {"case": "broken", "figures": {}, "checks": [["a", True, ""]], "error": "Traceback\nValueError: x"},
        {"case": "empty", "figures": {}, "checks": [], "error": None},
    ]
    failures, broken, lines = bench.tally(files, results)
    assert failures == 1 + 2 + 1 + 1
    assert broken == ["missing", "broken", "empty"]
    assert any("missing: did not run" in line for line in lines)


def test_figures_print_as_numbers():
    bench = logic_bench()
    lines = bench.figure_lines([{"case": "startup", "figures": {"lock_time_us": 12.345678,
                                                                "slips": 0.0,
                                                                "never_us": math.inf}},
                                {"case": "monitor", "figures": {"error_max_pct": 0.0227}}])
    assert lines == ["# startup_lock_time_us: 12.35", "# startup_slips: 0", "# startup_never_us: inf",
                     "monitor_error_max_pct = 0.0227"]


def test_only_judged_figures_print_as_figures():
    bench = logic_bench()
    figures = {f"figure{number}": float(number) for number in range(5)}
    lines = bench.figure_lines([{"case": "any", "figures": figures}])
    assert not any("=" in line for line in lines)


def test_lock_times_needs_its_parameter_file(tmp_path):
    from benches.logic.lock import lock_times
    with pytest.raises(FileNotFoundError):
        lock_times(tmp_path / "absent.json", [18], tmp_path)


def test_every_case_file_loads():
    from benches.logic import cases
    files = sorted((ROOT / "tests" / "cases" / "logic").glob("*.toml"))
    assert len(files) >= 15
    for path in files:
        case = cases.load_case(path)
        assert case["name"] == path.stem


def test_reference_phase_cases_cover_both_phases_fast_and_slow():
    from benches.logic import cases
    sides = set()
    for path in sorted((ROOT / "tests" / "cases" / "logic").glob("*.toml")):
        case = cases.load_case(path)
        if "reference_offset_ps" in case:
            offset = case["reference_offset_ps"] * 1e-12 / T_REF
            analysis.slip_detection_window(case["frequency_error"], offset)
            sides.add((case["frequency_error"] > 0, offset > 0))
    assert sides == {(True, True), (True, False), (False, True), (False, False)}


def test_a_case_file_without_its_kind_fails(tmp_path):
    from benches.logic import cases
    path = tmp_path / "bad.toml"
    path.write_text('parameters = "tests/cases/model/params_tt.json"\n')
    with pytest.raises(KeyError):
        cases.load_case(path)
    path.write_text('kind = "unheard_of"\nparameters = "tests/cases/model/params_tt.json"\n')
    with pytest.raises(ValueError):
        cases.load_case(path)


def test_every_end_of_band_search_is_found():
    falls = periods(10)
    codes = [0, 512, 256, 768, 380, 512, 512, 256, 768, 400]
    assert analysis.band_search_ends(falls, codes) == [falls[2], falls[7]]
    with pytest.raises(ValueError):
        analysis.band_search_ends(falls, codes[:-1])


# mean phase and feed-forward

@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_mean_phase_reads_the_offset_and_its_sign(offset):
    div = T_REF * np.arange(1, 200) + offset + 5e-12 * (-1) ** np.arange(199)
    assert analysis.mean_phase_s(div, 0.0, 200 * T_REF) == pytest.approx(offset, abs=0.1e-12)


def test_mean_phase_keeps_to_its_span():
    div = T_REF * np.arange(1, 200) + np.where(np.arange(1, 200) < 100, 1e-9, 20e-12)
    assert analysis.mean_phase_s(div, 120 * T_REF, 199 * T_REF) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        analysis.mean_phase_s(div, 300 * T_REF, 400 * T_REF)
    with pytest.raises(ValueError):
        analysis.mean_phase_s([T_REF, np.nan], 0.0, 3 * T_REF)


def test_feed_forward_code_follows_the_step_and_its_sign():
    # a step of 0.1 at a count difference of 28 is 29.3 LSB
    assert analysis.feed_forward_code(400, 28, 18.0, 18.1) == pytest.approx(429.257, abs=1e-3)
    assert analysis.feed_forward_code(400, 28, 18.1, 18.0) == pytest.approx(370.743, abs=1e-3)
    assert analysis.feed_forward_code(563, 26, 16.2, 17.8) == pytest.approx(1067.1, abs=0.1)
    with pytest.raises(ValueError):
        analysis.feed_forward_code(400, 0, 18.0, 18.1)


# register map of the logic

def test_fields_come_from_the_logic_register_map():
    from benches.logic import cases
    from rtl.registers import REGISTERS, field
    registers = cases.Registers(bench=None)
    assert registers.map is REGISTERS or registers.map == REGISTERS
    word = 0xA5C3_5A3C
    for name, entry in REGISTERS.items():
        for field_name in entry["fields"]:
            assert registers.field(name, field_name, word) == field(name, field_name, word)
    assert registers.compose("STATUS", 0, k_i=0x9B, cp_trim=13) == (0x9B << 24) | (13 << 16)
    assert registers.compose("CONTROL", 0x1, frac_mode=1) == 0x3


def test_every_field_the_bench_names_is_in_the_map():
    from rtl.registers import REGISTERS
    used = {("CONTROL", "enable"), ("CONTROL", "frac_mode"), ("CONTROL", "start"),
            ("STATUS", "cp_trim"), ("STATUS", "k_i"), ("MONITOR_GATE", "gate"),
            ("MONITOR_COUNT", "count"), ("MONITOR_COUNT", "measurements"),
            ("CALIBRATION", "preset"), ("CALIBRATION", "delta_count"), ("DAC_CODE", "dac_code"),
            ("STATUS", "monitor_flag"), ("MONITOR_WINDOW", "low"), ("MONITOR_WINDOW", "high"),
            ("STATUS", "gear_high"), ("STATUS", "state"), ("STATUS", "band"),
            ("OVERRIDE", "band"), ("OVERRIDE", "cp_trim"), ("OVERRIDE", "k_i"),
            ("OVERRIDE", "loop_closed"), ("OVERRIDE", "tracking_gear"),
            ("CONTROL", "override_band"), ("CONTROL", "override_dac"), ("CONTROL", "override_trim"),
            ("CONTROL", "override_loop")}
    for register, name in used:
        assert name in REGISTERS[register]["fields"], (register, name)
    for register in ("N_INT", "FRAC"):
        assert register in REGISTERS


def test_cleared_fields_are_fields_of_their_register():
    from rtl.registers import REGISTERS
    cleared = {name: entry["write_one_to_clear"] for name, entry in REGISTERS.items()
               if "write_one_to_clear" in entry}
    assert cleared == {"STATUS": ("monitor_flag",)}
    for name, fields in cleared.items():
        assert set(fields) <= set(REGISTERS[name]["fields"])


@pytest.mark.parametrize("bits", [(3, 0), (30, 4), (-1, 2), "7:0", (1.0, 2)])
def test_a_garbled_field_fails(bits):
    from benches.logic import cases
    with pytest.raises((ValueError, TypeError)):
        cases.field_bits(bits)
