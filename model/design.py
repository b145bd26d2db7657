"""Purtick's design constants and the gain-trim equations that use them."""

import math

F_REF = 50e6                    # reference, Hz
T_REF = 1 / F_REF
F_CROSSOVER = 1.0e6             # target open-loop unity-gain frequency, Hz
DAC_BITS = 10
DAC_CODES = 1 << DAC_BITS
KI_FRACTION_BITS = 10           # the integral step is in 2^-10 of a DAC LSB

# Ratios fixed by the blocks: both currents come from one constant-gm bias,
# and R_p is two R_d units in series.
PUMP_UNIT_OVER_DAC_LSB = 0.5e-6 / 20e-9
RP_OVER_RD = 2.0
TRIM_MIN, TRIM_MAX = 4, 31

# Bang-bang gain at the jitter the loop is planned for
SIGMA_T_PLAN = 8e-12
K_BB_PLAN = math.sqrt(2 / math.pi) / SIGMA_T_PLAN


def dac_gain(f_first, f_second, code_first, code_second):
    """K_dac in Hz per LSB from two open-loop frequencies."""
    if code_second == code_first:
        raise ValueError("the two trim codes are equal")
    return (f_second - f_first) / (code_second - code_first)


def dac_gain_from_counts(count_first, count_second, gate_cycles, code_first, code_second):
    """K_dac = 16 f_ref (C2 - C1) / (G (d2 - d1)), from tap counts over G reference cycles."""
    return 16 * F_REF * (count_second - count_first) / (gate_cycles * (code_second - code_first))


def pump_trim(n_ratio, k_dac):
    """cp_trim so that K_p = K_i I_p R_p/R_d equals N w_c.

    With K_i = K_dac / I_lsb this is trim = N w_c (R_d/R_p) (I_lsb/I_u) / K_dac.
    """
    if k_dac <= 0:
        raise ValueError(f"the ring gain must be positive, got {k_dac} Hz/LSB")
    w_c = 2 * math.pi * F_CROSSOVER
    return n_ratio * w_c / (RP_OVER_RD * PUMP_UNIT_OVER_DAC_LSB * k_dac)


def integral_step(n_ratio, k_dac, k_bb=K_BB_PLAN):
    """k_I in 2^-10 LSB per update that puts the zero at w_c/3.

    w_z = k_I K_bb K_dac / (N w_c), so k_I = N w_c^2 / (3 K_bb K_dac).
    """
    if k_dac <= 0:
        raise ValueError(f"the ring gain must be positive, got {k_dac} Hz/LSB")
    w_c = 2 * math.pi * F_CROSSOVER
    return n_ratio * w_c**2 / (3 * k_bb * k_dac) * (1 << KI_FRACTION_BITS)


def preset_code(f_target, f_first, code_first, k_dac):
    """DAC code that puts the open-loop ring on f_target, by linear interpolation."""
    return code_first + (f_target - f_first) / k_dac
