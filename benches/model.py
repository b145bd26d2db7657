#!/usr/bin/env python3
"""Purtick model bench: block runs at one corner, the corner's parameter file, and the model's rows."""

import importlib.util
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
# This script's own folder would shadow the model package, whose name it shares.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
sys.path.insert(0, str(ROOT))

from measure import figures as measure, waveforms  # noqa: E402
from model import design  # noqa: E402


def load_script(path, name):
    """A bench script as a module, or None when the file is not there."""
    if not path.exists():
        return None
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_script(ROOT / "benches" / "loop.py", "loop_bench")
noise = load_script(ROOT / "benches" / "noise.py", "noise_bench")

BLOCKS = ROOT / "benches" / "blocks"
ANALOG = ROOT / "spice" / "purtick_analog.spice"
BANDS = 16
BAND_CODES = loop.TABLE_CODES
MID_CODE = 512                   # the detector decks hold the DAC here

# band sweep: each band held SWEEP_STEP and counted over the last COUNT_WINDOW of it
# The ring's foot settles from the start with a 13 ns time constant (tt), so counts read band 0
# 2.4 % fast and band 1 0.35 %. Both are fitted to that settling instead, band 1 with the time
# constant of band 0. After a band change on its own a count is within 0.005 % of the fit.
SWEEP_START = 48.37e-9           # band 0 also holds the ring's start
SWEEP_STEP = 24e-9
COUNT_WINDOW = 12e-9
START_FIT = 20e-9                # the first cycles after the start follow no single time constant
CHANGE_SKIP = 6e-9               # nor those right after a band change
OSCILLATOR_MAX_STEP = 20e-12

# pump: one reference cycle a skew, after warm-up cycles at zero skew
PUMP_TRIMS = (4, 12, 31)
LOCK_TRIM = 12
PUMP_SKEWS = (0.0, 0.5e-9, 1.0e-9, 1.5e-9, -0.5e-9, -1.0e-9, -1.5e-9)
WARM_CYCLES = 2
FIRST_EDGE = 2e-9

# V-to-I ratio: idle, pump sourcing, idle, pump sinking at its least trim; each step moves vp by
# I_p R_p from vref
VTOI_UP = 50e-9
VTOI_IDLE = 450e-9
VTOI_DOWN = 850e-9
VTOI_STOP = 1250e-9
SETTLED = 40e-9                  # settled levels: mean over the last part of a segment

# V-to-I pole and delay: one pump pulse at the lock trim, as the loop drives it
PULSE_AT = 10e-9
PULSE_WIDTH = 0.4e-9
PULSE_RECORD = 100e-9
PULSE_LEAD = 5e-9                # baselines from before the pulse
PULSE_QUIET = 0.1e-9
PULSE_MAX_STEP = 50e-12
PULSE_GRID = 10e-12
PULSE_CHARGE_MIN = 1e-17
PULSE_TAIL = 0.7                 # the tail runs from this share of the answer's peak
PULSE_FADED = 0.03               # down to this one
PULSE_TAIL_SPAN = 10e-9
PULSE_RESIDUAL = 0.2             # rms misfit as a share of the answer's peak

# detector
BISECTION_BRACKET = (-301.3e-12, 298.7e-12)   # off-centre so that no step lands both edges on one breakpoint
BISECTION_STEPS = 11
NEAR_BRACKET = 2.013e-12
BISECTION_STEPS_NEAR = 7
NEAR_HISTORY = 1e-12
DETECTOR_MAX_STEP = 50e-12
FORCE_SKEW = 1e-9                # far beyond the drivers' 0.1 ns between source and pin
# The integral path samples late at the next div edge, 13 or more VCO cycles later, which is
# over 15 ns at every N of the plan.
SAMPLE_WINDOW = (14e-9, 15e-9)

# bias start-up: the DAC steps between the trim's codes while the bias starts, so that the floor
# and the LSB can be told apart; each hold is read over its last part, after the DAC's own settling
START_EN_AT = 0.1e-6
START_HOLD = 1e-6
START_READ = 0.6e-6
START_SPAN = 100e-6              # past the lock-time runs, 93 us from reset
START_MAX_STEP = 50e-9
START_CODES = (256, 768)          # differ in bit 9 alone
N_START = (16.0, 18.0, 20.0)
START_SETTLED = 1e-3              # printed: when the sources at mid code stay this close to their end
START_REPORT = (3.5e-6, 10e-6, 20e-6, 40e-6)

N_PLAN = (16.0, 17.0, 18.0, 19.0, 20.0, 16.38, 19.7)
N_INTEGER = (16.0, 17.0, 18.0, 19.0, 20.0)
N_FRACTIONAL = (16.38, 19.7)
N_NOISE = 18.0                   # the lock point printed, and the parameters' own noise
N_NOISE_POINTS = (16.0, 18.0, 20.0)


# ---- measurements -------------------------------------------------------------------------

def edge_frequency(edges, t_from, t_to, least=4):
    """Frequency from the least-squares slope of edge index against time inside [t_from, t_to]."""
    chosen = noise.counted_edges(edges, t_from, t_to, least)
    times = chosen - chosen.mean()
    index = np.arange(len(chosen)) - (len(chosen) - 1) / 2
    return float(np.dot(times, index) / np.dot(times, times))


def cycle_charges(t, current, starts, stops):
    """Charge of a current record over each [start, stop], by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(t) != len(current) or len(t) < 2:
        raise ValueError("time and current records differ in length or are too short")
    charges = []
    for start, stop in zip(starts, stops):
        if start < t[0] or stop > t[-1] or stop <= start:
            raise ValueError(f"the record does not cover [{start:.4g}, {stop:.4g}] s")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        charges.append(np.trapezoid(np.interp(times, t, current), times))
    return np.array(charges)


def pump_currents(skews, charges):
    """I_up and I_dn from charge per cycle against the div edge's delay behind ref.

    With div late by s the up pulse lasts s plus the reset pulse, so dQ/ds = I_up for s > 0. With
    div early the dn pulse lasts |s| plus the reset pulse, and dQ/ds = I_dn for s < 0. The reset
    pulse's share is the same in every cycle and drops out of both slopes.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(skews) != len(charges):
        raise ValueError("skews and charges differ in length")
    late, early = skews > 0, skews < 0
    if np.count_nonzero(late) < 2 or np.count_nonzero(early) < 2:
        raise ValueError("each side needs two skews or more")
    if not np.all(np.isfinite(charges)):
        raise ValueError("a charge is not finite")
    current_up = np.polyfit(skews[late], charges[late], 1)[0]
    current_dn = np.polyfit(skews[early], charges[early], 1)[0]
    if current_up <= 0 or current_dn <= 0:
        raise ValueError(f"the pump answers the wrong way (I_up {current_up:.4g} A, I_dn {current_dn:.4g} A)")
    return float(current_up), float(current_dn)


