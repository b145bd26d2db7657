"""Loop figures from simulated waveforms: edge times, frequency error, phase error, code drift."""

import math

import numpy as np

MIN_WINDOW_EDGES = 100
MIN_PHASE_PAIRS = 10

# A window is rejected when one edge interval is this far off the window's mean interval,
# which is what a missed crossing (2x) or a glitch (well under 1x) looks like.
GAP_RATIO = 1.5
GLITCH_RATIO = 0.5


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples."""
    t = _record(t, "t")
    v = _record(v, "v")
    if len(t) != len(v):
        raise ValueError(f"t and v differ in length ({len(t)} and {len(v)})")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample times must increase strictly")
    level = _finite(level, "level")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # a sample exactly at the level counts as high, so rises and falls alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_error_ppm(edges, f_target, window, step, t_from, t_to):
    """Window centres and signed frequency errors (ppm) from sliding least-squares phase fits.

    The phase in cycles is the edge index. Each window of length `window` starts `step` after
    the previous one, from t_from, and ends no later than t_to.
    """
    edges = _edge_record(edges, "edges")
    f_target = _positive(f_target, "f_target")
    window = _positive(window, "window")
    step = _positive(step, "step")
    t_from = _finite(t_from, "t_from")
    t_to = _finite(t_to, "t_to")

    # tolerance keeps a window that ends exactly on t_to despite rounding
    count = math.floor((t_to - t_from - window) / step + 1e-9) + 1
    if count < 1:
        raise ValueError(f"no whole {window:g} s window fits in [{t_from:g}, {t_to:g}] s")
    starts = t_from + step * np.arange(count)

    centres = starts + window / 2
    errors = np.empty(count)
    for number, start in enumerate(starts):
        first = np.searchsorted(edges, start, side="left")
        last = np.searchsorted(edges, start + window, side="right")
        times = edges[first:last]
        if len(times) < MIN_WINDOW_EDGES:
            raise ValueError(
                f"window at {start:.6g} s holds {len(times)} edges, fewer than {MIN_WINDOW_EDGES}")
        _check_coverage(times, start, window)

        cycles = np.arange(len(times), dtype=float)
        times = times - times.mean()
        cycles -= cycles.mean()
        frequency = np.dot(times, cycles) / np.dot(times, times)
        errors[number] = (frequency / f_target - 1) * 1e6
    return centres, errors


def largest_magnitude(values):
    """Largest |value|, for example the worst frequency error over windows."""
    values = _record(values, "values")
    if len(values) == 0:
        raise ValueError("values are empty")
    return float(np.max(np.abs(values)))


def lock_time(centres, errors_ppm, window, limit_ppm=100.0):
    """End of the first window from which every window stays within limit_ppm.

    Returns inf when the last window is outside the limit, so an unlocked run fails any bound.
    """
    centres = _edge_record(centres, "centres")
    errors_ppm = _record(errors_ppm, "errors_ppm")
    if len(centres) != len(errors_ppm):
        raise ValueError("centres and errors_ppm differ in length")
    window = _positive(window, "window")
    limit_ppm = _positive(limit_ppm, "limit_ppm")

    outside = np.flatnonzero(np.abs(errors_ppm) > limit_ppm)
    if len(outside) == 0:
        return float(centres[0] + window / 2)
    if outside[-1] == len(centres) - 1:
        return math.inf
    return float(centres[outside[-1] + 1] + window / 2)


def mean_phase_error(ref_edges, div_edges, t_from, t_to):
    """Mean of (div edge - nearest ref edge) over div edges in [t_from, t_to], positive when late."""
    ref_edges = _edge_record(ref_edges, "ref_edges")
    div_edges = _edge_record(div_edges, "div_edges")
    t_from = _finite(t_from, "t_from")
    t_to = _finite(t_to, "t_to")
    if t_to <= t_from:
        raise ValueError("t_to must follow t_from")
    if len(ref_edges) < 2:
        raise ValueError("the reference needs at least two edges")
    period = float(np.median(np.diff(ref_edges)))

    div = div_edges[(div_edges >= t_from) & (div_edges <= t_to)]
    if len(div) < MIN_PHASE_PAIRS:
        raise ValueError(f"{len(div)} divider edges in the window, fewer than {MIN_PHASE_PAIRS}")

    after = np.clip(np.searchsorted(ref_edges, div), 1, len(ref_edges) - 1)
    before = after - 1
    nearest = np.where(div - ref_edges[before] <= ref_edges[after] - div, before, after)
    offsets = div - ref_edges[nearest]

    if np.any(np.abs(offsets) > period / 2):
        worst = offsets[np.argmax(np.abs(offsets))]
        raise ValueError(f"a divider edge lies {worst:.4g} s from its reference edge, "
                         f"over half the {period:.4g} s period")
    if len(np.unique(nearest)) != len(nearest):
        raise ValueError("two divider edges share one reference edge (a cycle slip)")
    return float(offsets.mean())


def code_drift(times, codes, t_from, t_to):
    """Time-weighted mean code over the second half of [t_from, t_to] minus that over the first."""
    t_from = _finite(t_from, "t_from")
    t_to = _finite(t_to, "t_to")
    middle = (t_from + t_to) / 2
    return code_mean(times, codes, middle, t_to) - code_mean(times, codes, t_from, middle)


def code_mean(times, codes, t_from, t_to):
    """Time-weighted mean of a step record (times, codes) over [t_from, t_to]."""
    times, codes = _step_record(times, codes)
    t_from = _finite(t_from, "t_from")
    t_to = _finite(t_to, "t_to")
    if t_to <= t_from:
        raise ValueError("t_to must follow t_from")
    if t_from < times[0]:
        raise ValueError(f"the code record starts at {times[0]:g} s, after t_from = {t_from:g} s")
    return _step_mean(times, codes, t_from, t_to)


def levels_at(times, levels, at):
    """Values of a step record at the given times."""
    times, levels = _step_record(times, levels)
    at = _record(at, "at")
    index = np.searchsorted(times, at, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a time precedes the record")
    return levels[index]


RATIO_LEAD = 2e-9


def ratio_in_force(times, ratios, div_edges):
    """Ratio that the divider counts in the cycle starting at each divider edge.

    The modulator updates just after an edge and the divider loads the ratio at the end of that
    cycle, so the cycle from an edge counts the value the bus held RATIO_LEAD before the edge.
    """
    div_edges = _edge_record(div_edges, "div_edges")
    return levels_at(times, ratios, div_edges - RATIO_LEAD)


def count_errors(vco_edges, div_edges, ratios):
    """Divider cycles whose count of oscillator edges differs from the ratio in force.

    Cycle k runs from div_edges[k] to div_edges[k + 1] and counts the oscillator edges after its
    start up to its end; `ratios` holds one ratio a cycle.
    """
    vco_edges = _edge_record(vco_edges, "vco_edges")
    div_edges = _edge_record(div_edges, "div_edges")
    ratios = _record(ratios, "ratios")
    if len(div_edges) < 2:
        raise ValueError("counting needs at least two divider edges")
    if len(ratios) != len(div_edges) - 1:
        raise ValueError(f"{len(ratios)} ratios for {len(div_edges) - 1} divider cycles")
    if vco_edges[0] > div_edges[0] or vco_edges[-1] < div_edges[-1]:
        raise ValueError("the oscillator's edges do not cover the divider's cycles")
    counts = np.diff(np.searchsorted(vco_edges, div_edges, side="left"))
    return int(np.count_nonzero(counts != ratios))


def edge_pairs(ref_edges, div_edges):
    """(ref, div) for each reference edge and its nearest divider edge, in order.

    A divider edge over half a period from its reference edge is a slip, except after the last
    divider edge, where the record simply ends.
    """
    ref_edges = _edge_record(ref_edges, "ref_edges")
    div_edges = _edge_record(div_edges, "div_edges")
    if len(ref_edges) < 2:
        raise ValueError("the reference needs at least two edges")
    period = float(np.median(np.diff(ref_edges)))
    ref_edges = ref_edges[ref_edges <= div_edges[-1] + period / 2]
    after = np.clip(np.searchsorted(div_edges, ref_edges), 1, len(div_edges) - 1)
    before = after - 1
    nearest = np.where(ref_edges - div_edges[before] <= div_edges[after] - ref_edges, before, after)
    offsets = div_edges[nearest] - ref_edges
    if len(ref_edges) == 0 or np.any(np.abs(offsets) >= period / 2):
        raise ValueError("a reference edge has no divider edge within half a period (a cycle slip)")
    return np.column_stack((ref_edges, div_edges[nearest]))


PULSE_BEFORE = 0.3e-9
PULSE_AFTER = 1.0e-9


def pulse_areas(t, level, pairs):
    """Time a 0-to-1 level spends high around each edge pair, in seconds."""
    t = _record(t, "t")
    level = _record(level, "level")
    pairs = np.asarray(pairs, dtype=float)
    if len(t) != len(level):
        raise ValueError("t and level differ in length")
    if pairs.ndim != 2 or pairs.shape[1] != 2 or len(pairs) == 0:
        raise ValueError("pairs must be a non-empty list of (ref, div) times")
    areas = []
    for first, last in zip(pairs.min(axis=1), pairs.max(axis=1)):
        start, stop = first - PULSE_BEFORE, last + PULSE_AFTER
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"the record does not cover the pulse at {first:.6g} s")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, level)
        areas.append(np.trapezoid(values, times))
    return np.array(areas)


def _decisions(offsets, late):
    """Edge offsets and the detector's decisions, checked to pair up and to be 0 or 1."""
    offsets = _record(offsets, "offsets")
    late = _record(late, "late")
    if len(offsets) != len(late):
        raise ValueError(f"offsets and late differ in length ({len(offsets)} and {len(late)})")
    if np.any((late != 0) & (late != 1)):
        raise ValueError("late must hold decisions of 0 or 1")
    return offsets, late


