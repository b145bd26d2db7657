#!/usr/bin/env python3
"""Purtick reference-spur bench: the control-node ripple at lock, turned into FM sidebands."""

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from loop import (EDGE, OSCILLATOR_RECORD, Corner, Stimulus, deck, fitted_frequency,  # noqa: E402
                  oscillator_deck, rising_edges, run_ngspice, stimulus_sources, window_mean)
from model import design  # noqa: E402

BLOCKS = ("bias", "pfd", "cp", "vtoi", "bbpd", "dac", "ring")
N_RATIO = 18.0

# Band at N = 18 by corner, from the model bench's band table of the extracted ring. Mismatch
# can move the ring by more than a third of a band, so a lock code outside the trim's range
# steps the band.
LOCK_BAND = {"tt": 9, "ss_hot": 10, "ff_cold": 6}
BAND_STEPS = 2

# oscillator gain
# The gain is the slope between the two trim codes. On the ten samples of the CI job at 0024459
# it lay within 4.1 % (0.35 dB) of the slope 64 codes either side of the lock code, so no run of
# its own is spent on it. Counted to 90 ns instead of 120 ns it moved by 0.3 % at most.
TRIM_CODES = (256, 768)
GAIN_COUNT = (60e-9, 90e-9)

# detectors at lock
FIRST_EDGE = 10e-9
UPDATE_DELAY = 0.5e-9            # div edge to the new code at the DAC drivers
# At one half the sigma-delta steps the LSB at every update, the most DAC updates that any
# lock code makes.
DAC_FRACTION = 0.5
# The binary DAC's worst update, every bit switching, taken as a second lock code: where the
# loop locks depends on N and the part, and 511.5 is as likely as any.
CARRY_CODE = 511
SKEW_BRACKET = (-300e-12, 300e-12)
# Six steps leave 9.4 ps of bracket. 10 ps off the threshold moved the carry run's figure by
# 0.05 dB and the lock code's by 1 dB.
BISECTION_STEPS = 6
DECISION_CYCLES = 2
DECISION_DELAY = 3e-9            # late is read this long after the div edge
# At reltol 1e-4 the ripple repeats from about the eighth cycle on. Eight cycles of settling and a
# window of four read within 0.03 dB of 20 and 64, and each half of the window holds one period
# of the sigma-delta at one half.
SETTLE_CYCLES = 8
WINDOW_CYCLES = 4
HARMONICS = 5
SETTLED_DB = 1.0                 # the two halves of the window must agree this well
SETTLED_FLOOR_DBC = -60.0        # 25 dB under the -35 dBc limit
VGND_LEVEL = 0.5
# The ripple is a few nA on 80 uA, under the default reltol's share of the current, and there
# sample 2's carry run moved by 2.4 dB between a 0.1 and a 0.05 ns step. At 1e-4 it holds within
# 0.3 dB from 0.05 to 0.2 ns and at 1e-5. The decision runs keep the default: at 1e-4 their
# threshold moved by less than a picosecond.
RIPPLE_OPTIONS = "reltol=1e-4"

RIPPLE_RECORD = ["i(vsense)", "v(ref_clk)", "v(div_clk)", "v(late)", "v(vp)", "v(xictl.vref)"]
DECISION_RECORD = ["i(vsense)", "v(ref_clk)", "v(div_clk)", "v(late)"]


# ---- spectrum and sidebands ---------------------------------------------------------------

