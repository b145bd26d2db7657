"""The closed runs' own placement of their first reference edge, on a toy deck with known edges."""

import importlib.util
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 1.8
PERIOD = 20.2e-9
DELAY = 3.3e-9
EDGE = 60e-12


def toy_deck(offset, nominal, divider=True, control=None):
    """A divider clock of known phase and a reference and a logic level written for `nominal`."""
    half = loop.design.T_REF / 2
    body = [f"Vref ref_src 0 PULSE(0 {VDD} {nominal - EDGE / 2:.9e} {EDGE:.3e} {EDGE:.3e} "
            f"{half - EDGE:.6e} {loop.design.T_REF:.6e})",
            "Rref ref_src ref_clk 100",
            "Cref ref_clk 0 10f",
            f"Vlogic_closed closed 0 PWL(0 0 {nominal - 5e-9:.9e} 0 {nominal - 5e-9 + EDGE:.9e} {VDD})",
            "Rclosed closed 0 1k",
            "Vrst rst 0 PWL(0 0 10e-9 0 10.06e-9 1.8)",
            "Rrst rst 0 1k"]
    if divider:
        body += [f"Vdiv div_clk 0 PULSE(0 {VDD} {DELAY - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
                 "Rdiv div_clk 0 1k"]
    if control is None:
        control = loop.placement_control(body, VDD, loop.CONFIRM_OPEN, offset, nominal)
    stop = nominal + 60e-9
    return "\n".join(["* placement test"] + body + [
        ".control", f"stop when time > {loop.CONFIRM_OPEN:.6e}", f"tran 5p {stop:.6e} 0 20p"]
        + control + ["delete all", "resume", "wrdata placed.dat v(ref_clk) v(closed) v(rst)", "quit", ".endc", ".end"]) + "\n"


def run(tmp_path, text):
    (tmp_path / "placed.sp").write_text(text)
    with open(tmp_path / "placed.log", "w") as log:
        subprocess.run(["ngspice", "-b", "placed.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                       timeout=120, check=False)
    data = np.loadtxt(tmp_path / "placed.dat")
    return {"time": data[:, 0], "v(ref_clk)": data[:, 1], "v(closed)": data[:, 3], "v(rst)": data[:, 5]}


def expected_edge(offset):
    """First divider edge at least CLOSURE_LEAD and the margin after the pause, less offset."""
    edges = DELAY + PERIOD * np.arange(100)
    earliest = loop.CONFIRM_OPEN + loop.CLOSURE_LEAD + loop.PLACEMENT_MARGIN
    return edges[edges >= earliest][0] - offset


def test_controls_move_only_what_changes_after_the_pause():
    body = ["Vref ref_src 0 PULSE(0 1.8 3.3e-07 6e-11 6e-11 9.94e-09 2e-08)",
            "Vlogic_closed closed 0 PWL(0 0 3.25e-07 0 3.2506e-07 1.8)",
            "Vrst rst 0 PWL(0 0 1e-08 0 1.006e-08 1.8)",
            "Vlogic_one one 0 1.8"]
    control = loop.placement_control(body, VDD, 300e-9, 40e-12, 330e-9)
    text = "\n".join(control)
    assert "compose placed_mask_vref values 0 0 1 0 0 0 0" in text
    assert "compose placed_mask_vlogic_closed values 0 0 1 0 1 0" in text
    assert "alter @vref[pulse] = placed_vref" in text
    assert "alter @vlogic_closed[pwl] = placed_vlogic_closed" in text
    assert "vrst" not in text and "vlogic_one" not in text
    with pytest.raises(ValueError):
        loop.placement_control(body[2:], VDD, 300e-9, 40e-12, 330e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("offset", [40e-12, -250e-12])
def test_the_run_places_its_reference_edge(tmp_path, offset):
    nominal = loop.CONFIRM_OPEN + loop.CLOSURE_LEAD + loop.PLACEMENT_MARGIN + 1.1 * loop.design.T_REF + offset
    data = run(tmp_path, toy_deck(offset, nominal))
    corner = SimpleNamespace(folder=tmp_path)
    (tmp_path / "placed_run.log").write_text((tmp_path / "placed.log").read_text())
    placed = loop.placed_reference(corner, "placed_run", nominal)
    assert placed == pytest.approx(expected_edge(offset), abs=0.2e-12)
    # the reference crosses half supply at its placed time, behind 100 ohm and 10 fF
    ref = loop.rising_edges(data, "v(ref_clk)", VDD)
    assert ref[0] == pytest.approx(placed, abs=5e-12)
    assert np.all(np.diff(ref) == pytest.approx(loop.design.T_REF, abs=1e-12))
    # closure moved with it, the reset written before the pause did not
    assert loop.rising_edges(data, "v(closed)", VDD)[0] == pytest.approx(placed - 5e-9 + EDGE / 2, abs=2e-12)
    assert loop.rising_edges(data, "v(rst)", VDD)[0] == pytest.approx(10.03e-9, abs=2e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_run_without_divider_edges_fails(tmp_path):
    nominal = 330e-9
    run(tmp_path, toy_deck(40e-12, nominal, divider=False,
                           control=loop.placement_control(toy_deck(40e-12, nominal).splitlines(), VDD,
                                                          loop.CONFIRM_OPEN, 40e-12, nominal)))
    (tmp_path / "placed_run.log").write_text((tmp_path / "placed.log").read_text())
    with pytest.raises(SystemExit):
        loop.placed_reference(SimpleNamespace(folder=tmp_path), "placed_run", nominal)


def test_a_placement_outside_its_window_fails(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    for placed in (loop.CONFIRM_OPEN + 2e-9, 341e-9):
        (tmp_path / "placed_run.log").write_text(f"first_reference = {placed:.15e}\n")
        with pytest.raises(SystemExit):
            loop.placed_reference(corner, "placed_run", 340e-9)
    (tmp_path / "placed_run.log").write_text("first_reference = 3.2e-07\nfirst_reference = 3.2e-07\n")
    with pytest.raises(SystemExit):
        loop.placed_reference(corner, "placed_run", 340e-9)
