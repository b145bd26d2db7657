"""The logic bench's cases: each runs purtick_logic around the model and returns its checks."""

import json
import math
import tomllib
from pathlib import Path

import numpy as np

from benches.logic import analysis
from benches.logic.harness import T_REF, Bench, IdealRing, periods_of

ROOT = Path(__file__).resolve().parents[2]
FRAC_BITS = 20
LOCK_LIMIT = 20e-6          # lock after the end of band search
CALIBRATION_LIMIT = 68e-6   # reset to the end of trim, with margin
BANDWIDTH = (0.8e6, 1.25e6)
PRESET_RANGE = (64, 959)
PHASE_LIMIT = 80e-12        # |mean phase| after a change of N
PHASE_WINDOW = 2e-6

# The flag can only follow frequency lock by the lock detector's own qualification, a reference
# marker and four clean intervals of 64 div edges (320 reference cycles), so its limit is the
# specification's 20 us plus 6.4 us.
FLAG_LIMIT = LOCK_LIMIT + 320 * T_REF
BAND_SEARCH_LIMIT = 15e-6   # a relock's band search, with margin

# A computed code this close to a bound of the DAC range may fall either side in the logic, which
# reads the dithering code at its last marker.
FEED_FORWARD_MARGIN = 2

# A retrim's divisions take about 50 reference cycles, and its range test may wait for two
# readbacks of the DAC code, 64 div cycles apart.
RETRIM_LIMIT = 256

# Moves of the DAC code between two reference edges that are not a feed-forward: the sigma-delta's
# LSB, and the integral path in tracking gear, or for a few updates after a retrim in high gear.
CODE_DRIFT = 8
FEED_FORWARD_TOLERANCE = 3


class Result:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.checks = []

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), detail))
        return bool(passed)

    def figure(self, label, value):
        self.figures[label] = float(value)

    def as_dict(self):
        return {"case": self.name, "figures": self.figures,
                "checks": [list(check) for check in self.checks], "error": None}


def load_case(path):
    """A case file: its kind, its parameter set (scaled as the file asks) and its settings."""
    path = Path(path)
    with open(path, "rb") as file:
        case = tomllib.load(file)
    case.setdefault("name", path.stem)
    return prepare(case)


def prepare(case):
    name = case.get("name", "case")
    for key in ("kind", "parameters"):
        if key not in case:
            raise KeyError(f"{name} has no {key}")
    if case["kind"] not in KINDS:
        raise ValueError(f"{name}: unknown kind {case['kind']!r}")
    with open(ROOT / case["parameters"]) as file:
        parameters = json.load(file)
    scale = case.get("scale", {})
    unknown = set(scale) - {"dac_gain", "speed", "flat"}
    if unknown:
        raise KeyError(f"{name}: unknown scale keys {sorted(unknown)}")
    case = dict(case, name=name)
    case["parameter_set"] = analysis.scaled_parameters(parameters, **scale)
    return case


# model and registers

def make_loop(parameter_set, seed=1, bias_start=None):
    """The model's loop; with bias_start, the path of a BiasStart file, its sources follow the bias."""
    from model.bias import BiasStart
    from model.params import Parameters
    from model.timedomain import Loop
    bias = None if bias_start is None else BiasStart.from_json(ROOT / bias_start)
    return Loop(Parameters.from_dict(parameter_set), seed=seed, noise=True, bias_start=bias)


def register_map():
    import sys
    sys.path.insert(0, str(ROOT / "rtl"))
    from registers import REGISTERS
    return REGISTERS


class Registers:
    """Register access by name through the bench's APB master."""

    def __init__(self, bench):
        self.bench = bench
        self.map = register_map()

    def address(self, name):
        return self.map[name]["address"]

    def bits(self, register, field):
        return field_bits(self.map[register]["fields"][field])

    def field(self, register, field, value):
        low, width = self.bits(register, field)
        return (value >> low) & ((1 << width) - 1)

    def compose(self, register, base=0, **fields):
        value = base
        for field, field_value in fields.items():
            low, width = self.bits(register, field)
            mask = ((1 << width) - 1) << low
            value = (value & ~mask) | ((field_value << low) & mask)
        return value

    async def read(self, register):
        return await self.bench.read(self.address(register))

    async def write(self, register, value):
        await self.bench.write(self.address(register), value)

    async def read_field(self, register, field):
        return self.field(register, field, await self.read(register))

    async def update(self, register, **fields):
        await self.write(register, self.compose(register, await self.read(register), **fields))


def field_bits(bits):
    """(low bit, width) of a field of the register map."""
    low, width = bits
    if not (isinstance(low, int) and isinstance(width, int)) or low < 0 or width < 1 \
            or low + width > 32:
        raise ValueError(f"a field must be (low bit, width) inside 32 bits, not {bits!r}")
    return low, width


def split_n(n_ratio):
    n_int = math.floor(n_ratio)
    frac = round((n_ratio - n_int) * (1 << FRAC_BITS))
    return n_int, frac


async def program_n(registers, n_ratio, fractional=None, order="frac_first", start=False):
    """Write N_INT and FRAC in the given order, then CONTROL with the mode, which loads them."""
    n_int, frac = split_n(n_ratio)
    if fractional is None:
        fractional = frac != 0
    writes = [("FRAC", frac), ("N_INT", n_int)]
    if order == "n_int_first":
        writes.reverse()
    elif order != "frac_first":
        raise ValueError(f"unknown write order {order!r}")
    for name, value in writes:
        await registers.write(name, value)
    await registers.update("CONTROL", frac_mode=int(fractional), start=int(start))


async def start_at(dut, source, n_ratio, fractional=None):
    """Reset the logic and, unless N is the reset value, program N while the bias starts.

    The sequencer takes the ratio in force as the ring starts, 1,568 reference cycles after reset.
    """
    bench = Bench(dut, source)
    await bench.start()
    registers = Registers(bench)
    if n_ratio != 18.0 or fractional:
        await program_n(registers, n_ratio, fractional)
    return bench, registers


# measurements over a run

def startup_figures(result, bench, n_ratio, prefix="", t_from=-math.inf):
    """Lock time from the end of band search, slips after lock and the final error.

    Only band searches that end after t_from count, so that a relock is judged like a start-up.
    """
    record = bench.record
    falls = record.array("fall")
    ends = [end for end in analysis.band_search_ends(falls, record.array("dac_code"))
            if end >= t_from]
    if not result.check(f"{prefix}band search ended", len(ends) > 0):
        return None
    search_end = ends[0]
    result.figure(f"{prefix}restarts", len(ends) - 1)
    result.check(f"{prefix}no restart through band search", len(ends) == 1, f"{len(ends) - 1}")
    closure = analysis.first_time(falls, record.array("pfd_en"), lambda value: value == 1,
                                  search_end)
    if not result.check(f"{prefix}loop closed", closure is not None):
        return None
    lock_flag = analysis.first_time(falls, record.array("lock"), lambda value: value == 1,
                                    search_end)
    low_from = analysis.first_time(falls, record.array("lock"), lambda value: value == 0, t_from)
    result.check(f"{prefix}lock low through band search and trim",
                 low_from is not None and low_from <= search_end
                 and not np.any(record.array("lock")[(falls >= low_from) & (falls < closure)]))
    end = falls[-1]
    frequencies = record.array("frequency")

    # A stop of the ring (a restart) leaves no phase to measure, so lock is counted after it.
    # The period in which the ring starts again holds a partial cycle and is skipped too.
    # After a restart the band search's own steps leave no phase to fit, so lock is counted
    # from the last end of band search.
    stopped = falls[(frequencies == 0) & (falls >= search_end)]
    measured_from = ends[-1] if len(stopped) == 0 else max(ends[-1], stopped[-1] + 2 * T_REF)
    detail = ""
    lock_time = math.inf
    if end - measured_from >= 2 * analysis.FREQUENCY_WINDOW:
        try:
            lock_time = analysis.lock_time(falls, frequencies, n_ratio, measured_from, end) \
                + measured_from - search_end
        except ValueError as error:
            detail = f"no frequency figure: {error}"
    result.figure(f"{prefix}lock_time_us", lock_time * 1e6)
    result.check(f"{prefix}frequency locked within 20 us of the end of band search",
                 lock_time <= LOCK_LIMIT, detail or f"{lock_time * 1e6:.2f} us")
    if lock_flag is not None:
        result.figure(f"{prefix}lock_flag_us", (lock_flag - search_end) * 1e6)
    result.check(f"{prefix}lock flag raised within {FLAG_LIMIT * 1e6:.1f} us of the end of "
                 "band search",
                 lock_flag is not None and lock_flag - search_end <= FLAG_LIMIT,
                 "never" if lock_flag is None else f"{(lock_flag - search_end) * 1e6:.2f} us")
    if lock_flag is not None:
        slip_count = analysis.slips(falls, record.array("div_rises"), lock_flag, end)
        result.figure(f"{prefix}slips", slip_count)
        result.check(f"{prefix}no slip after lock", slip_count == 0, str(slip_count))
        result.check(f"{prefix}lock held", np.all(record.array("lock")[falls >= lock_flag] == 1))
    if math.isfinite(lock_time):
        result.figure(f"{prefix}final_error_ppm",
                      analysis.final_error_ppm(falls, frequencies, n_ratio, end))
    return search_end


