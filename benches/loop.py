"""Runs of the loop bench: the two-run form at one corner, the whole transistor loop (make loop),
their decks and the comparisons with the model. benches/model.py runs them as its loop bench."""

import contextlib
import itertools
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import figures as measure, waveforms  # noqa: E402
from measure.vcd import bus_record, read_vcd  # noqa: E402
from model import design  # noqa: E402
from model.mash import mash111_ratios  # noqa: E402

COSIM = ROOT / "build" / "cosim"
BLOCKS = ("bias", "pfd", "cp", "vtoi", "bbpd", "dac", "ring", "divider", "tap", "outbuf")

N_INTEGER = 18.0
N_FRACTIONAL = 16.38
FRAC_BITS = 20

# open run, seconds: each count starts 300 ns after its code is applied
TRIM_CODES = (256, 768)
TRIM_DEFAULT = 16
FIRST_COUNT = (200e-9, 300e-9)
SECOND_CODE = 300e-9
SECOND_COUNT = (620e-9, 720e-9)
OPEN_COUNT = (300e-9, 400e-9)    # each code held from the start in its own open run

# fit run: the oscillator core alone at fixed codes, run beside the open runs
FIT_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
FIT_COUNT = (60e-9, 120e-9)
# the model's band table is read at these codes
TABLE_CODES = (0, 256, 512, 768, 1023)

# settle run
PRESET_PHASE_ERROR = 1.5e-9      # feedback late by this much at loop closure
SETTLE_CLOSURE = 200e-9
SETTLE_TIME = 4e-6               # closed loop before the judged window
JUDGED_WINDOW = 2e-6
FREQ_WINDOW = 1e-6
ACQUISITION_MEAN = 0.5e-6        # code trajectory, mean over this span
# integ samples late at the next div edge, 13 or more VCO cycles on
LATE_SAMPLE = 14e-9

# confirm run: open at the settled code, then closed from a small offset
CONFIRM_OPEN = 300e-9            # the closed runs stop here to place their first reference edge
PLACEMENT_WINDOW = 120e-9        # divider edges fitted before that stop
PLACEMENT_EDGES = 5
PLACEMENT_MARGIN = 1e-9          # closure at least this long after the stop
CONFIRM_OFFSET = 300e-12         # feedback late by this much
CONFIRM_CYCLES = 10

# step runs of the model comparison, integer N at tt: closed at the lock point in tracking gear
STEP = 200e-12                   # reference later by this much
STEP_CLOSED = 300e-9             # closed before the step
STEP_AFTER = 0.5e-6
STEP_CODE_LIMIT = 4              # LSB the code may move between closure and the step
PHASE_MARGIN = 30e-12            # a cycle judges the pump and detector beyond this offset

# whole transistor loop (make loop)
WHOLE_SETTLE_TIME = 3.2e-6
WHOLE_CLOSURE_LEAD = 80e-9

BAND_SWEEP_START = 100e-9        # the first band of each run also holds the ring's start
BAND_SWEEP_STEP = 40e-9
BAND_SWEEP_RUNS = 2
# The co-simulated logic resets on an edge of rst_n, so it starts high and pulses low.
RESET_PULSE = [(0, 1), (5e-9, 0), (60e-9, 1)]
EDGE = 60e-12                    # bench source edges
COSIM_DELAY = 200e-12
RING_SENSE = 1e4                 # V/A of the behavioural ring's current sense
YIELD_NICE = 5
# Decks that start from their own operating point: 100 GOhm on every node gives the divider's
# undriven dynamic nodes a DC value, and gmin at 1 fS lets true gmin stepping finish where the
# default 1 pS left the ff_cold confirm deck to ngspice's transient operating point.
OPERATING_POINT = "rshunt=1e11 gmin=1e-15"
SIMULATIONS = 2


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop bench: {name} is not set; run it through signoff")
    return value


class Corner:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.folder = Path(env("SIGNOFF_DIR"))
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        # signoff refuses figures unless the netlist is read: check it has every block
        text = Path(self.netlist).read_text()
        for block in BLOCKS:
            if f".subckt {block} " not in text:
                raise SystemExit(f"loop bench: block {block} missing from {self.netlist}")
        self.cpu = {}
        self.whole = {}           # simulated seconds of each whole-deck run
        # signoff gives a command bench one core, so a bench runs two simulations at a time
        self.slots = Slots(SIMULATIONS)
        # Title prefixes of the runs on the sign-off's longest chain, the loop bench's integer
        # case at tt. Every other run of every bench yields the processor to them (nice).
        self.critical = ()


