#!/usr/bin/env python3
"""Purtick jitter estimate: the ring's open-loop phase noise and the control node's current noise.

Random jitter is an estimate from simulated sensitivities and device noise. ngspice has no
periodic noise analysis and its devices are silent in transient, so the ring's impulse sensitivity
comes from charge kicks in a transient, the device noise from `.noise` at frozen points of the
cycle, and the two meet in Hajimiri's formula.
"""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import figures as measure, waveforms  # noqa: E402

DECKS = ROOT / "benches" / "noise"
ANALOG = ROOT / "spice" / "purtick_analog.spice"

# offsets and noise frequencies
PER_DECADE = 5
F_LOW, F_HIGH = 1e3, 1e8
OFFSETS_HZ = np.logspace(3, 8, 5 * PER_DECADE + 1)
FROZEN_F_HIGH = 1e9

# charge kicks
KICK_CHARGE = 2e-15
# The control node moves the phase about ten times more per charge than a stage output, so its
# kicks are smaller to keep the copy within a few picoseconds of the reference.
ICTL_KICK_CHARGE = 0.2e-15
KICK_WIDTH = 20e-12             # triangle base
# Kicks at every slot on the stage outputs; 16 to 40 slots moved the jitter estimate by 0.05 ps.
KICK_SLOTS = 16
# The copies start with their foot and input at the gain run's running levels, and run within
# 300 ppm of its carrier from 25 ns on (tt), where a start from the operating point took 60 ns.
KICK_START = 25e-9
# Kicks spaced on a carrier 1 % off still step 0.1 cycle apart after nine cycles, so they spread.
KICK_SPACING_AGREEMENT = 0.01
KICK_CYCLES = 9                 # whole cycles between kicks, then a golden-ratio fraction
SETTLE_EDGES = 3                # edges averaged at the end of each interval
# The kicked copies and the reference take the same steps, so the phase they differ by is
# insensitive to the step. At 10 ps the jitter estimate moved by 0.03 ps, at 20 ps by 0.36 ps.
# The gain run takes the same step, so its carrier is the one the kicks see.
MAX_STEP = 10e-12
STAGE_NODES = ("n1", "n2", "n3")
RAIL_NODES = ("vgnd", "ictl")
ISF_NODES = STAGE_NODES + RAIL_NODES

# frozen bias points
BIAS_PHASES = 32
GAIN_STEP = 0.02                # relative current step for K_i
# The ring's foot settles from the start with a 13 ns time constant (tt), so a count at 20 to
# 40 ns read 6.7 % fast. Each frequency is fitted to its settling over the window instead. With
# the ring's 48-finger diode and the plate keepers the ring also creeps by 100 to 200 ppm with a
# time constant near 60 ns, which at 50 ns left 106 ppm (tt) and 176 ppm (ff_cold) to drift, so
# the window runs to 120 ns.
GAIN_FIT = (20e-9, 120e-9)
GAIN_STOP = GAIN_FIT[1]
SETTLED_CYCLES = 8              # the running levels that start the kicked copies
ISF_AGREEMENT = 0.15            # control-node kicks against K_i

# quick closed-loop estimate
F_CROSSOVER = 1e6
JITTER_BAND = (1e4, 25e6)



# ---- decks -----------------------------------------------------------------------------------

def fill(name, **values):
    return Template((DECKS / name).read_text()).substitute(values)


def common(corner):
    return {"header": corner.header, "netlist": corner.netlist, "analog": ANALOG,
            "core": DECKS / "ring_core.spice", "vdd": f"{corner.vdd:.4g}"}


def levels(name, width, value, vdd, inverted):
    lines = []
    for bit in reversed(range(width)):
        level = (value >> bit) & 1
        if inverted:
            lines.append(f"V{name}_n{bit} {name}_n{bit} 0 {vdd * (1 - level):.4g}")
        else:
            lines.append(f"V{name}{bit} {name}{bit} 0 {vdd * level:.4g}")
    return lines


def run(corner, title, text, record):
    """One deck through the loop bench's runner, and the record it names.

    A failed command inside the control block still lets ngspice exit cleanly, so its log is
    searched for errors as well.
    """
    data = loop.run_ngspice(corner, title, text, record)
    errors = re.findall(r"^\s*error.*$", (corner.folder / f"{title}.log").read_text(), re.I | re.M)
    if errors:
        raise RuntimeError(f"noise bench: ngspice reported on {title}: {errors[0].strip()}")
    return data


def ring_start(vdd, copies, settled=None):
    """Initial conditions that start each copy's ring; with settled ({"vgnd", "ictl"} in volts) the
    foot and the input start at their running levels instead of settling from the operating point."""
    levels = []
    for copy in copies:
        levels.append(f"v(x{copy}.xring.n1)=0 v(x{copy}.xring.n2)={vdd:.4g} v(x{copy}.xring.n3)=0")
        if settled is not None:
            levels.append(f"v(x{copy}.xring.vgnd)={settled['vgnd']:.5f} v(ictl_{copy})={settled['ictl']:.5f}")
    return " ".join(levels)


# ---- control node --------------------------------------------------------------------------

OPERATING_POINT = ["i(vsense)", "v(ictl)", "v(vp)", "v(xictl.vref)"]