def pulse_widths(t, level, threshold, t_from, t_to):
    """Widths of the high pulses that rise and fall inside [t_from, t_to]."""
    rises = measure.crossings(t, level, threshold, "rise")
    falls = measure.crossings(t, level, threshold, "fall")
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) and after[0] <= t_to:
            widths.append(after[0] - rise)
    if not widths:
        raise ValueError(f"no whole pulse between {t_from:.4g} and {t_to:.4g} s")
    return np.array(widths)


def delayed_pole(t, pump, gain, pole_hz, delay):
    """Output of gain w / (s + w) exp(-s delay) driven by the pump current, on a uniform grid t.

    The input is taken as linear between samples, for which this first-order recursion is exact.
    """
    shifted = np.interp(t - delay, t, pump, left=0.0)
    step = (t[1] - t[0]) * 2 * math.pi * pole_hz
    decay = math.exp(-step)
    now = 1 - (1 - decay) / step
    before = (1 - decay) / step - decay
    return gain * lfilter([now, before], [1, -decay], shifted)


def pulse_fit(t, pump, response, t_pulse):
    """Gain, pole (Hz) and delay (s) of the V-to-I from its answer to one pump pulse at t_pulse.

    The pole is the decay of the answer's tail. The gain and delay then give the answer's area and
    centroid through gain w / (s + w) exp(-s delay), so the V-to-I's gain and phase hold at the
    loop's frequencies, far below the pole. A least-squares fit of the whole record would trade
    them for the shape of the first nanoseconds, where the transconductor's own pole sits. Beyond
    the record the tail keeps its decay. A delay within one grid step below zero reads zero.
    """
    t = np.asarray(t, dtype=float)
    pump = np.asarray(pump, dtype=float)
    response = np.asarray(response, dtype=float)
    if not len(t) == len(pump) == len(response) or len(t) < 16:
        raise ValueError("a pulse record needs sixteen samples or more of time, pump and response")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pump)) and np.all(np.isfinite(response))):
        raise ValueError("the pulse record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the pulse record's time does not rise")
    before = t < t_pulse - PULSE_QUIET
    if t[0] > t_pulse - PULSE_LEAD / 2 or np.count_nonzero(before) < 2:
        raise ValueError(f"the pulse record must start {PULSE_LEAD / 2:.3g} s or more before its pulse")

    grid = np.arange(t[0], t[-1], PULSE_GRID)
    pump = np.interp(grid, t, pump - np.mean(pump[before]))
    response = np.interp(grid, t, response - np.mean(response[before]))
    charge = np.trapezoid(pump, grid)
    if abs(charge) < PULSE_CHARGE_MIN:
        raise ValueError(f"the pump gives {charge:.3g} C, no pulse")
    response = response * np.sign(charge)
    peak = np.max(np.abs(response))
    if peak == 0 or response[np.argmax(np.abs(response))] < 0:
        raise ValueError("the response does not follow the pulse")

    # pole from the tail, from PULSE_TAIL of the peak down to PULSE_FADED or the record's end
    top = int(np.argmax(response))
    falling = np.flatnonzero(response[top:] < PULSE_TAIL * peak)
    if len(falling) == 0:
        raise ValueError("the response does not decay inside the record")
    first = top + falling[0]
    faded = np.flatnonzero(response[first:] < PULSE_FADED * peak)
    tail = slice(first, first + faded[0] if len(faded) else len(grid))
    if grid[tail][-1] - grid[tail][0] < PULSE_TAIL_SPAN:
        raise ValueError("the record holds too little of the response's tail")
    if np.any(response[tail] <= 0):
        raise ValueError("the tail is not a decay")
    slope, level = np.polyfit(grid[tail], np.log(response[tail]), 1)
    omega = -slope
    if not omega > 0 or 1 / omega > (grid[-1] - t_pulse) / 2:
        raise ValueError(f"the tail's time constant {1 / omega:.4g} s does not fit the record")

    # area and centroid, with the tail carried on beyond the record
    end = grid[-1]
    beyond = math.exp(level + slope * end) / omega
    area = np.trapezoid(response, grid) + beyond
    centroid = (np.trapezoid(grid * response, grid) + beyond * (end + 1 / omega)) / area
    gain = area / abs(charge)
    delay = centroid - np.trapezoid(grid * pump, grid) / charge - 1 / omega
    if delay < -PULSE_GRID:
        raise ValueError(f"the response leads its pulse by {-delay:.3g} s")
    delay = max(delay, 0.0)
    pole = omega / (2 * math.pi)
    misfit = np.sqrt(np.mean((response - delayed_pole(grid, pump * np.sign(charge), gain, pole, delay)) ** 2))
    if misfit > PULSE_RESIDUAL * peak:
        raise ValueError(f"the record is not a delayed single pole ({misfit / peak:.1%} of its peak off)")
    return float(gain), float(pole), float(delay)