# cases

async def startup(dut, case, result):
    n_ratio = float(case.get("n", 18.0))
    bench, registers = await start_at(dut, make_loop(case["parameter_set"]), n_ratio)
    run = periods_of(CALIBRATION_LIMIT + LOCK_LIMIT + 5e-6)
    closed = await bench.until(lambda bench: bench.output("pfd_en") == 1, run)
    if closed:
        # integ must start from the trimmed preset, not from the trim's last code
        preset = await registers.read_field("CALIBRATION", "preset")
        code = bench.output("dac_code")
        result.check("DAC code at closure is the trimmed preset", abs(code - preset) <= 1,
                     f"code {code}, preset {preset}")
    await bench.cycles(max(run - bench.falls, 1))
    startup_figures(result, bench, n_ratio)
    result.check("cal_error low", not np.any(bench.record.array("cal_error")))
    bench.stop()


async def locked_at(dut, case, n_ratio, fractional=None):
    """Start-up to the lock flag; the bench, its registers and the lock time, or Nones."""
    bench, registers = await start_at(dut, make_loop(case["parameter_set"]), n_ratio, fractional)
    locked = await bench.until(lambda bench: bench.output("lock") == 1,
                               periods_of(CALIBRATION_LIMIT + LOCK_LIMIT))
    return bench, registers, (bench.now() if locked else None)


def held(record, name, value, t_from, t_to=math.inf):
    falls = record.array("fall")
    inside = (falls >= t_from) & (falls <= t_to)
    return bool(np.all(record.array(name)[inside] == value))


async def bandwidth_after_retrim(result, bench, registers, case, n_ratio, prefix):
    cp_trim = await registers.read_field("STATUS", "cp_trim")
    k_i = await registers.read_field("STATUS", "k_i")
    f_c = crossover_hz(case["parameter_set"], n_ratio, cp_trim, k_i)
    result.figure(f"{prefix}bandwidth_mhz", f_c / 1e6)
    result.check(f"{prefix}bandwidth within 0.8 to 1.25 MHz after the retrim",
                 BANDWIDTH[0] <= f_c <= BANDWIDTH[1],
                 f"{f_c / 1e6:.3f} MHz at cp_trim {cp_trim}, k_I {k_i}")


def crossover_hz(parameter_set, n_ratio, cp_trim, k_i):
    """f_c of the model's linear budget at N, with the cp_trim and k_I that the logic loaded.

    The ring's gain at the lock point and K_bb come from the budget itself.
    """
    from model import linear
    from model.params import Parameters
    budget = linear.budget(Parameters.from_dict(parameter_set), n_ratio)
    k_p = budget.k_p * cp_trim / budget.calibration.cp_trim
    integral_gain = budget.k_dac * k_i * linear.KI_SCALE * budget.k_bb
    f_c, _ = linear.crossover(k_p, budget.n_ratio, budget.omega_r, integral_gain,
                              budget.integral_latency, budget.vtoi_delay)
    return f_c


async def change_of_n(dut, case, result):
    """Closed-loop changes of N, each written as N_INT and FRAC in the case's order and loaded by
    CONTROL: retrimmed with the loop closed, or relocked through band search, as the case expects.

    The bench first confirms the case's premise from the feed-forward code, ΔN·8192/ΔC LSB on the
    DAC code read back before the change, which must lie inside 64 to 959 for a retrim and
    outside for a relock. A retrim must apply one feed-forward of the whole step and leave no
    slip, no loss and no relock, and settle to 100 ppm and 80 ps of mean phase within the
    settling time. A relock must open the loop within the retrim's own time, with no
    feed-forward before it, end its band search within 15 us and be judged like a start-up.
    """
    sequence = [float(value) for value in case["sequence"]]
    expected = list(case["expect"])
    if len(expected) != len(sequence) - 1 or set(expected) - {"retrim", "relock"}:
        raise ValueError(f"{case['name']}: expect must give retrim or relock for each change")
    order = case.get("order", "frac_first")
    if case.get("mode_change"):
        fractional = None
    else:
        fractional = any(value != math.floor(value) for value in sequence)
    settle = float(case.get("settle_us", 20)) * 1e-6
    bench, registers, locked = await locked_at(dut, case, sequence[0], fractional)
    if not result.check(f"locked at N = {sequence[0]}", locked is not None):
        bench.stop()
        return
    await bench.cycles(periods_of(2e-6))
    await bandwidth_after_retrim(result, bench, registers, case, sequence[0], "before_")
    if case.get("back_to_back"):
        await back_to_back(result, bench, registers, case, sequence, expected, fractional)
        bench.stop()
        return

    for number, (n_ratio, expect) in enumerate(zip(sequence[1:], expected), start=1):
        prefix = f"step{number}_"
        n_from = sequence[number - 1]
        code = await registers.read_field("DAC_CODE", "dac_code")
        delta_count = signed(await registers.read_field("CALIBRATION", "delta_count"), 15)
        code_after = analysis.feed_forward_code(code, delta_count, n_from, n_ratio)
        result.figure(f"{prefix}code_after_feed_forward", code_after)
        margin = min(code_after - PRESET_RANGE[0], PRESET_RANGE[1] - code_after)
        inside = margin > FEED_FORWARD_MARGIN
        result.check(f"{prefix}premise: code {code} + feed-forward reaches {code_after:.0f}, "
                     f"{'inside' if expect == 'retrim' else 'outside'} 64 to 959",
                     inside if expect == "retrim" else margin < -FEED_FORWARD_MARGIN)

        written = bench.now()
        await program_n(registers, n_ratio, fractional, order)
        loaded = bench.now()
        if expect == "relock":
            await relock_after_change(result, bench, registers, case, n_ratio, prefix, written,
                                      loaded, [])
        else:
            await retrim_after_change(result, bench, registers, case, n_from, n_ratio, prefix,
                                      code, code_after, written, settle)
    bench.stop()