CONTROL_SOURCES = ("R_p and R_d", "V-to-I devices", "DAC", "bias mirrors", "vref", "pump")
# Instances under bias that make vref: its level (a filtered bias current into res_high_po), that
# level's filters and the buffer. They must be renamed here whenever bias renames them, because a
# source that gives no noise stops the bench.
VREF_DEVICES = ("xvi", "xvic", "xrv", "xvr", "xvd", "xvsrc", "xvsrc2", "xvsrc3", "xvrep", "xvrf", "xcfv",
                "xbsrc", "xbsrc2", "xbsrc3", "xbrep", "xbrf", "xcfb", "xvbyp", "xbbyp", "xbbypp",
                "xoffr", "xoffv", "xb1", "xb2", "xbs", "xrbs", "xry", "xyb", "xybc", "xybd",
                "xbt", "xbtc", "xcv")
RESISTOR = re.compile(r"\.r(?:body|head)$")


def alters(lines):
    """`alter` commands that set each source of a deck's level lines to its level."""
    commands = []
    for line in lines:
        name, _, _, level = line.split()
        commands.append(f"alter {name.lower()} dc = {level}")
    return commands


def control_node(corner, points, title="noise_ictl"):
    """Operating point and `.noise` of the control node's sources into the stopped ring's input at
    each point ({label: (band, code, cp_trim)}), one run for all."""
    vdd = corner.vdd

    def sources(band, code, cp_trim):
        return (levels("code", 10, code, vdd, True) + levels("trim", 5, cp_trim, vdd, True)
                + levels("band", 4, band, vdd, False))

    steps = []
    for label, point in points.items():
        steps += alters(sources(*point)) + [
            "op", f"wrdata {title}_{label}_op.dat {' '.join(OPERATING_POINT)}", "destroy all",
            f"noise v(ictl_sense, ictl) vsupply dec {PER_DECADE} {F_LOW:g} {F_HIGH:g} 1",
            "setplot noise1", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {title}_{label}_noise.dat all", "destroy all",
            "unset wr_singlescale", "unset wr_vecnames"]
    first = sources(*next(iter(points.values())))
    text = fill("ictl.sp", title=title, points="\n".join(steps), operating_point=" ".join(OPERATING_POINT),
                levels="\n".join(first + ["Ven_n en_n 0 0", f"Vpfd_en_n pfd_en_n 0 {vdd:.4g}"]),
                **common(corner))
    run(corner, title, text, OPERATING_POINT)
    result = {}
    for label in points:
        data = waveforms.read_wrdata(corner.folder / f"{title}_{label}_op.dat", names=OPERATING_POINT)
        point = {name: float(data[name][0]) for name in OPERATING_POINT}
        result[label] = point, noise_table(corner.folder / f"{title}_{label}_noise.dat")
    return result


MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__\w+$")
RES_TOTAL = re.compile(r"^onoise_r\.(.+\.r(?:body|head))$")


def noise_table(path):
    """Per-device output noise of a `wrdata ... all` of ngspice's noise1 plot.

    Returns the frequencies and {device path: (total, flicker)} as PSDs (V^2/Hz), with paths such
    as xictl.xbias.xn1 for a transistor and xictl.xvtoi.xrp1.rbody for a resistor's body.
    """
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: no noise table")
    header, body = rows[0], rows[1:]
    if any(len(row) != len(header) for row in body):
        raise ValueError(f"{path}: ragged noise table")
    try:
        table = np.array(body, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number") from error
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), table[:, index])
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError(f"{path}: no frequency or total output noise")
    frequency = columns["frequency"]
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")

    # BSIM4 gives NaN for the channel part of a device at Vds = 0 (the stopped ring's), and
    # that part is not read, so only the columns used here are checked.
    devices = {}
    used = ["onoise_spectrum"]
    for name, density in columns.items():
        for pattern, suffix in ((MOS_TOTAL, ".1overf"), (RES_TOTAL, "_1overf")):
            match = pattern.match(name)
            if match:
                flicker = columns.get(name + suffix)
                if flicker is None:
                    raise ValueError(f"{path}: {name} has no flicker column")
                devices[match.group(1)] = (density ** 2, flicker ** 2)
                used += [name, name + suffix]
    for name in used:
        if not np.all(np.isfinite(columns[name])) or np.any(columns[name] < 0):
            raise ValueError(f"{path}: the noise of {name} is negative or not finite")
    if not devices:
        raise ValueError(f"{path}: no per-device noise")
    return frequency, devices


def source_of(path):
    """Control-node source of a device path in the control-node deck, None for the ring and the sense.

    A device under a block that no source claims is an error, so no noise goes uncounted.
    """
    parts = path.split(".")
    if parts[0] == "xdetectors":
        return "pump"
    if parts[0] != "xictl" or len(parts) < 3:
        return None
    block, device = parts[1], parts[2]
    if block.startswith("xd_code") or block == "xdac":
        return "DAC"
    if block == "xd_en":
        return "bias mirrors"
    if block == "xbias":
        return "vref" if device in VREF_DEVICES else "bias mirrors"
    # The amplifier's tail resistor is counted with R_p and R_d. Its noise is common to the pair.
    if block == "xvtoi":
        return "R_p and R_d" if RESISTOR.search(path) else "V-to-I devices"
    raise ValueError(f"control-node device {path} belongs to no source")


def current_by_source(frequency, devices, sense_ohms=1.0):
    """Current PSD (A^2/Hz) of each control-node source from the devices' output densities."""
    sources = {source: np.zeros(len(frequency)) for source in CONTROL_SOURCES}
    for path, (total, _) in devices.items():
        source = source_of(path)
        if source is not None:
            sources[source] += total / sense_ohms ** 2
    for source, value in sources.items():
        if not np.any(value > 0):
            raise ValueError(f"no noise from {source}: the deck's device names have changed")
    return sources


