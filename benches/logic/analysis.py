"""Figures of the logic bench from its records, and the parameter sets its cases use."""

import copy
import math

import numpy as np

from measure import figures

F_REF = 50e6
T_REF = 1 / F_REF
FREQUENCY_WINDOW = 1e-6
LOCK_PPM = 100.0
TAP_DIVIDE = 16
MARKER = 64                 # div cycles between the lock detector's markers
SYNC_APERTURE = 20e-12      # the random synchroniser's window ahead of a capture edge
PUMP_GAIN = 5271            # the trim's cp_trim constant in 2^-8


def vco_edges(falls, frequencies):
    """Rising VCO edge times from the model's mean frequency in each fall-to-fall period.

    The phase is integrated period by period, so it equals the model's own phase at every
    falling edge of ref_clk and is linear in between. A period with zero frequency adds no phase.
    """
    falls = _increasing(falls, "falls")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != falls.shape:
        raise ValueError("falls and frequencies differ in length")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be finite and not negative")
    if len(falls) < 2:
        raise ValueError("at least two periods are needed")

    lengths = np.diff(falls)
    frequencies = frequencies[:-1]
    phase = np.concatenate(([0.0], np.cumsum(frequencies * lengths)))

    # whole cycles completed by the end of each period
    first = np.floor(phase[:-1]).astype(np.int64) + 1
    last = np.floor(phase[1:]).astype(np.int64)
    counts = np.maximum(last - first + 1, 0)
    counts[frequencies == 0] = 0
    period = np.repeat(np.arange(len(frequencies)), counts)
    cycle = np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
    target = np.repeat(first, counts) + cycle
    times = falls[period] + (target - phase[period]) / frequencies[period]
    return times


def frequency_error(falls, frequencies, n_ratio, t_from, t_to):
    """Window centres and errors (ppm) of 1 us windows slid one reference period."""
    edges = vco_edges(falls, frequencies)
    return figures.frequency_error_ppm(edges, n_ratio * F_REF, FREQUENCY_WINDOW, T_REF,
                                       t_from, t_to)


def lock_time(falls, frequencies, n_ratio, t_from, t_to):
    """Time from t_from to lock within 100 ppm; inf when the last window is outside."""
    centres, errors = frequency_error(falls, frequencies, n_ratio, t_from, t_to)
    return figures.lock_time(centres, errors, FREQUENCY_WINDOW, LOCK_PPM) - t_from


def final_error_ppm(falls, frequencies, n_ratio, t_to):
    """|error| of the last 1 us window that ends at t_to."""
    _, errors = frequency_error(falls, frequencies, n_ratio, t_to - FREQUENCY_WINDOW, t_to)
    return abs(float(errors[-1]))


def slips(falls, div_rises, t_from, t_to):
    """Cycles gained or lost between div_clk and ref_clk over [t_from, t_to].

    Each fall-to-fall period of ref_clk holds its reference edge in the middle, so while the
    divider's edges stay within half a period of the reference each period holds one of them.
    Every period with none or with two counts one cycle lost or gained.
    """
    falls = _increasing(falls, "falls")
    div_rises = np.asarray(div_rises, dtype=float)
    if div_rises.ndim != 1 or np.any(np.diff(div_rises) <= 0):
        raise ValueError("div_rises must increase strictly")
    if t_to <= t_from:
        raise ValueError("t_to must follow t_from")
    bounds = falls[(falls >= t_from) & (falls <= t_to)]
    if len(bounds) < 2:
        raise ValueError("the span holds no whole reference period")
    counts = np.diff(np.searchsorted(div_rises, bounds, side="left"))
    return int(np.sum(np.abs(counts - 1)))


