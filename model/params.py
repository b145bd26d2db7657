"""Loop parameters of one corner, as the model bench measures them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 16


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    f_ref: float
    band_codes: tuple
    band_table_hz: tuple
    dac_lsb_a: float
    pump_unit_a: float
    pump_mismatch: float
    vtoi_ratio: float
    ripple_pole_hz: float
    vtoi_delay_s: float
    pfd_reset_s: float
    bbpd_offset_s: float
    bbpd_aperture_s: float
    ring_noise: dict
    ictl_noise: dict

    @classmethod
    def from_json(cls, path):
        return cls.from_dict(read_json(path))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("parameters must be a JSON object")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ValueError(f"missing parameters: {', '.join(missing)}")
        unknown = [name for name in data if name not in names and name != "note"]
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(unknown)}")

        corner = data["corner"]
        if not isinstance(corner, str) or not corner:
            raise ValueError("corner must be a non-empty string")

        codes = _numbers(data["band_codes"], "band_codes")
        if len(codes) < 2 or np.any(np.diff(codes) <= 0):
            raise ValueError("band_codes must hold two or more increasing codes")
        if codes[0] < 0 or codes[-1] > 1023:
            raise ValueError("band_codes must lie in 0 ... 1023")
        table = _numbers(data["band_table_hz"], "band_table_hz", ndim=2)
        if table.shape != (BANDS, len(codes)):
            raise ValueError(f"band_table_hz must be {BANDS} rows of {len(codes)} frequencies, "
                             f"got shape {table.shape}")
        if np.any(table < 0):
            raise ValueError("band_table_hz holds a negative frequency")

        return cls(
            corner=corner,
            f_ref=_positive(data, "f_ref"),
            band_codes=tuple(codes.tolist()),
            band_table_hz=tuple(tuple(row) for row in table.tolist()),
            dac_lsb_a=_positive(data, "dac_lsb_a"),
            pump_unit_a=_positive(data, "pump_unit_a"),
            pump_mismatch=_finite(data, "pump_mismatch"),
            vtoi_ratio=_positive(data, "vtoi_ratio"),
            ripple_pole_hz=_positive(data, "ripple_pole_hz"),
            vtoi_delay_s=_non_negative(data, "vtoi_delay_s"),
            pfd_reset_s=_positive(data, "pfd_reset_s"),
            bbpd_offset_s=_finite(data, "bbpd_offset_s"),
            bbpd_aperture_s=_non_negative(data, "bbpd_aperture_s"),
            ring_noise=_ring_noise(data["ring_noise"]),
            ictl_noise=_ictl_noise(data["ictl_noise"]),
        )

    def to_dict(self):
        data = dataclasses.asdict(self)
        data["band_codes"] = list(self.band_codes)
        data["band_table_hz"] = [list(row) for row in self.band_table_hz]
        return data

    def to_json(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    def replace(self, **changes):
        """A copy with some parameters changed, validated like a file."""
        data = self.to_dict()
        data.update(changes)
        return Parameters.from_dict(data)

    # tuning curves

    @property
    def t_ref(self):
        return 1 / self.f_ref

    def curve(self, band):
        """f(code) of one band, a monotone cubic through the table, linear beyond its ends."""
        band = _band(band)
        return _curve(self.band_codes, self.band_table_hz[band])

    def frequency_at_code(self, band, code):
        """Ring frequency (Hz) at a DAC code, fractional codes allowed."""
        return self.curve(band)(code)

    def frequency(self, band, current):
        """Ring frequency (Hz) at a control current above that of DAC code 0 (A)."""
        return self.curve(band)(np.asarray(current) / self.dac_lsb_a)

    def k_dac(self, band, code):
        """Tuning slope in Hz per DAC LSB."""
        return self.curve(band).slope(code)

    def k_i(self, band, code):
        """Tuning slope in Hz/A of control current."""
        return self.k_dac(band, code) / self.dac_lsb_a

    def lock_code(self, band, f_target):
        """Fractional DAC code at which the open-loop ring runs at f_target."""
        return self.curve(band).inverse(f_target)


def read_json(path):
    """The JSON value of a file; a file that is not JSON is a ValueError."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from error


def from_json(path):
    return Parameters.from_json(path)


def from_dict(data):
    return Parameters.from_dict(data)


def to_json(parameters, path):
    parameters.to_json(path)