def ictl_noise(corner, points):
    """Current noise into the ring's control node by source at each lock point
    ({label: (band, code, cp_trim)})."""
    result = {}
    for label, (point, (frequency, devices)) in control_node(corner, points).items():
        sources = current_by_source(frequency, devices)
        total = sum(sources.values())
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise ValueError(f"control-node noise at {label} is not positive and finite")
        print(f"control node at {label}: I_ctl {point['i(vsense)'] * 1e6:.3f} uA, V(ictl) {point['v(ictl)']:.4f} V, "
              f"noise at 1 MHz {math.sqrt(np.interp(6, np.log10(frequency), total)) * 1e12:.3g} pA/rtHz",
              flush=True)
        result[label] = {"freq_hz": floats(frequency), "a2_per_hz": floats(total),
                         "by_source": {source: floats(value) for source, value in sources.items()},
                         "i_ctl_a": point["i(vsense)"], "v_ictl_v": point["v(ictl)"]}
    return result


def floats(values):
    return [float(value) for value in values]


# ---- ring: frequency and gain --------------------------------------------------------------

def counted_edges(edges, t_from, t_to, least):
    """The edges inside [t_from, t_to], at least `least` of them and evenly spaced."""
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= t_from) & (edges <= t_to)]
    if len(chosen) < least:
        raise ValueError(f"{len(chosen)} edges between {t_from:.4g} and {t_to:.4g} s, fewer than {least}")
    intervals = np.diff(chosen)
    if np.any(intervals <= 0) or intervals.max() > 1.5 * intervals.min():
        raise ValueError(f"uneven edges between {t_from:.4g} and {t_to:.4g} s (a missed or extra crossing)")
    return chosen


def settled_frequency(edges, t_start, t_from, t_to, tau=None, least=8):
    """Frequency that a ring settles to after its start at t_start, and the settling time
    constant, from its edges in [t_from, t_to].

    The ring's foot settles with one time constant, so the edge count follows
    k0 + f (t - t_from) + a exp(-(t - t_start) / tau). For each tau the rest is a linear
    least-squares fit. Without a tau given, tau is searched from a hundredth of t_to - t_start to
    the whole of it, and a record that still drifts at the end of that range has not settled.
    """
    chosen = counted_edges(edges, t_from, t_to, least)
    count = np.arange(len(chosen), dtype=float)
    span = t_to - t_start

    # time in units of the span keeps the columns alike in size
    def fit(log_tau):
        columns = np.column_stack([np.ones(len(chosen)), (chosen - t_from) / span,
                                   np.exp(-(chosen - t_start) / span / math.exp(log_tau))])
        solution = np.linalg.lstsq(columns, count, rcond=None)[0]
        return solution, count - columns @ solution

    if tau is None:
        log_tau = minimize_scalar(lambda value: np.sum(fit(value)[1] ** 2), bounds=(math.log(0.01), 0.0),
                                  method="bounded").x
    else:
        log_tau = math.log(tau / span)
    (_, slope, amplitude), residual = fit(log_tau)
    frequency, relative = slope / span, math.exp(log_tau)
    if not frequency > 0 or np.sqrt(np.mean(residual ** 2)) > 0.01:
        raise ValueError(f"the edges between {t_from:.4g} and {t_to:.4g} s do not follow a settling clock")
    left = abs(amplitude) / (relative * span) * math.exp(-1 / relative)
    if tau is None and relative > 0.9 and left > 1e-4 * frequency:
        raise ValueError(f"the clock is still drifting at {t_to:.4g} s ({left / frequency * 1e6:.0f} ppm)")
    return float(frequency), relative * span


def copies(vdd, label, band, currents, subckt, inverted):
    """Deck lines of one point: its own band levels and a ring copy fed each current ({key: A}).

    Copies are named LABEL_KEY, with their input at ictl_LABEL_KEY and output at vco_LABEL_KEY.
    """
    name = f"{label}_band"
    lines = [f"* {label}: band {band}"] + levels(name, 4, band, vdd, inverted)
    pins = " ".join(f"{name}_n{bit}" if inverted else f"{name}{bit}" for bit in reversed(range(4)))
    for key, current in currents.items():
        copy = f"{label}_{key}"
        lines += [f"Ictl_{copy} vdd ictl_{copy} {current:.6e}",
                  f"X{copy} vdd 0 ictl_{copy} {pins} en vco_{copy} {subckt}"]
    return lines