def bisect_threshold(decide, low, high, steps):
    """Bracket of the skew where decide(skew) turns from False to True, after `steps` halvings."""
    if decide(low):
        raise ValueError(f"already late at the low end of the bracket ({low:.4g} s)")
    if not decide(high):
        raise ValueError(f"not late at the high end of the bracket ({high:.4g} s)")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def late_level(data, t_from, t_to, vdd):
    """late as 0 or 1 from its mean over [t_from, t_to]; an undecided level is an error."""
    inside = (data["time"] >= t_from) & (data["time"] <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples of late between {t_from:.4g} and {t_to:.4g} s")
    level = float(np.mean(data["v(late)"][inside])) / vdd
    if 0.2 < level < 0.8:
        raise ValueError(f"late sits at {level:.2f} of the supply between {t_from:.4g} and {t_to:.4g} s")
    return int(level > 0.5)


def lock_point(table, n_ratio):
    """Band, code and cp_trim near which the loop locks at n_ratio, read from the band table.

    The band is the one whose mid code is nearest the target, as band search picks it, and the
    code is interpolated along that band. This only places the noise runs' bias point.
    """
    target = n_ratio * design.F_REF
    band = int(np.argmin([abs(row[2] - target) for row in table]))
    row = np.asarray(table[band])
    code = float(np.clip(np.interp(target, row, BAND_CODES), 0, design.DAC_CODES - 1))
    k_dac = local_slope(row, code)
    trim = int(np.clip(round(design.pump_trim(n_ratio, k_dac)), design.TRIM_MIN, design.TRIM_MAX))
    return band, int(round(code)), trim, k_dac


def local_slope(row, code):
    """Hz per LSB of one band's row between the two table codes around `code`."""
    right = int(np.clip(np.searchsorted(BAND_CODES, code, side="right"), 1, len(BAND_CODES) - 1))
    return (row[right] - row[right - 1]) / (BAND_CODES[right] - BAND_CODES[right - 1])


# ---- decks --------------------------------------------------------------------------------

def fill(template, values):
    """A block deck from its template, every @NAME@ replaced."""
    text = (BLOCKS / template).read_text()
    for name, value in values.items():
        if f"@{name}@" not in text:
            raise ValueError(f"{template} has no @{name}@")
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{template}: {', '.join(sorted(set(left)))} not filled")
    return text


def common_values(corner, title, stop, max_step):
    return {"HEADER": corner.header, "NETLIST": corner.netlist, "ANALOG": ANALOG, "VDD": f"{corner.vdd:.4g}",
            "TITLE": title, "STOP": f"{stop:.6e}", "MAX_STEP": f"{max_step:.3g}"}


def trim_sources(corner, trim):
    stimulus = loop.Stimulus()
    stimulus.analog_bus("trim", 5, [(0, trim)])
    return "\n".join(loop.stimulus_sources(stimulus, corner.vdd))


def clock_pwl(rises, vdd, inverted=False):
    """PWL of a clock at the reference rate whose edges cross mid supply at `rises`."""
    high, low = (0, 1) if inverted else (1, 0)
    levels = [(0, low)]
    for rise in rises:
        levels += [(rise - loop.EDGE / 2, high), (rise + design.T_REF / 2 - loop.EDGE / 2, low)]
    return loop.pwl_levels(levels, vdd)


DETECTOR_RECORD = ["v(ref_clk)", "v(div_clk)", "v(late)", "i(vpump)", "v(xdet.up)", "v(xdet.dn)"]


def detector_run(corner, title, skews, trim=LOCK_TRIM, held=None):
    """One reference cycle for each skew of div behind ref; the pin edges and the record.

    With held, the bias levels of a bias point stand in for the bias, DAC and V-to-I.
    """
    rises = FIRST_EDGE + design.T_REF * np.arange(len(skews))
    stop = rises[-1] + SAMPLE_WINDOW[1] + 0.5e-9
    values = common_values(corner, title, stop, DETECTOR_MAX_STEP)
    values.update({"REF_PWL": clock_pwl(rises, corner.vdd),
                   "DIV_N_PWL": clock_pwl(rises + np.asarray(skews), corner.vdd, inverted=True),
                   "TRIM_SOURCES": trim_sources(corner, trim)})
    template = "detectors.sp"
    if held is not None:
        template = "detectors_held.sp"
        values.update({"VREF": f"{held['vref']:.6f}", "IB_CP": f"{held['ib_cp']:.6e}"})
    data = loop.run_ngspice(corner, title, fill(template, values), DETECTOR_RECORD)
    ref = loop.rising_edges(data, "v(ref_clk)", corner.vdd)
    div = loop.rising_edges(data, "v(div_clk)", corner.vdd)
    if len(ref) != len(skews) or len(div) != len(skews):
        raise SystemExit(f"model bench: {title} has {len(ref)} ref and {len(div)} div edges for {len(skews)} cycles")
    return data, ref, div


# ---- block runs ---------------------------------------------------------------------------

def start_curves(time, current, pump, settled, en_at=START_EN_AT, hold=START_HOLD, read=START_READ):
    """The control node's sources against time since the bias's enable, in the settled DAC's terms.

    The code steps between START_CODES every `hold` from `en_at`, first at the lower. Each hold
    gives the mean current over its last `read`. At each hold the other code's current is
    interpolated from its neighbours, so the floor A and the LSB B come from the pair. With the
    settled A_s and B_s the sources then give the current of the settled DAC at the code
    offset + gain * code, where offset = (A - A_s) / B_s and gain = B / B_s. pump is the pump's
    bias current over its settled value. `settled` holds {code: (current, pump current)}.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    pump = np.asarray(pump, dtype=float)
    if not len(time) == len(current) == len(pump) or len(time) < 2:
        raise ValueError("the start-up record's vectors differ in length or are too short")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(pump))):
        raise ValueError("the start-up record holds a value that is not finite")
    low, high = START_CODES
    if set(settled) != {low, high}:
        raise ValueError(f"the settled points must be at codes {low} and {high}")
    lsb_settled = (settled[high][0] - settled[low][0]) / (high - low)
    floor_settled = settled[low][0] - low * lsb_settled
    pump_settled = settled[low][1]
    if not lsb_settled > 0 or not floor_settled > 0 or pump_settled == 0:
        raise ValueError(f"the settled sources give a floor of {floor_settled:.4g} A and an LSB of "
                         f"{lsb_settled:.4g} A: not a working bias")

    holds = int((time[-1] - en_at) // hold + 1e-9)
    if holds < 3:
        raise ValueError(f"the record holds {holds} code steps, three or more are needed")
    centres, means, pumps = [], [], []
    for number in range(holds):
        end = en_at + (number + 1) * hold
        inside = (time >= end - read) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples in the read of hold {number}")
        centres.append(end - read / 2 - en_at)
        means.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        pumps.append(np.trapezoid(pump[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    centres, means = np.array(centres), np.array(means)
    codes = np.where(np.arange(holds) % 2 == 0, low, high)

    at_low = np.interp(centres, centres[codes == low], means[codes == low])
    at_high = np.interp(centres, centres[codes == high], means[codes == high])
    lsb = (at_high - at_low) / (high - low)
    floor = at_low - low * lsb
    curves = {
        "time_s": [0.0] + centres.tolist(),
        "code_offset": [-floor_settled / lsb_settled] + ((floor - floor_settled) / lsb_settled).tolist(),
        "code_gain": [0.0] + (lsb / lsb_settled).tolist(),
        "pump_scale": [0.0] + (np.array(pumps) / pump_settled).tolist(),
    }
    return curves, {"floor_a": floor_settled, "lsb_a": lsb_settled}


def bias_start(corner):
    """The bias started by en_n, loaded by the DAC, V-to-I, pump and the ring's input as in the top."""
    title = "bias_start"
    stop = START_EN_AT + START_SPAN
    changes = START_EN_AT + START_HOLD * np.arange(1, int(START_SPAN / START_HOLD))
    # code_n9 is high at 256 and low at 768
    levels = [(0, 1)] + [(when, number % 2) for number, when in enumerate(changes)]
    values = common_values(corner, title, stop, START_MAX_STEP)
    values.update({"CODE_SOURCES": "\n".join(noise.levels("code", 9, START_CODES[0], corner.vdd, True)),
                   "CODE_PWL": loop.pwl_levels(levels, corner.vdd),
                   "EN_AT": f"{START_EN_AT:.6e}", "EN_LOW": f"{START_EN_AT + loop.EDGE:.6e}",
                   "STEP": f"{START_MAX_STEP / 10:.3g}",
                   "TRIM_SOURCES": trim_sources(corner, LOCK_TRIM)})
    record = ["i(vsense)", "i(vib_cp)"]
    data = loop.run_ngspice(corner, title, fill("bias_start.sp", values), record)
    settled = {}
    for code, name in zip(START_CODES, ("256", "768")):
        point = waveforms.read_wrdata(corner.folder / f"{title}_settled_{name}.dat", names=record)
        settled[code] = (float(point["i(vsense)"][0]), float(point["i(vib_cp)"][0]))
    try:
        curves, levels = start_curves(data["time"], data["i(vsense)"], data["i(vib_cp)"], settled)
    except ValueError as error:
        raise SystemExit(f"model bench: {title}: {error}")
    return curves, levels


BIAS_RECORD = ["i(vsense)", "v(xictl.vref)", "i(vib_cp)"]
SOURCE_STEP = 10e-3              # V across Vsense for the sources' output conductance


def norton(current, v_ictl):
    """Current, V(ictl) and output resistance of the sources from a step of their output voltage.

    current and v_ictl are read at Vsense = 0 and SOURCE_STEP. The sources' side of Vsense sits
    SOURCE_STEP above ictl in the second point, and the current falls as it rises.
    """
    if len(current) != 2 or len(v_ictl) != 2:
        raise ValueError("the sources' step needs exactly two points")
    change = SOURCE_STEP + v_ictl[1] - v_ictl[0]
    conductance = -(current[1] - current[0]) / change
    if not current[0] > 0 or not conductance > 0:
        raise ValueError(f"the sources give {current[0]:.4g} A and {conductance:.4g} S: not a current source")
    return float(current[0]), float(v_ictl[0]), float(1 / conductance)


def bias_point(corner):
    """Operating point of bias, DAC and V-to-I: their Norton equivalent at each table code, and vref
    and the pump's bias current at mid code, which the pump and detector runs hold."""
    title = "bias_point"
    steps = []
    for code in BAND_CODES:
        for source in noise.levels("code", 10, code, corner.vdd, True):
            name, _, _, level = source.split()
            steps.append(f"alter {name.lower()} dc = {level}")
        steps += [f"dc vsense 0 {SOURCE_STEP:g} {SOURCE_STEP:g}", f"wrdata {title}_{code}.dat i(vsense) v(ictl)"]
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ANALOG": ANALOG, "VDD": f"{corner.vdd:.4g}",
              "TITLE": title, "TRIM_SOURCES": trim_sources(corner, LOCK_TRIM), "CODE_STEPS": "\n".join(steps),
              "CODE_SOURCES": "\n".join(noise.levels("code", 10, MID_CODE, corner.vdd, True))}
    data = loop.run_ngspice(corner, title, fill("bias_point.sp", values), BIAS_RECORD)
    sources = {}
    for code in BAND_CODES:
        step = waveforms.read_wrdata(corner.folder / f"{title}_{code}.dat", names=["i(vsense)", "v(ictl)"])
        try:
            sources[code] = norton(step["i(vsense)"], step["v(ictl)"])
        except ValueError as error:
            raise SystemExit(f"model bench: {title}, code {code}: {error}")
    held = {"vref": float(data["v(xictl.vref)"][0]), "ib_cp": -float(data["i(vib_cp)"][0])}
    if held["ib_cp"] <= 0:
        raise SystemExit(f"model bench: {title}: the pump draws no bias current ({held['ib_cp']:.4g} A)")
    return sources, held


