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
from pathlib import Path
from string import Template

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import figures as measure  # noqa: E402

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
KICK_START = 60e-9              # the ring within 0.3 % of its settled frequency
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
# 40 ns read 6.7 % fast. Each frequency is fitted to its settling over the window instead.
GAIN_FIT = (20e-9, 50e-9)
GAIN_STOP = GAIN_FIT[1]
ISF_AGREEMENT = 0.15            # control-node kicks against K_i

# quick closed-loop estimate
F_CROSSOVER = 1e6
JITTER_BAND = (1e4, 25e6)

GROUPS = {"bias": "bias", "dac": "dac", "vtoi": "vtoi", "cp": "pump", "pfd": "pump", "bbpd": "pump"}
ICTL_BLOCKS = ("bias", "dac", "vtoi", "pump")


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


def ring_start(vdd, copies):
    return " ".join(f"v(x{copy}.xring.n1)=0 v(x{copy}.xring.n2)={vdd:.4g} v(x{copy}.xring.n3)=0"
                    for copy in copies)


# ---- control node --------------------------------------------------------------------------

OPERATING_POINT = ["i(vsense)", "v(ictl)", "v(vp)", "v(xictl.vref)"]


def control_node(corner, band, code, cp_trim, title):
    """Operating point and `.noise` of the control node's sources into the stopped ring's input."""
    vdd = corner.vdd
    lines = (levels("code", 10, code, vdd, True) + levels("trim", 5, cp_trim, vdd, True)
             + levels("band", 4, band, vdd, False)
             + ["Ven_n en_n 0 0", f"Vpfd_en_n pfd_en_n 0 {vdd:.4g}"])
    text = fill("ictl.sp", title=title, levels="\n".join(lines), per_decade=PER_DECADE,
                f_low=f"{F_LOW:g}", f_high=f"{F_HIGH:g}", operating_point=" ".join(OPERATING_POINT),
                **common(corner))
    data = run(corner, title, text, OPERATING_POINT)
    point = {name: float(data[name][0]) for name in OPERATING_POINT}
    return point, noise_table(corner.folder / f"{title}_noise.dat")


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


def block_of(path):
    """Source block of a device path in the control-node deck, None for the ring and the sense."""
    parts = path.split(".")
    if parts[0] == "xictl" and len(parts) > 1:
        if parts[1].startswith("xd_code"):
            return "dac"
        if parts[1] == "xd_en":
            return "bias"
        return GROUPS.get(parts[1][1:])
    if parts[0] == "xdetectors":
        return "pump"
    return None


def current_by_block(frequency, devices, sense_ohms=1.0):
    """Current PSD (A^2/Hz) of each source block from the devices' output densities."""
    blocks = {block: np.zeros(len(frequency)) for block in ICTL_BLOCKS}
    for path, (total, _) in devices.items():
        block = block_of(path)
        if block is not None:
            blocks[block] += total / sense_ohms ** 2
    for block, value in blocks.items():
        if not np.any(value > 0):
            raise ValueError(f"no noise from block {block}: the deck's device names have changed")
    return blocks


def ictl_noise(corner, band, code, cp_trim):
    """Current noise into the ring's control node from pump, V-to-I, DAC and bias at lock."""
    title = f"noise_ictl_b{band}_c{code}"
    point, (frequency, devices) = control_node(corner, band, code, cp_trim, title)
    blocks = current_by_block(frequency, devices)
    total = sum(blocks.values())
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise ValueError(f"{title}: control-node noise is not positive and finite")
    print(f"control node: I_ctl {point['i(vsense)'] * 1e6:.3f} uA, V(ictl) {point['v(ictl)']:.4f} V, "
          f"noise at 1 MHz {math.sqrt(np.interp(6, np.log10(frequency), total)) * 1e12:.3g} pA/rtHz",
          flush=True)
    return {"freq_hz": list(map(float, frequency)), "a2_per_hz": list(map(float, total)),
            "by_block": {block: list(map(float, value)) for block, value in blocks.items()},
            "i_ctl_a": point["i(vsense)"]}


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