def ring_gain(corner, points, title="noise_gain"):
    """Settled frequency at the lock current, K_i = df/dI_ctl from a step either side, and the
    running levels of the foot and the input at the lock current, at each point
    ({label: (band, I_ctl)}), one run for all."""
    currents, lines = {}, []
    for label, (band, i_ctl) in points.items():
        currents[label] = {"low": i_ctl * (1 - GAIN_STEP), "mid": i_ctl, "high": i_ctl * (1 + GAIN_STEP)}
        lines += copies(corner.vdd, label, band, currents[label], "ring_core", True)
    names = [f"{label}_{key}" for label in points for key in ("low", "mid", "high")]
    record = ([f"v(vco_{name})" for name in names] + [f"v(x{label}_mid.xring.vgnd)" for label in points]
              + [f"v(ictl_{label}_mid)" for label in points])
    text = fill("ring_gain.sp", title=title, copies="\n".join(lines), start=ring_start(corner.vdd, names),
                record=" ".join(record), stop=f"{GAIN_STOP:.4e}", max_step=f"{MAX_STEP:.3g}", **common(corner))
    data = run(corner, title, text, record)
    result = {}
    for label in points:
        frequency = {}
        for key in currents[label]:
            name = f"v(vco_{label}_{key})"
            edges = measure.crossings(data["time"], data[name], corner.vdd / 2, "rise")
            try:
                frequency[key] = settled_frequency(edges, 0.0, GAIN_FIT[0], GAIN_FIT[1])[0]
            except ValueError as error:
                raise ValueError(f"{title}, {name}: {error}") from error
        k_i = ((frequency["high"] - frequency["low"])
               / (currents[label]["high"] - currents[label]["low"]))
        if k_i <= 0:
            raise ValueError(f"{title}, {label}: ring gain {k_i:.3g} Hz/A is not positive")
        edges = measure.crossings(data["time"], data[f"v(vco_{label}_mid)"], corner.vdd / 2, "rise")
        last = (data["time"] >= edges[-SETTLED_CYCLES - 1]) & (data["time"] <= edges[-1])
        settled = {"vgnd": cycle_mean(data["time"][last], data[f"v(x{label}_mid.xring.vgnd)"][last]),
                   "ictl": cycle_mean(data["time"][last], data[f"v(ictl_{label}_mid)"][last])}
        result[label] = frequency["mid"], k_i, settled
    return result


def cycle_mean(time, value):
    """Time average of a record over its span."""
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


# ---- ring: impulse sensitivity --------------------------------------------------------------

def kick_times(period):
    spacing = (KICK_CYCLES + (math.sqrt(5) - 1) / 2) * period
    return KICK_START + spacing * np.arange(KICK_SLOTS), spacing


def kick_source(times, charge=KICK_CHARGE):
    """PWL current of triangular kicks of the given charge centred on the given times."""
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for centre in times:
        start = centre - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def phase_steps(reference, kicked, kicks, stop, settle_edges=SETTLE_EDGES):
    """Phase of each kick in the cycle (0...1) and the phase shift it left (rad, advance positive).

    reference and kicked are rising-edge times of the two copies, paired by index; kicks are the kick centres,
    in order, and stop the end of the record. The shift is the change in the kicked copy's lead
    between the last edges before this kick and the last edges before the next one.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.ndim != 1 or kicked.ndim != 1 or len(reference) < 4:
        raise ValueError("edge records must be one-dimensional with several edges")
    if len(kicked) != len(reference):
        raise ValueError(f"the copies have {len(reference)} and {len(kicked)} edges: an edge was lost")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edge and kick times must increase")
    lead = reference - kicked
    period_all = np.diff(reference)
    if np.any(np.abs(lead) > 0.25 * np.min(period_all)):
        raise ValueError("the kicked copy moved more than a quarter cycle: kicks too large")

    ends = np.append(kicks[1:], stop)
    phases, shifts = [], []
    for kick, end in zip(kicks, ends):
        before = np.flatnonzero(reference < kick - KICK_WIDTH / 2)[-settle_edges:]
        after = np.flatnonzero(reference < end - KICK_WIDTH / 2)[-settle_edges:]
        if len(before) < settle_edges or len(after) < settle_edges or after[0] <= before[-1] + 1:
            raise ValueError(f"kick at {kick:.4g} s has too few edges around it")
        # the phase is the kicked copy's own, a few picoseconds off the reference's
        previous = np.flatnonzero(kicked < kick - KICK_WIDTH / 2)[-1]
        period = reference[previous + 1] - reference[previous]
        phases.append(((kick - kicked[previous]) / period) % 1.0)
        shifts.append(2 * math.pi * (lead[after].mean() - lead[before].mean()) / period)
    return np.array(phases), np.array(shifts)


def periodic_samples(phases, values):
    """Samples sorted by phase with the first repeated one cycle on, for periodic integration."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or len(phases) < 3:
        raise ValueError("phases and values must be matching records of three or more samples")
    if not np.all(np.isfinite(values)) or np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1) and values must be finite")
    order = np.argsort(phases)
    return np.append(phases[order], phases[order][0] + 1), np.append(values[order], values[order][0])


def resample(phases, values, grid):
    """Periodic linear interpolation of samples at irregular phases onto the grid."""
    x, y = periodic_samples(phases, values)
    x = np.concatenate([x[:-1] - 1, x])
    y = np.concatenate([y[:-1], y])
    return np.interp(np.asarray(grid) % 1.0, x, y)


def isf_statistics(phases, gamma):
    """Gamma_dc and Gamma_rms over one cycle, by trapezoidal integration of sorted samples."""
    x, y = periodic_samples(phases, gamma)
    width = np.diff(x)
    mean = np.sum(width * (y[1:] + y[:-1]) / 2)
    square = np.sum(width * (y[1:] ** 2 + y[1:] * y[:-1] + y[:-1] ** 2) / 3)
    return mean, math.sqrt(square)