def oscillator_run(corner, code, sources):
    """Every band at one DAC code, the ring fed by the sources' Norton equivalent at that code:
    settled frequencies and the control current."""
    current, v_ictl, resistance = sources
    title = f"oscillator_{code}"
    changes = [SWEEP_START + (band - 1) * SWEEP_STEP for band in range(1, BANDS)]
    stop = SWEEP_START + (BANDS - 1) * SWEEP_STEP
    stimulus = loop.Stimulus()
    stimulus.analog_bus("band", 4, [(0, 0)] + list(zip(changes, range(1, BANDS))))
    values = common_values(corner, title, stop, OSCILLATOR_MAX_STEP)
    values.update({"CORE": ROOT / "benches" / "noise" / "ring_core.spice", "CURRENT": f"{current:.6e}",
                   "V_ICTL": f"{v_ictl:.6f}", "R_OUT": f"{resistance:.6e}",
                   "BAND_SOURCES": "\n".join(loop.stimulus_sources(stimulus, corner.vdd))})
    data = loop.run_ngspice(corner, title, fill("oscillator.sp", values), ["v(vco)"])
    vco = loop.rising_edges(data, "v(vco)", corner.vdd)
    frequencies = []
    for band, end in enumerate(changes + [stop]):
        try:
            if band == 0:
                frequency, tau = noise.settled_frequency(vco, 0.0, START_FIT, end)
            elif band == 1:
                frequency, _ = noise.settled_frequency(vco, 0.0, changes[0] + CHANGE_SKIP, end, tau)
            else:
                frequency = edge_frequency(vco, end - COUNT_WINDOW, end)
            frequencies.append(frequency)
        except ValueError as error:
            raise SystemExit(f"model bench: {title}, band {band}: {error}")
    return frequencies, current


