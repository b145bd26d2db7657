"""Time-domain loop, one step a reference period, with the logic's exact arithmetic."""

import dataclasses
import math

import numba
import numpy as np
from scipy import signal

from measure import figures
from model import integ, mash
from model.calibrate import TRIM_CODES, TRIM_GATE, SETTLE_CYCLES, calibrate, ratio_value, split_ratio
from model.noise import fit_shaper, ictl_psd, ring_fractional_psd

# tuning table in the kernel, one sample an LSB
CODE_LOW = -1024.0
CODE_HIGH = 2048.0

PIECE_MAX = 1e-9            # longest stretch integrated with one frequency and slope
DAC_DELAY = 3e-9            # integ update to DAC current
LOAD_LEAD = 2               # vco cycles from the ratio load to div_clk rising
DIV_HIGH = 2                # vco cycles div_clk stays high
TAP_RATIO = 16
DIVIDER_MIN = 8             # a ratio below the divider's range counts as 8
APERTURE_DRAWS = 4
EDGES_PER_PERIOD = 16
PUMP_QUEUE = 8              # pump changes on their way through the V-to-I's delay

# analog state
T_NOW, PHASE, CURRENT, RESET_END, DAC, PENDING_TIME, PENDING_CODE, NEXT_DIV, DIV_FALL, \
    RING_NOISE, ICTL_NOISE, REF_ORIGIN = range(12)
ANALOG_SIZE = 12

# discrete state
# The V-to-I answers the pump's state SEEN, which follows UP + 2 DN after the V-to-I's delay
# through the queue of QUEUED pending changes.
PERIOD, UP, DN, LOADED_RATIO, LOADED, LATE_SIGNAL, SEEN, QUEUED = range(8)
STATUS_SIZE = 8

# controls held over a call
BAND, DAC_CODE, CP_TRIM, RATIO, PFD_EN, RING_EN, LOGIC_INSIDE, CLOSED, PRESET, KI, N_INT, FRAC, \
    FRAC_EN, IDEAL_DAC, NOISE, TRACK = range(16)
CONTROL_SIZE = 16

# constants
# While the bias starts, the sources give the settled ones' current at CODE_OFFSET + CODE_GAIN * code.
T_REF, LSB, VTOI, OMEGA_R, VTOI_DELAY, PFD_RESET, OFFSET, APERTURE, I_UP_UNIT, I_DN_UNIT, CODE_OFFSET, \
    CODE_GAIN = range(12)

# recorded edges
DIV_RISE, DIV_FALL_EDGE, TAP_RISE, TAP_FALL, VCO_RISE, UPDATE, OVERFLOW = range(7)


@numba.njit(cache=False)
def _tuning(row, code):
    """Frequency and slope (Hz, Hz/LSB) of one band at a fractional code."""
    position = code - CODE_LOW
    index = int(math.floor(position))
    index = min(max(index, 0), row.shape[0] - 2)
    slope = row[index + 1] - row[index]
    frequency = row[index] + slope * (position - index)
    if frequency <= 0.0:
        return 0.0, 0.0
    return frequency, slope


@numba.njit(cache=False)
def _piece(phase, current, dac, pump, ring_noise, ictl_noise, span, row, constants):
    """Phase and proportional current after `span` seconds at a constant pump current.

    The proportional current follows the ripple pole, i' = w_r (R_p/R_d i_pump - i), exactly,
    with i_pump as the V-to-I sees it after its delay.
    The ring's frequency is the table's, linearised at the start of the piece.
    """
    lsb = constants[LSB]
    omega = constants[OMEGA_R]
    code = constants[CODE_OFFSET] + constants[CODE_GAIN] * dac
    frequency, slope = _tuning(row, code + (current + ictl_noise) / lsb)
    target = constants[VTOI] * pump
    decay = math.exp(-span * omega)
    current_end = target + (current - target) * decay
    charge = target * span + (current - target) * (1.0 - decay) / omega
    advance = (frequency * span + slope * (charge - current * span) / lsb) * (1.0 + ring_noise)
    if frequency <= 0.0 or advance < 0.0:
        advance = 0.0
    return phase + advance, current_end


@numba.njit(cache=False)
def _record(array, counts, kind, value):
    count = counts[kind]
    if count < array.shape[0]:
        array[count] = value
        counts[kind] = count + 1
    elif array.shape[0] > 0:
        counts[OVERFLOW] += 1