class Slots:
    """At most `count` simulations at a time; a waiting run on the critical chain goes first,
    the others in the order they asked."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.changed = threading.Condition()

    @contextlib.contextmanager
    def taken(self, urgent):
        with self.changed:
            ticket = (0 if urgent else 1, next(self.tickets))
            self.waiting.append(ticket)
            while self.free == 0 or min(self.waiting) != ticket:
                self.changed.wait()
            self.waiting.remove(ticket)
            self.free -= 1
        try:
            yield
        finally:
            with self.changed:
                self.free += 1
                self.changed.notify_all()


# ---- stimulus -----------------------------------------------------------------------------

def bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in reversed(range(width))]


def pwl_levels(levels, vdd):
    """PWL text for a logic level held from 0 and changed at the given times: [(time, level), ...]."""
    points = [f"0 {vdd * levels[0][1]:.4g}"]
    for when, level in levels[1:]:
        before = points[-1].split()[1]
        points.append(f"{when:.6e} {before}")
        points.append(f"{when + EDGE:.6e} {vdd * level:.4g}")
    return "PWL(" + " ".join(points) + ")"


class Stimulus:
    """Logic levels of the bench, each a list of (time, level) with the first at t = 0."""

    def __init__(self):
        self.analog = {}      # inverted bits straight into purtick_analog's drivers
        self.logic = {}       # inputs of the co-simulated logic

    def analog_bus(self, name, width, schedule):
        for position, bit in enumerate(reversed(range(width))):
            levels = [(when, 1 - bits(value, width)[position]) for when, value in schedule]
            self.analog[f"{name}_n{bit}"] = levels

    def logic_bus(self, name, width, schedule):
        for position, bit in enumerate(reversed(range(width))):
            self.logic[f"{name}{bit}"] = [(when, bits(value, width)[position]) for when, value in schedule]


def loop_stimulus(band, n_int, frac, trim, preset, ki, closure, track=False):
    """Sequencer stand-ins for one run: pfd and integral path off until closure (None: never).

    With track the loop closes straight into tracking gear, as integ's loop-state override does.
    """
    stimulus = Stimulus()
    stimulus.analog_bus("band", 4, [(0, band)])
    stimulus.analog_bus("trim", 5, trim)
    stimulus.analog["en_n"] = [(0, 0)]
    stimulus.logic_bus("n_int", 5, [(0, n_int)])
    stimulus.logic_bus("preset", 10, preset)
    stimulus.logic_bus("frac", 20, [(0, frac)])
    stimulus.logic_bus("ki", 8, [(0, ki)])
    stimulus.logic["rst_n"] = RESET_PULSE
    stimulus.logic["freeze"] = [(0, 0)]
    stimulus.logic["track"] = [(0, int(track))]
    if closure is None:
        stimulus.analog["pfd_en_n"] = [(0, 1)]
        stimulus.logic["closed"] = [(0, 0)]
        stimulus.logic["frac_en"] = [(0, 0)]
    else:
        stimulus.analog["pfd_en_n"] = [(0, 1), (closure, 0)]
        stimulus.logic["closed"] = [(0, 0), (closure, 1)]
        stimulus.logic["frac_en"] = [(0, 0), (closure, 1)] if frac else [(0, 0)]
    return stimulus


LOGIC_INPUTS = (["div_clk", "late", "rst_n", "closed", "freeze", "frac_en", "track"]
                + [f"n_int{b}" for b in reversed(range(5))]
                + [f"frac{b}" for b in reversed(range(20))]
                + [f"preset{b}" for b in reversed(range(10))]
                + [f"ki{b}" for b in reversed(range(8))])
LOGIC_OUTPUTS = [f"code{b}" for b in reversed(range(10))] + [f"ratio{b}" for b in reversed(range(5))] + ["gear_high"]
CODE_NODES = [f"d_code{b}" for b in reversed(range(10))]
RATIO_NODES = [f"d_ratio{b}" for b in reversed(range(5))]


def inverted_name(name):
    """Analog node of a bridged logic output: code9 -> code_n9, div -> div_n."""
    stem = name.rstrip("0123456789")
    return f"{stem}_n{name[len(stem):]}"


def cosim_lines(stimulus, vdd, library, outputs, bridged, events=()):
    """The co-simulated logic, its bridges and the bench sources of its inputs.

    `events` are digital nodes that enter ahead of the logic's own inputs without a bridge.
    """
    lines = ["* co-simulated logic"]
    sources = []
    analog_in = []
    for name in LOGIC_INPUTS:
        if name in ("div_clk", "late"):
            analog_in.append(name)
            continue
        levels = stimulus.logic[name]
        if len(levels) == 1:
            analog_in.append("logic_one" if levels[0][1] else "logic_zero")
        else:
            sources.append(f"Vlogic_{name} src_{name} 0 {pwl_levels(levels, vdd)}")
            analog_in.append(f"src_{name}")
    lines.append(f"Vlogic_one logic_one 0 {vdd}")
    lines.append("Vlogic_zero logic_zero 0 0")
    lines += sources
    digital_in = ["d_" + name for name in LOGIC_INPUTS]
    lines.append(f"Ainbridge [{' '.join(analog_in)}] [{' '.join(digital_in)}] inbridge")
    lines.append(f".model inbridge adc_bridge(in_low={vdd * 0.5:.4g} in_high={vdd * 0.5:.4g} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f"Alogic [{' '.join(list(events) + digital_in)}] [{' '.join('d_' + n for n in outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation="{library}" delay={COSIM_DELAY:.3g}')
    # the drivers invert, so the bridge presents each output bit inverted
    for name in bridged:
        lines.append(f"Ainv_{name} d_{name} d_{name}_n inverter")
    lines.append(".model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12)")
    lines.append(f"Aoutbridge [{' '.join(f'd_{n}_n' for n in bridged)}] "
                 f"[{' '.join(inverted_name(n) for n in bridged)}] outbridge")
    lines.append(f".model outbridge dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
                 "t_rise=50e-12 t_fall=50e-12)")
    return lines


def stimulus_sources(stimulus, vdd):
    return [f"V{node} {node} 0 {pwl_levels(levels, vdd)}" for node, levels in stimulus.analog.items()]


def reference_source(corner, first_edge, step=None):
    """50 MHz reference from first_edge on, held low before; None holds it low throughout.

    With step = (time, delay, stop) every edge from `time` on comes `delay` later, written as a
    PWL up to `stop`. Both runs of a step comparison use this form, so that they differ only by
    the step.
    """
    if first_edge is None:
        return "Vref ref_src 0 0"
    half = design.T_REF / 2
    if step is None:
        return (f"Vref ref_src 0 PULSE(0 {corner.vdd} {first_edge - EDGE / 2:.6e} "
                f"{EDGE:.3e} {EDGE:.3e} {half - EDGE:.6e} {design.T_REF:.6e})")
    at, delay, stop = step
    points = ["0 0"]
    rise = first_edge
    while rise - EDGE / 2 < stop:
        shifted = rise + (delay if rise >= at else 0.0)
        for edge, low, high in ((shifted, 0, corner.vdd), (shifted + half, corner.vdd, 0)):
            points.append(f"{edge - EDGE / 2:.6e} {low:.4g}")
            points.append(f"{edge + EDGE / 2:.6e} {high:.4g}")
        rise += design.T_REF
    return "Vref ref_src 0 PWL(" + " ".join(points) + ")"


# ---- decks --------------------------------------------------------------------------------

def deck(corner, title, body, stop, record, vcd_nodes=(), max_step=20e-12, options="", pause=()):
    lines = [f"* Purtick loop bench: {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'purtick_analog.spice'}",
             f".options num_threads=1 method=trap {options}".rstrip(),
             "",
             f"Vsupply vdd 0 {corner.vdd}"]
    lines += body
    lines += ["",
              ".control",
              "set num_threads=1",
              "set xtrtol=7"]
    if pause:
        lines.append(f"stop when time > {pause[0]:.6e}")
    lines.append(f"tran 20p {stop:.6e} 0 {max_step:.3g}")
    if pause:
        lines += list(pause[1]) + ["delete all", "resume"]
    lines.append(f"wrdata {title}.dat {' '.join(record)}")
    if vcd_nodes:
        lines.append(f"eprvcd {' '.join(vcd_nodes)} > {title}.vcd")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


WHOLE_RECORD = ["v(xtop.vco)", "v(ref_clk)", "v(div_clk)", "i(vsupply)", "v(xtop.xdetectors.up)",
                "v(xtop.xdetectors.dn)"]


def whole_deck(corner, title, stimulus, reference_edge, stop, vcd_nodes, step=None, offset=None):
    """The whole transistor IP with its output load, closed around the co-simulated logic.

    The ring is not held: it starts from its operating point. While it sits there nothing clocks
    the divider, tap, pfd and bbpd, whose dynamic nodes then hold only by leakage. A 10 pS shunt
    on every node gives them a DC value, so gmin stepping finds the point in seconds at every
    corner, and moves the ring by about 5 ppm.

    With an offset the run places its own first reference edge that far ahead of a divider edge
    at CONFIRM_OPEN (placement_control), and reference_edge is only the schedule's nominal start.
    """
    body = ["",
            "* reference",
            reference_source(corner, reference_edge, step),
            "Rref ref_src ref_clk 100",
            "",
            "* the IP with its output load",
            "Xtop vdd 0 ref_clk",
            "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
            "+ ratio_n4 ratio_n3 ratio_n2 ratio_n1 ratio_n0",
            "+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0",
            "+ band_n3 band_n2 band_n1 band_n0",
            "+ pfd_en_n en_n outbuf_en_n div_clk late tap_clk clk_out purtick_analog",
            "Cload clk_out 0 200f",
            "* the logic's outbuf_en, high from lock on: the runs start at the lock point",
            "Voutbuf_en_n outbuf_en_n 0 0",
            "",
            "* bench stand-ins for the sequencer's outputs"]
    body += stimulus_sources(stimulus, corner.vdd)
    body += [""] + cosim_lines(stimulus, corner.vdd, COSIM / "purtick_cosim.so", LOGIC_OUTPUTS,
                               LOGIC_OUTPUTS[:15])
    pause = ()
    if offset is not None:
        pause = (CONFIRM_OPEN, placement_control(body, corner.vdd, CONFIRM_OPEN, offset, reference_edge))
    return deck(corner, title, body, stop, WHOLE_RECORD, vcd_nodes, options=OPERATING_POINT, pause=pause)


SOURCE = re.compile(r"^(V\S+)\s+\S+\s+\S+\s+(PWL|PULSE)\((.*)\)\s*$", re.IGNORECASE)
PLACED = re.compile(r"^first_reference\s*=\s*(\S+)\s*$", re.MULTILINE)


def placement_control(lines, vdd, stop_at, offset, nominal):
    """Control lines that place the first reference edge from the run's own divider edges.

    The run pauses at stop_at, fits a line to the divider's first PLACEMENT_EDGES rising edges
    of the PLACEMENT_WINDOW before it, and takes the first edge the line predicts at least
    CLOSURE_LEAD and PLACEMENT_MARGIN after the pause. The first reference edge goes `offset`
    ahead of that edge. Every source that changes after the pause was written for a first edge
    at `nominal`, and its later times move by the difference. The times are moved as vectors:
    the control language's text substitution keeps six digits, a picosecond at 1 us.
    """
    vdd_half = vdd / 2
    control = [f"meas tran placed_edge{k} when v(div_clk)={vdd_half:.4g} rise={k + 1} "
               f"td={stop_at - PLACEMENT_WINDOW:.6e}" for k in range(PLACEMENT_EDGES)]
    control.append(f"let placed_edges = vector({PLACEMENT_EDGES})")
    control += [f"let placed_edges[{k}] = placed_edge{k}" for k in range(PLACEMENT_EDGES)]
    control += [f"let placed_index = vector({PLACEMENT_EDGES}) - {(PLACEMENT_EDGES - 1) / 2:g}",
                "let placed_mean = mean(placed_edges)",
                "let placed_period = mean(placed_index * (placed_edges - placed_mean)) / mean(placed_index * placed_index)",
                f"let placed_next = ceil(({stop_at + CLOSURE_LEAD + PLACEMENT_MARGIN:.6e} - placed_mean) / placed_period)",
                f"let first_reference = placed_mean + placed_next * placed_period - {offset:.6e}",
                f"let placed_shift = first_reference - {nominal:.9e}",
                "set numdgt=15",
                "print first_reference",
                "print placed_period"]
    moved = 0
    for line in lines:
        match = SOURCE.match(line)
        if not match:
            continue
        name, shape, text = match.group(1).lower(), match.group(2).lower(), match.group(3).split()
        values = [float(value) for value in text]
        if shape == "pulse":
            later = [index == 2 and values[2] > stop_at for index in range(len(values))]
        else:
            later = [index % 2 == 0 and values[index] > stop_at for index in range(len(values))]
        if not any(later):
            continue
        moved += 1
        control += [f"compose placed_{name} values {' '.join(text)}",
                    f"compose placed_mask_{name} values {' '.join('1' if flag else '0' for flag in later)}",
                    f"let placed_{name} = placed_{name} + placed_shift * placed_mask_{name}",
                    f"alter @{name}[{shape}] = placed_{name}"]
    if not moved:
        raise ValueError("no source of the deck changes after the pause")
    return control


def placed_reference(corner, title, nominal):
    """The first reference edge that a run placed itself, from its log, checked to lie between the
    pause plus CLOSURE_LEAD and the nominal edge."""
    found = PLACED.findall((corner.folder / f"{title}.log").read_text())
    if len(found) != 1:
        raise SystemExit(f"loop bench: {title} printed {len(found)} placed reference edges, not one")
    first_reference = float(found[0])
    closure = first_reference - CLOSURE_LEAD
    if not (CONFIRM_OPEN < closure and first_reference <= nominal + 1e-12):
        raise SystemExit(f"loop bench: {title} placed its first reference edge at {first_reference:.6e} s, "
                         f"outside {CONFIRM_OPEN + CLOSURE_LEAD:.4e} to {nominal:.6e} s")
    return first_reference


SETTLE_RECORD = ["v(ref_clk)", "v(div_clk)"]


def settle_deck(corner, title, stimulus, curve, reference_edge, stop):
    """Transistor bias, DAC, V-to-I, PFD, pump and detector around a behavioural ring and divider.

    The ring is d_osc reading its input diode's current through the corner's fitted curve and the
    divider is a counter in the co-simulated logic, so the analog step follows the reference edges.
    """
    currents, frequencies = curve
    body = ["",
            "* reference",
            reference_source(corner, reference_edge),
            "Rref ref_src ref_clk 100",
            "",
            "* transistor blocks of the loop",
            "Xictl vdd 0",
            "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
            "+ en_n vp ib_cp en ictl purtick_ictl",
            "Xdetectors vdd 0 ref_clk div_clk",
            "+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 pfd_en_n",
            "+ vp ib_cp late purtick_detectors",
            "",
            "* behavioural ring and divider, fitted at this corner",
            f".include {ROOT / 'benches' / 'ring_events.spice'}",
            f"Xring vdd 0 ictl osc ring_events sense_gain={RING_SENSE:g}",
            ".model ring_curve d_osc(cntl_array=[" + " ".join(f"{i * RING_SENSE:.6f}" for i in currents) + "]",
            "+ freq_array=[" + " ".join(f"{f:.6e}" for f in frequencies) + "]",
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
            "Xd_div vdd 0 div_n div_clk logic_driver",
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
            "* bench stand-ins for the sequencer's outputs"]
    body += stimulus_sources(stimulus, corner.vdd)
    body += [""] + cosim_lines(stimulus, corner.vdd, COSIM / "settle_cosim.so", LOGIC_OUTPUTS + ["div"],
                               LOGIC_OUTPUTS[:10] + ["div"], events=["osc"])
    return deck(corner, title, body, stop, SETTLE_RECORD, CODE_NODES + ["d_gear_high", "osc", "d_late"],
                max_step=0.5e-9)


OSCILLATOR_RECORD = ["v(vco)", "i(vsense)"]


def oscillator_deck(corner, title, band_schedule, code, stop, from_operating_point=False):
    """The oscillator core alone, with one gate standing for the inputs of the divider, tap and
    output buffer.

    It is wired as in purtick_oscillator, with an ammeter between the control-node sources and
    the ring. The ring is held while the operating point settles the bias filter, vref and the
    V-to-I at their true values, and starts at once when n1, held against its input, is released.
    With from_operating_point the ring starts from its operating point with the whole deck's node
    shunt, as the whole deck does.
    """
    vdd = corner.vdd
    stimulus = Stimulus()
    stimulus.analog_bus("band", 4, band_schedule)
    stimulus.analog_bus("code", 10, [(0, code)])
    stimulus.analog["en_n"] = [(0, 0)]
    body = ["Xictl vdd 0",
            "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
            "+ en_n vp ib_cp en ictl_source purtick_ictl",
            "Vsense ictl_source ictl 0",
            "Xd_band3 vdd 0 band_n3 band3 logic_driver",
            "Xd_band2 vdd 0 band_n2 band2 logic_driver",
            "Xd_band1 vdd 0 band_n1 band1 logic_driver",
            "Xd_band0 vdd 0 band_n0 band0 logic_driver",
            "Xring vdd 0 ictl band3 band2 band1 band0 en vco ring",
            "Cw_ictl ictl 0 6f",
            "Cw_en en 0 8f",
            "Cw_vco vco 0 12f",
            "* pump reference load, as the pump's diode-connected PMOS presents it",
            "Xpump_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
            "* input of the divider's first cell, the tap and the output buffer",
            "Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
            "Xload_n vco_load vco 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58"]
    body += stimulus_sources(stimulus, vdd)
    # Held by .ic, the bank's floating plates start elsewhere than in the whole deck, and the
    # ring ran 1,600 ppm fast at 300 ns (note "Open counts on the oscillator core"), so the count
    # that stands in for the whole deck starts from the operating point.
    if not from_operating_point:
        body.append(f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0")
    # At the default tolerance the extracted ring at ff_cold stopped with "timestep too small" at
    # a band change, where the plates of the units switched off start to float. The tighter
    # tolerance runs through and moves the frequency by less than 0.04 %, so runs that change
    # band take it and runs held at one band keep the cheaper default.
    options = "reltol=1e-4" if len(band_schedule) > 1 else ""
    if from_operating_point:
        options += " " + OPERATING_POINT
    return deck(corner, title, body, stop, OSCILLATOR_RECORD, options=options.strip())


TRANSIENT = re.compile(r"^[ \t]*\.?tran[ \t]+\S+[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix (20p, 1.5u, 3meg); units after the suffix are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def transient_stop(text):
    """Stop time of a deck's transient analysis, or None when the deck runs none."""
    stops = TRANSIENT.findall(text)
    if len(stops) > 1:
        raise ValueError(f"the deck runs {len(stops)} transients; one is expected")
    return spice_number(stops[0]) if stops else None