def impulse_sensitivity(corner, points, title="noise_isf"):
    """Phase shift per unit charge (rad/C) at each node against the phase of the reference ring,
    the reference's node voltages over its last cycle and its carrier over the kicks, at each point
    ({label: (band, I_ctl, period, settled levels)}), one transient for all."""
    plans, lines, record, start = {}, [], [], []
    for label, (band, i_ctl, period, settled) in points.items():
        times, spacing = kick_times(period)
        slots = {"n1": times, "n2": times, "n3": times, "vgnd": times[0::2], "ictl": times[0::4]}
        charges = {node: ICTL_KICK_CHARGE if node == "ictl" else KICK_CHARGE for node in ISF_NODES}
        keys = ("ref",) + ISF_NODES
        lines += copies(corner.vdd, label, band, {key: i_ctl for key in keys}, "ring_copy", False)
        for node in ISF_NODES:
            target = f"ictl_{label}_ictl" if node == "ictl" else f"x{label}_{node}.xring.{node}"
            lines.append(f"Ikick_{label}_{node} 0 {target} {kick_source(slots[node], charges[node])}")
        record += ([f"v(vco_{label}_{key})" for key in keys]
                   + [f"v(x{label}_ref.xring.{node})" for node in ("n1", "n2", "n3", "vgnd")]
                   + [f"v(ictl_{label}_ref)"])
        start.append(ring_start(corner.vdd, [f"{label}_{key}" for key in keys], settled))
        plans[label] = period, slots, charges, times[-1] + spacing
    stop = max(plan[3] for plan in plans.values())
    text = fill("isf.sp", title=title, copies="\n".join(lines), start=" ".join(start),
                stop=f"{stop:.6e}", max_step=f"{MAX_STEP:.3g}", record=" ".join(record), **common(corner))
    data = run(corner, title, text, record)

    def edges(name):
        return measure.crossings(data["time"], data[name], corner.vdd / 2, "rise")

    result = {}
    for label, (period, slots, charges, end) in plans.items():
        # A copy's last edge can fall either side of its kicks' end (one at ss_hot did), so the
        # reference stops a period short and each copy at the edge that pairs with its last one.
        reference = edges(f"v(vco_{label}_ref)")
        reference = reference[reference < end - period]
        # The ring is still settling after the gain run's 50 ns (by 0.4 % at ss_hot), so the carrier
        # is the reference's own over the kicks.
        kicked_span = reference[reference > slots["n1"][0]]
        carrier = (len(kicked_span) - 1) / (kicked_span[-1] - kicked_span[0])
        offset = carrier * period - 1
        print(f"{title}: the reference runs at {carrier / 1e9:.4f} GHz over the kicks, {offset * 1e6:+.0f} ppm "
              "off the gain run's carrier", flush=True)
        if abs(offset) > KICK_SPACING_AGREEMENT:
            raise ValueError(f"{title}, {label}: the reference runs {offset * 1e6:+.0f} ppm off the carrier the "
                             "kicks were spaced on")
        sensitivity = {}
        for node in ISF_NODES:
            kicked = edges(f"v(vco_{label}_{node})")
            kicked = kicked[kicked < reference[-1] + period / 2]
            try:
                phases, shifts = phase_steps(reference, kicked, slots[node], end)
            except ValueError as error:
                raise ValueError(f"{title}, {label}, {node}: {error}") from error
            sensitivity[node] = (phases, shifts / charges[node])

        # node voltages over the last whole cycle of the reference, for the frozen bias points
        last = reference[-2]
        period_last = reference[-1] - reference[-2]
        grid = np.arange(BIAS_PHASES) / BIAS_PHASES
        bias = {"phase": grid}
        for node in ("n1", "n2", "n3", "vgnd"):
            bias[node] = np.interp(last + grid * period_last, data["time"], data[f"v(x{label}_ref.xring.{node})"])
        bias["ictl"] = np.interp(last + grid * period_last, data["time"], data[f"v(ictl_{label}_ref)"])
        result[label] = sensitivity, bias, carrier
    return result


# ---- ring: device noise at frozen bias points ------------------------------------------------

def frozen_noise(corner, points, title="noise_frozen"):
    """Output densities of every ring device into each held node at each bias point of each
    point ({label: (band, bias)}), one run for all.

    Returns frequency and {label: {node: [devices at each phase]}}.
    """
    steps = []
    for label, (band, bias) in points.items():
        steps += alters(levels("band", 4, band, corner.vdd, False))
        for index in range(BIAS_PHASES):
            for node in ISF_NODES:
                steps.append(f"alter vhold_{node} dc = {bias[node][index]:.6f}")
            for node in ISF_NODES:
                target = "ictl" if node == "ictl" else f"xring.{node}"
                steps += [f"noise v(hold_{node}, {target}) vhold_ictl dec {PER_DECADE} {F_LOW:g} {FROZEN_F_HIGH:g} 1",
                          "setplot noise1",
                          f"wrdata {title}_{label}_{index}_{node}.dat all",
                          "destroy all"]
    holds = [f"i(vhold_{node})" for node in ISF_NODES]
    first = next(iter(points.values()))[0]
    text = fill("frozen.sp", title=title, band_levels="\n".join(levels("band", 4, first, corner.vdd, False)),
                points="\n".join(steps), holds=" ".join(holds), **common(corner))
    run(corner, title, text, holds)
    spectra = {}
    frequency = None
    for label in points:
        spectra[label] = {}
        for node in ISF_NODES:
            tables = []
            for index in range(BIAS_PHASES):
                grid, devices = noise_table(corner.folder / f"{title}_{label}_{index}_{node}.dat")
                if frequency is None:
                    frequency = grid
                elif len(grid) != len(frequency) or not np.allclose(grid, frequency):
                    raise ValueError(f"{title}: frequency grids differ")
                tables.append(devices)
            spectra[label][node] = tables
    return frequency, spectra