async def back_to_back(result, bench, registers, case, sequence, expected, fractional):
    """Two changes of N, the second loaded as soon as the first is (design review R27).

    The first retrims. The second's range test must wait for a DAC code read back after the
    first feed-forward, and from there the second step leaves the range, so it relocks.
    """
    if len(sequence) != 3 or expected != ["retrim", "relock"]:
        raise ValueError(f"{case['name']}: back to back takes three ratios, a retrim then a relock")
    code = await registers.read_field("DAC_CODE", "dac_code")
    delta_count = signed(await registers.read_field("CALIBRATION", "delta_count"), 15)
    first = analysis.feed_forward_code(code, delta_count, sequence[0], sequence[1])
    second = analysis.feed_forward_code(first, delta_count, sequence[1], sequence[2])
    stale = analysis.feed_forward_code(code, delta_count, sequence[1], sequence[2])
    result.figure("step1_code_after_feed_forward", first)
    result.figure("step2_code_after_feed_forward", second)
    result.check(f"premise: code {code} + the first feed-forward reaches {first:.0f}, inside "
                 f"64 to 959, and the second then {second:.0f}, outside, where from the code "
                 f"before the first it would reach {stale:.0f}, inside",
                 min(first - PRESET_RANGE[0], PRESET_RANGE[1] - first) > FEED_FORWARD_MARGIN
                 and max(PRESET_RANGE[0] - second, second - PRESET_RANGE[1]) > FEED_FORWARD_MARGIN
                 and min(stale - PRESET_RANGE[0], PRESET_RANGE[1] - stale) > FEED_FORWARD_MARGIN)

    # The first feed-forward should land just after the lock detector holds a code, so that the
    # next code read back comes a whole interval of 64 div cycles later: the writes start a set
    # number of reference cycles after a readback, seen on its marker.
    marker = bench.dut.lockdet.marker_sync
    seen = marker.value
    if not result.check("a DAC code readback seen", await bench.until(
            lambda bench: marker.value != seen, 128)):
        return
    await bench.cycles(int(case.get("delay_cycles", 0)))
    written = bench.now()
    await program_n(registers, sequence[1], fractional)
    await program_n(registers, sequence[2], fractional)
    loaded = bench.now()
    await relock_after_change(result, bench, registers, case, sequence[2], "step2_", written,
                              loaded, [first - code])


async def relock_after_change(result, bench, registers, case, n_ratio, prefix, written, loaded,
                              feed_forwards):
    """A change that relocks: the loop opens within the retrim's time with no feed-forward but
    the ones given before it, no slip, and relocks through band search as a start-up does."""
    limit = RETRIM_LIMIT * (1 + len(feed_forwards))
    opened = await bench.until(lambda bench: bench.output("pfd_en") == 0, limit)
    record = bench.record
    falls = record.array("fall")
    result.check(f"{prefix}loop opened within {limit} reference cycles of the write that loads N",
                 opened, f"{(bench.now() - loaded) / T_REF:.0f} cycles")
    jumps = code_jumps(record, written)
    result.check(f"{prefix}feed-forwards before the relock: "
                 f"{[round(step) for step in feed_forwards]} LSB",
                 len(jumps) == len(feed_forwards)
                 and all(abs(jump - step) <= FEED_FORWARD_TOLERANCE
                         for jump, step in zip(jumps, feed_forwards)),
                 f"steps {jumps}")
    result.check(f"{prefix}no slip before the relock",
                 analysis.slips(falls, record.array("div_rises"), written, falls[-1]) == 0)
    if not opened:
        return
    await bench.cycles(periods_of(BAND_SEARCH_LIMIT + FLAG_LIMIT + 5e-6))
    search_end = startup_figures(result, bench, n_ratio, prefix, t_from=written)
    if search_end is not None:
        result.check(f"{prefix}band search ended within {BAND_SEARCH_LIMIT * 1e6:.0f} us of the "
                     "write", search_end - loaded <= BAND_SEARCH_LIMIT,
                     f"{(search_end - loaded) * 1e6:.2f} us")
    await bandwidth_after_retrim(result, bench, registers, case, n_ratio, prefix)


def code_jumps(record, t_from):
    """Steps of the DAC code larger than its drift between two reference edges, while closed."""
    falls = record.array("fall")
    inside = (falls >= t_from) & (record.array("pfd_en") == 1)
    steps = np.diff(record.array("dac_code")[inside].astype(int))
    return steps[np.abs(steps) > CODE_DRIFT].tolist()


async def retrim_after_change(result, bench, registers, case, n_from, n_ratio, prefix, code,
                              code_after, written, settle):
    await bench.cycles(periods_of(settle))
    record = bench.record
    falls = record.array("fall")
    slip_count = analysis.slips(falls, record.array("div_rises"), written, falls[-1])
    result.figure(f"{prefix}slips", slip_count)
    result.check(f"{prefix}no slip from N = {n_from} to {n_ratio}", slip_count == 0, str(slip_count))
    result.check(f"{prefix}lock held", held(record, "lock", 1, written))
    result.check(f"{prefix}loop kept closed (no relock)", held(record, "pfd_en", 1, written))

    # one step of the whole feed-forward, seen between two reference edges
    feed_forward = code_after - code
    jumps = code_jumps(record, written)
    result.check(f"{prefix}one feed-forward of {feed_forward:.0f} LSB",
                 len(jumps) == 1 and abs(jumps[0] - feed_forward) <= FEED_FORWARD_TOLERANCE,
                 f"steps {jumps}")

    settle_time = analysis.lock_time(falls, record.array("frequency"), n_ratio, written, falls[-1])
    result.figure(f"{prefix}lock_time_us", settle_time * 1e6)
    error = analysis.final_error_ppm(falls, record.array("frequency"), n_ratio, falls[-1])
    result.figure(f"{prefix}final_error_ppm", error)
    result.check(f"{prefix}within 100 ppm {settle * 1e6:.0f} us after the change",
                 error <= analysis.LOCK_PPM, f"{error:.1f} ppm")
    phase = analysis.mean_phase_s(record.array("div_rises"), falls[-1] - PHASE_WINDOW, falls[-1])
    result.figure(f"{prefix}mean_phase_ps", phase * 1e12)
    result.check(f"{prefix}|mean phase| within 80 ps {settle * 1e6:.0f} us after the change",
                 abs(phase) <= PHASE_LIMIT, f"{phase * 1e12:.1f} ps")
    await bandwidth_after_retrim(result, bench, registers, case, n_ratio, prefix)


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


async def loss_and_relock(dut, case, result):
    """The ring pushed off frequency while locked: lock falls, and it relocks once released.

    The model is held open at the setting nearest the pushed frequency until lock clears, then
    released to the logic's own controls, which must relock through band search.
    """
    n_ratio = 18.0
    bench, _, locked = await locked_at(dut, case, n_ratio)
    if not result.check("locked before the push", locked is not None):
        bench.stop()
        return
    await bench.cycles(periods_of(2e-6))
    offset = float(case["offset"])
    band, code, _ = analysis.nearest_setting(case["parameter_set"],
                                             n_ratio * analysis.F_REF * (1 + offset))
    bench.overrides.update(band=band, dac_code=code, pfd_en=False)
    push = bench.now()
    lost = await bench.until(lambda bench: bench.output("lock") == 0, periods_of(20e-6))
    result.check(f"lock cleared with the ring {100 * offset:+g} % off", lost)
    if lost:
        result.figure("lock_cleared_after_us", (bench.now() - push) * 1e6)
    bench.overrides.clear()
    release = bench.now()

    await bench.cycles(periods_of(BAND_SEARCH_LIMIT + FLAG_LIMIT + 5e-6))
    startup_figures(result, bench, n_ratio, "relock_", t_from=release)
    bench.stop()