def check_record_end(times, stop, title):
    """A transient must reach its stop time: ngspice writes the record and exits 0 after an abort."""
    if stop is None:
        return
    if len(times) < 2 or times[-1] < stop * (1 - 1e-6):
        end = times[-1] if len(times) else 0.0
        raise SystemExit(f"{title}: the transient ended at {end:.6g} s of its {stop:.6g} s")


def run_ngspice(corner, title, text, record):
    """Runs one deck in the corner's folder and returns its wrdata record.

    Every bench script starts ngspice here. A run fails on a non-zero exit, on a missing record
    and on a transient that ended before its stop time.
    """
    stop = transient_stop(text)
    path = corner.folder / f"{title}.sp"
    path.write_text(text)
    log = corner.folder / f"{title}.log"
    command = ["ngspice", "-b", path.name]
    urgent = title.startswith(corner.critical)
    if not urgent:
        command = ["nice", "-n", str(YIELD_NICE)] + command
    with corner.slots.taken(urgent), open(log, "w") as output:
        start = time.time()
        process = subprocess.Popen(command, cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    corner.cpu[title] = usage.ru_utime + usage.ru_stime
    if "\nXtop " in text and stop is not None:
        corner.whole[title] = stop
    print(f"run {title}: {corner.cpu[title]:.0f} s cpu, {time.time() - start:.0f} s wall", flush=True)
    if os.waitstatus_to_exitcode(status) != 0 or not (corner.folder / f"{title}.dat").exists():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise SystemExit(f"loop bench: ngspice failed on {title}\n{tail}")
    data = waveforms.read_wrdata(corner.folder / f"{title}.dat", names=record)
    check_record_end(data["time"], stop, f"loop bench: {title}")
    return data


def print_cpu(corner, bench):
    """The bench's CPU: every run's, the whole deck's rate, and the bench's own in all."""
    print("cpu by run: " + ", ".join(f"{title} {seconds:.0f} s" for title, seconds in corner.cpu.items()))
    if corner.whole:
        simulated = sum(corner.whole.values()) * 1e6
        seconds = sum(corner.cpu[title] for title in corner.whole)
        print(f"whole deck: {simulated:.2f} us simulated in {seconds:.0f} s cpu, {seconds / simulated:.0f} s a us "
              f"(runs {', '.join(corner.whole)})")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"{bench} bench cpu: {total:.0f} s in all, {sum(corner.cpu.values()):.0f} s of it in its runs", flush=True)