def decision_threshold(offsets, late):
    """The edge offset at which a detector's decisions first change, from a run that crosses it.

    offsets are the feedback-minus-reference offsets of successive cycles and late the decision
    taken in each. The threshold is taken midway between the offsets of the two cycles around
    the first change.
    """
    offsets, late = _decisions(offsets, late)
    changes = np.flatnonzero(late[1:] != late[:-1])
    if len(changes) == 0:
        raise ValueError("the decisions never change, so the run does not cross the threshold")
    first = changes[0]
    before, after = offsets[first], offsets[first + 1]
    if (late[first] == 1) != (before > after):
        raise ValueError("the decisions changed against the offsets' direction")
    return float((before + after) / 2)


def bounded_threshold(offsets, late, guess, margin=1e-12):
    """A detector threshold for a run whose decisions never change.

    Such a run only says on which side of its offsets the threshold lies: below every offset
    when it was always late, above every offset when it was never late. The threshold is
    `guess` where that agrees, else the nearest point `margin` beyond the run's offsets.
    """
    offsets, late = _decisions(offsets, late)
    if np.any(late != late[0]):
        raise ValueError("the decisions change, so the run crosses its threshold")
    guess = _finite(guess, "guess")
    margin = _positive(margin, "margin")
    if late[0]:
        return float(min(guess, offsets.min() - margin))
    return float(max(guess, offsets.max() + margin))