class _Curve:
    def __init__(self, codes, frequencies):
        self.codes = np.asarray(codes, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.inner = PchipInterpolator(self.codes, self.frequencies)
        self.slope_inner = self.inner.derivative()
        self.slope_low = float(self.slope_inner(self.codes[0]))
        self.slope_high = float(self.slope_inner(self.codes[-1]))

    def __call__(self, code):
        code = np.asarray(code, dtype=float)
        low, high = self.codes[0], self.codes[-1]
        inside = self.inner(np.clip(code, low, high))
        below = self.frequencies[0] + self.slope_low * (code - low)
        above = self.frequencies[-1] + self.slope_high * (code - high)
        value = np.where(code < low, below, np.where(code > high, above, inside))
        return value if value.ndim else float(value)

    def slope(self, code):
        code = np.asarray(code, dtype=float)
        low, high = self.codes[0], self.codes[-1]
        inside = self.slope_inner(np.clip(code, low, high))
        value = np.where(code < low, self.slope_low, np.where(code > high, self.slope_high, inside))
        return value if value.ndim else float(value)

    def inverse(self, f_target):
        """Code where the curve reaches f_target, by bisection on a rising curve."""
        grid = np.linspace(-1024, 2048, 3073)
        values = self(grid)
        if np.any(np.diff(values) <= 0):
            raise ValueError("the band's tuning curve does not rise with the code")
        if not values[0] <= f_target <= values[-1]:
            raise ValueError(f"{f_target:.6g} Hz lies outside the band's reach")
        index = int(np.searchsorted(values, f_target))
        low, high = grid[index - 1], grid[index]
        for _ in range(60):
            middle = (low + high) / 2
            if self(middle) < f_target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def sampled(self, step=1.0, low=-1024.0, high=2048.0):
        """(codes, frequencies) on a fine grid, for the time-domain kernel."""
        grid = np.arange(low, high + step / 2, step)
        return grid, np.maximum(self(grid), 0.0)


_CURVES = {}


def _curve(codes, frequencies):
    key = (tuple(codes), tuple(frequencies))
    if key not in _CURVES:
        _CURVES[key] = _Curve(codes, frequencies)
    return _CURVES[key]


def _band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ValueError(f"band must be an integer in 0 ... {BANDS - 1}, got {band!r}")
    return int(band)


def _ring_noise(data):
    _keys(data, "ring_noise", ("f_carrier_hz", "offset_hz", "l_dbc_hz"))
    carrier = _positive(data, "f_carrier_hz", "ring_noise.")
    offsets = _numbers(data["offset_hz"], "ring_noise.offset_hz")
    levels = _numbers(data["l_dbc_hz"], "ring_noise.l_dbc_hz")
    _spectrum(offsets, levels, "ring_noise")
    return {"f_carrier_hz": carrier, "offset_hz": offsets.tolist(), "l_dbc_hz": levels.tolist()}


def _ictl_noise(data):
    _keys(data, "ictl_noise", ("freq_hz", "a2_per_hz"))
    frequencies = _numbers(data["freq_hz"], "ictl_noise.freq_hz")
    densities = _numbers(data["a2_per_hz"], "ictl_noise.a2_per_hz")
    _spectrum(frequencies, densities, "ictl_noise")
    if np.any(densities <= 0):
        raise ValueError("ictl_noise.a2_per_hz must be positive")
    return {"freq_hz": frequencies.tolist(), "a2_per_hz": densities.tolist()}


def _spectrum(frequencies, values, name):
    if len(frequencies) < 2 or len(frequencies) != len(values):
        raise ValueError(f"{name} needs two or more frequencies, each with a value")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"{name} frequencies must be positive and increasing")


def _keys(data, name, keys):
    if not isinstance(data, dict):
        raise ValueError(f"{name} must be an object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    unknown = [key for key in data if key not in keys]
    if unknown:
        raise ValueError(f"{name} has unknown keys {', '.join(unknown)}")


def _numbers(values, name, ndim=1):
    if isinstance(values, (str, bytes)) or values is None:
        raise ValueError(f"{name} must be a list of numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a list of numbers") from error
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s)")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _finite(data, key, prefix=""):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{prefix}{key} must be a finite number, got {value!r}")
    return float(value)


def _positive(data, key, prefix=""):
    value = _finite(data, key, prefix)
    if value <= 0:
        raise ValueError(f"{prefix}{key} must be positive, got {value!r}")
    return value


def _non_negative(data, key, prefix=""):
    value = _finite(data, key, prefix)
    if value < 0:
        raise ValueError(f"{prefix}{key} must not be negative, got {value!r}")
    return value
