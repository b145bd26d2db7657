"""Band search and gain trim as the logic runs them, on the model's open-loop ring."""

import dataclasses
import math
from fractions import Fraction

FRAC_BITS = 20
TAP_RATIO = 16
SETTLE_CYCLES = 16
SEARCH_GATE = 64
NEIGHBOUR_GATE = 128
TRIM_GATE = 256
MID_CODE = 512
TRIM_CODES = (256, 768)
PRESET_RANGE = (64, 959)
TRIM_RANGE = (4, 31)

# cp_trim = round(A N / dC) and k_I = round(B N / dC), A and B in 2^-8 as the logic holds them
PUMP_GAIN = 5271
INTEGRAL_GAIN = 5667


@dataclasses.dataclass(frozen=True)
class Calibration:
    band: int
    preset: int
    cp_trim: int
    k_i: int
    delta_count: int
    error: bool
    count_low: int = 0
    count_high: int = 0
    reason: str = ""


def split_ratio(n_ratio):
    """(N_INT, FRAC) of a ratio, FRAC in 2^-20, rounded to the nearest step."""
    if isinstance(n_ratio, tuple):
        n_int, frac = n_ratio
    else:
        value = Fraction(n_ratio).limit_denominator(1 << 24)
        n_int = math.floor(value)
        frac = round((value - n_int) * (1 << FRAC_BITS))
        if frac == 1 << FRAC_BITS:
            n_int, frac = n_int + 1, 0
    if not 8 <= n_int <= 31 or not 0 <= frac < 1 << FRAC_BITS:
        raise ValueError(f"ratio {n_ratio!r} is outside the divider's range")
    return int(n_int), int(frac)


def ratio_value(n_int, frac):
    return Fraction(n_int) + Fraction(frac, 1 << FRAC_BITS)


class OpenRing:
    """The free-running ring as the monitor counts it: tap edges over gates of reference cycles."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.phase = 0.0
        self.time = 0.0

    def count(self, band, code, gate):
        """Tap rising edges in a gate that starts SETTLE_CYCLES after the ring is set."""
        frequency = max(self.parameters.frequency_at_code(band, code), 0.0)
        period = self.parameters.t_ref
        self.phase += frequency * SETTLE_CYCLES * period
        start = self.phase
        self.phase += frequency * gate * period
        self.time += (SETTLE_CYCLES + gate) * period
        return math.floor(self.phase / TAP_RATIO) - math.floor(start / TAP_RATIO)


def band_search(ring, n_fixed):
    """Binary search at mid code from band 8, then the neighbour across the target.

    Distances to the target are compared in 2^-17 counts, a 64-cycle count doubled so that it
    weighs like a 128-cycle one; ties keep the binary search's band.
    """
    band, step = 8, 4
    while True:
        count = ring.count(band, MID_CODE, SEARCH_GATE)
        below = count << 18 < n_fixed
        if step:
            band = band + step if below else band - step
            step >>= 1
            continue
        if below and band == 15:
            return band
        search_band, search_distance = band, abs((count << 18) - n_fixed)
        band = band + 1 if below else band - 1
        count = ring.count(band, MID_CODE, NEIGHBOUR_GATE)
        distance = abs((count << 17) - n_fixed)
        return search_band if distance >= search_distance else band


def trim(ring, band, n_fixed):
    """Counts at the two trim codes and the logic's fixed-point trim arithmetic."""
    count_low = ring.count(band, TRIM_CODES[0], TRIM_GATE)
    count_high = ring.count(band, TRIM_CODES[1], TRIM_GATE)
    delta = count_high - count_low
    result = {"band": band, "count_low": count_low, "count_high": count_high, "delta_count": delta,
              "preset": 0, "cp_trim": 0, "k_i": 0}
    if delta <= 0:
        return result, f"count difference {delta} in band {band}"

    # N in 2^-8, truncated
    n_eighth = n_fixed >> 12
    cp_trim, overflow = _divide_rounded((PUMP_GAIN * n_eighth) >> 15, delta, 7)
    cp_trim_bad = overflow or not TRIM_RANGE[0] <= cp_trim <= TRIM_RANGE[1]
    k_i, overflow = _divide_rounded((INTEGRAL_GAIN * n_eighth) >> 15, delta, 10)
    result["k_i"] = 255 if overflow or k_i > 255 else k_i
    result["cp_trim"] = cp_trim & 31

    # (16 N - C1) 512 / dC, from 16 N - C1 in 2^-16 counts
    numerator = n_fixed - (count_low << 16)
    offset, overflow = _divide_rounded(abs(numerator) >> 6, delta, 11)
    if numerator < 0:
        preset_low, preset_high = overflow or offset > 192, False
        result["preset"] = (256 - offset) & 1023
    else:
        preset_low, preset_high = False, overflow or offset > 703
        result["preset"] = (256 + offset) & 1023

    if cp_trim_bad:
        return result, f"cp_trim {cp_trim} outside {TRIM_RANGE[0]} ... {TRIM_RANGE[1]}"
    if preset_low:
        return result, "preset below 64"
    if preset_high:
        return result, "preset above 959"
    return result, ""


def calibrate(parameters, n_ratio):
    n_int, frac = split_ratio(n_ratio)
    n_fixed = n_int << FRAC_BITS | frac
    ring = OpenRing(parameters)
    band = band_search(ring, n_fixed)

    result, reason = trim(ring, band, n_fixed)
    if reason.startswith("preset"):
        # one more trim in the neighbour toward the target
        neighbour = band + 1 if reason.endswith("959") else band - 1
        if 0 <= neighbour <= 15:
            result, reason = trim(ring, neighbour, n_fixed)
    return Calibration(error=bool(reason), reason=reason, **result)


def _divide_rounded(dividend, divisor, quotient_bits):
    """The logic's rounding, (floor(2x) + 1) / 2, from a dividend already holding 2x.

    Returns the result and whether floor(dividend / divisor) overflows quotient_bits.
    """
    quotient = dividend // divisor
    return (quotient + 1) >> 1, quotient >= 1 << quotient_bits