async def held_open(dut, case, result):
    """The model held open off frequency: lock never raised, and lost when held after lock."""
    n_ratio = 18.0
    hold = float(case.get("hold_us", 30)) * 1e-6
    for offset in case["offsets"]:
        label = f"{100 * offset:+g} %"
        band, code, error = analysis.nearest_setting(case["parameter_set"],
                                                     n_ratio * analysis.F_REF * (1 + offset))
        setting = {"band": band, "dac_code": code, "pfd_en": False}

        # held open from closure
        bench = Bench(dut, make_loop(case["parameter_set"]))
        await bench.start()
        closed = await bench.until(lambda bench: bench.output("pfd_en") == 1,
                                   periods_of(CALIBRATION_LIMIT))
        result.check(f"closure reached before holding open at {label}", closed)
        bench.overrides.update(setting)
        start = bench.now()
        await bench.cycles(periods_of(hold))
        result.check(f"lock never raised held open at {label} from closure",
                     held(bench.record, "lock", 0, 0.0), f"{error * 1e6:+.0f} ppm setting error")
        result.figure(f"open_{offset * 100:g}pct_slips", analysis.slips(
            bench.record.array("fall"), bench.record.array("div_rises"), start, bench.now()))
        bench.stop()

        # held open after lock
        bench, _, locked = await locked_at(dut, case, n_ratio)
        if not result.check(f"locked before holding open at {label}", locked is not None):
            bench.stop()
            continue
        bench.overrides.update(setting)
        start = bench.now()
        lost = await bench.until(lambda bench: bench.output("lock") == 0, periods_of(10e-6))
        result.check(f"lock cleared within 10 us held open at {label}", lost)
        cleared = bench.now()
        await bench.cycles(periods_of(hold))
        result.check(f"lock stays low held open at {label}", held(bench.record, "lock", 0, cleared))
        bench.stop()


async def ring_stop(dut, case, result):
    """A ring that stops: lock cleared, monitor count zero and its flag raised."""
    bench, registers, locked = await locked_at(dut, case, 18.0)
    if not result.check("locked before the ring stops", locked is not None):
        bench.stop()
        return
    await bench.cycles(periods_of(2e-6))
    result.check("monitor flag low while locked", bench.output("monitor_flag") == 0)
    stop = bench.now()
    bench.overrides["ring_en"] = False
    await bench.cycles(periods_of(float(case.get("wait_us", 50)) * 1e-6))
    record = bench.record
    falls = record.array("fall")
    cleared = analysis.first_time(falls, record.array("lock"), lambda value: value == 0, stop)
    result.check("lock cleared", cleared is not None and bench.output("lock") == 0)
    if cleared is not None:
        result.figure("lock_cleared_after_us", (cleared - stop) * 1e6)
    result.check("monitor flag raised", bench.output("monitor_flag") == 1)
    count = await registers.read_field("MONITOR_COUNT", "count")
    result.figure("monitor_count", count)
    result.check("monitor count zero", count == 0, str(count))
    bench.stop()


async def calibration_failure(dut, case, result):
    """A trim that can't succeed: cal_error raised, the loop never closed, lock never raised.

    The case names its cause, which the bench confirms from what the logic measured: a count
    difference ΔC of zero or less (`count`), a ΔC whose cp_trim falls outside 4 to 31 (`cp_trim`),
    or a band table in which no band reaches the target by code 959, so the search ends in band
    15 with a usable ΔC (`preset`).
    """
    cause = case["cause"]
    if cause not in ("count", "cp_trim", "preset"):
        raise ValueError(f"{case['name']}: unknown cause {cause!r}")
    n_ratio = 18.0
    bench = Bench(dut, make_loop(case["parameter_set"]))
    await bench.start()
    registers = Registers(bench)
    raised = await bench.until(lambda bench: bench.output("cal_error") == 1,
                               periods_of(CALIBRATION_LIMIT))
    result.check(f"cal_error raised within {CALIBRATION_LIMIT * 1e6:.0f} us of reset", raised)
    await bench.cycles(periods_of(float(case.get("hold_us", 10)) * 1e-6))
    record = bench.record
    result.check("cal_error held", bench.output("cal_error") == 1
                 and held(record, "cal_error", 1, bench.now() - 2 * T_REF if not raised else
                          analysis.first_time(record.array("fall"), record.array("cal_error"),
                                              lambda value: value == 1)))
    result.check("lock never raised", held(record, "lock", 0, 0.0))
    result.check("pfd never enabled", held(record, "pfd_en", 0, 0.0))
    status = await registers.read("STATUS")
    state = registers.field("STATUS", "state", status)
    result.check("STATUS reads the error state and cal_error",
                 state == 8 and registers.field("STATUS", "cal_error", status) == 1,
                 f"state {state}")

    delta_count = signed(await registers.read_field("CALIBRATION", "delta_count"), 15)
    if cause == "count":
        result.check(f"the trim's count difference {delta_count} is not positive", delta_count <= 0)
        return
    if not result.check(f"the trim's count difference {delta_count} is positive", delta_count > 0):
        return
    cp_trim = analysis.trim_cp_code(n_ratio, delta_count)
    inside = 4 <= cp_trim <= 31
    if cause == "cp_trim":
        result.check(f"cp_trim {cp_trim} from that difference lies outside 4 to 31", not inside)
        return
    result.check(f"cp_trim {cp_trim} from that difference lies inside 4 to 31", inside)
    band = registers.field("STATUS", "band", status)
    result.check("band search ended in band 15", band == 15, f"band {band}")
    fastest = analysis.fastest_at_code(case["parameter_set"], PRESET_RANGE[1])
    result.check(f"premise: no band reaches {n_ratio * analysis.F_REF / 1e9:.2f} GHz by code "
                 f"{PRESET_RANGE[1]}", fastest < n_ratio * analysis.F_REF,
                 f"{fastest / 1e9:.4f} GHz at most")


async def lock_detector(dut, case, result):
    """Ideal divider edges after lock, with `late` alternating so that only slips can clear lock.

    With `reference_offset_ps` the detector first takes a fresh reference marker on ideal edges
    that far from the reference edge, and the error starts from there, so the slip has one bound.
    """
    bench, registers, locked = await locked_at(dut, case, 18.0)
    if not result.check("locked before the ideal edges", locked is not None):
        bench.stop()
        return
    n_ratio = 18.0
    frequency = n_ratio * analysis.F_REF * (1 + float(case.get("frequency_error", 0.0)))
    bench.late_override = lambda index: index % 2
    if "reference_offset_ps" in case:
        offset = float(case["reference_offset_ps"]) * 1e-12
        windows = [analysis.slip_detection_window(float(case["frequency_error"]), offset / T_REF)]
        ring = IdealRing(n_ratio * analysis.F_REF, 18, bench.now(), offset=lambda index: offset)
        bench.source = ring
        if not await retake_reference(result, bench, registers, ring):
            bench.stop()
            return
        start = bench.now()
        ring.retune(frequency)
        await bench.until(lambda bench: bench.output("lock") == 0,
                          periods_of(float(case.get("run_us", 30)) * 1e-6))
        await bench.cycles(2)
    else:
        jitter = float(case.get("alternate_ps", 0.0)) * 1e-12
        start = bench.now()
        bench.source = IdealRing(frequency, 18, start,
                                 offset=(lambda index: jitter if index % 2 else -jitter))
        await bench.cycles(periods_of(float(case.get("run_us", 30)) * 1e-6))
        if case["expect"] != "no_slip":
            windows = analysis.slip_detection_windows(float(case["frequency_error"]))
    record = bench.record
    falls = record.array("fall")
    slip_count = analysis.slips(falls, record.array("div_rises"), start, falls[-1])
    result.figure("slips", slip_count)
    if case["expect"] == "no_slip":
        result.check("no slip counted by the bench", slip_count == 0, str(slip_count))
        result.check("lock held", held(record, "lock", 1, start))
    else:
        result.check("the bench sees a slip", slip_count >= 1, str(slip_count))
        cleared = analysis.first_time(falls, record.array("lock"), lambda value: value == 0, start)
        result.check("lock cleared by the slip", cleared is not None)
        if cleared is not None:
            cycles = (cleared - start) / T_REF
            result.figure("lock_cleared_after_us", (cleared - start) * 1e6)
            if len(windows) == 1:
                label = "within a marker of the divider passing the reference marker's phase bound"
                detail = f"window {windows[0][0]:.1f} to {windows[0][1]:.1f}"
            else:
                label = "within a marker of the divider moving one or two cycles"
                detail = "windows " + " and ".join(f"{low:.1f} to {high:.1f}" for low, high in windows)
            result.check(f"lock cleared {windows[0][0]:.0f} to {windows[-1][1]:.0f} reference cycles "
                         f"after the error starts, {label}",
                         any(low < cycles <= high for low, high in windows),
                         f"{cycles:.0f} cycles, {detail}")
    bench.stop()