def harmonic_amplitudes(times, values, period, start, cycles, count, points=2000):
    """Peak amplitudes of the first `count` harmonics of 1/period over whole periods from start.

    The record is interpolated onto `points` samples a period, so a non-uniform time step is
    weighted correctly.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("times and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times must increase strictly")
    stop = start + cycles * period
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the record ({times[0]:.4g} to {times[-1]:.4g} s) does not cover "
                         f"the window ({start:.4g} to {stop:.4g} s)")

    grid = start + period * (np.arange(cycles * points) + 0.5) / points
    samples = np.interp(grid, times, values)
    phase = 2 * np.pi * (grid - start) / period
    return np.array([2 * abs(np.mean(samples * np.exp(-1j * k * phase))) for k in range(1, count + 1)])


def sideband_dbc(gain, amplitude, f_modulation):
    """Narrowband FM: a current tone of `amplitude` (A) moves the output by gain*amplitude (Hz),
    so beta = gain*amplitude/f_modulation and each sideband is beta/2 of the carrier."""
    if gain <= 0 or f_modulation <= 0:
        raise ValueError("the gain and the modulation frequency must be positive")
    beta = gain * amplitude / f_modulation
    if beta <= 0:
        raise ValueError("the ripple has no component at this frequency")
    return 20 * math.log10(beta / 2)


def spur_spectrum(times, current, gain, start, cycles):
    """Sidebands (dBc) of the first harmonics of f_ref, and the ripple amplitudes (A)."""
    amplitudes = harmonic_amplitudes(times, current, design.T_REF, start, cycles, HARMONICS)
    sidebands = [sideband_dbc(gain, amplitude, k * design.F_REF)
                 for k, amplitude in enumerate(amplitudes, start=1)]
    return np.array(sidebands), amplitudes


# ---- lock point ---------------------------------------------------------------------------

def bisect_threshold(late_at, low, high, steps):
    """Skew where the detector's decision turns from early to late, by bisection.

    late_at(skew) is True when the feedback reads late. It must read early at `low` and late at
    `high`, or the detector is the wrong way round and no threshold is returned.
    """
    if late_at(low):
        raise ValueError(f"late with the feedback {-low * 1e12:.0f} ps ahead: the decision is inverted")
    if not late_at(high):
        raise ValueError(f"early with the feedback {high * 1e12:.0f} ps behind: the decision is inverted")
    for _ in range(steps):
        middle = (low + high) / 2
        if late_at(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def sigma_delta_codes(lock_code, fraction, updates):
    """DAC codes of a first-order sigma-delta on `fraction` above the integer lock code."""
    if not 0 <= fraction < 1:
        raise ValueError(f"the fraction must lie in [0, 1), got {fraction}")
    accumulator = 0.0
    codes = []
    for _ in range(updates):
        accumulator += fraction
        carry = accumulator >= 1 - 1e-12
        accumulator -= carry
        codes.append(lock_code + int(carry))
    return codes


def edge_skew(ref_edges, div_edges, start, stop):
    """Mean delay of the divider's edges behind the reference's inside [start, stop]."""
    ref = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if len(ref) < 2:
        raise ValueError("fewer than two reference edges in the window")
    index = np.clip(np.searchsorted(div_edges, ref), 1, len(div_edges) - 1)
    nearest = np.where(ref - div_edges[index - 1] <= div_edges[index] - ref, index - 1, index)
    offsets = div_edges[nearest] - ref
    if np.any(np.abs(offsets) > design.T_REF / 4):
        raise ValueError("a reference edge has no divider edge within a quarter period")
    return float(np.mean(offsets))


# ---- decks --------------------------------------------------------------------------------

def ring_input(netlist):
    """The ring's own input diode and sink, copied from the netlist, with the sink's drain held
    where the stages hold it.

    The ring follows the sink's channel current, which mirrors the diode's, so the ammeter sits
    in the diode's drain. The current that charges the two gates is left out: at 50 MHz it is
    comparable with the channel's.
    """
    text = Path(netlist).read_text()
    start = text.find(".subckt ring ")
    stop = text.find(".ends", start)
    if start < 0 or stop < 0:
        raise SystemExit(f"spur bench: no ring subcircuit in {netlist}")
    devices = {}
    for line in text[start:stop].splitlines():
        words = line.split()
        if words and words[0].lower() in ("xdiode", "xsink"):
            devices[words[0].lower()] = words
    if set(devices) != {"xdiode", "xsink"}:
        raise SystemExit(f"spur bench: the ring's xdiode or xsink is missing from {netlist}")
    diode = devices["xdiode"]
    sink = devices["xsink"]
    if diode[1:3] != ["ictl", "ictl"] or sink[2] != "ictl" or sink[1] != "vgnd":
        raise SystemExit(f"spur bench: the ring's input devices are not wired as expected: {diode[:5]} {sink[:5]}")
    ground = {"vss": "0"}
    lines = ["Vsense ictl diode_drain 0",
             " ".join(["xdiode", "diode_drain", "ictl"] + [ground.get(w, w) for w in diode[3:5]] + diode[5:]),
             " ".join(["xsink", "vgnd", "ictl"] + [ground.get(w, w) for w in sink[3:5]] + sink[5:]),
             f"Vgnd vgnd 0 {VGND_LEVEL}"]
    return lines


def detector_deck(corner, title, trim, codes, skew, stop, record, options=""):
    """Bias, DAC, V-to-I, PFD, pump and detector at lock, the ring reduced to its input devices.

    The reference comes through the pin's 100 ohm and the feedback from a logic driver, as the
    divider's last stage presents it. `skew` delays the feedback source behind the reference
    source. The code changes UPDATE_DELAY after each feedback edge.
    """
    vdd = corner.vdd
    half = design.T_REF / 2
    div_edge = FIRST_EDGE + skew
    stimulus = Stimulus()
    schedule = [(0, codes[0])] + [(div_edge + k * design.T_REF + UPDATE_DELAY, code)
                                  for k, code in enumerate(codes[1:])]
    stimulus.analog_bus("code", 10, schedule)
    stimulus.analog_bus("trim", 5, [(0, trim)])
    stimulus.analog["en_n"] = [(0, 0)]
    stimulus.analog["pfd_en_n"] = [(0, 0)]
    body = ["",
            "* reference through the pin, feedback from a driver",
            f"Vref ref_src 0 PULSE(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{half - EDGE:.6e} {design.T_REF:.6e})",
            "Rref ref_src ref_clk 100",
            f"Vdiv div_n 0 PULSE({vdd} 0 {div_edge - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{half - EDGE:.6e} {design.T_REF:.6e})",
            "Xd_div vdd 0 div_n div_clk logic_driver",
            "",
            "* loop blocks",
            "Xictl vdd 0",
            "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
            "+ en_n vp ib_cp en ictl purtick_ictl",
            "Xdetectors vdd 0 ref_clk div_clk",
            "+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n",
            "+ vp ib_cp late purtick_detectors",
            "",
            "* ring input"]
    body += ring_input(corner.netlist)
    body += ["",
             "* logic input on late",
             "Xlate_n late_n late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42",
             "Xlate_p late_n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42",
             "",
             "* top-level wire loads",
             "Cw_ictl ictl 0 6f",
             "Cw_en en 0 8f",
             "Cw_div_clk div_clk 0 10f",
             "Cw_ref_clk ref_clk 0 10f",
             "Cw_vp vp 0 3f",
             "Cw_ib_cp ib_cp 0 4f",
             "Cw_late late 0 5f",
             "",
             "* sequencer stand-ins"]
    body += stimulus_sources(stimulus, vdd)
    return deck(corner, title, body, stop, record, max_step=0.1e-9, options=options)


# ---- runs ---------------------------------------------------------------------------------

def next_band(lock_code):
    """Band step toward the lock code: 0 when it lies within the trim's range."""
    if lock_code < 64:
        return -1
    if lock_code > 959:
        return 1
    return 0