def separating_threshold(offsets, late, widest=5e-12):
    """Edge offset that separates a detector's decisions in a run that dithers around it.

    offsets are the feedback-minus-reference offsets of cycles and late the decision taken in
    each, 1 meaning feedback late. The threshold lies midway between the largest offset decided
    early and the smallest decided late. Where the two overlap (the previous decision moves the
    threshold a little) the midpoint of the overlap is taken, and an overlap wider than `widest`
    is an error. Returns the threshold and the gap (negative for an overlap).
    """
    offsets, late = _decisions(offsets, late)
    if np.all(late == 1) or np.all(late == 0):
        raise ValueError("every decision is the same, so the run does not cross the threshold")
    early_most = float(np.max(offsets[late == 0]))
    late_least = float(np.min(offsets[late == 1]))
    gap = late_least - early_most
    if gap < -widest:
        raise ValueError(f"decisions overlap by {-gap * 1e12:.2f} ps: late does not follow the offset")
    return (early_most + late_least) / 2, gap


def correction_faults(corrected, offsets, pump, late, margin):
    """What went the wrong way in a run that starts from a phase offset.

    `offsets` are the divider's delays behind the reference at each edge pair (positive when the
    feedback is late) and `corrected` the same less the motion the modulator applies by design.
    The offset must shrink from its first value to the mean of its last three, and wherever it
    exceeds `margin` the pump's charge (up less down) and the detector's `late` must follow it.
    """
    corrected = _record(corrected, "corrected")
    offsets = _record(offsets, "offsets")
    pump = _record(pump, "pump")
    late = _record(late, "late")
    if not len(corrected) == len(offsets) == len(pump) == len(late):
        raise ValueError("the records differ in length")
    if len(offsets) < 4:
        raise ValueError("judging a correction needs at least four edge pairs")
    if not np.all(np.isin(late, (0, 1))):
        raise ValueError("late must be 0 or 1 at every pair")
    margin = _positive(margin, "margin")

    faults = []
    end = float(np.mean(corrected[-3:]))
    if abs(end) >= abs(corrected[0]):
        faults.append(f"the offset did not shrink ({corrected[0] * 1e12:.1f} ps to {end * 1e12:.1f} ps)")
    for cycle, (offset, charge, decision) in enumerate(zip(offsets, pump, late)):
        if abs(offset) <= margin:
            continue
        if np.sign(charge) != np.sign(offset):
            faults.append(f"pump against a {offset * 1e12:.0f} ps offset at pair {cycle}")
        if decision != (offset > 0):
            faults.append(f"detector against a {offset * 1e12:.0f} ps offset at pair {cycle}")
    return faults


