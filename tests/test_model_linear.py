import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, timedomain
from model.params import Parameters

CASE = Path(__file__).resolve().parent / "cases" / "model" / "params_tt.json"
W_C = 2 * math.pi * 1e6


@pytest.fixture(scope="module")
def parameters():
    return Parameters.from_json(CASE)


@pytest.fixture(scope="module")
def budget_18(parameters):
    return linear.budget(parameters, 18)


def test_plan_numbers_give_the_exact_margin():
    # K_p = 1.13e8 Hz at N = 18 and w_z = w_c / 3, with the ripple pole at 8 MHz and one reference
    # period of integral latency. The plan's formula, atan(3) - atan(w_c/w_r) - w_c T, reads
    # 57.2 degrees here; the integral path is a third of the gain at crossover, so its latency
    # costs much less and the exact margin is 64.7 degrees at 1.04 MHz.
    k_p = 1.13e8
    w_c = k_p / 18
    f_c, margin = linear.crossover(k_p, 18, 2 * math.pi * 8e6, 18 * w_c * w_c / 3, 20e-9)
    assert f_c == pytest.approx(1.041e6, rel=0.003)
    assert margin == pytest.approx(64.7, abs=0.2)

    # with the pole at 10 MHz the plan's formula gives 58.7 degrees, the exact margin 66.0
    _, margin = linear.crossover(k_p, 18, 2 * math.pi * 10e6, 18 * w_c * w_c / 3, 20e-9)
    assert margin == pytest.approx(66.0, abs=0.2)


def test_proportional_path_alone():
    # L = w_c / s / (1 + s / w_r): crossover where (w/w_c)^2 (1 + (w/w_r)^2) = 1
    w_r = 2 * math.pi * 8e6
    f_c, margin = linear.crossover(18 * W_C, 18, w_r, 0.0, 0.0)
    x = math.sqrt((-1 + math.sqrt(1 + 4 * (W_C / w_r) ** 2)) / 2) * w_r
    assert f_c == pytest.approx(x / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x / w_r)), abs=1e-6)
    # half the gain halves the bandwidth, near enough with the pole far out
    f_half, _ = linear.crossover(9 * W_C, 18, w_r, 0.0, 0.0)
    assert f_half == pytest.approx(f_c / 2, rel=0.01)


def test_vtoi_delay_costs_phase_alone():
    # a delay leaves |L_p| as it is, so f_c stays and the margin loses w_c t_v
    w_r = 2 * math.pi * 8e6
    f_c, margin = linear.crossover(18 * W_C, 18, w_r, 0.0, 0.0)
    f_late, margin_late = linear.crossover(18 * W_C, 18, w_r, 0.0, 0.0, 20e-9)
    assert f_late == pytest.approx(f_c, rel=1e-9)
    assert margin - margin_late == pytest.approx(math.degrees(2 * math.pi * f_c * 20e-9), abs=1e-6)


def test_budget_carries_the_vtoi_delay(parameters, budget_18):
    delay = 20e-9
    late = linear.budget(parameters.replace(vtoi_delay_s=delay), 18)
    assert late.vtoi_delay == delay
    s = 2j * math.pi * 1e6
    expected = (late.k_p * np.exp(-s * delay) / (late.n_ratio * s) / (1 + s / late.omega_r)
                + late.integral_gain * np.exp(-s * late.integral_latency) / (late.n_ratio * s**2))
    assert late.open_loop(1e6) == pytest.approx(expected, rel=1e-9)
    # the proportional path carries most of the gain at crossover, so most of w_c t_v is lost
    lost = budget_18.phase_margin_deg - late.phase_margin_deg
    full = math.degrees(2 * math.pi * budget_18.f_c_hz * delay)
    assert 0.5 * full < lost < 1.1 * full


def test_budget_at_tt(budget_18):
    budget = budget_18
    assert 0.8e6 <= budget.f_c_hz <= 1.25e6
    assert budget.phase_margin_deg >= 50
    assert budget.k_bb * budget.sigma_t_s == pytest.approx(math.sqrt(2 / math.pi))
    assert budget.zero_hz < budget.f_c_hz / 2
    total = math.sqrt(sum(value**2 for value in budget.jitter_by_source.values()))
    assert budget.jitter_s == pytest.approx(total)
    assert set(budget.jitter_by_source) == {"ring", "ictl", "detector", "bb_limit_cycle",
                                            "modulator", "dac_lsb"}
    assert budget.jitter_by_source["modulator"] == 0


@pytest.mark.parametrize("n_ratio", [18, 20])
def test_time_domain_jitter_matches_the_budget(parameters, n_ratio):
    # integer DAC codes with their sigma-delta, all noise on (design review R6)
    budget = linear.budget(parameters, n_ratio)
    measured = timedomain.jitter_s(parameters, n_ratio)
    assert measured == pytest.approx(budget.jitter_s, abs=0.5e-12)


def test_ring_noise_scales(parameters, budget_18):
    louder = dict(parameters.ring_noise)
    louder["l_dbc_hz"] = [level + 20 * math.log10(2) for level in louder["l_dbc_hz"]]
    budget = linear.budget(parameters.replace(ring_noise=louder), 18)
    # the ring's share doubles, apart from the small change of K_bb it brings
    assert budget.jitter_by_source["ring"] / budget_18.jitter_by_source["ring"] == pytest.approx(2, rel=0.05)
    assert budget.sigma_t_s > budget_18.sigma_t_s


def test_phase_noise_above_the_bandwidth(budget_18):
    levels = linear.phase_noise(budget_18, [10e6, 20e6])
    # far above the bandwidth the ring runs free: -114.4 dBc/Hz at 10 MHz from 1 GHz, moved to 900 MHz
    assert levels["ring"][0] == pytest.approx(-114.37 + 20 * math.log10(0.9), abs=0.5)
    assert np.all(levels["total"] >= levels["ring"])