def oscillator_point(corner, band, code):
    """(I_ctl, f) of the oscillator core at one code, I_ctl from the ammeter at the ring's input."""
    title = f"gain_{band}_{code}"
    data = run_ngspice(corner, title, oscillator_deck(corner, title, [(0, band)], code, GAIN_COUNT[1]),
                       OSCILLATOR_RECORD)
    vco = rising_edges(data, "v(vco)", corner.vdd)
    return window_mean(data, "i(vsense)", *GAIN_COUNT), fitted_frequency(vco, *GAIN_COUNT)


def decision(corner, trim, codes, skew, step, starts):
    """late at the last of DECISION_CYCLES feedback edges, the feedback `skew` behind the reference.

    The control current at t = 0 goes to `starts`: every run of one sample starts from the same
    operating point.
    """
    title = f"decision_{step:02d}"
    stop = FIRST_EDGE + (DECISION_CYCLES - 1) * design.T_REF + SKEW_BRACKET[1] + DECISION_DELAY + 1e-9
    data = run_ngspice(corner, title, detector_deck(corner, title, trim, codes, skew, stop, DECISION_RECORD),
                       DECISION_RECORD)
    starts.append(data["i(vsense)"][0])
    div = rising_edges(data, "v(div_clk)", corner.vdd)
    if len(div) != DECISION_CYCLES:
        raise SystemExit(f"spur bench: {title} has {len(div)} feedback edges, expected {DECISION_CYCLES}")
    level = np.interp(div[-1] + DECISION_DELAY, data["time"], data["v(late)"])
    return level > corner.vdd / 2