@numba.njit(cache=False)
def _lattice(array, counts, kind, spacing, offset, phase0, phase1, t0, t1):
    """Record the times where the phase line crosses offset + m spacing, in (phase0, phase1]."""
    if array.shape[0] == 0 or phase1 <= phase0:
        return
    m = math.floor((phase0 - offset) / spacing) + 1
    while offset + m * spacing <= phase1:
        point = offset + m * spacing
        _record(array, counts, kind, t0 + (point - phase0) / (phase1 - phase0) * (t1 - t0))
        m += 1


@numba.njit(cache=False)
def _crossings(analog, status, ratio_bus, phase0, phase1, t0, t1,
               div_falls, tap_rises, tap_falls, vco_rises, counts):
    """Edges that change no dynamics: vco, tap, div_clk falling and the divider's ratio load."""
    _lattice(vco_rises, counts, VCO_RISE, 1.0, 0.0, phase0, phase1, t0, t1)
    _lattice(tap_rises, counts, TAP_RISE, float(TAP_RATIO), 0.0, phase0, phase1, t0, t1)
    _lattice(tap_falls, counts, TAP_FALL, float(TAP_RATIO), TAP_RATIO / 2, phase0, phase1, t0, t1)
    fall = analog[DIV_FALL]
    if phase0 < fall <= phase1:
        _record(div_falls, counts, DIV_FALL_EDGE, t0 + (fall - phase0) / (phase1 - phase0) * (t1 - t0))
        analog[DIV_FALL] = np.inf
    load = analog[NEXT_DIV] - LOAD_LEAD
    if status[LOADED] == 0 and phase0 < load <= phase1:
        status[LOADED_RATIO] = ratio_bus
        status[LOADED] = 1


@numba.njit(cache=False)
def _queue_pump(queue, status, time):
    """The pump's new state, due at the V-to-I's output at `time`."""
    count = status[QUEUED]
    if count >= queue.shape[0]:
        raise RuntimeError("more pump changes than the V-to-I's queue holds")
    queue[count, 0] = time
    queue[count, 1] = status[UP] + 2 * status[DN]
    status[QUEUED] = count + 1


@numba.njit(cache=False)
def _deliver_pump(queue, status, t):
    """Every queued pump state due by t, in order."""
    while status[QUEUED] > 0 and queue[0, 0] <= t:
        status[SEEN] = int(queue[0, 1])
        for slot in range(status[QUEUED] - 1):
            queue[slot, 0] = queue[slot + 1, 0]
            queue[slot, 1] = queue[slot + 1, 1]
        status[QUEUED] -= 1


