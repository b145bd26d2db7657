"""Coupling of purtick_logic to the loop model under cocotb: clocks, the APB3 master and records."""

import math
from types import SimpleNamespace

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, NullTrigger, Timer

F_REF = 50e6
T_REF = 1 / F_REF
PS = 1e-12
T_REF_PS = round(T_REF / PS)
LATE_DELAY = 0.6e-9
RISE_TOLERANCE = 1e-12

CONTROLS = ("band", "dac_code", "cp_trim", "ratio", "pfd_en", "ring_en")
FLAGS = ("lock", "cal_error", "monitor_flag", "bias_en", "outbuf_en")


class Record:
    """One row a reference period: the controls passed to the model and what it returned."""

    def __init__(self):
        self.fall = []
        self.ref_rise = []
        self.frequency = []
        self.div_rises = []
        self.late = []
        self.controls = {name: [] for name in CONTROLS + FLAGS}

    def add(self, fall, controls, flags, period):
        self.fall.append(fall)
        self.ref_rise.append(period.ref_rise)
        self.frequency.append(period.frequency)
        self.div_rises.extend(period.div_rises)
        self.late.extend(bool(value) for value in period.late)
        for name in CONTROLS:
            self.controls[name].append(controls[name])
        for name in FLAGS:
            self.controls[name].append(flags[name])

    def __len__(self):
        return len(self.fall)

    def array(self, name):
        if name in self.controls:
            return np.asarray(self.controls[name])
        return np.asarray(getattr(self, name), dtype=float)


class Transfer:
    def __init__(self, address, write, data):
        self.address = address
        self.write = write
        self.data = data
        self.read_data = None
        self.error = None
        self.done = Event()