def slip_detection_windows(error):
    """Reference cycles from the start of a frequency error to lock read low, one window a phase.

    The divider starts on a reference edge from lock, where the lock detector's difference sits at
    0 or -1 by the side of the edge on which its reference marker was captured (at 0 or +1 for a
    slow divider). A relative error moves the divider |error| of a cycle a reference cycle, so the
    slip is called at the first marker after it has moved more than one cycle or more than two.
    Lock falls at the third reference edge after that marker (capture, synchroniser output,
    lock's own flop). The bench reads lock at a fall and counts from the fall half a cycle before
    the first edge, one cycle more in all.
    """
    if not 0 < abs(error) < 1 / MARKER:
        raise ValueError("the error must be nonzero and less than a cycle a marker")
    spacing = MARKER / (1 + error)
    return [(gain / abs(error) + 3, gain / abs(error) + spacing + 4) for gain in (1, 2)]


def slip_detection_window(error, offset):
    """Reference cycles from the start of a frequency error to lock read low, for a detector whose
    reference marker, like every marker since, came `offset` of a cycle from a reference edge
    (positive late).

    The difference then sits at 0. A fast divider must move back to the reference edge before its
    marker and one cycle more to read -2, a slow one forward to the edge after and one cycle more
    to read +2, so the phase (offset modulo one cycle) sets a single bound, as in
    slip_detection_windows. A marker less than the synchroniser's aperture ahead of an edge may
    be taken at the next one, which delays a fast divider's slip and brings a slow one's forward
    by the time the divider takes to drift that far.
    """
    if not 0 < abs(error) < 1 / MARKER:
        raise ValueError("the error must be nonzero and less than a cycle a marker")
    aperture = SYNC_APERTURE / T_REF
    if not aperture < abs(offset) < 0.5:
        raise ValueError("the offset must lie between the synchroniser's aperture and half a cycle")
    phase = offset - math.floor(offset)
    distance = 1 + phase if error > 0 else 2 - phase
    threshold = distance / abs(error) + offset
    spacing = MARKER / (1 + error)
    drift = aperture / abs(error)
    if error > 0:
        return threshold + 3, threshold + spacing + 4 + drift + aperture
    return threshold + 3 - drift, threshold + spacing + 4 + aperture


def mean_phase_s(div_rises, t_from, t_to):
    """Mean time of the divider's rising edges from their nearest reference edge over [t_from, t_to].

    The reference rises at whole reference periods of the source's clock, so a positive result
    means feedback late.
    """
    div_rises = np.asarray(div_rises, dtype=float)
    if div_rises.ndim != 1 or not np.all(np.isfinite(div_rises)):
        raise ValueError("div_rises must be a finite one-dimensional record")
    inside = div_rises[(div_rises >= t_from) & (div_rises <= t_to)]
    if len(inside) == 0:
        raise ValueError("no divider edge in the span")
    return float(np.mean(inside - np.round(inside / T_REF) * T_REF))


def feed_forward_code(code, delta_count, n_from, n_to):
    """DAC code after the feed-forward of a change of N, ΔN·f_ref/K_dac = ΔN·8192/ΔC LSB."""
    if delta_count <= 0:
        raise ValueError("the trim's count difference must be positive")
    return code + (n_to - n_from) * 8192 / delta_count