def rising_edges(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def loop_edges(corner, data):
    """Rising edges of the whole deck's oscillator, reference and divider."""
    return [rising_edges(data, node, corner.vdd) for node in ("v(xtop.vco)", "v(ref_clk)", "v(div_clk)")]


def fitted_frequency(edges, t_from, t_to, least=20):
    chosen = edges[(edges >= t_from) & (edges <= t_to)]
    if len(chosen) < least:
        raise SystemExit(f"loop bench: only {len(chosen)} VCO edges between {t_from:.3g} and {t_to:.3g} s")
    slope, _ = np.polyfit(chosen - chosen[0], np.arange(len(chosen)), 1)
    return slope


def window_mean(data, node, t_from, t_to):
    inside = (data["time"] >= t_from) & (data["time"] <= t_to)
    return float(np.trapezoid(data[node][inside], data["time"][inside]) / (t_to - t_from))


def split_ratio(n_ratio):
    n_int = int(np.floor(n_ratio + 1e-9))
    return n_int, int(round((n_ratio - n_int) * (1 << FRAC_BITS)))


# ---- runs ---------------------------------------------------------------------------------

def band_sweep(corner):
    """Every band at mid code on the oscillator core alone, eight bands a run, the runs side by side.

    It only chooses the band nearest a target, so each band is counted over 20 ns."""
    per_run = 16 // BAND_SWEEP_RUNS

    def part(first):
        bands = range(first, first + per_run)
        starts = [0] + [BAND_SWEEP_START + step * BAND_SWEEP_STEP for step in range(1, per_run)]
        stop = BAND_SWEEP_START + per_run * BAND_SWEEP_STEP
        title = f"band_sweep_{first}"
        data = run_ngspice(corner, title, oscillator_deck(corner, title, list(zip(starts, bands)), 512, stop),
                           OSCILLATOR_RECORD)
        vco = rising_edges(data, "v(vco)", corner.vdd)
        ends = [BAND_SWEEP_START + (step + 1) * BAND_SWEEP_STEP for step in range(per_run)]
        return [fitted_frequency(vco, end - BAND_SWEEP_STEP / 2, end, least=6) for end in ends]

    with ThreadPoolExecutor(max_workers=BAND_SWEEP_RUNS) as pool:
        parts = list(pool.map(part, range(0, 16, per_run)))
    return [frequency for run in parts for frequency in run]


def open_run(corner, label, band, n_int):
    """The whole deck with the pump off: (code, frequency) at the two trim codes, and the divider
    edge at which the second code took over."""
    stimulus = loop_stimulus(band, n_int, 0, [(0, TRIM_DEFAULT)],
                             [(0, TRIM_CODES[0]), (SECOND_CODE, TRIM_CODES[1])], 0, None)
    title = f"{label}_open"
    data = run_ngspice(corner, title, whole_deck(corner, title, stimulus, None, SECOND_COUNT[1],
                                                 ["d_gear_high"]), WHOLE_RECORD)
    vco = rising_edges(data, "v(xtop.vco)", corner.vdd)
    div = rising_edges(data, "v(div_clk)", corner.vdd)
    # the preset takes over at the first update after the bus changes
    code_edge = div[div > SECOND_CODE][0]
    if code_edge + 300e-9 > SECOND_COUNT[0] + 1e-9:
        raise SystemExit(f"loop bench: {title}: second code applied at {code_edge:.4g} s, "
                         "less than 300 ns before its count")
    counts = [(code, fitted_frequency(vco, *window)) for code, window in zip(TRIM_CODES, (FIRST_COUNT, SECOND_COUNT))]
    return counts, code_edge


def open_counts(corner, label, band):
    """The oscillator core started from its operating point, one run for each trim code, each
    code held from the start and counted 300 ns after it: [(code, frequency), ...].

    Both runs count at the same time after the ring's start, so a slow drift of the ring after
    its start falls out of K_dac. These counts stand in for the whole deck's with the pfd off
    (note "Open counts on the oscillator core").
    """

    def one(code):
        title = f"{label}_open_{code}"
        data = run_ngspice(corner, title, oscillator_deck(corner, title, [(0, band)], code, OPEN_COUNT[1],
                                                          from_operating_point=True), OSCILLATOR_RECORD)
        return code, fitted_frequency(rising_edges(data, "v(vco)", corner.vdd), *OPEN_COUNT)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, TRIM_CODES))


def fit_run(corner, label, band):
    """Tuning curve of the oscillator core at the chosen band: (code, I_ctl, f) at FIT_CODES.

    The curve is taken against the ring's input current rather than V(ictl). The ring's own
    switching moves the mean V(ictl) by fractions of a millivolt, some megahertz on this curve,
    while the sources' current is the same in every deck. The codes do not depend on the open
    counts, so these runs share the bench's two simulations with the open runs.
    """

    def point(code):
        title = f"{label}_fit_{code}"
        data = run_ngspice(corner, title, oscillator_deck(corner, title, [(0, band)], code, FIT_COUNT[1]),
                           OSCILLATOR_RECORD)
        vco = rising_edges(data, "v(vco)", corner.vdd)
        return code, window_mean(data, "i(vsense)", *FIT_COUNT), fitted_frequency(vco, *FIT_COUNT)

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        points = list(pool.map(point, FIT_CODES))
    currents = np.array([i for _, i, _ in points])
    if np.any(np.diff(currents) <= 0) or np.any(np.diff([f for _, _, f in points]) <= 0):
        raise SystemExit(f"loop bench: {label} tuning curve is not monotonic: {points}")
    return points


def trim_from_open(label, n_ratio, counts):
    """K_dac, preset, cp_trim and k_I from the open run's two counts, by the trim's equations."""
    (code_1, f_1), (code_2, f_2) = counts
    k_dac = design.dac_gain(f_1, f_2, code_1, code_2)
    f_target = n_ratio * design.F_REF
    preset = int(round(design.preset_code(f_target, f_1, code_1, k_dac)))
    if not 64 <= preset <= 959:
        raise SystemExit(f"loop bench: {label} preset code {preset} outside 64...959")
    trim = int(round(design.pump_trim(n_ratio, k_dac)))
    ki = int(round(design.integral_step(n_ratio, k_dac)))
    if not design.TRIM_MIN <= trim <= design.TRIM_MAX or not 1 <= ki <= 255:
        raise SystemExit(f"loop bench: {label} trim {trim} or k_I {ki} out of range (K_dac {k_dac:.4g} Hz/LSB)")
    return k_dac, preset, trim, ki


def ring_curve(fit_points, counts):
    """d_osc's table, I_ctl against frequency, from the fit run corrected onto the open counts.

    The fit runs hold the ring at its start, load it with one gate and count early, so they run a
    little apart from the whole deck, whose open counts the core with its real loads gives. At the
    same code both decks draw the same current, so the ratio of the two open counts to the fitted
    curve at their codes is carried across the codes by linear interpolation, and the table passes
    through both counts. Returns the table, the codes' frequencies on the same correction, and the
    two ratios.
    """
    codes = np.array([code for code, _, _ in fit_points], dtype=float)
    currents = np.array([i for _, i, _ in fit_points])
    frequencies = np.array([f for _, _, f in fit_points])
    (code_1, f_1), (code_2, f_2) = counts
    r_1 = f_1 / np.interp(code_1, codes, frequencies)
    r_2 = f_2 / np.interp(code_2, codes, frequencies)
    corrected = frequencies * (r_1 + (r_2 - r_1) * (codes - code_1) / (code_2 - code_1))
    return currents, corrected, (list(codes), corrected), (r_1, r_2)


