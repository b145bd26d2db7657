"""Averaged linear loop: bandwidth, phase margin and the jitter budget by source.

Every quantity is a time error in seconds at the vco's edges (which the divider's edges share), so
the loop gain from the detector's input to the vco is L(s) = L_p(s) + L_i(s) with

    L_p(s) = K_p exp(-s t_v) / (N s) / (1 + s / w_r),         K_p = K_i I_p R_p / R_d
    L_i(s) = K_dac (k_I / 2^10) K_bb exp(-s t_d) / (N s^2),   K_bb = sqrt(2 / pi) / sigma_t

where t_v is the V-to-I's delay behind a pump pulse and t_d the integral path's latency.
"""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from model import timedomain
from model.calibrate import calibrate, ratio_value, split_ratio
from model.noise import ictl_psd, ring_time_psd

KI_SCALE = 1 / 1024
# A decision made at one div_clk edge is registered by integ at the next, enters its accumulator
# at the one after and reaches the DAC code at the third, which settles 3 ns later.
INTEGRAL_LATENCY_UPDATES = 3
INTEGRAL_LATENCY_EXTRA = timedomain.DAC_DELAY
BAND_LOW, BAND_HIGH = 1e4, 25e6
DETERMINISTIC_CYCLES = 1 << 15


@dataclasses.dataclass
class Budget:
    n_ratio: float
    calibration: object
    f_vco: float
    lock_code: float
    k_dac: float
    k_i: float
    pump_current: float
    k_p: float
    omega_r: float
    vtoi_delay: float
    integral_latency: float
    k_bb: float
    sigma_t_s: float
    f_c_hz: float
    phase_margin_deg: float
    zero_hz: float
    jitter_s: float
    jitter_by_source: dict
    spectra: dict

    def open_loop(self, frequency):
        return open_loop(2j * math.pi * np.asarray(frequency, dtype=float), self.k_p, self.n_ratio,
                         self.omega_r, self.integral_gain, self.integral_latency, self.vtoi_delay)

    @property
    def integral_gain(self):
        """K_dac (k_I / 2^10) K_bb, in 1/s^2."""
        return self.k_dac * self.calibration.k_i * KI_SCALE * self.k_bb


def open_loop(s, k_p, n_ratio, omega_r, integral_gain, latency, vtoi_delay=0.0):
    proportional = k_p * np.exp(-s * vtoi_delay) / (n_ratio * s) / (1 + s / omega_r)
    integral = integral_gain * np.exp(-s * latency) / (n_ratio * s**2)
    return proportional + integral


def crossover(k_p, n_ratio, omega_r, integral_gain, latency, vtoi_delay=0.0):
    """Open-loop unity-gain frequency (Hz) and phase margin (degrees)."""
    def magnitude(log_frequency):
        s = 2j * math.pi * 10**log_frequency
        return abs(open_loop(s, k_p, n_ratio, omega_r, integral_gain, latency, vtoi_delay)) - 1

    log_frequency = brentq(magnitude, 2.0, 9.0, xtol=1e-12)
    f_c = 10**log_frequency
    gain = open_loop(2j * math.pi * f_c, k_p, n_ratio, omega_r, integral_gain, latency, vtoi_delay)
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    margin = 180 + phase if phase <= 0 else phase - 180
    return f_c, margin