def ring_devices(netlist):
    """Transistors of the ring subcircuit: name -> (drain, gate, source, width x multiplier / length).

    The netlist may be the schematic or the extracted one with merged fingers, whose parameters
    follow in any order and whose lines may continue with a plus.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ring .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{netlist}: no ring subcircuit")
    body = re.sub(r"\n\s*\+", " ", match.group(0))
    devices = {}
    for line in body.splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or "fet" not in nodes[4]:
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            size = (loop.spice_number(values["w"]) * loop.spice_number(values.get("m", "1"))
                    / loop.spice_number(values["l"]))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{netlist}: ring device {words[0]} has no readable w, l or m") from error
        devices[words[0]] = (nodes[0], nodes[1], nodes[2], size)
    if not devices:
        raise ValueError(f"{netlist}: no transistors in the ring")
    return devices


def device_terminals(netlist):
    """Drain and source of each transistor of the ring subcircuit: name -> (drain, source)."""
    return {name: (drain, source) for name, (drain, _, source, _) in ring_devices(netlist).items()}


def injection_signs(terminals, supplies=("vdd", "vss")):
    """+1 where a device's channel noise current enters a held node, -1 where it leaves.

    The noise current runs from drain to source. A terminal on an internal node that only one
    other device shares (foot1) reaches the held node through that device, on the same side.
    """
    def held(node, device):
        if node in ISF_NODES:
            return node
        sharing = [other for other, ends in terminals.items() if node in ends]
        if node in supplies or len(sharing) != 2:
            return None
        other = next(name for name in sharing if name != device)
        drain, source = terminals[other]
        far = source if drain == node else drain
        return far if far in ISF_NODES else None

    signs = {}
    for device, (drain, source) in terminals.items():
        signs[device] = {}
        for node, sign in ((drain, -1), (source, +1)):
            target = held(node, device)
            if target is not None:
                signs[device][target] = sign
    return signs


def combine(offsets, sensitivity, bias_phases, white, flicker, signs):
    """Hajimiri's formula with cyclostationary sources, for every device.

    sensitivity: node -> h(phase) (rad/C) on the bias phases. white: device -> node -> S_w
    (A^2/Hz) on the bias phases. flicker: device -> node -> array (phase, offset) of the flicker
    PSD at each offset. A device that feeds two held nodes through its channel injects the same
    current into both with opposite signs, so its terms add before squaring. A node reached
    otherwise (through a gate or a bank capacitor) takes a plus sign. Returns device -> L(offset)
    as a ratio.
    """
    omega = 2 * math.pi * np.asarray(offsets, dtype=float)
    result = {}
    for device in white:
        effective_white = np.zeros(len(bias_phases))
        effective_flicker = np.zeros((len(bias_phases), len(offsets)))
        for node, psd in white[device].items():
            sign = signs.get(device, {}).get(node, +1)
            effective_white += sign * sensitivity[node] * np.sqrt(psd)
            effective_flicker += sign * sensitivity[node][:, None] * np.sqrt(flicker[device][node])
        white_term = np.mean(effective_white ** 2)
        flicker_term = np.mean(effective_flicker, axis=0) ** 2
        result[device] = (white_term + flicker_term) / (2 * omega ** 2)
    return result


def white_phase_noise(gamma_rms, psd, q_max, offset):
    """Hajimiri's 1/f^2 region for one white source: Gamma_rms^2 S_i / (2 q_max^2 (2 pi f)^2)."""
    return gamma_rms ** 2 * psd / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)


def flicker_phase_noise(gamma_dc, psd_at_offset, q_max, offset):
    """Hajimiri's 1/f^3 region for one flicker source: Gamma_dc^2 S_1/f(f) / (2 q_max^2 (2 pi f)^2)."""
    return gamma_dc ** 2 * psd_at_offset / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)


def mirror_devices(netlist):
    """The ring's input diodes (drain and gate on ictl) and sinks (gate on ictl, drain elsewhere),
    each as name -> width x multiplier / length."""
    devices = ring_devices(netlist)
    diodes = {name: size for name, (drain, gate, _, size) in devices.items() if drain == gate == "ictl"}
    sinks = {name: size for name, (drain, gate, _, size) in devices.items() if gate == "ictl" and drain != "ictl"}
    if not diodes or not sinks:
        raise ValueError(f"{netlist}: the ring has no input diode or no sink on ictl")
    return diodes, sinks


def sink_mirror(netlist):
    """M = I_sink/I_ctl from the sizes of the ring's sinks and input diodes."""
    diodes, sinks = mirror_devices(netlist)
    return sum(sinks.values()) / sum(diodes.values())


def ring_noise(corner, points):
    """Open-loop phase noise of the ring at each point ({label: (band, I_ctl)}), fed the sources'
    current at its lock point."""
    # Each point takes transients of its own, two at a time. In one transient for all, every copy
    # steps at the edges of the other points' carriers too, which cost more than the runs saved.
    def transients(label):
        band, i_ctl = points[label]
        f_carrier, k_i, settled = ring_gain(corner, {label: points[label]}, f"noise_gain_{label}")[label]
        return (f_carrier, k_i), impulse_sensitivity(corner, {label: (band, i_ctl, 1 / f_carrier, settled)},
                                                     f"noise_isf_{label}")[label]

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(points, pool.map(transients, points)))
    gains = {label: gain for label, (gain, _) in runs.items()}
    isf = {label: sensitivity for label, (_, sensitivity) in runs.items()}
    frequency, spectra = frozen_noise(corner, {label: (points[label][0], isf[label][1]) for label in points})
    terminals = device_terminals(corner.netlist)
    diodes, sinks = mirror_devices(corner.netlist)
    groups = {device: "ring input diode" if device in diodes else "ring sink" if device in sinks else "ring stages"
              for device in terminals}
    mirror = sum(sinks.values()) / sum(diodes.values())
    result = {}
    for label, (band, i_ctl) in points.items():
        _, k_i = gains[label]
        sensitivity, bias, f_carrier = isf[label]
        result[label] = ring_point(label, f_carrier, k_i, i_ctl, sensitivity, bias, frequency, spectra[label],
                                   terminals, groups, mirror)
    return result