def pump_run(corner, trim, held=None):
    """I_up and I_dn from charge per cycle, and the pfd's reset pulses at zero skew."""
    title = f"pump_trim{trim}"
    skews = [0.0] * WARM_CYCLES + list(PUMP_SKEWS)
    data, ref, div = detector_run(corner, title, skews, trim, held)
    measured = slice(WARM_CYCLES, None)
    starts = ref[measured] - design.T_REF / 4
    charges = cycle_charges(data["time"], data["i(vpump)"], starts, starts + design.T_REF * 0.95)
    pin_skews = (div - ref)[measured]
    current_up, current_dn = pump_currents(pin_skews, charges)

    # the reset pulse is the time both outputs are high
    zero = ref[WARM_CYCLES]
    both = np.minimum(data["v(xdet.up)"], data["v(xdet.dn)"])
    reset = pulse_widths(data["time"], both, corner.vdd / 2, zero - 1e-9, zero + 3e-9)
    return {"trim": trim, "current_up": current_up, "current_dn": current_dn, "reset": float(reset[0]),
            "zero_skew": float(div[WARM_CYCLES] - zero)}


def vtoi_pins(pins, vdd):
    """Sources of the pump's four switch pins; the drivers invert, so each is its pin's complement."""
    pins = dict(pins)
    pins["upb"] = [(when, 1 - level) for when, level in pins["up"]]
    pins["dnb"] = [(when, 1 - level) for when, level in pins["dn"]]
    lines = []
    for pin, levels in pins.items():
        sources = [(when, 1 - level) for when, level in levels]
        lines.append(f"V{pin}_n {pin}_n 0 {loop.pwl_levels(sources, vdd)}")
    return "\n".join(lines)


def vtoi_run(corner, trim=LOCK_TRIM):
    """(R_p/R_d) from steps of vp, and the ripple pole and delay from one pump pulse.

    The steps run at the pump's least trim and each starts or ends at vref, as in lock. The pulse
    is about as long as the loop's and at its trim, and the current into the ring is fitted to a
    single pole and a delay behind the pump's own current.
    """
    title = "vtoi_steps"
    pins = {"up": [(0, 0), (VTOI_UP, 1), (VTOI_IDLE, 0)], "dn": [(0, 0), (VTOI_DOWN, 1)]}
    values = common_values(corner, title, VTOI_STOP, 0.5e-9)
    values.update({"PUMP_SOURCES": vtoi_pins(pins, corner.vdd),
                   "TRIM_SOURCES": trim_sources(corner, design.TRIM_MIN)})
    steps = loop.run_ngspice(corner, title, fill("vtoi.sp", values), ["v(vp)", "i(vpump)", "i(vsense)"])

    def settled(node, end):
        return loop.window_mean(steps, node, end - SETTLED, end)

    ratio = ((settled("i(vsense)", VTOI_IDLE) - settled("i(vsense)", VTOI_STOP))
             / (settled("i(vpump)", VTOI_IDLE) - settled("i(vpump)", VTOI_STOP)))

    title = f"vtoi_pulse_trim{trim}"
    pins = {"up": [(0, 0), (PULSE_AT, 1), (PULSE_AT + PULSE_WIDTH, 0)], "dn": [(0, 0)]}
    values = common_values(corner, title, PULSE_AT + PULSE_RECORD, PULSE_MAX_STEP)
    values.update({"PUMP_SOURCES": vtoi_pins(pins, corner.vdd), "TRIM_SOURCES": trim_sources(corner, trim)})
    pulse = loop.run_ngspice(corner, title, fill("vtoi.sp", values), ["v(vp)", "i(vpump)", "i(vsense)"])
    inside = pulse["time"] >= PULSE_AT - PULSE_LEAD
    try:
        gain, pole, delay = pulse_fit(pulse["time"][inside], pulse["i(vpump)"][inside],
                                      pulse["i(vsense)"][inside], PULSE_AT)
    except ValueError as error:
        raise SystemExit(f"model bench: {title}: {error}")
    charge = np.trapezoid(pulse["i(vpump)"][inside] - pulse["i(vpump)"][inside][0], pulse["time"][inside])
    return {"ratio": ratio, "vp_swing": settled("v(vp)", VTOI_IDLE) - settled("v(vp)", VTOI_STOP),
            "trim": trim, "pole": pole, "delay": delay, "pulse_gain": gain, "pulse_charge": charge}