def budget(parameters, n_ratio, deterministic_cycles=DETERMINISTIC_CYCLES):
    """Linear budget at the logic's own calibration for this N."""
    calibration = calibrate(parameters, n_ratio)
    if calibration.error:
        raise ValueError(f"calibration fails at N = {n_ratio}: {calibration.reason}")
    n_int, frac = split_ratio(n_ratio)
    n_value = float(ratio_value(n_int, frac))
    f_vco = n_value * parameters.f_ref

    lock_code = parameters.lock_code(calibration.band, f_vco)
    k_dac = parameters.k_dac(calibration.band, lock_code)
    k_i = k_dac / parameters.dac_lsb_a
    pump_current = calibration.cp_trim * parameters.pump_unit_a
    k_p = k_i * pump_current * parameters.vtoi_ratio
    omega_r = 2 * math.pi * parameters.ripple_pole_hz
    vtoi_delay = parameters.vtoi_delay_s
    latency = INTEGRAL_LATENCY_UPDATES * parameters.t_ref + INTEGRAL_LATENCY_EXTRA

    # deterministic parts from the time-domain loop, noiseless, ideal and integer DAC
    deterministic = _deterministic(parameters, n_ratio, calibration, deterministic_cycles)

    frequency = np.geomspace(1e2, 20 * parameters.f_ref, 4000)
    s = 2j * math.pi * frequency
    ring = ring_time_psd(parameters, frequency)
    ictl = k_i**2 * ictl_psd(parameters, frequency) / ((2 * math.pi * frequency) ** 2 * f_vco**2)
    aperture = np.where(frequency <= parameters.f_ref / 2,
                        2 * parameters.bbpd_aperture_s**2 * parameters.t_ref, 0.0)

    def closed(k_bb):
        integral_gain = k_dac * calibration.k_i * KI_SCALE * k_bb
        proportional = k_p * np.exp(-s * vtoi_delay) / (n_value * s) / (1 + s / omega_r)
        integral = integral_gain * np.exp(-s * latency) / (n_value * s**2)
        sensitivity = np.abs(1 / (1 + proportional + integral)) ** 2
        detector = np.abs(integral / (1 + proportional + integral)) ** 2
        return {"ring": sensitivity * ring, "ictl": sensitivity * ictl, "detector": detector * aperture}

    # K_bb at the jitter it predicts
    sigma_t = design_sigma = 8e-12
    for _ in range(200):
        k_bb = math.sqrt(2 / math.pi) / sigma_t
        spectra = closed(k_bb)
        linear = sum(np.trapezoid(density, frequency) for density in spectra.values())
        updated = math.sqrt(linear + deterministic["error_rms"] ** 2 + parameters.bbpd_aperture_s**2)
        if abs(updated - sigma_t) < 1e-6 * sigma_t:
            sigma_t = updated
            break
        sigma_t = 0.5 * (sigma_t + updated)
    else:
        raise RuntimeError(f"K_bb did not settle from sigma_t = {design_sigma:g} s")
    k_bb = math.sqrt(2 / math.pi) / sigma_t
    spectra = closed(k_bb)

    inside = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    by_source = {name: math.sqrt(np.trapezoid(density[inside], frequency[inside]))
                 for name, density in spectra.items()}
    fractional = frac != 0
    by_source["bb_limit_cycle"] = 0.0 if fractional else deterministic["ideal"]
    by_source["modulator"] = deterministic["ideal"] if fractional else 0.0
    by_source["dac_lsb"] = math.sqrt(max(deterministic["integer"] ** 2 - deterministic["ideal"] ** 2, 0.0))
    total = math.sqrt(sum(value**2 for value in by_source.values()))

    integral_gain = k_dac * calibration.k_i * KI_SCALE * k_bb
    f_c, margin = crossover(k_p, n_value, omega_r, integral_gain, latency, vtoi_delay)
    spectra = {name: (frequency, density) for name, density in spectra.items()}
    spectra.update(deterministic["spectra"])
    return Budget(
        n_ratio=n_value, calibration=calibration, f_vco=f_vco, lock_code=lock_code, k_dac=k_dac,
        k_i=k_i, pump_current=pump_current, k_p=k_p, omega_r=omega_r, vtoi_delay=vtoi_delay,
        integral_latency=latency,
        k_bb=k_bb, sigma_t_s=sigma_t, f_c_hz=f_c, phase_margin_deg=margin,
        zero_hz=integral_gain / k_p / (2 * math.pi), jitter_s=total, jitter_by_source=by_source,
        spectra=spectra)


def _deterministic(parameters, n_ratio, calibration, cycles):
    """Noiseless whole runs: jitter in band and rms detector error, ideal and integer DAC."""
    result = {"spectra": {}}
    for name, ideal in (("ideal", True), ("integer", False)):
        record = timedomain.run(parameters, n_ratio, cycles + timedomain.SETTLE_CYCLES_NOISY,
                                noise=False, band=calibration.band, preset=calibration.preset,
                                cp_trim=calibration.cp_trim, k_i=calibration.k_i, ideal_dac=ideal,
                                record_vco=False)
        result[name] = timedomain.band_jitter(record, BAND_LOW, BAND_HIGH)
        result["spectra"][f"{name}_dac"] = timedomain.time_error_psd(record)
        if not ideal:
            errors = record.phase_errors()[timedomain.SETTLE_CYCLES_NOISY:]
            result["error_rms"] = float(np.std(errors))
    return result


def phase_noise(budget, offsets):
    """Closed-loop L(f) (dBc/Hz) of the vco by source at the given offsets, and their sum.

    The deterministic parts are the noiseless runs' spectra, so they show as tones and floors.
    """
    offsets = np.asarray(offsets, dtype=float)
    scale = (2 * math.pi * budget.f_vco) ** 2 / 2
    levels = {}
    total = np.zeros_like(offsets)
    for name in ("ring", "ictl", "detector"):
        frequency, density = budget.spectra[name]
        value = np.interp(offsets, frequency, density)
        total += value
        levels[name] = 10 * np.log10(scale * value)
    frequency, density = budget.spectra["integer_dac"]
    value = np.interp(offsets, frequency, density, left=np.nan, right=np.nan)
    levels["deterministic"] = 10 * np.log10(scale * np.maximum(value, 1e-40))
    levels["total"] = 10 * np.log10(scale * (total + np.nan_to_num(value)))
    return levels