def trim_cp_code(n_ratio, delta_count):
    """cp_trim as the trim computes it, round(5271·(N·2^8)/(ΔC·2^16)) in the logic's fixed point.

    N is taken in 2^-20 and cut to 2^-8, and the quotient is rounded half away from zero.
    """
    if delta_count <= 0:
        raise ValueError("the count difference must be positive")
    n_eighth = round(n_ratio * (1 << 20)) >> 12
    twice_numerator = (PUMP_GAIN * n_eighth) >> 15
    return (twice_numerator // delta_count + 1) >> 1


def first_time(falls, values, condition, t_from=-math.inf):
    """First fall time from t_from at which condition(value) holds, or None."""
    falls = np.asarray(falls, dtype=float)
    values = np.asarray(values)
    hits = np.flatnonzero((falls >= t_from) & condition(values))
    return float(falls[hits[0]]) if len(hits) else None


def band_search_ends(falls, codes):
    """Fall times at which the trim's first code (256) follows the band search's mid code (512)."""
    falls = np.asarray(falls, dtype=float)
    codes = np.asarray(codes)
    if falls.shape != codes.shape:
        raise ValueError("falls and codes differ in length")
    steps = np.flatnonzero((codes[:-1] == 512) & (codes[1:] == 256)) + 1
    return [float(falls[index]) for index in steps]


def band_search_end(falls, codes):
    """The first end of band search, or None."""
    ends = band_search_ends(falls, codes)
    return ends[0] if ends else None


def monitor_error_pct(count, gate, frequency):
    """Reading error of a monitor count of tap edges over `gate` reference cycles."""
    if gate <= 0 or frequency <= 0:
        raise ValueError("gate and frequency must be positive")
    reading = count * TAP_DIVIDE * F_REF / gate
    return abs(reading / frequency - 1) * 100


def monitor_flag_window(last_tap, timeout_cycles, tap_cycle):
    """Earliest and latest times at which a stopped tap's flag may be seen on a falling ref edge.

    The activity bit changes every 8 tap cycles, so its last change comes up to 8 tap cycles
    before the last tap edge. Two synchroniser flops, the edge compare and the flag register
    add four reference cycles, and the flag is seen at the next falling edge.
    """
    if timeout_cycles <= 0 or tap_cycle <= 0:
        raise ValueError("the timeout and the tap cycle must be positive")
    if not math.isfinite(last_tap):
        raise ValueError("the last tap edge must be a finite time")
    return (last_tap + timeout_cycles * T_REF - 8 * tap_cycle - T_REF,
            last_tap + (timeout_cycles + 5) * T_REF)


# parameter sets of the cases

TABLE_KEYS = ("band_codes", "band_table_hz")
MID_CODE = 512


def scaled_parameters(data, dac_gain=1.0, speed=1.0, flat=False):
    """A parameter dict with the band table changed.

    dac_gain scales every band's slope about the mid code (K_dac and K_i with it), speed scales
    every frequency (a slower extracted ring), and flat sets each band to its mid-code frequency.
    """
    for key in TABLE_KEYS:
        if key not in data:
            raise KeyError(f"the parameter set has no {key}")
    result = copy.deepcopy(data)
    codes = np.asarray(result["band_codes"], dtype=float)
    table = np.asarray(result["band_table_hz"], dtype=float)
    if table.ndim != 2 or table.shape[1] != len(codes) or table.shape[0] != 16:
        raise ValueError("band_table_hz must hold 16 bands of one value a code")
    middle = np.array([np.interp(MID_CODE, codes, row) for row in table])[:, None]
    if flat:
        table = np.repeat(middle, len(codes), axis=1)
    else:
        table = middle + dac_gain * (table - middle)
    result["band_table_hz"] = (table * speed).tolist()
    return result


def nearest_setting(data, frequency):
    """(band, code) whose open-loop frequency in the model is nearest `frequency`, and the error."""
    from model.params import Parameters
    parameters = Parameters.from_dict(data)
    best = None
    codes = np.arange(1024)
    for band in range(len(data["band_table_hz"])):
        values = np.asarray(parameters.frequency_at_code(band, codes), dtype=float)
        index = int(np.argmin(np.abs(values - frequency)))
        error = values[index] / frequency - 1
        if best is None or abs(error) < abs(best[2]):
            best = (band, index, error)
    return best


def fastest_at_code(data, code):
    """Highest open-loop frequency over every band of a parameter set at one DAC code."""
    from model.params import Parameters
    parameters = Parameters.from_dict(data)
    return max(float(parameters.frequency_at_code(band, code))
               for band in range(len(data["band_table_hz"])))


def _increasing(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a finite one-dimensional record")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return values