async def retake_reference(result, bench, registers, ring):
    """Make the lock detector take its reference marker from the ideal ring, and lock again.

    A slip in integ's high gear only restarts the detector's count, so integ is opened through the
    override (which raises the gear), the divider swallows four cycles to force a slip, and integ
    is closed again. Four cycles leave any difference from -1 to 1 outside a window of up to
    +-2. Every marker then sits where the ring's offset puts it, and lock rises once the gear
    drops and four intervals are clean.
    """
    override = registers.compose("OVERRIDE", registers.map["OVERRIDE"]["reset"], loop_closed=0)
    await registers.write("OVERRIDE", override)
    await registers.update("CONTROL", override_loop=1)
    # the opening crosses to div_clk through the handshake and the gear crosses back
    for _ in range(16):
        gear = await registers.read_field("STATUS", "gear_high")
        if gear:
            break
    if not result.check("integ opened through the override, in high gear", gear == 1):
        return False

    ring.skip(4)
    cleared = await bench.until(lambda bench: bench.output("lock") == 0, 2 * analysis.MARKER + 8)
    state = await registers.read_field("STATUS", "state")
    if not result.check("four swallowed cycles cleared lock with no relock", cleared and state == 6,
                        f"lock {bench.output('lock')}, state {state}"):
        return False

    await registers.write("OVERRIDE", registers.compose("OVERRIDE", override, loop_closed=1))
    relocked = await bench.until(lambda bench: bench.output("lock") == 1, 12 * analysis.MARKER)
    state = await registers.read_field("STATUS", "state")
    return result.check("lock raised again on the ideal edges", relocked and state == 6,
                        f"lock {bench.output('lock')}, state {state}")


async def gear_shift(dut, case, result):
    """The hold of integ's high gear, pinned at 64 updates after closure.

    Update u is the u-th div_clk edge at which integ runs closed, and a reversal at update u means
    that the decision it adds differs from the one that update u - 1 added. Each closure holds
    `late` high and reverses it once, at the case's update, for good. The loop is closed through
    the override at code 512 on an ideal divider and opened again between closures. At k_I = 64
    a high-gear step is one LSB, so the code must peak at 512 + u - 1, which pins the count, and
    the gear is then read from STATUS and from the code's ramp.
    """
    k_i = 64
    ring = IdealRing(18 * analysis.F_REF, 18, T_REF / 2, always_on=True)
    bench = Bench(dut, ring)
    await bench.start()
    registers = Registers(bench)
    closure = {"edge": None, "reversal": None}

    # decision d_j follows div edge j, and update u adds d_(D + u - 2), D being the edge that
    # closes integ
    def late(index):
        if closure["edge"] is None:
            return 1
        return int(index - closure["edge"] + 2 < closure["reversal"])
    bench.late_override = late

    override = registers.compose("OVERRIDE", registers.map["OVERRIDE"]["reset"], k_i=k_i,
                                 loop_closed=0, tracking_gear=0)
    await registers.write("OVERRIDE_DAC", 512)
    await registers.write("OVERRIDE", override)
    await registers.update("CONTROL", override_band=1, override_dac=1, override_trim=1,
                           override_loop=1)
    for reversal, expected in zip(case["reversals"], case["expect"]):
        label = f"reversal at update {reversal}"
        closure.update(edge=None, reversal=int(reversal))
        await bench.cycles(8)
        await registers.write("OVERRIDE", registers.compose("OVERRIDE", override, loop_closed=1))
        closed = await bench.until(lambda bench: bench.output("pfd_en") == 1, 64)
        if not result.check(f"{label}: loop closed", closed):
            break

        # pfd_en follows closed_div at once, and the ideal divider has one edge a period, so the
        # closing edge is the last one recorded
        closure["edge"] = len(bench.record.div_rises) - 1
        start = bench.now()
        updates = lambda bench: len(bench.record.div_rises) - 1 - closure["edge"]
        await bench.until(lambda bench: updates(bench) >= reversal + 8, reversal + 16)
        code_before = bench.output("dac_code")
        await bench.until(lambda bench: updates(bench) >= reversal + 8 + RAMP_UPDATES,
                          RAMP_UPDATES + 8)
        ramp = code_before - bench.output("dac_code")
        peak = int(max(held_values(bench.record, "dac_code", start)))
        result.check(f"{label}: the code peaks at {512 + reversal - 1}", peak == 512 + reversal - 1,
                     f"peak {peak}")
        gears = [await registers.read_field("STATUS", "gear_high") for _ in range(3)]
        high = RAMP_UPDATES * 16 * k_i / 1024
        if expected == "high":
            result.check(f"{label} keeps the high gear (STATUS.gear_high)", all(gears), str(gears))
            result.check(f"{label} keeps the high gear ramp", ramp >= 0.75 * high,
                         f"{ramp} LSB over {RAMP_UPDATES} updates against {high:.0f}")
        else:
            result.check(f"{label} shifts to the tracking gear (STATUS.gear_high)", not any(gears),
                         str(gears))
            result.check(f"{label} shifts to the tracking gear ramp", ramp <= 0.25 * high,
                         f"{ramp} LSB over {RAMP_UPDATES} updates against {high:.0f}")
        await registers.write("OVERRIDE", override)
    bench.stop()


RAMP_UPDATES = 32


