import collections

import pytest

from benches import divider_stimulus as stimulus
from model.mash import mash111_ratios


def transitions(ratios):
    return set(zip(ratios[:-1], ratios[1:]))


@pytest.fixture(scope="module")
def stretch():
    return stimulus.modulator_stretch()


@pytest.fixture(scope="module")
def sequence():
    return stimulus.ratio_sequence()


# modulator stretch

def test_stretch_is_the_modulators_own_output(stretch, sequence):
    start, ratios = stretch
    modulator = [int(r) for r in mash111_ratios(16, round(0.38 * 2**20), start + len(ratios))]
    assert ratios == modulator[start:]

    lead_in = len(stimulus.LEAD_IN)
    assert sequence[1][lead_in:lead_in + len(ratios)] == ratios


def test_stretch_holds_every_common_transition(stretch):
    _, ratios = stretch
    modulator = [int(r) for r in mash111_ratios(16, round(0.38 * 2**20), 2**16)]
    counts = collections.Counter(zip(modulator[:-1], modulator[1:]))
    common = {pair for pair, count in counts.items() if count >= 0.005 * (2**16 - 1)}
    assert len(common) >= 20
    assert common <= transitions(ratios)
    assert sum(ratios) / len(ratios) == pytest.approx(16.38, abs=0.1)


# steps

def test_every_ratio_and_single_step_both_ways(sequence):
    _, ratios = sequence
    held = transitions(ratios)
    assert set(range(13, 25)) <= set(ratios)
    for ratio in range(13, 24):
        assert (ratio, ratio + 1) in held
        assert (ratio + 1, ratio) in held
    for jump in [(13, 24), (24, 13), (16, 14), (14, 24), (24, 15), (15, 13), (15, 16), (16, 15)]:
        assert jump in held


# edges and pins

def test_edge_times_follow_the_ratios():
    period = 1 / stimulus.F_VCO
    edges = stimulus.edge_times([16, 17], stimulus.F_VCO)
    assert edges == pytest.approx([stimulus.T_FIRST + period,
                                   stimulus.T_FIRST + 17 * period,
                                   stimulus.T_FIRST + 34 * period])


def test_pin_changes_after_the_edge_and_inverted():
    edges = stimulus.edge_times([16, 15], stimulus.F_VCO)
    lines = stimulus.pin_sources([16, 15], edges)
    bit4 = next(line for line in lines if line.startswith("Vratio_n4 "))
    bit0 = next(line for line in lines if line.startswith("Vratio_n0 "))
    start = edges[0] + stimulus.UPDATE_DELAYS[0]

    # 16 -> 15: bit 4 falls, so its inverted pin rises, and bit 0 rises, so its pin falls
    assert bit4 == (f"Vratio_n4 ratio_n4 0 pwl(0 0 {start * 1e9:.4f}n 0 "
                    f"{(start + stimulus.EDGE_RISE) * 1e9:.4f}n {{supply}})")
    assert bit0 == (f"Vratio_n0 ratio_n0 0 pwl(0 {{supply}} {start * 1e9:.4f}n {{supply}} "
                    f"{(start + stimulus.EDGE_RISE) * 1e9:.4f}n 0)")


def test_committed_include_is_up_to_date(tmp_path):
    out = tmp_path / "divider_stimulus.inc"
    stimulus.main(["--out", str(out)])
    assert out.read_text() == (stimulus.ROOT / "benches" / "divider_stimulus.inc").read_text()