def ring_gain(corner, band, i_ctl):
    """Settled frequency at the lock current and K_i = df/dI_ctl from a step either side."""
    title = f"noise_gain_b{band}"
    currents = {"low": i_ctl * (1 - GAIN_STEP), "mid": i_ctl, "high": i_ctl * (1 + GAIN_STEP)}
    text = fill("ring_gain.sp", title=title, band_levels="\n".join(levels("band", 4, band, corner.vdd, True)),
                i_low=f"{currents['low']:.6e}", i_mid=f"{currents['mid']:.6e}",
                i_high=f"{currents['high']:.6e}", start=ring_start(corner.vdd, ("low", "mid", "high")),
                stop=f"{GAIN_STOP:.4e}", max_step=f"{MAX_STEP:.3g}", **common(corner))
    names = ["v(vco_low)", "v(vco_mid)", "v(vco_high)"]
    data = run(corner, title, text, names)
    frequency = {}
    for key, name in zip(currents, names):
        edges = measure.crossings(data["time"], data[name], corner.vdd / 2, "rise")
        try:
            frequency[key] = settled_frequency(edges, 0.0, GAIN_FIT[0], GAIN_FIT[1])[0]
        except ValueError as error:
            raise ValueError(f"{title}, {name}: {error}") from error
    k_i = (frequency["high"] - frequency["low"]) / (currents["high"] - currents["low"])
    if k_i <= 0:
        raise ValueError(f"{title}: ring gain {k_i:.3g} Hz/A is not positive")
    return frequency["mid"], k_i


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


def impulse_sensitivity(corner, band, i_ctl, period):
    """Phase shift per unit charge (rad/C) at each node, against the phase of the reference ring."""
    title = f"noise_isf_b{band}"
    times, spacing = kick_times(period)
    stop = times[-1] + spacing
    slots = {"n1": times, "n2": times, "n3": times, "vgnd": times[0::2], "ictl": times[0::4]}
    charges = {node: ICTL_KICK_CHARGE if node == "ictl" else KICK_CHARGE for node in ISF_NODES}
    record = (["v(vco_ref)"] + [f"v(vco_{node})" for node in ISF_NODES]
              + [f"v(xref.xring.{node})" for node in ("n1", "n2", "n3", "vgnd")] + ["v(ictl_ref)"])
    kicks = {f"kick_{node}": kick_source(slots[node], charges[node]) for node in ISF_NODES}
    text = fill("isf.sp", title=title, band_levels="\n".join(levels("band", 4, band, corner.vdd, False)),
                i_ctl=f"{i_ctl:.6e}", start=ring_start(corner.vdd, ("ref",) + ISF_NODES),
                stop=f"{stop:.6e}", max_step=f"{MAX_STEP:.3g}", record=" ".join(record), **kicks,
                **common(corner))
    data = run(corner, title, text, record)

    def edges(name):
        return measure.crossings(data["time"], data[name], corner.vdd / 2, "rise")

    # A copy's last edge can fall either side of the record's end (one at ss_hot did), so the
    # reference stops a period short and each copy at the edge that pairs with its last one.
    reference = edges("v(vco_ref)")
    reference = reference[reference < stop - period]
    sensitivity = {}
    for node in ISF_NODES:
        kicked = edges(f"v(vco_{node})")
        kicked = kicked[kicked < reference[-1] + period / 2]
        phases, shifts = phase_steps(reference, kicked, slots[node], stop)
        sensitivity[node] = (phases, shifts / charges[node])

    # node voltages over the last whole cycle of the reference, for the frozen bias points
    last = reference[-2]
    period_last = reference[-1] - reference[-2]
    grid = np.arange(BIAS_PHASES) / BIAS_PHASES
    bias = {"phase": grid}
    for node in ("n1", "n2", "n3", "vgnd"):
        bias[node] = np.interp(last + grid * period_last, data["time"], data[f"v(xref.xring.{node})"])
    bias["ictl"] = np.interp(last + grid * period_last, data["time"], data["v(ictl_ref)"])
    return sensitivity, bias


# ---- ring: device noise at frozen bias points ------------------------------------------------

