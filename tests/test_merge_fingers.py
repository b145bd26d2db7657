import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, merge

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/merge_fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1].lower() == "x":
            tokens = line.split()
            params = dict(t.split("=") for t in tokens if "=" in t)
            nodes = [t for t in tokens[1:] if "=" not in t]
            found[tokens[0]] = (nodes, {k: float(v) for k, v in params.items()})
    return found


@pytest.fixture
def merged():
    text, counts = merge((CASES / "fingers.spice").read_text())
    return text, counts, devices(text)


# parallel fingers

def test_counts(merged):
    text, counts, found = merged
    assert counts == {"fingers": 14, "instances": 9, "capacitors": 3, "named": 0}
    assert len(found) == 9


def test_fingers_named_either_way_become_one_instance(merged):
    text, counts, found = merged
    nodes, params = found["X0"]
    assert nodes == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == 4
    assert (params["w"], params["l"]) == (2, 0.15)
    for name in ("X1", "X2", "X3"):
        assert name not in found


def test_junctions_are_summed_on_each_terminal(merged):
    # out: 0.29 from each finger; vss: the two outer strips of 0.58 and two inner ones of 0.29
    text, counts, found = merged
    nodes, params = found["X0"]
    assert params["ad"] * 4 == pytest.approx(1.16)
    assert params["pd"] * 4 == pytest.approx(9.16)
    assert params["as"] * 4 == pytest.approx(1.74)
    assert params["ps"] * 4 == pytest.approx(13.74)


def test_a_reversed_parallel_finger_is_merged(merged):
    text, counts, found = merged
    assert found["X6"][1]["m"] == 2
    assert "X9" not in found


def test_mim_units_on_the_same_plates_are_merged(merged):
    text, counts, found = merged
    nodes, params = found["X10"]
    assert nodes[:2] == ["out", "mid"]
    assert params["m"] == 2
    assert "X11" not in found


# devices that are not parallel fingers

def test_series_devices_stay_apart(merged):
    text, counts, found = merged
    assert "m" not in found["X4"][1]
    assert "m" not in found["X5"][1]


def test_another_gate_or_size_stays_apart(merged):
    text, counts, found = merged
    assert "m" not in found["X7"][1]
    assert found["X8"][1]["w"] == 2 and "m" not in found["X8"][1]


def test_swapped_or_larger_mim_stays_apart(merged):
    text, counts, found = merged
    assert found["X12"][0][:2] == ["mid", "out"]
    assert "m" not in found["X12"][1]
    assert found["X13"][1]["l"] == 4


def test_every_capacitor_is_kept(merged):
    text, counts, found = merged
    source = (CASES / "fingers.spice").read_text()
    kept = [line for line in source.splitlines() if line.startswith("Cw")]
    assert kept == [line for line in text.splitlines() if line.startswith("Cw")]


def test_a_reversed_finger_adds_its_source_to_the_drain(merged):
    # out: 0.29 from either finger; vdd: 0.29 from X6's source and 0.58 from X9's drain
    text, counts, found = merged
    nodes, params = found["X6"]
    assert nodes[0] == "out"
    assert params["ad"] * 2 == pytest.approx(0.58)
    assert params["as"] * 2 == pytest.approx(0.87)


def test_merging_twice_changes_nothing(merged):
    text, counts, found = merged
    again, counts_again = merge(text)
    assert devices(again) == found


# schematic names

@pytest.fixture
def named():
    text, counts = merge((CASES / "fingers.spice").read_text(), (CASES / "schematic.spice").read_text())
    return counts, devices(text)


def test_instances_take_the_schematic_names(named):
    counts, found = named
    assert set(found) == {"xn", "xstack", "X5", "xp", "X7", "xwide", "X10", "X12", "X13"}
    assert counts["named"] == 4


def test_the_schematic_drain_is_taken(named):
    counts, found = named
    nodes, params = found["xp"]
    assert nodes[:4] == ["vdd", "in", "out", "vdd"]
    assert params["ad"] * 2 == pytest.approx(0.87)
    assert params["as"] * 2 == pytest.approx(0.58)
    assert found["xn"][0][0] == "out"


def test_another_multiplier_or_two_candidates_keep_magic_names(named):
    counts, found = named
    assert found["X10"][1]["m"] == 2
    assert "X12" in found and "xtwin" not in found and "xtwin2" not in found


# inputs that must fail

@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("garbled_*.spice")))
def test_a_garbled_netlist_fails(case):
    with pytest.raises(NetlistError):
        merge((CASES / case).read_text())


def test_an_empty_netlist_fails():
    with pytest.raises(NetlistError):
        merge("* nothing\n.subckt cell a b\n.ends cell\n")


def test_the_command_fails_on_a_garbled_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(CASES / "garbled_number.spice"),
                             str(CASES / "schematic.spice"), str(target)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert not target.exists()


def test_the_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, "layout/merge_fingers.py", str(CASES / "fingers.spice"),
                    str(CASES / "schematic.spice"), str(target)], cwd=ROOT, check=True, capture_output=True)
    assert devices(target.read_text()).keys() == {"xn", "xstack", "X5", "xp", "X7", "xwide", "X10", "X12", "X13"}