def ring_point(label, f_carrier, k_i, i_ctl, sensitivity, bias, frequency, spectra, terminals, groups, mirror):
    """Hajimiri's formula at one point, from its sensitivities and frozen spectra."""
    # sensitivities on the bias phases
    grid = bias["phase"]
    h = {node: resample(*sensitivity[node], grid) for node in ISF_NODES}

    # device spectra, white at the carrier and flicker at each offset
    signs = injection_signs(terminals)
    log_f = np.log10(frequency)
    white, flicker = {}, {}
    for node in ISF_NODES:
        for index, devices in enumerate(spectra[node]):
            for path, (total, one_over_f) in devices.items():
                device = path.split(".")[1] if path.startswith("xring.") else None
                if device not in terminals:
                    continue
                thermal = np.clip(total - one_over_f, 0, None)
                white.setdefault(device, {}).setdefault(node, np.zeros(BIAS_PHASES))
                flicker.setdefault(device, {}).setdefault(node, np.zeros((BIAS_PHASES, len(OFFSETS_HZ))))
                white[device][node][index] = 10 ** np.interp(math.log10(f_carrier), log_f,
                                                             np.log10(thermal + 1e-60))
                flicker[device][node][index] = 10 ** np.interp(np.log10(OFFSETS_HZ), log_f,
                                                               np.log10(one_over_f + 1e-60))
    missing = set(terminals) - set(white)
    if missing:
        raise ValueError(f"ring devices without noise output at {label}: {sorted(missing)}")
    by_device = combine(OFFSETS_HZ, h, grid, white, flicker, signs)
    total = sum(by_device.values())
    by_group = {}
    for device, value in by_device.items():
        by_group[groups[device]] = by_group.get(groups[device], 0) + value

    q_max = mirror * i_ctl / (3 * f_carrier)
    gamma = {}
    for node in ISF_NODES:
        dc, rms = isf_statistics(sensitivity[node][0], sensitivity[node][1] * q_max)
        gamma[node] = {"dc": dc, "rms": rms}
    # A slow control-node response cut short by the next kick would read low here.
    agreement = np.mean(sensitivity["ictl"][1]) / (2 * math.pi * k_i)
    if not 1 - ISF_AGREEMENT < agreement < 1 + ISF_AGREEMENT:
        raise ValueError(f"control-node kicks at {label} give {agreement:.2f} of the ring's gain: kicks not settled")
    l_dbc = 10 * np.log10(total)
    at_1mhz = float(np.interp(6, np.log10(OFFSETS_HZ), l_dbc))
    print(f"ring at {label}: f0 {f_carrier / 1e9:.4f} GHz, I_ctl {i_ctl * 1e6:.3f} uA, K_i {k_i / 1e12:.3f} MHz/uA, "
          f"M {mirror:.3f}, control-node kicks at {agreement:.3f} of K_i, L(1 MHz) {at_1mhz:.2f} dBc/Hz", flush=True)
    return {"f_carrier_hz": f_carrier, "offset_hz": floats(OFFSETS_HZ), "l_dbc_hz": floats(l_dbc),
            "isf_rms": float(np.mean([gamma[node]["rms"] for node in STAGE_NODES])),
            "isf": gamma, "q_max_c": q_max, "k_i_hz_per_a": k_i, "i_ctl_a": i_ctl, "mirror": mirror,
            "by_device": {device: floats(10 * np.log10(value)) for device, value in by_device.items()},
            "by_source": {group: floats(10 * np.log10(value)) for group, value in by_group.items()}}


# ---- lock points ---------------------------------------------------------------------------

def label_of(n_ratio):
    return "n" + f"{n_ratio:g}".replace(".", "p")


def noise_points(corner, locks):
    """Control-node and ring noise at each lock point ({N: (band, code, cp_trim)}): {N: point}."""
    labels = {n: label_of(n) for n in locks}
    ictl = ictl_noise(corner, {labels[n]: lock for n, lock in locks.items()})
    ring = ring_noise(corner, {labels[n]: (locks[n][0], ictl[labels[n]]["i_ctl_a"]) for n in locks})
    return {n: {"band": band, "code": code, "cp_trim": trim, "ring": ring[labels[n]], "ictl": ictl[labels[n]]}
            for n, (band, code, trim) in locks.items()}


def model_entries(point):
    """The model's ring_noise and ictl_noise parameters from one point."""
    ring, ictl = point["ring"], point["ictl"]
    return {"ring_noise": {"f_carrier_hz": float(ring["f_carrier_hz"]), "offset_hz": floats(ring["offset_hz"]),
                           "l_dbc_hz": floats(ring["l_dbc_hz"])},
            "ictl_noise": {"freq_hz": floats(ictl["freq_hz"]), "a2_per_hz": floats(ictl["a2_per_hz"])}}