def frozen_noise(corner, band, bias):
    """Output densities of every ring device into each held node at each bias point.

    Returns frequency and {node: array (phase, vector)} with the vector names.
    """
    title = f"noise_frozen_b{band}"
    points = []
    for index in range(BIAS_PHASES):
        for node in ISF_NODES:
            points.append(f"alter vhold_{node} dc = {bias[node][index]:.6f}")
        for node in ISF_NODES:
            target = "ictl" if node == "ictl" else f"xring.{node}"
            points += [f"noise v(hold_{node}, {target}) vhold_ictl dec {PER_DECADE} {F_LOW:g} {FROZEN_F_HIGH:g} 1",
                       "setplot noise1",
                       f"wrdata {title}_{index}_{node}.dat all",
                       "destroy all"]
    holds = [f"i(vhold_{node})" for node in ISF_NODES]
    text = fill("frozen.sp", title=title, band_levels="\n".join(levels("band", 4, band, corner.vdd, False)),
                points="\n".join(points), holds=" ".join(holds), **common(corner))
    run(corner, title, text, holds)
    spectra = {}
    frequency = None
    for node in ISF_NODES:
        tables = []
        for index in range(BIAS_PHASES):
            grid, devices = noise_table(corner.folder / f"{title}_{index}_{node}.dat")
            if frequency is None:
                frequency = grid
            elif len(grid) != len(frequency) or not np.allclose(grid, frequency):
                raise ValueError(f"{title}: frequency grids differ")
            tables.append(devices)
        spectra[node] = tables
    return frequency, spectra


def device_terminals(netlist):
    """Drain and source of each transistor of the ring subcircuit: name -> (drain, source)."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ring .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"{netlist}: no ring subcircuit")
    terminals = {}
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5]:
            terminals[words[0].lower()] = (words[1].lower(), words[3].lower())
    return terminals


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


def sink_mirror(netlist):
    """I_sink/I_ctl from the sizes of the ring's sink and input diode."""
    text = Path(netlist).read_text()

    def size(name):
        match = re.search(rf"^{name}\s.*$", text, re.M | re.I)
        if not match:
            raise ValueError(f"{netlist}: no {name} in the ring")
        line = match.group(0)
        width = float(re.search(r"\bw=([\d.]+)", line).group(1))
        multiple = re.search(r"\bm=(\d+)", line)
        return width * (int(multiple.group(1)) if multiple else 1)

    return size("xsink") / size("xdiode")


def ring_noise(corner, band, i_ctl):
    """Open-loop phase noise of the ring at the lock band, fed the sources' current at lock."""
    f_carrier, k_i = ring_gain(corner, band, i_ctl)
    period = 1 / f_carrier
    sensitivity, bias = impulse_sensitivity(corner, band, i_ctl, period)
    frequency, spectra = frozen_noise(corner, band, bias)

    # sensitivities on the bias phases
    grid = bias["phase"]
    h = {node: resample(*sensitivity[node], grid) for node in ISF_NODES}

    # device spectra, white at the carrier and flicker at each offset
    terminals = device_terminals(corner.netlist)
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
        raise ValueError(f"ring devices without noise output: {sorted(missing)}")
    by_device = combine(OFFSETS_HZ, h, grid, white, flicker, signs)
    total = sum(by_device.values())

    q_max = sink_mirror(corner.netlist) * i_ctl / (3 * f_carrier)
    gamma = {}
    for node in ISF_NODES:
        dc, rms = isf_statistics(sensitivity[node][0], sensitivity[node][1] * q_max)
        gamma[node] = {"dc": dc, "rms": rms}
    # A slow control-node response cut short by the next kick would read low here.
    agreement = np.mean(sensitivity["ictl"][1]) / (2 * math.pi * k_i)
    if not 1 - ISF_AGREEMENT < agreement < 1 + ISF_AGREEMENT:
        raise ValueError(f"control-node kicks give {agreement:.2f} of the ring's gain: kicks not settled")
    l_dbc = 10 * np.log10(total)
    at_1mhz = float(np.interp(6, np.log10(OFFSETS_HZ), l_dbc))
    print(f"ring: f0 {f_carrier / 1e9:.4f} GHz, I_ctl {i_ctl * 1e6:.3f} uA, K_i {k_i / 1e12:.3f} MHz/uA, "
          f"control-node kicks at {agreement:.3f} of K_i, L(1 MHz) {at_1mhz:.2f} dBc/Hz", flush=True)
    return {"f_carrier_hz": f_carrier, "offset_hz": list(map(float, OFFSETS_HZ)),
            "l_dbc_hz": list(map(float, l_dbc)),
            "isf_rms": float(np.mean([gamma[node]["rms"] for node in STAGE_NODES])),
            "isf": gamma, "q_max_c": q_max, "k_i_hz_per_a": k_i, "i_ctl_a": i_ctl,
            "by_device": {device: list(map(float, 10 * np.log10(value))) for device, value in by_device.items()}}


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
    for device, l_dbc in ring["by_device"].items():
        psd = 2 * 10 ** (np.asarray(l_dbc) / 10) * high_pass
        result[f"ring.{device}"] = integrated_jitter(offsets, psd, f_carrier)
    frequency = np.asarray(ictl["freq_hz"])
    for block, current in ictl["by_block"].items():
        psd = ring["k_i_hz_per_a"] ** 2 * np.asarray(current) / (frequency ** 2 + f_c ** 2)
        result[f"ictl.{block}"] = integrated_jitter(frequency, np.maximum(psd, 1e-60), f_carrier)
    return result