def _step_record(times, values):
    times = _record(times, "times")
    values = _record(values, "values")
    if len(times) != len(values):
        raise ValueError(f"times and values differ in length ({len(times)} and {len(values)})")
    if len(times) == 0:
        raise ValueError("the record is empty")
    if np.any(np.diff(times) < 0):
        raise ValueError("record times must not decrease")
    return times, values


def _step_mean(times, codes, start, stop):
    # each code holds from its own time until the next one
    inside = times[(times > start) & (times < stop)]
    bounds = np.concatenate(([start], inside, [stop]))
    held = codes[np.searchsorted(times, bounds[:-1], side="right") - 1]
    return float(np.dot(held, np.diff(bounds)) / (stop - start))


def _check_coverage(times, start, window):
    intervals = np.diff(times)
    mean = (times[-1] - times[0]) / (len(times) - 1)
    if times[0] - start > GAP_RATIO * mean or start + window - times[-1] > GAP_RATIO * mean:
        raise ValueError(f"the edge record does not cover the window at {start:.6g} s")
    if intervals.max() > GAP_RATIO * mean or intervals.min() < GLITCH_RATIO * mean:
        raise ValueError(f"missing or extra edge in the window at {start:.6g} s")


def _record(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edge_record(values, name):
    array = _record(values, name)
    if len(array) == 0:
        raise ValueError(f"{name} is empty")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _finite(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive")
    return number