async def override_closure(dut, case, result):
    """Bring-up through the overrides: the loop held open off its lock point, then closed again at
    its lock code with tracking gear set.

    The band, trim, k_I and lock code are read from the sequencer's own lock, whose closure is in
    high gear whatever OVERRIDE.tracking_gear holds. Held open with the DAC `offset_lsb` away, the loop slips and lock clears. The
    tracking gear is set with the loop still open, as integ takes it, and the loop closed: STATUS
    must read the low gear in every read from then on, over more than integ's 64-update hold,
    and the lock flag must rise again with no relock underneath.
    """
    n_ratio = 18.0
    reads = int(case.get("reads", 50))
    bench = Bench(dut, make_loop(case["parameter_set"]))
    await bench.start()
    registers = Registers(bench)

    # the sequencer's closure and lock, with the tracking gear bit set but no override in force
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", registers.map["OVERRIDE"]["reset"],
                                                        tracking_gear=1))
    closed = await bench.until(lambda bench: bench.output("pfd_en") == 1,
                               periods_of(CALIBRATION_LIMIT))
    if not result.check("the sequencer closed the loop", closed):
        bench.stop()
        return
    gears = [await registers.read_field("STATUS", "gear_high") for _ in range(5)]
    result.check("the sequencer's closure reads high gear", all(gears), str(gears))
    locked = await bench.until(lambda bench: bench.output("lock") == 1, periods_of(FLAG_LIMIT))
    if not result.check("locked after the sequencer's closure", locked):
        bench.stop()
        return
    await bench.cycles(periods_of(2e-6))

    # held open off the lock point until lock clears
    status = await registers.read("STATUS")
    code = await registers.read_field("DAC_CODE", "dac_code")
    offset = int(case.get("offset_lsb", 24))
    setting = {"band": registers.field("STATUS", "band", status),
               "cp_trim": registers.field("STATUS", "cp_trim", status),
               "k_i": registers.field("STATUS", "k_i", status)}
    result.figure("lock_code", code)
    await registers.write("OVERRIDE_DAC", code + offset)
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", loop_closed=0, tracking_gear=0,
                                                        **setting))
    await registers.update("CONTROL", override_band=1, override_dac=1, override_trim=1,
                           override_loop=1)
    opened = bench.now()
    lost = await bench.until(lambda bench: bench.output("lock") == 0, periods_of(30e-6))
    if not result.check(f"lock cleared held open {offset} LSB off the lock code", lost):
        bench.stop()
        return
    result.figure("lock_cleared_after_us", (bench.now() - opened) * 1e6)
    result.check("open without tracking gear reads high gear",
                 await registers.read_field("STATUS", "gear_high") == 1)

    # tracking gear set while open, then closed at the lock code
    await registers.write("OVERRIDE_DAC", code)
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", loop_closed=0, tracking_gear=1,
                                                        **setting))
    await bench.cycles(8)
    result.check("open with tracking gear reads low gear",
                 await registers.read_field("STATUS", "gear_high") == 0)
    closing = bench.now()
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", loop_closed=1, tracking_gear=1,
                                                        **setting))
    first_read = bench.now()
    gears = [await registers.read_field("STATUS", "gear_high") for _ in range(reads)]
    last_read = bench.now()
    record = bench.record
    falls = record.array("fall")
    closure = analysis.first_time(falls, record.array("pfd_en"), lambda value: value == 1, closing)
    if not result.check("closed through the override", closure is not None):
        bench.stop()
        return
    result.check("the gear reads span the closure and 64 updates after it",
                 first_read <= closure + T_REF and last_read - closure >= 80 * T_REF,
                 f"{(first_read - closure) / T_REF:.0f} to {(last_read - closure) / T_REF:.0f} "
                 "cycles from closure")
    result.figure("gear_high_reads", sum(gears))
    result.check("STATUS.gear_high low in every read from closure", not any(gears),
                 f"{sum(gears)} of {reads} reads high")

    # lock again, with the sequencer closed underneath
    relocked = await bench.until(lambda bench: bench.output("lock") == 1,
                                 periods_of(float(case.get("lock_us", 15)) * 1e-6))
    result.check(f"lock raised within {case.get('lock_us', 15)} us of closure", relocked)
    if relocked:
        result.figure("lock_flag_after_closure_us", (bench.now() - closure) * 1e6)
    flag = bench.now()
    await bench.cycles(periods_of(4e-6))
    record = bench.record
    falls = record.array("fall")
    frequencies = record.array("frequency")
    lock_time = analysis.lock_time(falls, frequencies, n_ratio, closure, falls[-1])
    result.figure("lock_time_us", lock_time * 1e6)
    result.check("frequency within 100 ppm after closure", math.isfinite(lock_time),
                 f"{lock_time * 1e6:.2f} us")
    if relocked:
        slip_count = analysis.slips(falls, record.array("div_rises"), flag, falls[-1])
        result.figure("slips", slip_count)
        result.check("no slip after lock", slip_count == 0, str(slip_count))
        result.check("lock held", held(record, "lock", 1, flag))
    result.check("gear still low", await registers.read_field("STATUS", "gear_high") == 0)
    state = await registers.read_field("STATUS", "state")
    result.check("the sequencer stayed closed underneath", state == 6 and held(record, "cal_error", 0, 0.0),
                 f"state {state}")
    result.figure("code_moved_lsb", await registers.read_field("DAC_CODE", "dac_code") - code)
    bench.stop()


async def registers_case(dut, case, result):
    """Every register's reset value, every writable field read back, and refused values."""
    bench = Bench(dut, make_loop(case["parameter_set"]))
    await bench.start()
    registers = Registers(bench)
    for name in case["reset_checked"]:
        entry = registers.map[name]
        mask = field_mask(entry)
        value = await registers.read(name)
        result.check(f"{name} reset value", value & mask == entry["reset"] & mask,
                     f"read 0x{value:08x}, reset 0x{entry['reset']:08x}")

    # stop the sequencer first, so that the writes below start nothing
    await registers.update("CONTROL", enable=0)
    for name, values in case["read_back"].items():
        mask = field_mask(registers.map[name])
        for value in values:
            await registers.write(name, value)
            read = await registers.read(name)
            result.check(f"{name} reads back 0x{value:08x}", read & mask == value & mask,
                         f"read 0x{read:08x}")
    for name, values in case.get("refused", {}).items():
        before = await registers.read(name)
        for value in values:
            try:
                await registers.write(name, value)
                refused = False
            except RuntimeError:
                refused = True
            read = await registers.read(name)
            kept = read == before or name not in case["read_back"]
            result.check(f"{name} refuses 0x{value:08x}", refused and kept,
                         f"read 0x{read:08x} after, 0x{before:08x} before")
    bench.stop()


def field_mask(entry):
    mask = 0
    for bits in entry["fields"].values():
        low, width = field_bits(bits)
        mask |= ((1 << width) - 1) << low
    return mask


async def band_sweep(dut, case, result):
    """Band search over N: every preset inside 64 to 959 and no restart (design review R3).

    The first N starts from reset, and each later one from the last closure through
    CONTROL.start, which restarts at band search with the loop open, band 8 and the DAC at 512,
    as a start-up does once the ring runs.
    """
    first, last, step = (float(case[key]) for key in ("n_from", "n_to", "n_step"))
    ratios = np.arange(first, last + step / 2, step)
    worst = None
    bench, registers = await start_at(dut, make_loop(case["parameter_set"]), float(ratios[0]))
    for number, n_ratio in enumerate(ratios):
        label = f"N = {n_ratio:.4f}"
        if number:
            await program_n(registers, float(n_ratio), start=True)
            opened = await bench.until(lambda bench: bench.output("pfd_en") == 0, 16)
            if not result.check(f"{label} restarted by CONTROL.start", opened):
                break
        closed = await bench.until(
            lambda bench: bench.output("pfd_en") == 1 or bench.output("cal_error") == 1,
            periods_of(CALIBRATION_LIMIT))
        if not result.check(f"{label} closed", closed and bench.output("pfd_en") == 1):
            break
        preset = bench.output("dac_code")
        band = bench.output("band")
        closure = len(bench.record)
        await bench.cycles(periods_of(2e-6))
        result.check(f"{label} preset {preset} in band {band} inside 64 to 959",
                     PRESET_RANGE[0] <= preset <= PRESET_RANGE[1])
        result.check(f"{label} no restart", all(bench.record.controls["pfd_en"][closure:]))
        margin = min(preset - PRESET_RANGE[0], PRESET_RANGE[1] - preset)
        worst = margin if worst is None else min(worst, margin)
    bench.stop()
    if worst is not None:
        result.figure("least_preset_margin", worst)


# monitor

FULL_WINDOW = (0, (1 << 14) - 1)
LONGEST_GATE = 2048


class StoppedTap:
    """The model's loop with the tap's edges withheld while `stopped`, the divider running on."""

    def __init__(self, loop):
        self.loop = loop
        self.stopped = False
        self.last_tap = None

    def step(self, **controls):
        period = self.loop.step(**controls)
        if self.stopped:
            period.tap_rises = []
            period.tap_falls = []
        elif period.tap_rises:
            self.last_tap = period.tap_rises[-1]
        return period