def lock_figures(corner, title, edges, code_record, f_target, closure, stop):
    """Frequency error over the judged window, mean edge offset, code drift and lock time.

    edges are the oscillator's, the reference's and the divider's; the trace goes to the run
    folder for the plots.
    """
    vco, ref, div = edges
    code_times, codes = code_record
    judged = stop - JUDGED_WINDOW
    centres, errors = measure.frequency_error_ppm(vco, f_target, FREQ_WINDOW, design.T_REF, closure, stop)
    judged_errors = errors[centres - FREQ_WINDOW / 2 >= judged - 1e-12]
    phase = measure.mean_phase_error(ref, div, judged, stop)
    np.savez_compressed(corner.folder / f"{title}_trace.npz", centres=centres, errors=errors,
                        code_times=code_times, codes=codes, closure=closure)
    return {
        "freq_error_ppm": measure.largest_magnitude(judged_errors),
        "phase_error_ps": abs(phase) * 1e12,
        "phase_error_signed_ps": phase * 1e12,
        "code_drift_lsb": abs(measure.code_drift(code_times, codes, judged, stop)),
        "lock_after_closure_us": (measure.lock_time(centres, errors, FREQ_WINDOW) - closure) * 1e6,
    }


def settle_run(corner, label, band, n_ratio, trim, ki, preset, curve, code_curve):
    """Closure from the preset code and a preset phase error, until settled and judged."""
    n_int, frac = split_ratio(n_ratio)
    f_target = n_ratio * design.F_REF

    # d_osc rises at (k + 1/2)/f. The counter's first output edge follows the first ring edge
    # after reset, and the ring runs at the preset's frequency until closure.
    f_open = float(np.interp(preset, *code_curve))
    release = RESET_PULSE[-1][0] + EDGE / 2
    first_count = (np.ceil(release * f_open - 0.5) + 0.5) / f_open
    predicted = first_count + COSIM_DELAY + n_int / f_open * np.arange(0, 100)
    target_edge = predicted[predicted > SETTLE_CLOSURE][0]
    first_reference = target_edge - PRESET_PHASE_ERROR
    closure = first_reference - 5e-9
    stop = closure + SETTLE_TIME + JUDGED_WINDOW

    stimulus = loop_stimulus(band, n_int, frac, [(0, trim)], [(0, preset)], ki, closure)
    title = f"{label}_settle"
    data = run_ngspice(corner, title, settle_deck(corner, title, stimulus, curve, first_reference, stop),
                       SETTLE_RECORD)
    signals = read_vcd(corner.folder / f"{title}.vcd")
    osc_times, osc_levels = signals["osc"]
    osc = osc_times[1:][(osc_levels[1:] == 1) & (osc_levels[:-1] == 0)]
    ref = rising_edges(data, "v(ref_clk)", corner.vdd)
    div = rising_edges(data, "v(div_clk)", corner.vdd)
    code_times, codes = bus_record(signals, CODE_NODES)

    figures = lock_figures(corner, title, (osc, ref, div), (code_times, codes), f_target, closure, stop)
    initial = div[div > first_reference - design.T_REF / 2][0] - ref[ref > first_reference - EDGE][0]
    trajectory = code_trajectory(code_times, codes, closure, stop)
    figures["initial_phase_error_ps"] = initial * 1e12
    figures["final_code"] = int(round(trajectory[1][-1]))

    # where the detector decides in lock, read as integ reads late
    pairs = measure.edge_pairs(ref[ref >= stop - JUDGED_WINDOW], div)
    late_times, late_levels = signals["d_late"]
    late = measure.levels_at(late_times, late_levels, pairs[:, 1] + LATE_SAMPLE)
    try:
        threshold, gap = measure.separating_threshold(pairs[:, 1] - pairs[:, 0], late)
    except ValueError as error:
        raise SystemExit(f"loop bench: {title}: detector threshold in lock: {error}")
    figures["detector_threshold_ps"] = threshold * 1e12
    figures["detector_threshold_gap_ps"] = gap * 1e12
    return figures, trajectory


def code_trajectory(times, codes, closure, stop):
    """The code's mean over each 0.5 us from closure: (span starts, means)."""
    starts = closure + ACQUISITION_MEAN * np.arange(int((stop - closure) / ACQUISITION_MEAN + 1e-9))
    means = [measure.code_mean(times, codes, start, start + ACQUISITION_MEAN) for start in starts]
    return starts, np.array(means)


def lock_offset(n_ratio, lock_phase):
    """The reference edge's lead on the divider edge at the lock point: the settling run's mean
    edge offset `lock_phase`, less the modulator's mean displacement from its restart at closure."""
    n_int, frac = split_ratio(n_ratio)
    return lock_phase - modulator_phase(n_int, frac) / (n_ratio * design.F_REF)


CLOSURE_LEAD = 5e-9              # closed this long before the first reference edge
PLACED_EDGE_LIMIT = 30e-12       # the record's first reference edge within this of the placed one


def closed_run(corner, title, band, n_ratio, trim, ki, code, offset, span, step=None, track=False):
    """The whole deck open at `code` for CONFIRM_OPEN, then closed CLOSURE_LEAD before a first
    reference edge that the run places `offset` ahead of its next divider edge, for `span`.

    With step = (delay after the first edge, delay) the reference moves from then on. Returns the
    record, the logic's signals and the first reference edge.
    """
    n_int, frac = split_ratio(n_ratio)
    nominal = CONFIRM_OPEN + CLOSURE_LEAD + PLACEMENT_MARGIN + 1.1 * design.T_REF + offset
    stop = nominal + span + 2e-9
    shaped = None if step is None else (nominal + step[0], step[1], stop)
    stimulus = loop_stimulus(band, n_int, frac, [(0, trim)], [(0, code)], ki, nominal - CLOSURE_LEAD, track)
    nodes = RATIO_NODES + ["d_late"] + (CODE_NODES + ["d_gear_high"] if track else [])
    data = run_ngspice(corner, title, whole_deck(corner, title, stimulus, nominal, stop, nodes, shaped, offset),
                       WHOLE_RECORD)
    first_reference = placed_reference(corner, title, nominal)
    ref = rising_edges(data, "v(ref_clk)", corner.vdd)
    if not len(ref) or abs(ref[0] - first_reference) > PLACED_EDGE_LIMIT:
        raise SystemExit(f"loop bench: {title}: the record's first reference edge is not the placed one "
                         f"at {first_reference:.6e} s")
    return data, read_vcd(corner.folder / f"{title}.vcd"), first_reference


def confirm_cycles(n_ratio):
    n_int, frac = split_ratio(n_ratio)
    if frac:
        return max(CONFIRM_CYCLES, updates_for_crossings(n_int, frac, 16, 2) + 1)
    return CONFIRM_CYCLES


def closed_pairs(ref, div, first_reference, cycles, title):
    """Reference and divider edge pairs of the first `cycles` closed cycles.

    A record that holds fewer closed cycles than asked fails the bench: a run cut short would
    otherwise count and judge only what it holds.
    """
    ref = np.asarray(ref, dtype=float)
    closed = ref[ref >= first_reference - EDGE]
    try:
        pairs = measure.edge_pairs(closed, div) if len(closed) >= 2 else np.empty((0, 2))
    except ValueError as error:
        raise SystemExit(f"loop bench: {title}: {error}")
    if len(closed) < cycles or len(pairs) < cycles:
        raise SystemExit(f"loop bench: {title} holds {min(len(closed), len(pairs))} closed cycles "
                         f"of the {cycles} asked")
    if not np.allclose(pairs[:cycles, 0], closed[:cycles]):
        raise SystemExit(f"loop bench: {title} has a reference edge without its divider edge (a slip)")
    return pairs[:cycles]


def count_figures(corner, data, signals, first_reference, cycles, title):
    """VCO edges counted in every divider cycle from the reset's end to the last asked closed cycle."""
    vco, ref, div = loop_edges(corner, data)
    end = closed_pairs(ref, div, first_reference, cycles, title)[-1, 1]
    counted = div[(div > RESET_PULSE[-1][0] + 20e-9) & (div <= end)]
    ratio_times, ratios = bus_record(signals, RATIO_NODES)
    applied = measure.ratio_in_force(ratio_times, ratios, counted[:-1])
    return measure.count_errors(vco[vco <= end + 2e-9], counted, applied), len(applied)


