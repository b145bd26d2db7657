"""Noise spectra of the ring and the control node, and their discrete-time shaping."""

import dataclasses
import math

import numpy as np
from scipy.optimize import nnls

# Lorentzian corners of the shaping filters, two a decade
SHAPING_CORNERS_HZ = 10.0 ** np.arange(2.0, 6.6, 0.5)
FIT_LOW_HZ = 1e3


def ring_time_psd(parameters, frequency):
    """One-sided PSD of the free-running ring's edge time, s^2/Hz.

    S_tau = 2 L(f) / (2 pi f_carrier)^2. We keep S_tau when the ring runs off the carrier it was
    measured at, which is the same as keeping its fractional frequency noise.
    """
    noise = parameters.ring_noise
    level = _log_interp(frequency, noise["offset_hz"], noise["l_dbc_hz"], log_values=False)
    return 2 * 10 ** (level / 10) / (2 * math.pi * noise["f_carrier_hz"]) ** 2


def ring_fractional_psd(parameters, frequency):
    """One-sided PSD of the ring's fractional frequency noise y = df/f, 1/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return (2 * math.pi * frequency) ** 2 * ring_time_psd(parameters, frequency)


def ictl_psd(parameters, frequency):
    """One-sided PSD of the current noise into the control node, A^2/Hz."""
    noise = parameters.ictl_noise
    return _log_interp(frequency, noise["freq_hz"], noise["a2_per_hz"], log_values=True)


@dataclasses.dataclass(frozen=True)
class Shaper:
    """A white term and first-order lowpass terms, as one sample a reference period.

    The one-sided PSD is S(f) = white + sum(weight_k / (1 + (f / corner_k)^2)). Each sample is the
    mean over one period T, so the white term has variance white / (2 T), and each lowpass term is
    an AR(1) sequence with pole exp(-2 pi corner_k T) and variance weight_k pi corner_k / 2.
    """
    white: float
    corners: np.ndarray
    weights: np.ndarray

    def psd(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        lowpass = self.weights / (1 + (frequency[..., None] / self.corners) ** 2)
        return self.white + lowpass.sum(axis=-1)

    def coefficients(self, period):
        """(white sigma, poles, drive sigmas) of the per-period recursion."""
        poles = np.exp(-2 * math.pi * self.corners * period)
        spread = np.sqrt(self.weights * math.pi * self.corners / 2 * (1 - poles**2))
        return math.sqrt(self.white / (2 * period)), poles, spread

    @property
    def terms(self):
        return 1 + len(self.corners)


def fit_shaper(psd, f_high, f_low=FIT_LOW_HZ, corners=SHAPING_CORNERS_HZ):
    """Shaper whose PSD follows psd(f) over f_low ... f_high within a small relative error."""
    grid = np.geomspace(f_low, f_high, 200)
    target = np.asarray(psd(grid), dtype=float)
    if np.any(target <= 0) or not np.all(np.isfinite(target)):
        raise ValueError("a noise PSD must be positive and finite")
    corners = np.asarray(corners, dtype=float)
    columns = np.column_stack([np.ones_like(grid)] + [1 / (1 + (grid / c) ** 2) for c in corners])
    solution, _ = nnls(columns / target[:, None], np.ones_like(grid), maxiter=2000)
    return Shaper(white=float(solution[0]), corners=corners, weights=solution[1:])


def _log_interp(frequency, table_frequency, table_values, log_values):
    """Interpolate a spectrum linearly in log f, extended with the slope of its end segments."""
    x = np.log10(np.asarray(frequency, dtype=float))
    table_x = np.log10(np.asarray(table_frequency, dtype=float))
    table_y = np.asarray(table_values, dtype=float)
    if log_values:
        table_y = np.log10(table_y)
    y = np.interp(x, table_x, table_y)
    low_slope = (table_y[1] - table_y[0]) / (table_x[1] - table_x[0])
    high_slope = (table_y[-1] - table_y[-2]) / (table_x[-1] - table_x[-2])
    y = np.where(x < table_x[0], table_y[0] + low_slope * (x - table_x[0]), y)
    y = np.where(x > table_x[-1], table_y[-1] + high_slope * (x - table_x[-1]), y)
    return 10**y if log_values else y