def detector_offset(corner, held):
    """The detector's threshold after three histories, by bisection on the div edge's skew.

    The first cycles set the history and the last, at the skew under test, decides. Late is
    read just before the next div edge, where the integral path samples it, because near the
    threshold the latch's outputs fall together and late can dip low for nanoseconds before it
    settles high. The first bisection follows a low decision far from the threshold. The others
    follow a decision 1 ps either side of that threshold, as in lock, where the previous decision
    also resolved slowly, and that decision follows a far one of its own sign, because the state
    the detector powers up in moves the next threshold by more than 1 ps.
    """
    def bisection(name, history, previous, bracket, steps):
        pins = {}

        def decide(skew):
            title = f"bbpd_{name}_{len(pins):02d}"
            data, ref, div = detector_run(corner, title, history + [skew], held=held)
            window = np.array(SAMPLE_WINDOW)
            if late_level(data, *(div[-2] + window), corner.vdd) != previous:
                raise SystemExit(f"model bench: {title} did not take the decision {previous} that sets its history")
            pins[skew] = div[-1] - ref[-1]
            return bool(late_level(data, *(div[-1] + window), corner.vdd))

        try:
            low, high = bisect_threshold(decide, *bracket, steps)
        except ValueError as error:
            raise SystemExit(f"model bench: bbpd, bisection {name}: {error}")
        # sources and pins differ by the drivers' delays, about 0.1 ns
        return (low + high) / 2, (pins[low] + pins[high]) / 2

    source, far = bisection("far", [-FORCE_SKEW], 0, BISECTION_BRACKET, BISECTION_STEPS)
    near = (source - NEAR_BRACKET, source + NEAR_BRACKET)
    _, after_low = bisection("low", [-FORCE_SKEW, source - NEAR_HISTORY], 0, near, BISECTION_STEPS_NEAR)
    _, after_high = bisection("high", [FORCE_SKEW, source + NEAR_HISTORY], 1, near, BISECTION_STEPS_NEAR)
    thresholds = (far, after_low, after_high)
    return {"threshold": (after_low + after_high) / 2, "far": far, "after_low": after_low,
            "after_high": after_high, "width": max(thresholds) - min(thresholds)}


def block_runs(corner):
    """The band table first, then the noise runs at its lock point beside the detector, pump,
    V-to-I and bias start-up runs, two simulations at a time."""
    sources, held = bias_point(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(oscillator_run, corner, code, sources[code]) for code in BAND_CODES]
        oscillator = [job.result() for job in jobs]
        table = band_table(oscillator)
        cp_trim = lock_point(table, N_NOISE)[2]
        noise_runs = pool.submit(noise_entries, corner, table)
        detector = pool.submit(detector_offset, corner, held)
        pumps = [pool.submit(pump_run, corner, trim, held) for trim in PUMP_TRIMS]
        vtoi = pool.submit(vtoi_run, corner, cp_trim)
        start = pool.submit(bias_start, corner)
        return (oscillator, [job.result() for job in pumps], vtoi.result(), detector.result(),
                noise_runs.result(), start.result())