def correction_figures(corner, n_ratio, data, signals, first_reference, cycles, lock_offset, title):
    """Whether the pump, the detector and the offset moved the right way over `cycles` cycles
    from first_reference, judged against the lock point less the modulator's motion."""
    t_vco = 1 / (n_ratio * design.F_REF)
    _, ref, div = loop_edges(corner, data)
    pairs = closed_pairs(ref, div, first_reference, cycles, title)
    up = measure.pulse_areas(data["time"], data["v(xtop.xdetectors.up)"] / corner.vdd, pairs)
    dn = measure.pulse_areas(data["time"], data["v(xtop.xdetectors.dn)"] / corner.vdd, pairs)
    late_times, late_levels = signals["d_late"]
    late = measure.levels_at(late_times, late_levels, pairs[:, 1] + 3e-9)
    offsets = pairs[:, 1] - pairs[:, 0]
    ratio_times, ratios = bus_record(signals, RATIO_NODES)
    in_force = measure.ratio_in_force(ratio_times, ratios, pairs[:, 1])
    motion = np.concatenate(([0.0], np.cumsum(in_force[:-1] - n_ratio))) * t_vco
    errors = offsets - motion - lock_offset
    wrong = measure.correction_faults(errors, offsets, up - dn, late, PHASE_MARGIN)
    return {"correction_errors": 1 if wrong else 0, "correction_faults": "; ".join(wrong) or "none",
            "start_error_ps": errors[0] * 1e12, "end_error_ps": float(np.mean(errors[-3:])) * 1e12}


def supply_power_mw(corner, data, t_from, t_to):
    window = (data["time"] >= t_from) & (data["time"] <= t_to)
    current = -np.trapezoid(data["i(vsupply)"][window], data["time"][window]) / (t_to - t_from)
    return current * corner.vdd * 1e3


def confirm_run(corner, label, band, n_ratio, trim, ki, code, offset):
    """Closed from CONFIRM_OFFSET off the lock point for the confirm cycles."""
    cycles = confirm_cycles(n_ratio)
    title = f"{label}_confirm"
    data, signals, first_reference = closed_run(corner, title, band, n_ratio, trim, ki, code,
                                                offset + CONFIRM_OFFSET, cycles * design.T_REF)
    count_errors, counted = count_figures(corner, data, signals, first_reference, cycles, title)
    figures = {"count_errors": count_errors, "counted_cycles": counted}
    figures.update(correction_figures(corner, n_ratio, data, signals, first_reference, cycles, offset, title))
    figures["lock_offset_ps"] = offset * 1e12
    figures["power_mw"] = supply_power_mw(corner, data, first_reference, first_reference + cycles * design.T_REF)
    return figures


def step_offsets(corner, data, first_reference, at, stop):
    """Divider-minus-reference edge offset of every closed cycle from the step on: (ref times, s)."""
    _, ref, div = loop_edges(corner, data)
    pairs = measure.edge_pairs(ref[ref >= first_reference - EDGE], div)
    chosen = (pairs[:, 0] >= at - EDGE) & (pairs[:, 0] <= stop)
    return pairs[chosen, 0], pairs[chosen, 1] - pairs[chosen, 0]


def check_step_start(corner, title, data, signals, first_reference, at, code):
    """Before the step the run must be in tracking gear, in lock and near its starting code."""
    closure = first_reference - CLOSURE_LEAD
    cycles = int(round((at - first_reference) / design.T_REF)) + 1
    _, ref, div = loop_edges(corner, data)
    pairs = closed_pairs(ref, div, first_reference, cycles, title)
    offsets = pairs[:, 1] - pairs[:, 0]
    if np.max(np.abs(offsets)) > design.T_REF / 4:
        raise SystemExit(f"loop bench: {title} slipped before the step (an edge offset of "
                         f"{np.max(np.abs(offsets)) * 1e9:.2f} ns)")
    gear_times, gear = signals["d_gear_high"]
    if np.any(measure.levels_at(gear_times, gear, pairs[1:, 1] + 1e-9)):
        raise SystemExit(f"loop bench: {title} is in high gear before the step")
    code_times, codes = bus_record(signals, CODE_NODES)
    inside = (code_times >= closure) & (code_times <= at)
    moved = float(np.max(np.abs(np.concatenate(([code], codes[inside])) - code)))
    if moved > STEP_CODE_LIMIT:
        raise SystemExit(f"loop bench: {title} moved its code {moved:.0f} LSB before the step")
    return moved