def lock_skew(corner, trim, codes):
    """Source skew at the detector's threshold, and the control current at the runs' operating point.

    The integral path holds the loop where late is as often high as low. R_p returns the pump's
    mean current to vref, so a net charge per cycle at that skew only moves vp and the DAC code,
    and the pump is not balanced there.
    """
    steps = iter(range(100))
    starts = []
    try:
        skew = bisect_threshold(lambda skew: decision(corner, trim, codes, skew, next(steps), starts),
                                *SKEW_BRACKET, BISECTION_STEPS)
    except ValueError as error:
        raise SystemExit(f"spur bench: {error}") from error
    if np.ptp(starts) > 1e-6 * abs(starts[0]):
        raise SystemExit(f"spur bench: the decision runs start from different operating points: {starts}")
    return skew, starts[0]


def oscillator_gain(points):
    """Slope (Hz/A) of the ring's frequency against its input current between two (I, f) points."""
    (i_low, f_low), (i_high, f_high) = sorted(points)
    if not i_high > i_low or not f_high > f_low:
        raise ValueError(f"no positive gain between {i_low:.4g} A, {f_low:.6g} Hz and "
                         f"{i_high:.4g} A, {f_high:.6g} Hz")
    return (f_high - f_low) / (i_high - i_low)


def ripple_figures(data, gain, vdd):
    """Reference spur, ripple and lock skew from the ripple run's record."""
    missing = [name for name in ["time"] + RIPPLE_RECORD if name not in data]
    if missing:
        raise ValueError(f"the ripple record lacks {missing}")
    start = FIRST_EDGE + SETTLE_CYCLES * design.T_REF - design.T_REF / 4
    times, current = data["time"], data["i(vsense)"]
    sidebands, amplitudes = spur_spectrum(times, current, gain, start, WINDOW_CYCLES)
    half = WINDOW_CYCLES // 2
    halves = [spur_spectrum(times, current, gain, start + part * half * design.T_REF, half)[0] for part in (0, 1)]
    for k, (sideband, amplitude) in enumerate(zip(sidebands, amplitudes), start=1):
        print(f"harmonic {k}: ripple {amplitude * 1e9:.4f} nA, sideband {sideband:.2f} dBc "
              f"(halves {halves[0][k - 1]:.2f} and {halves[1][k - 1]:.2f})")
    # Below the floor the halves differ by the transient's numerical noise, and no such ripple
    # could move the figure to the limit, so only harmonics above it are held to agree.
    strong = (sidebands > sidebands.max() - 20) & (np.maximum(*halves) > SETTLED_FLOOR_DBC)
    if strong.any() and np.max(np.abs(halves[0] - halves[1])[strong]) > SETTLED_DB:
        raise ValueError("the ripple is not settled: its two half windows disagree")

    # A first-order sigma-delta at one half puts its own tone at f_ref/2. It belongs to the
    # DAC's share of jitter, not to the reference spur, so it is printed and not judged.
    tone = harmonic_amplitudes(times, current, 2 * design.T_REF, start, half, 1)[0]
    print(f"DAC sigma-delta tone at f_ref/2: {tone * 1e9:.4f} nA, "
          f"{sideband_dbc(gain, tone, design.F_REF / 2):.2f} dBc")

    ref_edges = rising_edges(data, "v(ref_clk)", vdd)
    div_edges = rising_edges(data, "v(div_clk)", vdd)
    skew = edge_skew(ref_edges, div_edges, start, start + WINDOW_CYCLES * design.T_REF)
    # the pump's mean current, times R_p
    window = (times >= start) & (times <= start + WINDOW_CYCLES * design.T_REF)
    offset = np.trapezoid((data["v(vp)"] - data["v(xictl.vref)"])[window], times[window]) / np.ptp(times[window])
    worst = int(np.argmax(sidebands))
    return {"ref_spur_dbc": sidebands[worst], "spur_harmonic": worst + 1, "ripple_na": amplitudes[0] * 1e9,
            "lock_skew_ps": skew * 1e12, "vp_offset_mv": offset * 1e3}


def cpu_seconds():
    """CPU seconds of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def cpu_line(own, children):
    """The bench's CPU time for the log, without '=', so that signoff does not take it for a figure."""
    return f"cpu {own + children:.1f} s in all, {own:.1f} s in the bench and {children:.1f} s in its simulations"