def pump_runs(corner, held):
    """The loop bench's block runs: pump and V-to-I, the pump's bias held as in the model bench.
    Its ring and detector come from its own runs."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        pumps = [pool.submit(pump_run, corner, trim, held) for trim in PUMP_TRIMS]
        vtoi = pool.submit(vtoi_run, corner)
        return [job.result() for job in pumps], vtoi.result()


def band_table(oscillator):
    """Frequency by band (rows) and table code (columns), rising along both."""
    table = [[oscillator[column][0][band] for column in range(len(BAND_CODES))] for band in range(BANDS)]
    for band, row in enumerate(table):
        if np.any(np.diff(row) <= 0):
            raise SystemExit(f"model bench: band {band} does not rise with the DAC code: {row}")
    for column in range(len(BAND_CODES)):
        if np.any(np.diff([row[column] for row in table]) <= 0):
            raise SystemExit(f"model bench: the bands do not rise at code {BAND_CODES[column]}")
    return table


def block_parameters(corner, oscillator, pumps, vtoi, detector):
    table = band_table(oscillator)
    currents = [current for _, current in oscillator]
    dac_lsb = float(np.polyfit(BAND_CODES, currents, 1)[0])
    if dac_lsb <= 0:
        raise SystemExit(f"model bench: the DAC's current falls with its code ({dac_lsb:.4g} A/LSB)")

    parameters = {"band_codes": list(BAND_CODES), "band_table_hz": table, "dac_lsb_a": dac_lsb}
    parameters.update(pump_parameters(corner, pumps, vtoi))
    parameters.update({
        "bbpd_offset_s": -detector["threshold"],
        # the history moves the threshold across this width; its rms as a uniform spread
        "bbpd_aperture_s": detector["width"] / math.sqrt(12),
    })
    return parameters


def pump_parameters(corner, pumps, vtoi):
    """The pump's unit and mismatch, the PFD's reset pulse and the V-to-I, from their block runs."""
    trims = np.array([pump["trim"] for pump in pumps], dtype=float)
    pump_mean = np.array([(pump["current_up"] + pump["current_dn"]) / 2 for pump in pumps])
    pump_unit = float(np.dot(trims, pump_mean) / np.dot(trims, trims))
    lock = next(pump for pump in pumps if pump["trim"] == LOCK_TRIM)
    mismatch = 2 * (lock["current_up"] - lock["current_dn"]) / (lock["current_up"] + lock["current_dn"])
    return {
        "corner": corner.name,
        "f_ref": design.F_REF,
        "pump_unit_a": pump_unit,
        "pump_mismatch": float(mismatch),
        "vtoi_ratio": float(vtoi["ratio"]),
        "ripple_pole_hz": float(vtoi["pole"]),
        "vtoi_delay_s": float(vtoi["delay"]),
        "pfd_reset_s": float(np.mean([pump["reset"] for pump in pumps])),
    }


def print_blocks(parameters, oscillator, pumps, vtoi, detector):
    for band, row in enumerate(parameters["band_table_hz"]):
        print(f"band {band:2d} at codes {' '.join(map(str, BAND_CODES))}: "
              + " ".join(f"{f / 1e9:.4f}" for f in row) + " GHz")
    for code, (_, current) in zip(BAND_CODES, oscillator):
        print(f"control current at code {code:4d}: {current * 1e6:.3f} uA")
    for pump in pumps:
        print(f"pump at trim {pump['trim']:2d}: I_up {pump['current_up'] * 1e6:.3f} uA, "
              f"I_dn {pump['current_dn'] * 1e6:.3f} uA, reset pulse {pump['reset'] * 1e12:.1f} ps "
              f"with div {pump['zero_skew'] * 1e12:+.1f} ps behind ref")
    print(f"V-to-I ratio from the steps of vp at trim {design.TRIM_MIN} ({vtoi['vp_swing'] * 1e3:.1f} mV "
          f"apart): {vtoi['ratio']:.4f}; from one {PULSE_WIDTH * 1e12:.0f} ps pump pulse of "
          f"{vtoi['pulse_charge'] * 1e15:.3f} fC at trim {vtoi['trim']}: pole {vtoi['pole'] / 1e6:.3f} MHz, "
          f"delay {vtoi['delay'] * 1e12:.1f} ps, gain {vtoi['pulse_gain']:.4f}")
    print(f"bbpd threshold (div behind ref at the pins): {detector['far'] * 1e12:+.3f} ps after a low decision "
          f"far off, {detector['after_low'] * 1e12:+.3f} ps after a low one and {detector['after_high'] * 1e12:+.3f} ps "
          "after a high one 1 ps off")

    band, code, trim, k_dac = lock_point(parameters["band_table_hz"], N_NOISE)
    print(f"lock point at N {N_NOISE:g} from the table: band {band}, code {code}, cp_trim {trim}")
    figures = {
        "k_dac_mhz_per_lsb": k_dac / 1e6,
        "k_i_mhz_per_ua": k_dac / parameters["dac_lsb_a"] / 1e12,
        "dac_lsb_na": parameters["dac_lsb_a"] * 1e9,
        "pump_unit_ua": parameters["pump_unit_a"] * 1e6,
        "pump_mismatch_pct": parameters["pump_mismatch"] * 100,
        "vtoi_ratio": parameters["vtoi_ratio"],
        "ripple_pole_mhz": parameters["ripple_pole_hz"] / 1e6,
        "vtoi_delay_ps": parameters["vtoi_delay_s"] * 1e12,
        "pfd_reset_ps": parameters["pfd_reset_s"] * 1e12,
        "bbpd_offset_signed_ps": parameters["bbpd_offset_s"] * 1e12,
        "bbpd_aperture_ps": parameters["bbpd_aperture_s"] * 1e12,
        "bbpd_history_width_ps": detector["width"] * 1e12,
        "f_low_band_ghz": parameters["band_table_hz"][0][0] / 1e9,
        "f_high_band_ghz": parameters["band_table_hz"][-1][-1] / 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---- noise and the model ------------------------------------------------------------------

def noise_entries(corner, table):
    """Control-node and ring noise at the lock points of N_NOISE_POINTS, from the noise runs."""
    locks = {n: lock_point(table, n)[:3] for n in N_NOISE_POINTS}
    for n, (band, code, trim) in locks.items():
        print(f"noise point at N {n:g}: band {band}, code {code}, cp_trim {trim}")
    return noise.noise_points(corner, locks)


def noise_budget(parameters, n_ratio, points):
    """Linear budget at n_ratio on the noise of the measured point nearest it, or of the worse of
    its two neighbours halfway between them, and the point taken."""
    from model import linear

    budgets = {n: linear.budget(parameters.replace(**noise.model_entries(points[n])), n_ratio)
               for n in noise.points_for(n_ratio, points)}
    n = max(budgets, key=lambda key: budgets[key].jitter_s)
    return budgets[n], n, sorted(budgets)


def print_split(budget, point, n_ratio, n_point):
    """The ring's and the control node's jitter at one N by source, against the budget."""
    frequency, ring = budget.spectra["ring"]
    _, ictl = budget.spectra["ictl"]
    jitter = noise.source_jitter(point, (frequency, ring), (frequency, ictl))
    print(f"jitter by source at N {n_ratio:g}, the worst integer N, on the noise of N {n_point:g} "
          f"(band {point['band']}, code {point['code']}), of {budget.jitter_s * 1e12:.3f} ps in all:")
    for line in noise.budget_lines(jitter, budget.jitter_s):
        print("  " + line)
    return jitter


def worst(values, pick):
    """(value, N) of the largest (pick=max) or smallest (pick=min) of {N: value}."""
    n_ratio = pick(values, key=values.get)
    return values[n_ratio], n_ratio


def model_rows(parameters_path, points):
    """The model's rows, each N on the noise of its nearest measured point ({N: point}), and the
    jitter split by source at the worst integer N."""
    from model.params import Parameters
    from model import timedomain

    parameters = Parameters.from_json(parameters_path)
    budgets, taken = {}, {}
    for n in N_PLAN:
        budgets[n], taken[n], candidates = noise_budget(parameters, n, points)
        budget, calibration = budgets[n], budgets[n].calibration
        print(f"at N {n:g}: band {calibration.band}, preset {calibration.preset}, cp_trim {calibration.cp_trim}, "
              f"k_I {calibration.k_i}, f_c {budget.f_c_hz / 1e6:.4f} MHz, PM {budget.phase_margin_deg:.2f} deg, "
              f"estimated jitter {budget.jitter_s * 1e12:.3f} ps ("
              + ", ".join(f"{source} {value * 1e12:.3f}" for source, value in budget.jitter_by_source.items())
              + f"), noise of N {taken[n]:g}"
              + (f", the worse of N {' and '.join(f'{c:g}' for c in candidates)}" if len(candidates) > 1 else ""))
    bandwidth = {n: budget.f_c_hz / 1e6 for n, budget in budgets.items()}
    margin = {n: budget.phase_margin_deg for n, budget in budgets.items()}
    jitter_int = {n: budgets[n].jitter_s * 1e12 for n in N_INTEGER}
    nearest = {n: parameters.replace(**noise.model_entries(points[taken[n]])) for n in N_FRACTIONAL}
    jitter_frac = {n: timedomain.jitter_s(nearest[n], n) * 1e12 for n in N_FRACTIONAL}
    spur = {n: timedomain.fractional_spur_dbc(nearest[n], n) for n in N_FRACTIONAL}
    worst_n = max(jitter_int, key=jitter_int.get)
    split = print_split(budgets[worst_n], points[taken[worst_n]], worst_n, taken[worst_n])
    report = {"n": worst_n, "point": taken[worst_n], "jitter_s": budgets[worst_n].jitter_s, "by_source": split,
              "budget_ps": noise.BUDGET_PS, "group_budget_ps": noise.GROUP_BUDGET_PS}
    return report, {
        "bw_min_mhz": worst(bandwidth, min),
        "bw_max_mhz": worst(bandwidth, max),
        "pm_min_deg": worst(margin, min),
        "jitter_int_max_ps": worst(jitter_int, max),
        "jitter_frac_max_ps": worst(jitter_frac, max),
        "frac_spur_max_dbc": worst(spur, max),
    }


def lock_rows(corner, parameters_path, start_path):
    lock = load_script(ROOT / "benches" / "logic" / "lock.py", "logic_lock")
    if lock is None:
        return None
    times, from_reset = lock.lock_times(str(parameters_path), list(N_PLAN), str(corner.folder / "logic"),
                                        str(start_path), N_START)
    for n, seconds in times.items():
        print(f"at N {n:g}: lock {seconds * 1e6:.3f} us after band search, bias settled "
              "(purtick_logic around the model)")
    for n, seconds in from_reset.items():
        print(f"at N {n:g}: lock {seconds * 1e6:.3f} us after band search, bias started with bias_en "
              "(purtick_logic around the model)")
    return {"lock_max_us": worst({n: seconds * 1e6 for n, seconds in times.items()}, max),
            "lock_from_reset_max_us": worst({n: seconds * 1e6 for n, seconds in from_reset.items()}, max)}


def settle_time(time, error, share):
    """First time after which `error` stays within `share` of its last value; None when its last
    sample is the first to do so, which leaves the settling unseen."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if len(time) != len(error) or len(time) < 2 or not np.all(np.isfinite(error)):
        raise ValueError("a settling record needs two or more finite samples, as many as its times")
    outside = np.flatnonzero(np.abs(error - error[-1]) > share)
    if not len(outside):
        return float(time[0])
    if outside[-1] >= len(time) - 2:
        return None
    return float(time[outside[-1] + 1])