class Monitor:
    """The monitor's registers, read as a program would: counts, the flag and its clear."""

    def __init__(self, bench, registers):
        self.bench = bench
        self.registers = registers
        self.seen = None

    async def set_window(self, low, high):
        await self.registers.write("MONITOR_WINDOW",
                                   self.registers.compose("MONITOR_WINDOW", low=low, high=high))

    async def set_gate(self, gate):
        await self.registers.write("MONITOR_GATE", self.registers.compose("MONITOR_GATE", gate=gate))

    async def clear(self):
        await self.registers.write("STATUS", self.registers.compose("STATUS", monitor_flag=1))

    async def status_flag(self):
        return await self.registers.read_field("STATUS", "monitor_flag")

    async def next_count(self, poll=32):
        """The next completed periodic count and the time it was seen, or None.

        A count completes at most every 64 reference cycles, so polling every 32 sees each one.
        """
        registers = self.registers
        if self.seen is None:
            self.seen = await registers.read_field("MONITOR_COUNT", "measurements")
        for _ in range(2 * (LONGEST_GATE + 64) // poll):
            await self.bench.cycles(poll)
            value = await registers.read("MONITOR_COUNT")
            measurements = registers.field("MONITOR_COUNT", "measurements", value)
            if measurements != self.seen:
                self.seen = measurements
                return registers.field("MONITOR_COUNT", "count", value), self.bench.now()
        return None

    async def counts_after_write(self, number):
        """`number` counts whose gates began after now; the first count seen may have begun before."""
        counts = []
        for _ in range(number + 1):
            reading = await self.next_count()
            if reading is None:
                return None
            counts.append(reading)
        return counts[1:]


def mean_frequency(record, t_from, t_to):
    falls = record.array("fall")
    inside = (falls >= t_from) & (falls < t_to)
    if not np.any(inside):
        raise ValueError("no reference period in the span")
    return float(np.mean(record.array("frequency")[inside]))


def expected_count(n_ratio, gate):
    return n_ratio * gate / analysis.TAP_DIVIDE


async def monitor(dut, case, result):
    """Monitor readings on the model locked from 0.8 to 1.0 GHz, over the gate in the field.

    A window of the case's width about each expected count is written before the ring starts,
    so the flag must stay low through start-up, band search, trim and lock. The truth is the
    model's mean frequency over the gate and a poll interval before the reading was seen, which
    in lock differs from the gate's own by a few ppm.
    """
    gate = int(case.get("gate", 2048))
    width = float(case["window_pct"]) / 100
    worst = None
    for frequency in case["frequencies_ghz"]:
        frequency = float(frequency) * 1e9
        n_ratio = frequency / analysis.F_REF
        label = f"{frequency / 1e9:.4f} GHz"
        bench = Bench(dut, make_loop(case["parameter_set"]))
        await bench.start()
        registers = Registers(bench)
        monitor_registers = Monitor(bench, registers)
        target = expected_count(n_ratio, gate)
        await monitor_registers.set_gate(gate)
        await monitor_registers.set_window(math.floor(target * (1 - width)),
                                           math.ceil(target * (1 + width)))
        await program_n(registers, n_ratio)

        locked = await bench.until(lambda bench: bench.output("lock") == 1,
                                   periods_of(CALIBRATION_LIMIT + FLAG_LIMIT))
        if not result.check(f"locked at {label}", locked):
            bench.stop()
            continue

        # the count in progress at lock began during acquisition
        readings = await monitor_registers.counts_after_write(1)
        if not result.check(f"a monitor count at {label}", readings is not None,
                            f"none within {4 * (LONGEST_GATE + 64)} reference cycles"):
            bench.stop()
            continue
        count, seen = readings[0]
        truth = mean_frequency(bench.record, seen - (gate + 48) * T_REF, seen)
        error = analysis.monitor_error_pct(count, gate, truth)
        worst = error if worst is None else max(worst, error)
        result.check(f"monitor at {label} within 0.1 %", error <= 0.1,
                     f"count {count} against {truth / 1e9:.5f} GHz, {error:.4f} %")
        result.check(f"monitor flag low from reset through lock at {label} "
                     f"(window ±{100 * width:g} %)",
                     held(bench.record, "monitor_flag", 0, 0.0)
                     and await monitor_registers.status_flag() == 0)
        bench.stop()
    if worst is not None:
        result.figure("error_max_pct", worst)


async def locked_monitor(dut, case, source=None):
    """Start-up at N = 18 to the lock flag on the model (or a wrapper of it); None if no lock."""
    bench = Bench(dut, source or make_loop(case["parameter_set"]))
    await bench.start()
    registers = Registers(bench)
    locked = await bench.until(lambda bench: bench.output("lock") == 1,
                               periods_of(CALIBRATION_LIMIT + FLAG_LIMIT))
    if not locked:
        bench.stop()
        return None
    return bench, registers, Monitor(bench, registers)


async def flag_after_counts(monitor_registers, number, result, label):
    """The flag (pin and STATUS, which must agree) after `number` counts begun after now."""
    readings = await monitor_registers.counts_after_write(number)
    if not result.check(f"{label}: counts completed", readings is not None):
        return None
    pin = monitor_registers.bench.output("monitor_flag")
    status = await monitor_registers.status_flag()
    result.check(f"{label}: STATUS.monitor_flag agrees with the pin", pin == status,
                 f"pin {pin}, STATUS {status}")
    return pin


async def monitor_window(dut, case, result):
    """Counts just inside and just outside each limit: the flag stays low, rises, and holds."""
    gate = int(case.get("gate", 2048))
    started = await locked_monitor(dut, case)
    if not result.check("locked at N = 18", started is not None):
        return
    bench, registers, monitor_registers = started
    await monitor_registers.set_gate(gate)
    readings = await monitor_registers.counts_after_write(int(case.get("observed", 3)))
    if not result.check("counts before the window", readings is not None):
        bench.stop()
        return
    # A locked reading is within one count of G·N/16, which is a whole number at N = 18, so
    # the window's limits sit on the extreme readings.
    counts = [count for count, _ in readings]
    target = round(expected_count(18, gate))
    lowest, highest = target - 1, target + 1
    result.figure("count_lowest", min(counts))
    result.figure("count_highest", max(counts))
    result.check(f"counts at 0.9 GHz within one of {target}",
                 lowest <= min(counts) and max(counts) <= highest, str(counts))
    await monitor_registers.clear()

    # each step: a window, then the flag expected after its counts
    steps = [
        ("limits on the extreme readings", (lowest, highest), 2, 0),
        ("low limit one above the highest reading", (highest + 1, highest + 64), 1, 1),
        ("window back on the extreme readings", (lowest, highest), 1, 1),
        ("cleared with the counts inside", None, 2, 0),
        ("high limit one below the lowest reading", (lowest - 64, lowest - 1), 1, 1),
        ("window back on the extreme readings again", (lowest, highest), 1, 1),
        ("cleared again", None, 2, 0),
    ]
    for label, window, number, expected in steps:
        if window is None:
            await monitor_registers.clear()
            await bench.cycles(4)
            result.check(f"{label}: flag low after the write to STATUS",
                         bench.output("monitor_flag") == 0)
        else:
            await monitor_registers.set_window(*window)
        flag = await flag_after_counts(monitor_registers, number, result, label)
        if flag is None:
            break
        result.check(f"{label}: flag {expected}", flag == expected, f"flag {flag}")
    bench.stop()


async def monitor_window_write(dut, case, result):
    """A gate and window rewritten while a gate runs: the running count is judged against the
    window in force when it began, so a safe reprogramming raises no flag, and a window that
    excludes the count acts from the next gate.
    """
    gate = 2048
    short_gate = int(case.get("short_gate", 1024))
    margin = int(case.get("margin", 2))
    started = await locked_monitor(dut, case)
    if not result.check("locked at N = 18", started is not None):
        return
    bench, registers, monitor_registers = started
    readings = await monitor_registers.counts_after_write(2)
    if not result.check("counts before the window", readings is not None):
        bench.stop()
        return
    counts = [count for count, _ in readings]
    lowest, highest = min(counts), max(counts)
    await monitor_registers.set_window(lowest - margin, highest + margin)
    await monitor_registers.counts_after_write(1)
    await monitor_registers.clear()
    await bench.cycles(4)
    result.check("flag low around the counts", bench.output("monitor_flag") == 0)

    # open, new gate, new window, all halfway through a gate
    await monitor_registers.next_count()
    await bench.cycles(gate // 2)
    written = bench.now()
    await monitor_registers.set_window(*FULL_WINDOW)
    await monitor_registers.set_gate(short_gate)
    half = (lowest * short_gate // gate - margin, -(-highest * short_gate // gate) + margin)
    await monitor_registers.set_window(*half)
    running = await monitor_registers.next_count()
    if not result.check("the running gate completed", running is not None):
        bench.stop()
        return
    result.figure("running_count", running[0])
    result.check("the running gate kept its length", lowest - 1 <= running[0] <= highest + 1,
                 f"count {running[0]}")
    shorter = [await monitor_registers.next_count() for _ in range(2)]
    if not result.check("counts over the new gate", all(shorter)):
        bench.stop()
        return
    result.figure("short_count", shorter[-1][0])
    result.check("counts over the new gate inside the new window",
                 all(half[0] <= count <= half[1] for count, _ in shorter),
                 str([count for count, _ in shorter]))
    result.check("no flag over the rewrite", held(bench.record, "monitor_flag", 0, written))

    # a window that excludes the counts, written halfway through a gate
    await bench.cycles(short_gate // 2)
    await monitor_registers.set_window(half[1] + 1, half[1] + 64)
    running = await monitor_registers.next_count()
    if not result.check("the running gate completed after the second write", running is not None):
        bench.stop()
        return
    result.check("the running gate judged against its own window", bench.output("monitor_flag") == 0)
    following = await monitor_registers.next_count()
    result.check("the next gate judged against the new window",
                 following is not None and bench.output("monitor_flag") == 1)
    bench.stop()


async def monitor_tap_stop(dut, case, result):
    """The tap alone stops while locked: count zero and the flag within the timeout, lock kept."""
    timeout = int(case.get("timeout_cycles", 64))
    gate = 2048
    source = StoppedTap(make_loop(case["parameter_set"]))
    started = await locked_monitor(dut, case, source)
    if not result.check("locked at N = 18", started is not None):
        return
    bench, registers, monitor_registers = started
    await monitor_registers.set_window(math.floor(expected_count(18, gate) * 0.99),
                                       math.ceil(expected_count(18, gate) * 1.01))
    await monitor_registers.counts_after_write(1)
    await monitor_registers.clear()
    await bench.cycles(4)
    result.check("flag low with the tap running", bench.output("monitor_flag") == 0)

    await bench.cycles(timeout // 3)
    source.stopped = True
    stop = bench.now()
    await bench.cycles(3 * timeout)
    record = bench.record
    falls = record.array("fall")
    raised = analysis.first_time(falls, record.array("monitor_flag"), lambda value: value == 1, stop)
    last_tap = source.last_tap
    tap_cycle = analysis.TAP_DIVIDE / mean_frequency(record, stop - 64 * T_REF, stop)
    earliest, latest = analysis.monitor_flag_window(last_tap, timeout, tap_cycle)
    if raised is not None:
        result.figure("flag_after_cycles", (raised - last_tap) / T_REF)
    result.check(f"flag raised {timeout} reference cycles after the last tap edge",
                 raised is not None and earliest <= raised <= latest,
                 "never" if raised is None
                 else f"{(raised - last_tap) / T_REF:.1f} cycles after the last tap edge")
    count = await registers.read_field("MONITOR_COUNT", "count")
    result.check("count zero with the tap stopped", count == 0, str(count))
    result.check("STATUS.monitor_flag raised", await monitor_registers.status_flag() == 1)
    result.check("lock held with the divider running", held(record, "lock", 1, stop))

    await monitor_registers.clear()
    await bench.cycles(8)
    result.check("the flag is not cleared while the tap is stopped",
                 raised is not None and held(bench.record, "monitor_flag", 1, raised + T_REF))

    # the tap runs again: counts return, the flag holds until cleared
    source.stopped = False
    readings = await monitor_registers.counts_after_write(1)
    if not result.check("a count after the tap ran again", readings is not None):
        bench.stop()
        return
    count = readings[0][0]
    result.check("count after the restart within one of 2,304", abs(count - 2304) <= 1, str(count))
    result.check("flag held after the tap ran again", bench.output("monitor_flag") == 1)
    await monitor_registers.clear()
    flag = await flag_after_counts(monitor_registers, 1, result, "after the clear")
    result.check("flag low after the clear with the tap running", flag == 0)
    bench.stop()


async def lock_time_run(dut, case, result):
    """Lock time from the end of band search, one start-up a ratio (the model bench's runs), with
    the bias settled from reset or, given a bias start-up, following it from bias_en."""
    for n_ratio in case["ratios"]:
        loop = make_loop(case["parameter_set"], bias_start=case.get("bias_start"))
        bench, _ = await start_at(dut, loop, float(n_ratio))
        await bench.cycles(periods_of(CALIBRATION_LIMIT + LOCK_LIMIT + 5e-6))
        startup_figures(result, bench, float(n_ratio), prefix=f"n{n_ratio:g}_")
        bench.stop()


async def crossing(dut, case, result):
    """Codes 511 and 512 across the clock domains, with div edges within 2 ps of ref edges.

    Built with the random synchroniser model, every single-bit crossing resolves at random at
    these edges, so a multi-bit value that crossed bit by bit would read mixed codes (design
    review R9). Open, the DAC override steps 511 and 512 into the div_clk domain; closed at
    preset 512 with `late` raised below 512, the code dithers 511 and 512 and is read back on
    ref_clk.
    """
    jitter = float(case.get("alternate_ps", 2.0)) * 1e-12
    ring = IdealRing(18 * analysis.F_REF, 18, T_REF / 2, always_on=True,
                     offset=lambda index: jitter if index % 2 else -jitter)
    bench = Bench(dut, ring)
    await bench.start()
    registers = Registers(bench)
    writes = int(case.get("writes", 40))

    # ref_clk to div_clk, loop open at the DAC override
    await registers.write("CONTROL", registers.compose("CONTROL", 0, override_dac=1,
                                                       override_loop=1, override_trim=1))
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", registers.map["OVERRIDE"]["reset"],
                                                        loop_closed=0))
    start = bench.now()
    for number in range(writes):
        await registers.write("OVERRIDE_DAC", 511 + number % 2)
        await bench.cycles(4 + number % 5)
    await bench.cycles(16)
    codes = held_values(bench.record, "dac_code", start)
    result.check("DAC code only 511 or 512 while the override steps between them",
                 codes <= {511, 512} and len(codes) == 2, str(sorted(codes)))
    result.check("DAC code ends at the last override", bench.output("dac_code") == 511 + (writes - 1) % 2)

    # div_clk to ref_clk, loop closed with late deciding about code 511.5
    await registers.write("OVERRIDE_DAC", 512)
    await bench.cycles(16)
    bench.late_override = lambda index: int(bench.output("dac_code") <= 511)
    await registers.write("OVERRIDE", registers.compose("OVERRIDE", registers.map["OVERRIDE"]["reset"],
                                                        loop_closed=1))
    await bench.cycles(32)
    start = bench.now()
    reads = []
    for _ in range(int(case.get("reads", 200))):
        reads.append(await registers.read_field("DAC_CODE", "dac_code"))
    produced = held_values(bench.record, "dac_code", start - 64 * T_REF)
    result.figure("readbacks", len(reads))
    result.check("every DAC code read back is one the div_clk domain produced",
                 set(reads) <= produced, f"read {sorted(set(reads))}, produced {sorted(produced)}")
    result.check("the read-back code follows the dither", set(reads) >= {511, 512},
                 str(sorted(set(reads))))
    bench.stop()


def held_values(record, name, t_from):
    falls = record.array("fall")
    return {int(value) for value in record.array(name)[falls >= t_from]}


KINDS = {
    "startup": startup,
    "change_of_n": change_of_n,
    "loss_and_relock": loss_and_relock,
    "held_open": held_open,
    "ring_stop": ring_stop,
    "calibration_failure": calibration_failure,
    "lock_detector": lock_detector,
    "gear_shift": gear_shift,
    "override_closure": override_closure,
    "registers": registers_case,
    "band_sweep": band_sweep,
    "monitor": monitor,
    "monitor_window": monitor_window,
    "monitor_window_write": monitor_window_write,
    "monitor_tap_stop": monitor_tap_stop,
    "lock_times": lock_time_run,
    "crossing": crossing,
}


async def run(dut, case):
    result = Result(case["name"])
    try:
        await KINDS[case["kind"]](dut, case, result)
    finally:
        Bench.stop_all()
    return result