def bench():
    # Corner checks the netlist for the blocks in loop.BLOCKS, and this bench's netlist holds
    # only the seven blocks it runs.
    loop.BLOCKS = BLOCKS
    corner = Corner()
    if corner.name not in LOCK_BAND:
        raise SystemExit(f"spur bench: no lock band for corner {corner.name}")
    band = LOCK_BAND[corner.name]

    # band and trim from the two trim codes, as the sequencer sets them
    for _ in range(BAND_STEPS + 1):
        with ThreadPoolExecutor(max_workers=2) as pool:
            trim_points = list(pool.map(lambda code: oscillator_point(corner, band, code), TRIM_CODES))
        (_, f_first), (_, f_second) = trim_points
        k_dac = design.dac_gain(f_first, f_second, *TRIM_CODES)
        lock_code = design.preset_code(N_RATIO * design.F_REF, f_first, TRIM_CODES[0], k_dac)
        step = next_band(lock_code)
        if step == 0:
            break
        if not 0 <= band + step <= 15:
            raise SystemExit(f"spur bench: lock code {lock_code:.1f} in band {band}, and no band beyond it")
        print(f"lock code {lock_code:.1f} in band {band}, outside 64...959: band {band + step}", flush=True)
        band += step
    else:
        raise SystemExit(f"spur bench: no band within {BAND_STEPS} of the corner's holds a lock code")
    trim = int(round(design.pump_trim(N_RATIO, k_dac)))
    if not design.TRIM_MIN <= trim <= design.TRIM_MAX:
        raise SystemExit(f"spur bench: cp_trim {trim} outside {design.TRIM_MIN}...{design.TRIM_MAX}")
    base = int(math.floor(lock_code))
    codes = sigma_delta_codes(base, DAC_FRACTION, SETTLE_CYCLES + WINDOW_CYCLES + 2)
    print(f"band {band}, K_dac {k_dac / 1e6:.4f} MHz/LSB, lock code {lock_code:.2f}, cp_trim {trim}", flush=True)

    try:
        gain = oscillator_gain(trim_points)
    except ValueError as error:
        raise SystemExit(f"spur bench: codes {TRIM_CODES}: {error}") from error
    skew, operating_current = lock_skew(corner, trim, codes)

    # ripple at the lock code and across the DAC's major carry
    start = FIRST_EDGE + SETTLE_CYCLES * design.T_REF - design.T_REF / 4
    stop = start + WINDOW_CYCLES * design.T_REF + 1e-9
    carry_codes = sigma_delta_codes(CARRY_CODE, DAC_FRACTION, len(codes))
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda run: run_ngspice(corner, run[0], detector_deck(
            corner, run[0], trim, run[1], skew, stop, RIPPLE_RECORD, RIPPLE_OPTIONS), RIPPLE_RECORD),
            [("ripple", codes), ("ripple_carry", carry_codes)]))
    if abs(runs[0]["i(vsense)"][0] - operating_current) > 1e-6 * abs(operating_current):
        raise SystemExit("spur bench: the ripple run starts from another operating point than the "
                         "decision runs, so it holds another mismatch sample")
    try:
        print(f"codes {base} and {base + 1} (run ripple):")
        figures = ripple_figures(runs[0], gain, corner.vdd)
        print(f"codes {CARRY_CODE} and {CARRY_CODE + 1} (run ripple_carry):")
        carry = ripple_figures(runs[1], gain, corner.vdd)
    except ValueError as error:
        raise SystemExit(f"spur bench: {error}") from error
    figures["spur_lock_code_dbc"] = figures["ref_spur_dbc"]
    figures["spur_carry_dbc"] = carry["ref_spur_dbc"]
    figures["ripple_carry_na"] = carry["ripple_na"]
    figures["ref_spur_dbc"] = max(figures["ref_spur_dbc"], carry["ref_spur_dbc"])
    figures.update({"ki_mhz_per_ua": gain / 1e12, "lock_code": lock_code, "cp_trim": trim,
                    "source_skew_ps": skew * 1e12})
    worst = figures.pop("ref_spur_dbc")
    print(f"ref_spur_dbc = {worst:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print("cpu by run: " + ", ".join(f"{title} {seconds:.0f} s" for title, seconds in corner.cpu.items()))
    print(f"band = {band}")


def main():
    # A bench that stops early still reports what it cost.
    try:
        bench()
    finally:
        print(cpu_line(*cpu_seconds()), flush=True)


if __name__ == "__main__":
    main()