RING_GROUPS = {"xdiode": "input diode", "xsink": "sink"}


def by_source(ring, ictl):
    """Open-loop L(f) (dBc/Hz) of the ring's device groups and of each control-node block."""
    offsets = np.asarray(ring["offset_hz"])
    groups = {}
    for device, l_dbc in ring["by_device"].items():
        name = RING_GROUPS.get(device, "stages")
        groups[f"ring {name}"] = groups.get(f"ring {name}", 0) + 10 ** (np.asarray(l_dbc) / 10)
    frequency = np.asarray(ictl["freq_hz"])
    for block, current in ictl["by_block"].items():
        l_ratio = ring["k_i_hz_per_a"] ** 2 * np.asarray(current) / (2 * frequency ** 2)
        groups[f"control node {block}"] = 10 ** np.interp(np.log10(offsets), np.log10(frequency),
                                                          np.log10(np.maximum(l_ratio, 1e-30)))
    return offsets, {name: 10 * np.log10(value) for name, value in groups.items()}


def plot(ring, ictl, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, groups = by_source(ring, ictl)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(offsets, ring["l_dbc_hz"], color="black", linewidth=2, label="ring, all devices")
    for name, l_dbc in groups.items():
        if np.max(l_dbc) > -200:
            axes.semilogx(offsets, l_dbc, linewidth=1, label=name)
    budget = -94 - 20 * math.log10(1e9 / ring["f_carrier_hz"])
    axes.plot([1e6], [budget], marker="v", color="red", linestyle="none", label="ring share at 1 MHz")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-160, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f), open loop (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner_name}, {ring['f_carrier_hz'] / 1e9:.3f} GHz (estimate)",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    """Both estimates at one lock point, under signoff's environment: BAND CODE CP_TRIM [PLOT]."""
    corner = loop.Corner()
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: noise.py BAND CODE CP_TRIM [PLOT.png]")
    band, code, trim = (int(value) for value in sys.argv[1:4])
    ictl = ictl_noise(corner, band, code, trim)
    ring = ring_noise(corner, band, ictl["i_ctl_a"])
    jitter = closed_loop_jitter(ring, ictl)
    for name, value in sorted(jitter.items(), key=lambda item: -item[1]):
        if value > 0.05e-12:
            print(f"jitter estimate {name}: {value * 1e12:.2f} ps")
    ring_total = math.sqrt(sum(v ** 2 for k, v in jitter.items() if k.startswith("ring")))
    ictl_total = math.sqrt(sum(v ** 2 for k, v in jitter.items() if k.startswith("ictl")))
    print(f"jitter estimate: ring {ring_total * 1e12:.2f} ps, control node {ictl_total * 1e12:.2f} ps, "
          f"together {math.hypot(ring_total, ictl_total) * 1e12:.2f} ps, 10 kHz to 25 MHz, f_c 1 MHz")
    print(f"cpu by run: {', '.join(f'{title} {cpu:.0f} s' for title, cpu in corner.cpu.items())}")
    (corner.folder / "noise.json").write_text(json.dumps({"ring": ring, "ictl": ictl}, indent=1))
    if len(sys.argv) == 5:
        plot(ring, ictl, corner.name, sys.argv[4])


if __name__ == "__main__":
    main()