def step_runs(corner, label, band, n_ratio, trim, ki, code, lock_offset, settle_threshold):
    """The whole deck closed at the lock point in tracking gear, twice: with and without a
    reference phase step STEP_CLOSED after closure, followed for STEP_AFTER.

    The run without the step is also the confirm run: its divider counts over every closed cycle
    and its power. The run with the step judges the pump and detector, from the step's offset
    back to lock. Returns the confirm figures, the transistor loop's step response (the
    difference of the two runs' edge offsets, cycle by cycle), and the first closed edge offset
    with the offset where the detector first changed its decision, which the model repeats. A run
    started at the lock point need not change its decision before the step: the whole deck's
    detector decides some picoseconds from the settling deck's (pending item
    whole_deck_threshold). The settling run's threshold then stands, moved past the run's offsets
    on the side its decisions give.
    """
    titles = {delay: f"{label}_step_{int(round(delay * 1e12))}" for delay in (0.0, STEP)}
    lead = STEP_CLOSED - design.T_REF / 2

    def one(delay):
        return closed_run(corner, titles[delay], band, n_ratio, trim, ki, code, lock_offset, lead + STEP_AFTER,
                          (lead, delay), track=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        (still, still_signals, first_reference), (stepped, stepped_signals, stepped_reference) = \
            pool.map(one, (0.0, STEP))
    if abs(stepped_reference - first_reference) > 1e-12:
        raise SystemExit(f"loop bench: the step runs placed their first reference edges "
                         f"{(stepped_reference - first_reference) * 1e12:.3f} ps apart")
    at = first_reference + lead
    stop = at + STEP_AFTER
    for (data, signals), delay in (((still, still_signals), 0.0), ((stepped, stepped_signals), STEP)):
        moved = check_step_start(corner, titles[delay], data, signals, first_reference, at, code)
        print(f"{titles[delay]}: tracking gear from closure, no slip, code moved {moved:.0f} LSB before the step")

    closed_cycles = int((stop - first_reference) / design.T_REF)
    count_errors, counted = count_figures(corner, still, still_signals, first_reference, closed_cycles,
                                          titles[0.0])
    stepped_errors, stepped_counted = count_figures(corner, stepped, stepped_signals, first_reference,
                                                    closed_cycles, titles[STEP])
    after = int(STEP_AFTER / design.T_REF) - 1
    confirm = {"count_errors": count_errors + stepped_errors, "counted_cycles": counted + stepped_counted}
    # from the step the feedback is STEP early, and the loop must bring it back to the lock offset
    confirm.update(correction_figures(corner, n_ratio, stepped, stepped_signals, at + design.T_REF / 2, after,
                                      lock_offset, titles[STEP]))
    confirm["lock_offset_ps"] = lock_offset * 1e12
    confirm["power_mw"] = supply_power_mw(corner, still, first_reference, stop)

    times, without = step_offsets(corner, still, first_reference, at, stop)
    _, with_step = step_offsets(corner, stepped, first_reference, at, stop)
    if len(without) != len(with_step) or len(without) < STEP_AFTER / design.T_REF - 2:
        raise SystemExit(f"loop bench: {label} step runs paired {len(without)} and {len(with_step)} cycles")
    _, ref, div = loop_edges(corner, still)
    pairs = measure.edge_pairs(ref[ref >= first_reference - EDGE], div)
    late_times, late_levels = still_signals["d_late"]
    offsets = pairs[:, 1] - pairs[:, 0]
    decisions = measure.levels_at(late_times, late_levels, pairs[:, 1] + 3e-9)
    if np.all(decisions == decisions[0]):
        threshold = measure.bounded_threshold(offsets, decisions, settle_threshold)
        found = (f"never changed ({'late' if decisions[0] else 'early'} from {offsets.min() * 1e12:+.1f} to "
                 f"{offsets.max() * 1e12:+.1f} ps), so the model decides at {threshold * 1e12:+.1f} ps")
    else:
        threshold = measure.decision_threshold(offsets, decisions)
        found = f"first changed at {threshold * 1e12:+.1f} ps"
    print(f"{label} step runs: first closed edge offset {offsets[0] * 1e12:+.1f} ps, detector's decision "
          f"{found} (run {titles[0.0]})")
    # times from the first shifted reference edge
    return confirm, (times - (at + design.T_REF / 2), with_step - without, offsets[0], threshold)


def updates_for_crossings(n_int, frac, boundary, crossings):
    """Modulator updates from reset until the ratio has crossed boundary (below it or not) so often."""
    below = mash111_ratios(n_int, frac, 200) < boundary
    steps = np.flatnonzero(below[:-1] != below[1:])
    if len(steps) < crossings:
        raise SystemExit(f"loop bench: N = {n_int} + {frac}/2^20 crosses {boundary} fewer than {crossings} times")
    return int(steps[crossings - 1]) + 2


def modulator_phase(n_int, frac, updates=4096):
    """Mean divider-edge displacement by the modulator after closure, in oscillator cycles.

    The modulator restarts at closure, and the cycle from the first edge pair still counts n_int.
    After that cycle the edge lies sum(r_i - N) cycles from where a fixed ratio N would put it. In
    lock the detector centres the edges, so the displacement's mean sets where edge pairs sit.
    """
    if frac == 0:
        return 0.0
    ratios = np.concatenate(([n_int], mash111_ratios(n_int, frac, updates)))
    drift = np.cumsum(ratios - (n_int + frac / (1 << FRAC_BITS)))
    return float(np.mean(np.concatenate(([0.0], drift[:-1]))))


def whole_run(corner, label, band, n_ratio, trim, ki, preset, open_code_edge):
    """The whole transistor loop from closure until settled (make loop)."""
    n_int, frac = split_ratio(n_ratio)
    f_target = n_ratio * design.F_REF
    period = n_int / f_target
    predicted = open_code_edge + period * np.arange(1, 40)
    target_edge = predicted[predicted > open_code_edge + WHOLE_CLOSURE_LEAD][0]
    first_reference = target_edge - PRESET_PHASE_ERROR
    closure = first_reference - 5e-9
    stop = closure + WHOLE_SETTLE_TIME + JUDGED_WINDOW

    stimulus = loop_stimulus(band, n_int, frac, [(0, TRIM_DEFAULT), (SECOND_CODE, trim)],
                             [(0, TRIM_CODES[0]), (SECOND_CODE, preset)], ki, closure)
    title = f"{label}_whole"
    data = run_ngspice(corner, title, whole_deck(corner, title, stimulus, first_reference, stop,
                                                 CODE_NODES + ["d_gear_high"]), WHOLE_RECORD)
    signals = read_vcd(corner.folder / f"{title}.vcd")
    code_times, codes = bus_record(signals, CODE_NODES)
    figures = lock_figures(corner, title, loop_edges(corner, data), (code_times, codes), f_target, closure, stop)
    window = data["time"] >= stop - FREQ_WINDOW
    current = -np.trapezoid(data["i(vsupply)"][window], data["time"][window]) / FREQ_WINDOW
    figures["final_code"] = int(codes[-1])
    figures["power_mw"] = current * corner.vdd * 1e3
    return figures


# ---- the bench ----------------------------------------------------------------------------

def nearest_band(table, n_ratio):
    return int(np.argmin([abs(f - n_ratio * design.F_REF) for f in table]))


def open_and_trim(corner, label, n_ratio, table, one_run=False):
    """Band nearest the target, the open counts, and the trim's settings from them.

    make loop counts both codes in one run, whose start the whole run repeats.
    """
    band = nearest_band(table, n_ratio)
    code_edge = None
    if one_run:
        counts, code_edge = open_run(corner, label, band, split_ratio(n_ratio)[0])
        runs = f"{label}_open"
    else:
        counts = open_counts(corner, label, band)
        runs = ", ".join(f"{label}_open_{code}" for code in TRIM_CODES)
    k_dac, preset, trim, ki = trim_from_open(label, n_ratio, counts)
    print(f"{label}: band {band}, K_dac {k_dac / 1e6:.4f} MHz/LSB, preset {preset}, cp_trim {trim}, k_I {ki} "
          f"(runs {runs})", flush=True)
    return band, counts, code_edge, k_dac, preset, trim, ki


def two_run_case(corner, label, n_ratio, with_step, table):
    band = nearest_band(table, n_ratio)
    with ThreadPoolExecutor(max_workers=1) as pool:
        fit = pool.submit(fit_run, corner, label, band)
        _, counts, _, _, preset, trim, ki = open_and_trim(corner, label, n_ratio, table)
        fit_points = fit.result()
    currents, frequencies, code_curve, scale = ring_curve(fit_points, counts)
    for code, current, frequency in fit_points:
        print(f"{label} fit: code {code:4d}, I_ctl {current * 1e6:.3f} uA, {frequency / 1e9:.5f} GHz")
    print(f"{label} fit against the open counts: " + ", ".join(f"{(r - 1) * 1e6:+.0f} ppm" for r in scale))

    settle, trajectory = settle_run(corner, label, band, n_ratio, trim, ki, preset, (currents, frequencies),
                                    code_curve)
    for start, mean in zip(*trajectory):
        print(f"{label} code from closure: {(start - trajectory[0][0]) * 1e6:4.1f} us  {mean:7.2f}")
    code = settle["final_code"]
    offset = lock_offset(n_ratio, settle["phase_error_signed_ps"] * 1e-12)
    case = {"n_ratio": n_ratio, "band": band, "preset": preset, "trim": trim, "ki": ki, "code": code,
            "trajectory": trajectory, "code_curve": code_curve, "settle": settle, "step": None,
            "table": table, "dac_lsb": dac_lsb(fit_points)}
    if with_step:
        case["confirm"], case["step"] = step_runs(corner, label, band, n_ratio, trim, ki, code, offset,
                                                  settle["detector_threshold_ps"] * 1e-12)
        case["confirm_run"] = f"{label}_step_0"
    else:
        case["confirm"] = confirm_run(corner, label, band, n_ratio, trim, ki, code, offset)
        case["confirm_run"] = f"{label}_confirm"
    return case


# ---- comparisons with the model ----------------------------------------------------------

def dac_lsb(fit_points):
    """The DAC's LSB at the ring's input, A, from the fit runs' control currents."""
    codes = [code for code, _, _ in fit_points]
    slope = float(np.polyfit(codes, [current for _, current, _ in fit_points], 1)[0])
    if slope <= 0:
        raise SystemExit(f"loop bench: the control current falls with the DAC code ({slope:.4g} A/LSB)")
    return slope


def curve_row(code_curve, codes):
    """The fitted curve read at `codes`, its end slopes carried beyond the fitted codes."""
    fitted, frequencies = (np.asarray(values, dtype=float) for values in code_curve)
    row = np.interp(codes, fitted, frequencies)
    for index, code in enumerate(codes):
        if code > fitted[-1]:
            row[index] = frequencies[-1] + (code - fitted[-1]) * (frequencies[-1] - frequencies[-2]) / (fitted[-1] - fitted[-2])
        elif code < fitted[0]:
            row[index] = frequencies[0] + (code - fitted[0]) * (frequencies[1] - frequencies[0]) / (fitted[1] - fitted[0])
    return row


def model_parameters(blocks, case):
    """The model's parameters for one case.

    The comparisons judge the model's loop dynamics, so both sides run the same ring and
    detector: the case's band row is the fitted curve that the settling run's ring follows (a
    table off by 0.3 % would move the model's code by 15 LSB for reasons that are not the loop's),
    and the detector decides where the settling run's detector decided in lock. The pump, V-to-I
    and PFD come from this bench's block runs and the DAC's LSB from the fit runs. Every other
    band is the same row scaled to its frequency in the band sweep; the comparisons start at the
    case's band and never leave it. The model runs noiseless, as the transistor runs are, so its
    noise entries and the detector's aperture are left silent.
    """
    from model.params import Parameters

    row = curve_row(case["code_curve"], TABLE_CODES)
    middle = float(np.interp(512, TABLE_CODES, row))
    table = [list(row * frequency / middle) for frequency in case["table"]]
    table[case["band"]] = list(row)
    data = dict(blocks)
    data.update({
        "band_codes": list(TABLE_CODES),
        "band_table_hz": table,
        "dac_lsb_a": case["dac_lsb"],
        "bbpd_offset_s": -case["settle"]["detector_threshold_ps"] * 1e-12,
        "bbpd_aperture_s": 0.0,
        "ring_noise": {"f_carrier_hz": float(row[2]), "offset_hz": [1e3, 1e9], "l_dbc_hz": [-400.0, -400.0]},
        "ictl_noise": {"freq_hz": [1e3, 1e9], "a2_per_hz": [1e-60, 1e-60]},
    })
    return Parameters.from_dict(data)


def acquisition_error(parameters, case):
    """Largest difference of the model's and the settling run's 0.5 us code means from closure,
    as a share (%) of the larger of the settling run's code travel and 16 LSB."""
    from model import timedomain

    starts, settle_means = case["trajectory"]
    spans = starts - starts[0]
    duration = spans[-1] + ACQUISITION_MEAN
    times, codes = timedomain.acquisition(parameters, case["n_ratio"], case["band"], case["preset"], case["trim"],
                                          case["ki"], PRESET_PHASE_ERROR, duration)
    # the code is the preset until the first update after closure
    times = np.concatenate(([0.0], times))
    codes = np.concatenate(([case["preset"]], codes))
    model_means = np.array([measure.code_mean(times, codes, span, span + ACQUISITION_MEAN) for span in spans])
    levels = np.concatenate(([case["preset"]], settle_means))
    travel = max(float(np.ptp(levels)), 16.0)
    return float(np.max(np.abs(model_means - settle_means))) / travel * 100, model_means


def step_error(parameters, case):
    """Largest difference of the model's and the transistor loop's step responses, as a share
    (%) of the step, cycle by cycle over the microsecond after it."""
    from model import timedomain

    # The model starts from the transistor run's first offset, with its detector deciding where
    # the whole deck's did: the response depends on the decisions taken before the step.
    times, response, start_offset, threshold = case["step"]
    parameters = parameters.replace(bbpd_offset_s=-threshold)
    model_times, model_response = timedomain.phase_step(
        parameters, case["n_ratio"], case["band"], case["code"], case["trim"], case["ki"], STEP,
        STEP_CLOSED, STEP_AFTER, phase_error_s=start_offset)
    cycles = np.round(times / design.T_REF).astype(int)
    model_cycles = np.round(model_times / design.T_REF).astype(int)
    common, here, there = np.intersect1d(cycles, model_cycles, return_indices=True)
    if len(common) < STEP_AFTER / design.T_REF - 2:
        raise SystemExit(f"loop bench: the model's and the transistors' step responses share {len(common)} cycles")
    difference = np.abs(model_response[there] - response[here])
    return float(np.max(difference)) / STEP * 100, common, response[here], model_response[there]


def model_comparisons(results, blocks):
    """model_acquisition_error_pct over every case, model_step_error_pct where the step ran."""
    errors = {}
    for label, case in results.items():
        parameters = model_parameters(blocks, case)
        error, model_means = acquisition_error(parameters, case)
        errors[label] = error
        for (start, mean), model_mean in zip(zip(*case["trajectory"]), model_means):
            print(f"{label} code from closure: {(start - case['trajectory'][0][0]) * 1e6:4.1f} us  "
                  f"settling run {mean:7.2f}  model {model_mean:7.2f}")
        print(f"{label}_model_acquisition_error_pct = {error:.4g}")
        print(f"{label} model acquisition from run {label}_settle and the model")
        if case["step"] is not None:
            step, cycles, measured, predicted = step_error(parameters, case)
            for cycle, value, model_value in zip(cycles, measured, predicted):
                print(f"{label} step response: cycle {cycle:3d}  transistors {value * 1e12:+8.2f} ps  "
                      f"model {model_value * 1e12:+8.2f} ps")
            print(f"model step error from runs {label}_step_0, {label}_step_{int(round(STEP * 1e12))} and the model")
            print(f"model_step_error_pct = {step:.4g}")
    worst = max(errors, key=errors.get)
    print(f"model_acquisition_error_pct = {errors[worst]:.4g}")
    print(f"model acquisition: worst case {worst}")


def print_figures(label, run, figures, judged):
    """Figures as `name = number`, the judged ones under their row's name, after their run's name."""
    print(f"{label} figures from run {run}:")
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{label} {name}: {value}")
        else:
            print(f"{judged.get(name, f'{label}_{name}')} = {value:.6g}")


def two_run_form(corner, table, table_run):
    """The runs of the two-run form at the corner, from `table`, every band's frequency at mid code."""
    for band, frequency in enumerate(table):
        print(f"band {band:2d} at mid code: {frequency / 1e9:.4f} GHz (run {table_run})")

    cases = [("int", N_INTEGER, corner.name == "tt")]
    if corner.name == "tt":
        cases.append(("frac", N_FRACTIONAL, False))
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = dict(zip([label for label, _, _ in cases],
                           pool.map(lambda case: two_run_case(corner, *case, table), cases)))

    count_errors = correction_errors = 0
    for label, case in results.items():
        settle, confirm = case["settle"], case["confirm"]
        if settle["code_drift_lsb"] >= 1:
            print(f"{label} phase error void: the accumulator moved {settle['code_drift_lsb']:.2f} LSB")
            del settle["phase_error_ps"]
        judged = {"freq_error_ppm": f"{label}_freq_error_ppm", "phase_error_ps": f"{label}_phase_error_ps"}
        print_figures(label, f"{label}_settle", settle, judged)
        print_figures(label, case["confirm_run"], confirm, {"power_mw": "power_mw"} if label == "int" else {})
        count_errors += confirm["count_errors"]
        correction_errors += confirm["correction_errors"]
    print(f"count_errors = {count_errors}")
    print(f"correction_errors = {correction_errors}")
    return results


def whole_loop(corner):
    """make loop: the whole transistor loop at this corner, integer and fractional."""
    source = source_state()
    table = band_sweep(corner)

    def case(label, n_ratio):
        band, _, code_edge, k_dac, preset, trim, ki = open_and_trim(corner, label, n_ratio, table, one_run=True)
        figures = whole_run(corner, label, band, n_ratio, trim, ki, preset, code_edge)
        figures.update({"band": band, "kdac_mhz_per_lsb": k_dac / 1e6, "preset_code": preset,
                        "cp_trim": trim, "ki": ki})
        return figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(["int", "frac"], pool.map(lambda c: case(*c), [("int", N_INTEGER),
                                                                         ("frac", N_FRACTIONAL)])))
    lines = []
    for label, figures in results.items():
        if figures["code_drift_lsb"] >= 1:
            lines.append(f"{label} phase error void: the accumulator moved {figures['code_drift_lsb']:.2f} LSB")
            del figures["phase_error_ps"]
        for name, value in figures.items():
            lines.append(f"{label}_{name} = {value:.6g}")
    lines.append("cpu by run: " + ", ".join(f"{title} {seconds:.0f} s" for title, seconds in corner.cpu.items()))
    print("\n".join(lines))
    record_whole(corner, source, lines)


def source_state():
    """The commit the run starts from, and whether tracked files other than the record differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # make loop removes the old record first, so that a failed run leaves none
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":(exclude)doc/results/loop_whole_*.md"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or dirty.returncode != 0:
        raise SystemExit("loop bench: the commit of the whole-loop run is unknown")
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def netlist_kind(netlist):
    """Which blocks of signoff's netlist are extractions: signoff marks each with a comment."""
    extracted = sorted({line[2:].split(",")[0] for line in Path(netlist).read_text().splitlines()
                        if line.startswith("* ") and line.endswith(", extracted by the project")})
    if not extracted:
        return "schematic netlist"
    return f"{', '.join(extracted)} extracted from the layout, the other blocks from their schematics"


def record_whole(corner, state, lines):
    folder = ROOT / "doc" / "results"
    folder.mkdir(parents=True, exist_ok=True)
    text = [f"# Whole transistor loop at {corner.name}",
            "",
            f"Written by `make loop` (the loop bench with LOOP_RUNS=whole) on commit {state},",
            f"{time.strftime('%Y-%m-%d')}, {netlist_kind(corner.netlist)}.",
            "",
            "```"] + lines + ["```", ""]
    (folder / f"loop_whole_{corner.name}.md").write_text("\n".join(text))