@numba.njit(cache=False)
def _advance(periods, analog, status, pump_queue, controls, constants, table,
             integ_state, mash_state, ring_shape, ring_state, ictl_shape, ictl_state, normals,
             div_rises, div_late, div_falls, tap_rises, tap_falls, vco_rises,
             updates, counts, ref_phase, mean_frequency):
    """Run `periods` reference periods, each from a falling ref_clk edge to the next."""
    period_length = constants[T_REF]
    row = table[controls[BAND]]
    pump_up = controls[CP_TRIM] * constants[I_UP_UNIT]
    pump_dn = controls[CP_TRIM] * constants[I_DN_UNIT]
    vtoi_delay = constants[VTOI_DELAY]
    ring_on = controls[RING_EN] != 0
    pfd_on = controls[PFD_EN] != 0
    logic_inside = controls[LOGIC_INSIDE] != 0
    noise = controls[NOISE] != 0
    ring_terms = ring_state.shape[0]
    ictl_terms = ictl_state.shape[0]

    for number in range(periods):
        t_ref = analog[REF_ORIGIN] + (status[PERIOD] + 1) * period_length
        t_end = t_ref + period_length / 2
        t = analog[T_NOW]
        t_start = t
        phase_start = analog[PHASE]

        # noise of this period
        if noise:
            draws = normals[number]
            ring_value = ring_shape[0, 0] * draws[0]
            for k in range(ring_terms):
                ring_state[k] = ring_shape[1, k] * ring_state[k] + ring_shape[2, k] * draws[1 + k]
                ring_value += ring_state[k]
            base = 1 + ring_terms
            ictl_value = ictl_shape[0, 0] * draws[base]
            for k in range(ictl_terms):
                ictl_state[k] = ictl_shape[1, k] * ictl_state[k] + ictl_shape[2, k] * draws[base + 1 + k]
                ictl_value += ictl_state[k]
            analog[RING_NOISE] = ring_value
            analog[ICTL_NOISE] = ictl_value
        aperture_base = 2 + ring_terms + ictl_terms
        aperture_draw = 0

        if not logic_inside:
            analog[DAC] = controls[DAC_CODE]
            analog[PENDING_TIME] = np.inf
        if not pfd_on:
            if status[UP] or status[DN]:
                status[UP] = 0
                status[DN] = 0
                _queue_pump(pump_queue, status, t + vtoi_delay)
            analog[RESET_END] = np.inf

        ref_done = False
        while t < t_end:
            _deliver_pump(pump_queue, status, t)
            stop = t_end
            if not ref_done and t_ref < stop:
                stop = t_ref
            if analog[RESET_END] < stop:
                stop = analog[RESET_END]
            if analog[PENDING_TIME] < stop:
                stop = analog[PENDING_TIME]
            if status[QUEUED] > 0 and pump_queue[0, 0] < stop:
                stop = pump_queue[0, 0]
            stop = min(stop, t + PIECE_MAX)

            pump = pump_up * (status[SEEN] % 2) - pump_dn * (status[SEEN] // 2)
            phase = analog[PHASE]
            phase_stop, current_stop = _piece(phase, analog[CURRENT], analog[DAC], pump,
                                              analog[RING_NOISE], analog[ICTL_NOISE], stop - t, row,
                                              constants)
            if not ring_on:
                phase_stop = phase
            ratio_bus = mash.ratio_out(mash_state, controls[N_INT]) if logic_inside else controls[RATIO]

            if phase_stop >= analog[NEXT_DIV]:
                # div_clk rises inside this piece: integrate up to it
                edge_phase = analog[NEXT_DIV]
                t_div = t + (edge_phase - phase) / (phase_stop - phase) * (stop - t)
                _crossings(analog, status, ratio_bus, phase, edge_phase, t, t_div,
                           div_falls, tap_rises, tap_falls, vco_rises, counts)
                _, analog[CURRENT] = _piece(phase, analog[CURRENT], analog[DAC], pump,
                                            analog[RING_NOISE], analog[ICTL_NOISE], t_div - t, row,
                                            constants)
                analog[PHASE] = edge_phase
                t = t_div

                # detector samples ref at the div edge
                sample = t_div + constants[OFFSET]
                if noise:
                    draw = normals[number, aperture_base + min(aperture_draw, APERTURE_DRAWS - 1)]
                    sample += constants[APERTURE] * draw
                    aperture_draw += 1
                position = (sample - t_ref) / period_length
                late = 1 if position - math.floor(position) < 0.5 else 0
                if counts[DIV_RISE] < div_late.shape[0]:
                    div_late[counts[DIV_RISE]] = late
                _record(div_rises, counts, DIV_RISE, t_div)

                if pfd_on and analog[RESET_END] == np.inf:
                    status[DN] = 1
                    _queue_pump(pump_queue, status, t_div + vtoi_delay)
                    if status[UP]:
                        analog[RESET_END] = t_div + constants[PFD_RESET]

                # divider starts its next count
                if status[LOADED] == 0:
                    status[LOADED_RATIO] = ratio_bus
                analog[DIV_FALL] = edge_phase + DIV_HIGH
                analog[NEXT_DIV] = edge_phase + max(status[LOADED_RATIO], DIVIDER_MIN)
                status[LOADED] = 0

                if logic_inside:
                    # the ideal DAC follows the accumulator with the code's own delay
                    shown = integ_state[integ.ACCUMULATOR] / float(1 << integ.FRACTION)
                    tracking = integ_state[integ.RUNNING] and controls[CLOSED]
                    code = integ.update(integ_state, status[LATE_SIGNAL], controls[CLOSED], 0,
                                        controls[PRESET], controls[KI], 0, 0, controls[TRACK],
                                        controls[FRAC_EN])
                    ratio = mash.update(mash_state, controls[N_INT], controls[FRAC], controls[FRAC_EN])
                    value = float(code)
                    if controls[IDEAL_DAC] and tracking:
                        value = shown
                    analog[PENDING_TIME] = t_div + DAC_DELAY
                    analog[PENDING_CODE] = value
                    count = counts[UPDATE]
                    if count < updates.shape[0]:
                        updates[count, 0] = t_div
                        updates[count, 1] = late
                        updates[count, 2] = code
                        updates[count, 3] = ratio
                        updates[count, 4] = integ_state[integ.GEAR_HIGH]
                        updates[count, 5] = integ_state[integ.ACCUMULATOR]
                        counts[UPDATE] = count + 1
                    elif updates.shape[0] > 0:
                        counts[OVERFLOW] += 1
                    status[LATE_SIGNAL] = late
                continue

            _crossings(analog, status, ratio_bus, phase, phase_stop, t, stop,
                       div_falls, tap_rises, tap_falls, vco_rises, counts)
            analog[PHASE] = phase_stop
            analog[CURRENT] = current_stop
            t = stop

            # events at this instant
            if not ref_done and t >= t_ref:
                ref_done = True
                if ref_phase.shape[0] > 0:
                    ref_phase[number] = analog[PHASE]
                if pfd_on and analog[RESET_END] == np.inf:
                    status[UP] = 1
                    _queue_pump(pump_queue, status, t + vtoi_delay)
                    if status[DN]:
                        analog[RESET_END] = t_ref + constants[PFD_RESET]
            if t >= analog[RESET_END]:
                status[UP] = 0
                status[DN] = 0
                _queue_pump(pump_queue, status, t + vtoi_delay)
                analog[RESET_END] = np.inf
            if t >= analog[PENDING_TIME]:
                analog[DAC] = analog[PENDING_CODE]
                analog[PENDING_TIME] = np.inf

        analog[T_NOW] = t_end
        status[PERIOD] += 1
        if mean_frequency.shape[0] > 0:
            mean_frequency[number] = (analog[PHASE] - phase_start) / (t_end - t_start)


class _Machine:
    """The analog loop state with the divider, and the optional logic inside."""

    def __init__(self, parameters, seed, noise, ref_origin, start_time):
        self.parameters = parameters
        self.noise = bool(noise)
        self.rng = np.random.default_rng(seed)

        self.table = np.array([parameters.curve(band).sampled(1.0, CODE_LOW, CODE_HIGH)[1]
                               for band in range(16)])
        mismatch = parameters.pump_mismatch
        self.constants = np.array([
            parameters.t_ref, parameters.dac_lsb_a, parameters.vtoi_ratio,
            2 * math.pi * parameters.ripple_pole_hz, parameters.vtoi_delay_s, parameters.pfd_reset_s,
            parameters.bbpd_offset_s, parameters.bbpd_aperture_s,
            parameters.pump_unit_a * (1 + mismatch / 2), parameters.pump_unit_a * (1 - mismatch / 2),
            0.0, 1.0])

        # noise as white and first-order lowpass terms, one sample a period
        nyquist = parameters.f_ref / 2
        self.ring_shape, self.ring_state = self._shaping(
            fit_shaper(lambda f: ring_fractional_psd(parameters, f), nyquist))
        self.ictl_shape, self.ictl_state = self._shaping(
            fit_shaper(lambda f: ictl_psd(parameters, f), nyquist))
        self.width = 2 + len(self.ring_state) + len(self.ictl_state) + APERTURE_DRAWS

        self.analog = np.zeros(ANALOG_SIZE)
        self.analog[T_NOW] = start_time
        self.analog[REF_ORIGIN] = ref_origin
        self.analog[RESET_END] = np.inf
        self.analog[PENDING_TIME] = np.inf
        self.analog[DIV_FALL] = np.inf
        self.status = np.zeros(STATUS_SIZE, dtype=np.int64)
        self.pump_queue = np.zeros((PUMP_QUEUE, 2))
        self.integ_state = integ.reset_state()
        self.mash_state = mash.reset_state()
        self.controls = np.zeros(CONTROL_SIZE, dtype=np.int64)
        self.controls[NOISE] = int(self.noise)

    def _shaping(self, shaper):
        white, poles, spread = shaper.coefficients(self.parameters.t_ref)
        shape = np.zeros((3, len(poles)))
        shape[0, 0] = white
        shape[1] = poles
        shape[2] = spread
        # start each lowpass term from its stationary spread
        stationary = np.sqrt(shaper.weights * math.pi * shaper.corners / 2)
        state = stationary * self.rng.standard_normal(len(poles)) if self.noise else np.zeros(len(poles))
        return shape, state

    def start_divider(self, ratio, phase):
        """Start a divider count of `ratio` at a vco edge, phase in whole cycles."""
        self.analog[PHASE] = phase
        self.analog[NEXT_DIV] = phase + ratio
        self.status[LOADED_RATIO] = ratio

    def advance(self, periods, records):
        if self.noise:
            normals = self.rng.standard_normal((periods, self.width))
        else:
            normals = np.zeros((0, self.width))
        counts = np.zeros(7, dtype=np.int64)
        _advance(periods, self.analog, self.status, self.pump_queue, self.controls, self.constants,
                 self.table, self.integ_state, self.mash_state, self.ring_shape, self.ring_state,
                 self.ictl_shape, self.ictl_state, normals,
                 records["div_rises"], records["div_late"], records["div_falls"],
                 records["tap_rises"], records["tap_falls"], records["vco_rises"],
                 records["updates"], counts, records["ref_phase"], records["frequency"])
        if counts[OVERFLOW]:
            raise RuntimeError(f"{counts[OVERFLOW]} edges did not fit the record")
        return counts


def _records(div=0, taps=0, vco=0, updates=0, periods=0, frequency=0):
    return {
        "div_rises": np.zeros(div), "div_late": np.zeros(div), "div_falls": np.zeros(div),
        "tap_rises": np.zeros(taps), "tap_falls": np.zeros(taps), "vco_rises": np.zeros(vco),
        "updates": np.zeros((updates, 6)), "ref_phase": np.zeros(periods),
        "frequency": np.zeros(frequency)}


# stepping interface

@dataclasses.dataclass
class Period:
    ref_rise: float
    div_rises: list
    div_falls: list
    late: list
    tap_rises: list
    tap_falls: list
    frequency: float


class Loop:
    """Analog loop and divider stepped one reference period at a time by outside logic.

    Step k runs from the falling ref_clk edge at (k + 1/2) T_ref to the next, with the rising
    edge at (k + 1) T_ref. The ring runs from t = 0 in band 8 at DAC 512 with the divider at 18.
    With bias_start (a BiasStart) the sources follow the bias from the period in which bias_en
    is first high, and stop while it is low. Without it they are settled throughout.
    """

    def __init__(self, parameters, seed=1, noise=True, bias_start=None):
        self.parameters = parameters
        self.bias_start = bias_start
        self.enabled_at = None
        self.machine = _Machine(parameters, seed, noise, ref_origin=0.0, start_time=0.0)
        self.pump_units = self.machine.constants[[I_UP_UNIT, I_DN_UNIT]].copy()
        self.machine.start_divider(18, 0.0)
        self.machine.status[PERIOD] = -1
        self._set(band=8, dac_code=512, cp_trim=0, ratio=18, pfd_en=False, ring_en=True)
        self.machine.advance(1, _records(div=EDGES_PER_PERIOD, taps=EDGES_PER_PERIOD, frequency=1))

    def _set(self, band, dac_code, cp_trim, ratio, pfd_en, ring_en):
        controls = self.machine.controls
        controls[BAND] = _integer(band, 0, 15, "band")
        controls[DAC_CODE] = _integer(dac_code, 0, 1023, "dac_code")
        controls[CP_TRIM] = _integer(cp_trim, 0, 31, "cp_trim")
        controls[RATIO] = _integer(ratio, 0, 31, "ratio")
        controls[PFD_EN] = int(bool(pfd_en))
        controls[RING_EN] = int(bool(ring_en))
        controls[LOGIC_INSIDE] = 0

    def _follow_bias(self, bias_en):
        """Sources of this period, read at its middle."""
        if not bias_en:
            self.enabled_at = None
            since = 0.0
        else:
            if self.enabled_at is None:
                self.enabled_at = self.time
            since = self.time - self.enabled_at + self.parameters.t_ref / 2
        offset, gain, pump = self.bias_start.at(since)
        constants = self.machine.constants
        constants[CODE_OFFSET] = offset
        constants[CODE_GAIN] = gain
        constants[[I_UP_UNIT, I_DN_UNIT]] = self.pump_units * pump

    def step(self, band, dac_code, cp_trim, ratio, pfd_en, ring_en, bias_en=True):
        self._set(band, dac_code, cp_trim, ratio, pfd_en, ring_en)
        if self.bias_start is not None:
            self._follow_bias(bias_en)
        records = _records(div=EDGES_PER_PERIOD, taps=EDGES_PER_PERIOD, periods=1, frequency=1)
        counts = self.machine.advance(1, records)
        rises = counts[DIV_RISE]
        return Period(
            ref_rise=(self.machine.status[PERIOD]) * self.parameters.t_ref,
            div_rises=records["div_rises"][:rises].tolist(),
            div_falls=records["div_falls"][:counts[DIV_FALL_EDGE]].tolist(),
            late=[bool(value) for value in records["div_late"][:rises]],
            tap_rises=records["tap_rises"][:counts[TAP_RISE]].tolist(),
            tap_falls=records["tap_falls"][:counts[TAP_FALL]].tolist(),
            frequency=float(records["frequency"][0]))

    @property
    def time(self):
        return float(self.machine.analog[T_NOW])


def _integer(value, low, high, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ValueError(f"{name} must be an integer in {low} ... {high}, got {value!r}")
    return int(value)


# whole runs with the logic's integral path and modulator inside

@dataclasses.dataclass
class Record:
    f_target: float
    t_ref: float
    ref_rises: np.ndarray       # rising reference edges, one a period
    ref_phase: np.ndarray       # vco phase (cycles) at each rising reference edge
    update_times: np.ndarray    # rising div_clk edges, where integ and mash update
    late: np.ndarray            # detector decision at each of them
    codes: np.ndarray           # DAC code after each update
    ratios: np.ndarray          # ratio on the bus after each update
    gear_high: np.ndarray
    accumulator: np.ndarray
    vco_rises: np.ndarray       # every rising vco edge, when recorded

    def excess_time(self, start=0):
        """Time error of the vco at each reference edge from `start` on, positive when late."""
        phase = self.ref_phase[start:] - self.f_target * self.ref_rises[start:]
        return -(phase - phase[0]) / self.f_target

    def phase_errors(self):
        """div_clk edge less its nearest reference edge, at every update."""
        nearest = np.round(self.update_times / self.t_ref) * self.t_ref
        return self.update_times - nearest


class _Run:
    """A closed loop from t = 0, the reference rising at k T_ref."""

    def __init__(self, parameters, n_ratio, seed, noise, band, cp_trim):
        self.parameters = parameters
        self.n_int, self.frac = split_ratio(n_ratio)
        self.n_value = float(ratio_value(self.n_int, self.frac))
        period = parameters.t_ref
        self.machine = _Machine(parameters, seed, noise, ref_origin=-period, start_time=-period / 2)
        controls = self.machine.controls
        controls[BAND] = band
        controls[CP_TRIM] = cp_trim
        controls[RATIO] = self.n_int
        controls[N_INT] = self.n_int
        controls[FRAC] = self.frac
        controls[FRAC_EN] = int(self.frac != 0)
        controls[RING_EN] = 1
        self.parts = []

    def start(self, code, phase_error_s):
        """Place the first div_clk edge phase_error_s after the reference edge at t = 0."""
        if not abs(phase_error_s) < self.parameters.t_ref / 2:
            raise ValueError("the start phase error must be within half a reference period")
        frequency = self.parameters.frequency_at_code(int(self.machine.controls[BAND]), code)
        ratio = self.n_int
        phase = ratio - frequency * (self.parameters.t_ref / 2 + phase_error_s)
        self.machine.analog[PHASE] = phase
        self.machine.analog[NEXT_DIV] = ratio
        self.machine.status[LOADED_RATIO] = ratio
        self.machine.analog[DAC] = code

    def open(self, periods, code, vco):
        controls = self.machine.controls
        controls[LOGIC_INSIDE] = 0
        controls[PFD_EN] = 0
        controls[DAC_CODE] = code
        self._advance(periods, vco)

    def close(self, periods, preset, k_i, vco, ideal_dac=False, track=False):
        """Closed for `periods`; with track the loop closes straight into tracking gear, as
        integ's loop-state override does."""
        controls = self.machine.controls
        if not controls[LOGIC_INSIDE]:
            self.machine.integ_state[:] = integ.reset_state()
            self.machine.analog[DAC] = preset
            self.machine.analog[PENDING_TIME] = np.inf
        controls[LOGIC_INSIDE] = 1
        controls[CLOSED] = 1
        controls[PFD_EN] = 1
        controls[PRESET] = preset
        controls[KI] = k_i
        controls[IDEAL_DAC] = int(ideal_dac)
        controls[TRACK] = int(track)
        self._advance(periods, vco)

    def _advance(self, periods, vco):
        capacity = periods * 4 + 8
        vco_capacity = int(periods * self.parameters.t_ref * 2.5e9) + 64 if vco else 0
        records = _records(div=capacity, vco=vco_capacity, updates=capacity, periods=periods)
        first = int(self.machine.status[PERIOD])
        counts = self.machine.advance(periods, records)
        period = self.parameters.t_ref
        updates = records["updates"][:counts[UPDATE]]
        self.parts.append({
            "ref_rises": self.machine.analog[REF_ORIGIN] + (np.arange(periods) + first + 1) * period,
            "ref_phase": records["ref_phase"],
            "updates": updates,
            "div_rises": records["div_rises"][:counts[DIV_RISE]],
            "div_late": records["div_late"][:counts[DIV_RISE]],
            "vco_rises": records["vco_rises"][:counts[VCO_RISE]]})

    def record(self):
        joined = {key: np.concatenate([part[key] for part in self.parts])
                  for key in ("ref_rises", "ref_phase", "updates", "div_rises", "div_late", "vco_rises")}
        updates = joined["updates"].reshape(-1, 6)
        return Record(
            f_target=self.n_value * self.parameters.f_ref, t_ref=self.parameters.t_ref,
            ref_rises=joined["ref_rises"], ref_phase=joined["ref_phase"],
            update_times=updates[:, 0], late=updates[:, 1].astype(int), codes=updates[:, 2].astype(int),
            ratios=updates[:, 3].astype(int), gear_high=updates[:, 4].astype(int),
            accumulator=updates[:, 5].astype(int), vco_rises=joined["vco_rises"])


def _settings(parameters, n_ratio, band, preset, cp_trim, k_i):
    if None in (band, preset, cp_trim, k_i):
        calibration = calibrate(parameters, n_ratio)
        if calibration.error:
            raise ValueError(f"calibration fails at N = {n_ratio}: {calibration.reason}")
        band = calibration.band if band is None else band
        preset = calibration.preset if preset is None else preset
        cp_trim = calibration.cp_trim if cp_trim is None else cp_trim
        k_i = calibration.k_i if k_i is None else k_i
    return int(band), int(preset), int(cp_trim), int(k_i)


def run(parameters, n_ratio, cycles, seed=1, noise=True, band=None, preset=None, cp_trim=None,
        k_i=None, phase_error_s=0.0, ideal_dac=False, record_vco=True):
    """Closed loop from t = 0 at the preset, the first div_clk edge phase_error_s late.

    Band, preset, cp_trim and k_I default to the logic's calibration at this N.
    """
    band, preset, cp_trim, k_i = _settings(parameters, n_ratio, band, preset, cp_trim, k_i)
    loop = _Run(parameters, n_ratio, seed, noise, band, cp_trim)
    loop.start(preset, phase_error_s)
    loop.close(int(cycles), preset, k_i, record_vco, ideal_dac)
    return loop.record()


def acquisition(parameters, n_ratio, band, preset, cp_trim, k_i, phase_error_s, duration_s, seed=1,
                noise=False):
    """DAC code at each integ update from closure, as the loop bench's settling run records it."""
    cycles = int(math.ceil(duration_s / parameters.t_ref))
    record = run(parameters, n_ratio, cycles, seed=seed, noise=noise, band=band, preset=preset,
                 cp_trim=cp_trim, k_i=k_i, phase_error_s=phase_error_s, record_vco=False)
    return record.update_times, record.codes


def phase_step(parameters, n_ratio, band, code, cp_trim, k_i, step_s=200e-12, settle_s=300e-9,
               after_s=0.5e-6, phase_error_s=0.0):
    """Phase error after a reference step, less the same run without it (noiseless).

    Both runs close at t = 0 at the lock point, from `code` with the feedback phase_error_s late,
    straight into tracking gear through integ's loop-state override. The reference moves step_s
    later at the edge nearest settle_s. Times are from that edge; a positive step makes the
    feedback early, so the difference starts near -step_s.
    """
    period = parameters.t_ref
    before = int(round(settle_s / period))
    after = int(math.ceil(after_s / period)) + 1
    errors = []
    for step in (0.0, step_s):
        loop = _Run(parameters, n_ratio, 1, False, int(band), int(cp_trim))
        loop.start(int(code), phase_error_s)
        loop.close(before, int(code), int(k_i), False, track=True)
        loop.machine.analog[REF_ORIGIN] += step
        loop.close(after, int(code), int(k_i), False, track=True)
        record = loop.record()
        if np.any(record.gear_high):
            raise ValueError("the step run left tracking gear")
        t_step = before * period
        times = record.update_times
        origin = np.where(times < t_step - period / 2, 0.0, step)
        nearest = np.round((times - origin) / period) * period + origin
        errors.append((times, times - nearest))
    (plain_times, plain), (step_times, stepped) = errors
    count = min(len(plain), len(stepped))
    keep = step_times[:count] >= before * period - period / 2
    times = step_times[:count][keep] - before * period
    return times, stepped[:count][keep] - plain[:count][keep]


# figures of whole runs

LOCK_WINDOW = 1e-6
LOCK_LIMIT_PPM = 100.0
SETTLE_CYCLES_NOISY = 2048


def frequency_errors(record, t_from, t_to):
    """Sliding 1 us least-squares frequency error (ppm) of the vco, one reference edge a step."""
    return figures.frequency_error_ppm(record.vco_rises, record.f_target, LOCK_WINDOW,
                                       record.t_ref, t_from, t_to)


def lock_time(parameters, n_ratio, seed=1, noise=True, duration_s=30e-6):
    """Lock time (s) from the end of band search: trim counts open loop, preset, closure.

    The band, counts and trim come from the calibration's emulation; the ring runs open at the
    two trim codes for as long as the logic counts them, then the loop closes at the preset.
    Returns inf when calibration fails or the run does not lock.
    """
    calibration = calibrate(parameters, n_ratio)
    if calibration.error:
        return math.inf
    loop = _Run(parameters, n_ratio, seed, noise, calibration.band, calibration.cp_trim)
    loop.start(TRIM_CODES[0], 0.0)
    gate_periods = SETTLE_CYCLES + TRIM_GATE
    for code in TRIM_CODES:
        loop.open(gate_periods, code, True)
    closed = int(math.ceil(duration_s / parameters.t_ref)) - 2 * gate_periods
    loop.close(closed, calibration.preset, calibration.k_i, True)
    record = loop.record()
    end = record.vco_rises[-1]
    centres, errors = frequency_errors(record, 0.0, end)
    return figures.lock_time(centres, errors, LOCK_WINDOW, LOCK_LIMIT_PPM)


def jitter_s(parameters, n_ratio, cycles=1 << 17, seed=1, noise=True, ideal_dac=False,
             f_low=1e4, f_high=25e6, **settings):
    """Integrated absolute jitter (s rms, f_low ... f_high) of the vco in a whole run.

    With noise it is an estimate from the simulated sensitivities and device noise of the
    parameter file; without, it is the deterministic part alone.
    """
    record = run(parameters, n_ratio, cycles + SETTLE_CYCLES_NOISY, seed=seed, noise=noise,
                 ideal_dac=ideal_dac, record_vco=False, **settings)
    return band_jitter(record, f_low, f_high)


def time_error_psd(record, start=SETTLE_CYCLES_NOISY, segment=1 << 14):
    """Welch PSD (one-sided, s^2/Hz) of the vco's time error sampled at the reference edges."""
    error = record.excess_time(start)
    segment = min(segment, len(error))
    return signal.welch(error, fs=1 / record.t_ref, window="hann", nperseg=segment,
                        detrend="linear", scaling="density")


def band_jitter(record, f_low=1e4, f_high=25e6, start=SETTLE_CYCLES_NOISY):
    frequency, density = time_error_psd(record, start)
    inside = (frequency >= f_low) & (frequency <= f_high)
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


def fractional_spur_dbc(parameters, n_ratio, cycles=1 << 16, seed=1, noise=True, f_low=1e4,
                        **settings):
    """Largest spur of the vco (dBc) from f_low to f_ref/2 offset, in one bin of a whole run.

    A noise bin counts as a spur too, so the figure can only read high.
    """
    record = run(parameters, n_ratio, cycles + SETTLE_CYCLES_NOISY, seed=seed, noise=noise,
                 record_vco=False, **settings)
    return largest_spur_dbc(record, f_low)


def largest_spur_dbc(record, f_low=1e4, start=SETTLE_CYCLES_NOISY):
    error = signal.detrend(record.excess_time(start))
    phase = 2 * math.pi * record.f_target * error
    window = signal.windows.hann(len(phase), sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) ** 2
    # a tone's mean square from the main lobe of the window, one sideband is half of it
    lobe = np.convolve(spectrum, np.ones(5), mode="same")
    mean_square = 2 * lobe / (len(phase) ** 2 * np.mean(window**2))
    frequency = np.fft.rfftfreq(len(phase), record.t_ref)
    inside = frequency >= f_low
    return float(10 * np.log10(mean_square[inside].max() / 2))