class Bench:
    """Drives ref_clk, div_clk, tap_clk and late from a source that steps once a reference period.

    The source is the model's Loop or any object with the same `step`. At each falling edge of
    ref_clk the logic's outputs are read and passed to the source, and the edges it returns for
    the next period are scheduled. APB transfers advance on the same edges: a phase is driven at a
    falling edge and pready and prdata are sampled just before the rising edge that ends it.
    """

    # Benches whose clocks run. A case that ends on an error must still stop its bench, or its
    # clocks keep driving the logic under the next case.
    running = []

    def __init__(self, dut, source):
        self.dut = dut
        self.source = source
        self.record = Record()
        self.overrides = {}
        self.late_override = None
        self.falls = 0
        self.transfers = []
        self.transfer = None
        self.transfer_phase = None
        self.waiters = []
        self.failure = None
        self.origin = 0
        self.reset_cycles = None
        self.pending = []
        self.handles = {name: getattr(dut, name)
                        for name in CONTROLS + FLAGS + ("ref_clk", "div_clk", "tap_clk", "late")}

    # start and clocks

    async def start(self, reset_cycles=4):
        """Reset the logic and start the clocks at the next reference edge, the source's t = 0."""
        dut = self.dut
        now = round(get_sim_time("ps"))
        self.origin = -(-now // T_REF_PS) * T_REF_PS
        if self.origin > now:
            await Timer(self.origin - now, "ps")
        dut.ref_clk.value = 1
        dut.div_clk.value = 0
        dut.tap_clk.value = 0
        dut.late.value = 0
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await Timer(T_REF_PS // 2, "ps")
        self.reset_cycles = reset_cycles
        self.task = _start(self._drive())
        Bench.running.append(self)

    def stop(self):
        if self in Bench.running:
            Bench.running.remove(self)
            self.task.cancel()

    @classmethod
    def stop_all(cls):
        for bench in list(cls.running):
            bench.stop()

    async def _drive(self):
        # An error stops the clocks and is raised in the case that waits, so that the other
        # cases of the run still go ahead.
        try:
            while True:
                await self._period()
        except Exception as error:  # noqa: BLE001
            self.failure = error
            for _, event in self.waiters:
                event.set()
            for transfer in [self.transfer] + self.transfers:
                if transfer is not None:
                    transfer.done.set()

    async def _period(self):
        # the cases waiting for this edge act on it before the model steps
        self._release()
        await NullTrigger()

        dut = self.dut
        fall = self.now()
        controls = {name: _read(self.handles[name]) for name in CONTROLS}
        flags = {name: _read(self.handles[name]) for name in FLAGS}
        for name, value in self.overrides.items():
            controls[name] = value
        controls["pfd_en"] = bool(controls["pfd_en"])
        controls["ring_en"] = bool(controls["ring_en"])

        period = self.source.step(**controls, bias_en=bool(flags["bias_en"]))
        self._check_period(fall, period)
        self.record.add(fall, controls, flags, period)

        late = list(period.late)
        if self.late_override is not None:
            first = len(self.record.div_rises) - len(late)
            late = [bool(self.late_override(first + index)) for index in range(len(late))]

        # events in picoseconds, each (time, order, signal, value); a late decision may fall
        # after the period's end and waits for the next one
        end = round((fall + T_REF) / PS)
        events = self.pending + [(round((fall + T_REF / 2) / PS), 0, "ref_rise", 1),
                                 (end, 9, "end", 0)]
        for time in period.div_rises:
            events.append((round(time / PS), 2, "div_clk", 1))
        for time, value in zip(period.div_rises, late):
            events.append((round((time + LATE_DELAY) / PS), 3, "late", int(value)))
        for time in period.div_falls:
            events.append((round(time / PS), 2, "div_clk", 0))
        for time in period.tap_rises:
            events.append((round(time / PS), 4, "tap_clk", 1))
        for time in period.tap_falls:
            events.append((round(time / PS), 4, "tap_clk", 0))
        events.sort()
        self.pending = [event for event in events if event[0] > end]
        events = [event for event in events if event[0] <= end]

        dut.ref_clk.value = 0
        self._apb_at_fall()
        if self.reset_cycles is not None:
            self.reset_cycles -= 1
            if self.reset_cycles <= 0:
                dut.rst_n.value = 1
                self.reset_cycles = None

        handles = self.handles
        now = round(get_sim_time("ps"))
        for time, changes in _steps(events):
            time += self.origin
            if time < now:
                raise RuntimeError(f"the source returned an edge of {changes[-1][0]} at {time} ps, "
                                   f"before the present {now} ps")
            if time > now:
                await Timer(time - now, "ps")
                now = time
            for signal, value in changes:
                if signal == "ref_rise":
                    self._apb_before_rise()
                    handles["ref_clk"].value = 1
                elif signal != "end":
                    handles[signal].value = value
        self.falls += 1

    def _release(self):
        for waiter in list(self.waiters):
            count, event = waiter
            if self.falls >= count:
                self.waiters.remove(waiter)
                event.set()

    def _check_period(self, fall, period):
        expected = fall + T_REF / 2
        if abs(period.ref_rise - expected) > RISE_TOLERANCE:
            raise RuntimeError(f"the source put the reference edge at {period.ref_rise:.6e} s, "
                               f"not at {expected:.6e} s")
        if len(period.late) != len(period.div_rises):
            raise RuntimeError("the source returned a late decision count unequal to its div edges")
        end = fall + T_REF
        for name in ("div_rises", "div_falls", "tap_rises", "tap_falls"):
            times = list(getattr(period, name))
            if any(not fall - RISE_TOLERANCE <= time <= end + RISE_TOLERANCE for time in times):
                raise RuntimeError(f"the source returned {name} outside its period")

    # waiting

    async def cycles(self, count):
        """Wait for `count` falling edges of ref_clk."""
        event = Event()
        self.waiters.append((self.falls + count, event))
        await event.wait()
        if self.failure is not None:
            raise RuntimeError("the harness stopped") from self.failure

    async def until(self, condition, limit):
        """Wait until condition(bench) holds at a falling edge; False after `limit` cycles."""
        for _ in range(limit):
            if condition(self):
                return True
            await self.cycles(1)
        return condition(self)

    def now(self):
        """Time since the start, in seconds, on the source's clock."""
        return (round(get_sim_time("ps")) - self.origin) * PS

    def output(self, name):
        return _read(getattr(self.dut, name))

    # APB3 master on ref_clk

    async def write(self, address, data):
        transfer = Transfer(address, True, data)
        await self._transfer(transfer)

    async def read(self, address):
        transfer = Transfer(address, False, 0)
        await self._transfer(transfer)
        return transfer.read_data

    async def _transfer(self, transfer):
        self.transfers.append(transfer)
        await transfer.done.wait()
        if self.failure is not None:
            raise RuntimeError("the harness stopped") from self.failure
        if transfer.error:
            raise RuntimeError(f"APB {'write' if transfer.write else 'read'} of address "
                               f"0x{transfer.address:02x} ended with pslverr")

    def _apb_at_fall(self):
        dut = self.dut
        if self.transfer_phase == "done":
            dut.psel.value = 0
            dut.penable.value = 0
            self.transfer.done.set()
            self.transfer = None
            self.transfer_phase = None
        if self.transfer_phase == "setup":
            dut.penable.value = 1
            self.transfer_phase = "access"
        elif self.transfer is None and self.transfers and self.reset_cycles is None:
            self.transfer = self.transfers.pop(0)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(self.transfer.write)
            dut.paddr.value = self.transfer.address
            dut.pwdata.value = self.transfer.data
            self.transfer_phase = "setup"

    def _apb_before_rise(self):
        if self.transfer_phase == "access" and _read(self.dut.pready):
            self.transfer.read_data = _read(self.dut.prdata)
            self.transfer.error = bool(_read(self.dut.pslverr))
            self.transfer_phase = "done"


# Edges that no flop of the logic samples: the falls of div_clk and tap_clk, and `late`, which
# only div_clk's rising edge takes. Each of them is moved to the next edge of the period so that a
# period costs fewer simulator steps, unless that next edge is the one it must precede.
FREE = {("div_clk", 0), ("tap_clk", 0), ("late", 0), ("late", 1)}
PRECEDES = {"div_clk": ("div_clk", 1), "tap_clk": ("tap_clk", 1), "late": ("div_clk", 1)}


def _steps(events):
    """The sorted events as (time, [(signal, value), ...]), free edges joined to later ones.

    A free edge joins the next other edge only if that comes before its deadline, the next edge
    it must precede. Otherwise it is applied at its own time, with the free edges before it. The
    divider's edges and the tap's rise often fall on one VCO edge, so a deadline can be the very
    time of the next edge.
    """
    deadlines = []
    next_time = {}
    for time, _, signal, value in reversed(events):
        deadlines.append(next_time.get(PRECEDES[signal], math.inf)
                         if (signal, value) in FREE else math.inf)
        next_time[(signal, value)] = time
    deadlines.reverse()

    steps = []
    waiting = []
    for (time, _, signal, value), deadline in zip(events, deadlines):
        if (signal, value) in FREE:
            waiting.append((time, deadline, signal, value))
            continue
        due = [when for when, until, _, _ in waiting if until <= time]
        if due:
            flush = max(due)
            steps.append((flush, [(free, level) for when, _, free, level in waiting if when <= flush]))
            waiting = [entry for entry in waiting if entry[0] > flush]
        steps.append((time, [(free, level) for _, _, free, level in waiting] + [(signal, value)]))
        waiting = []
    if waiting:
        steps.append((waiting[-1][0], [(free, level) for _, _, free, level in waiting]))
    return steps


def _start(coroutine):
    import cocotb
    return cocotb.start_soon(coroutine)


def _read(handle):
    # The logic's outputs are read a dozen times a period, and building cocotb's Logic and
    # LogicArray values for them took a fifth of the bench's time, so the bits are read as text
    # from the simulator object that cocotb 2.1 keeps in `_handle`. A bit other than 0 or 1 fails.
    bits = handle._handle.get_signal_val_binstr()
    try:
        return int(bits, 2)
    except ValueError:
        raise RuntimeError(f"{handle._name} is {bits}") from None


class IdealRing:
    """A ring held open at one frequency with an ideal divider, for the logic's own checks.

    Its first divider edge meets the first reference edge, and later ones come every `ratio`
    cycles of the given frequency, each moved by `offset(index)` seconds if given. The detector
    decides late when the edge follows the nearest reference edge. It ignores every control
    except ring_en, and that one too when always_on.
    """

    def __init__(self, frequency, ratio, start, offset=None, always_on=False):
        self.always_on = always_on
        self.frequency = frequency
        self.ratio = ratio
        self.offset = offset
        self.time = start
        self.next_div = start + T_REF / 2
        self.div_index = 0
        self.next_tap = start + 16 / frequency
        self.tap_high = False
        self.pending_fall = None

    def retune(self, frequency):
        """Run at `frequency` from the edge after the next one, the next edge keeping its time."""
        self.frequency = frequency

    def skip(self, cycles):
        """Delay the next divider edge and every later one by whole cycles, as a swallowed pulse."""
        self.next_div += cycles * self.ratio / self.frequency

    def step(self, band, dac_code, cp_trim, ratio, pfd_en, ring_en, bias_en=True):
        start, end = self.time, self.time + T_REF
        period = SimpleNamespace(ref_rise=start + T_REF / 2, div_rises=[], div_falls=[], late=[],
                                 tap_rises=[], tap_falls=[], frequency=0.0)
        self.time = end
        if not ring_en and not self.always_on:
            self.next_div = max(self.next_div, end)
            self.next_tap = max(self.next_tap, end)
            self.pending_fall = None
            return period
        period.frequency = self.frequency

        cycle = self.ratio / self.frequency
        if self.pending_fall is not None and self.pending_fall <= end:
            period.div_falls.append(max(self.pending_fall, start))
            self.pending_fall = None
        while True:
            edge = self.next_div + (self.offset(self.div_index) if self.offset else 0.0)
            if edge > end:
                break
            edge = max(edge, start)
            period.div_rises.append(edge)
            period.late.append(edge > round(edge / T_REF) * T_REF)
            if edge + cycle / 2 <= end:
                period.div_falls.append(edge + cycle / 2)
            else:
                self.pending_fall = edge + cycle / 2
            self.next_div += cycle
            self.div_index += 1

        half = 8 / self.frequency
        while self.next_tap <= end:
            (period.tap_falls if self.tap_high else period.tap_rises).append(self.next_tap)
            self.tap_high = not self.tap_high
            self.next_tap += half
        return period


def ref_rise_times(count, first_fall):
    return first_fall + T_REF / 2 + T_REF * np.arange(count)


def periods_of(seconds):
    return math.ceil(seconds / T_REF)