def points_for(n_ratio, measured, reach=1.0):
    """The measured N whose noise stands for n_ratio: the nearest, or both neighbours when it lies
    halfway between them, and then the caller takes the worse. No point within reach is an error."""
    distance = {float(n): abs(float(n) - n_ratio) for n in measured}
    if not distance:
        raise ValueError("no noise points measured")
    nearest = min(distance.values())
    if nearest > reach + 1e-9:
        raise ValueError(f"no noise point within {reach:g} of N {n_ratio:g} (measured at {sorted(distance)})")
    return sorted(n for n, value in distance.items() if value < nearest + 1e-9)


# ---- jitter by source against the budget ------------------------------------------------------

# ps rms, 10 kHz to 25 MHz (Purtick architecture, Budgets); the pump has no line of its own
BUDGET_PS = {"ring stages": 2.5, "ring input diode": 3.5, "ring sink": 4.5,
             "R_p and R_d": 1.0, "V-to-I devices": 1.5, "DAC": 1.0, "bias mirrors": 1.7, "vref": 1.0, "pump": None}
GROUP_BUDGET_PS = {"ring": 6.0, "control node": 3.0}


def split_jitter(frequency, density, source_frequency, sources, band=JITTER_BAND):
    """Jitter (s) of each source, from a closed-loop time-error density (s^2/Hz) split in
    proportion to the sources' open-loop PSDs (any one unit, on source_frequency)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    log_f = np.log10(frequency)
    parts = {name: 10 ** np.interp(log_f, np.log10(source_frequency), np.log10(np.maximum(value, 1e-300)))
             for name, value in sources.items()}
    total = sum(parts.values())
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the density does not cover the jitter band")
    return {name: math.sqrt(np.trapezoid((density * part / total)[inside], frequency[inside]))
            for name, part in parts.items()}


def source_jitter(point, ring_density, ictl_density):
    """Jitter (s) of each ring group and control-node source at one point, from the loop's
    closed-loop densities of the ring and the control node ((frequency, s^2/Hz) each)."""
    ring, ictl = point["ring"], point["ictl"]
    result = split_jitter(*ring_density, ring["offset_hz"],
                          {name: 10 ** (np.asarray(value) / 10) for name, value in ring["by_source"].items()})
    result.update(split_jitter(*ictl_density, ictl["freq_hz"],
                               {name: np.asarray(value) for name, value in ictl["by_source"].items()}))
    return result


def budget_lines(jitter, total):
    """Lines of the jitter by source (s) against its budget, each with its share of the total
    variance; a source over its budget says so."""
    lines = []
    groups = {"ring": [name for name in jitter if name.startswith("ring ")],
              "control node": [name for name in jitter if name in CONTROL_SOURCES]}
    for group, names in groups.items():
        value = math.sqrt(sum(jitter[name] ** 2 for name in names))
        lines.append(line_of(group, value, GROUP_BUDGET_PS[group], total))
        lines += ["  " + line_of(name, jitter[name], BUDGET_PS.get(name), total) for name in names]
    return lines


def line_of(name, value, budget, total):
    share = (value / total) ** 2 * 100
    text = f"{name:<18} {value * 1e12:6.2f} ps, {share:4.1f} % of the variance"
    if budget is None:
        return text + ", no budget line"
    return text + f", budget {budget:g} ps" + (" (over)" if value * 1e12 > budget else "")


# ---- quick closed-loop estimate ------------------------------------------------------------

def integrated_jitter(frequency, phase_psd, f_carrier, band=JITTER_BAND):
    """rms jitter (s) of a single-sided phase PSD (rad^2/Hz) integrated over the band in log f."""
    frequency = np.asarray(frequency, dtype=float)
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    psd = 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(phase_psd))
    variance = np.trapezoid(psd * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def closed_loop_jitter(ring, ictl, f_carrier=None, f_c=F_CROSSOVER):
    """Jitter by source with a first-order loop: high-pass on the ring, low-pass on ictl."""
    f_carrier = f_carrier or ring["f_carrier_hz"]
    offsets = np.asarray(ring["offset_hz"])
    high_pass = offsets ** 2 / (offsets ** 2 + f_c ** 2)
    result = {}
    for group, l_dbc in ring["by_source"].items():
        psd = 2 * 10 ** (np.asarray(l_dbc) / 10) * high_pass
        result[group] = integrated_jitter(offsets, psd, f_carrier)
    frequency = np.asarray(ictl["freq_hz"])
    for source, current in ictl["by_source"].items():
        psd = ring["k_i_hz_per_a"] ** 2 * np.asarray(current) / (frequency ** 2 + f_c ** 2)
        result[source] = integrated_jitter(frequency, np.maximum(psd, 1e-60), f_carrier)
    return result


def main():
    """Both estimates at one lock point, under signoff's environment: BAND CODE CP_TRIM."""
    corner = loop.Corner()
    if len(sys.argv) != 4:
        raise SystemExit("usage: noise.py BAND CODE CP_TRIM")
    band, code, trim = (int(value) for value in sys.argv[1:4])
    point = noise_points(corner, {0.0: (band, code, trim)})[0.0]
    jitter = closed_loop_jitter(point["ring"], point["ictl"])
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    print(f"jitter estimate, 10 kHz to 25 MHz, first-order loop at f_c 1 MHz: {total * 1e12:.2f} ps")
    for line in budget_lines(jitter, total):
        print(line)
    print(f"cpu by run: {', '.join(f'{title} {cpu:.0f} s' for title, cpu in corner.cpu.items())}")
    (corner.folder / "noise.json").write_text(json.dumps(point, indent=1))


if __name__ == "__main__":
    main()