def print_start(curves, levels):
    """The sources' start at code 512 against the operating point, and when they settle.

    At 125 C the filters' leakage moves the operating point of their gates by a few mV, which
    the filters follow over milliseconds, so settling is judged against the record's end."""
    time = np.asarray(curves["time_s"])
    offset, gain = np.asarray(curves["code_offset"]), np.asarray(curves["code_gain"])
    settled = levels["floor_a"] / levels["lsb_a"] + MID_CODE
    error = (offset + (gain - 1) * MID_CODE) / settled
    print(f"bias start-up: floor {levels['floor_a'] * 1e6:.2f} uA and DAC LSB {levels['lsb_a'] * 1e9:.3f} nA "
          f"at the operating point; at code {MID_CODE} the sources read "
          + ", ".join(f"{100 * np.interp(at, time, error):+.2f} % at {at * 1e6:g} us" for at in START_REPORT)
          + " from it")
    print(f"bias_end_error_pct = {100 * error[-1]:.6g}")
    settle = settle_time(time, error, START_SETTLED)
    if settle is None:
        print(f"bias start-up: the sources still move by {100 * START_SETTLED:g} % at the record's end")
    else:
        print(f"bias_settle_us = {settle * 1e6:.6g}")


def print_rows(rows):
    for name, (value, n_ratio) in rows.items():
        print(f"{name} = {value:.6g}")
        print(f"{name}_at_n = {n_ratio:g}")


def loop_bench(corner):
    """The loop bench: the runs of the two-run form at the corner, then the comparisons with the
    model, whose parameters come from this run's own pump and V-to-I runs and its loop runs. With LOOP_RUNS=whole (make
    loop) the whole transistor loop runs alone."""
    runs = os.environ.get("LOOP_RUNS", "two")
    if runs == "whole":
        loop.whole_loop(corner)
        return
    if runs != "two":
        raise SystemExit(f"loop bench: LOOP_RUNS must be 'two' or 'whole', got {runs!r}")
    # The integer case at tt, with its step runs, is the longest chain of the whole sign-off
    corner.critical = ("bias_point", "oscillator_", "int_") if corner.name == "tt" else ()
    sources, held = bias_point(corner)
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(pump_runs, corner, held)
        # the band nearest each target, from every band at mid code on the ring alone
        frequencies, _ = oscillator_run(corner, MID_CODE, sources[MID_CODE])
        results = loop.two_run_form(corner, frequencies, f"oscillator_{MID_CODE}")
        pumps, vtoi = blocks.result()
    loop.model_comparisons(results, pump_parameters(corner, pumps, vtoi))
    loop.print_cpu(corner, "loop")


def model_bench(corner):
    oscillator, pumps, vtoi, detector, noise_runs, (start, levels) = block_runs(corner)
    parameters = block_parameters(corner, oscillator, pumps, vtoi, detector)
    print_blocks(parameters, oscillator, pumps, vtoi, detector)
    print_start(start, levels)
    start_path = corner.folder / "bias_start.json"
    start_path.write_text(json.dumps(start, indent=1) + "\n")

    missing = []
    parameters.update(noise.model_entries(noise_runs[N_NOISE]))
    path = corner.folder / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"parameters written to {path}")
    try:
        report, rows = model_rows(path, noise_runs)
        # the phase-noise plot's source
        record = {"corner": corner.name, "worst": report, "points": {f"{n:g}": point for n, point in noise_runs.items()}}
        (corner.folder / "noise.json").write_text(json.dumps(record, indent=1) + "\n")
        print_rows(rows)
    except ImportError as error:
        missing.append(f"the model package ({error})")
    lock = lock_rows(corner, path, start_path)
    if lock is None:
        missing.append("benches/logic/lock.py (lock time)")
    else:
        print_rows(lock)

    loop.print_cpu(corner, "model")
    if missing:
        raise SystemExit("model bench: no model figures, missing " + "; ".join(missing))


def main():
    corner = loop.Corner()
    if sys.argv[1:] == ["loop"]:
        loop_bench(corner)
    elif sys.argv[1:] == []:
        model_bench(corner)
    else:
        raise SystemExit(f"model bench: the only argument it takes is 'loop', got {sys.argv[1:]}")


if __name__ == "__main__":
    main()
