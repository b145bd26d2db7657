import math
import tomllib

import pytest

from benches.crossings import (CROSSINGS, ROOT, Check, Run, all_checks, crossing_deck, judge,
                               parse_figures, table_rows, write_configuration)


def at(value, figure="mismatch_max_pct", context=""):
    key = f"{context} {figure}".strip()
    return {key: value}


# limits

def test_max_just_inside_and_just_outside():
    check = Check("cp", "cp_match", "mismatch_max_pct", maximum=5)
    assert judge(check, at(4.999)) == (4.999, "met")
    assert judge(check, at(5.0)) == (5.0, "met")
    assert judge(check, at(5.001)) == (5.001, "missed")


def test_min_just_inside_and_just_outside():
    check = Check("vco", "vco", "f_high_ghz", minimum=1.0)
    assert judge(check, at(1.0005, "f_high_ghz"))[1] == "met"
    assert judge(check, at(0.9995, "f_high_ghz"))[1] == "missed"


def test_window_misses_on_both_sides():
    check = Check("pfd", "pfd_reset", "up_width_ps", 150, 250, context="skew 0:")
    assert judge(check, at(151, "up_width_ps", "skew 0:"))[1] == "met"
    assert judge(check, at(249, "up_width_ps", "skew 0:"))[1] == "met"
    assert judge(check, at(149, "up_width_ps", "skew 0:"))[1] == "missed"
    assert judge(check, at(251, "up_width_ps", "skew 0:"))[1] == "missed"


def test_missing_figure_fails():
    check = Check("cp", "cp_match", "mismatch_max_pct", maximum=5)
    assert judge(check, {}) == (None, "missed")
    assert judge(check, {"mismatch_max": 1.0}) == (None, "missed")


def test_printed_only_figure_needs_the_figure():
    check = Check("bias", "bias_start", "start_us")
    assert judge(check, {"start_us": 0.8})[1] == "met"
    assert judge(check, {"ib_cp_ua": 10.0})[1] == "missed"


def test_nan_fails():
    check = Check("dac", "dac_dnl", "dac_dnl_lsb", maximum=0.5)
    assert judge(check, at(math.nan, "dac_dnl_lsb"))[1] == "missed"


def test_context_selects_the_right_line():
    check = Check("pfd", "pfd_reset", "up_width_ps", 150, 250, context="skew 0:")
    figures = parse_figures("skew 0: up_width_ps = 190 dn_width_ps = 185 pfd_power_uw = 40\n"
                            "skew -1e-09: up_width_ps = 1190 dn_width_ps = 185\n")
    assert judge(check, figures) == (190.0, "met")
    figures = parse_figures("skew -1e-09: up_width_ps = 190 dn_width_ps = 185\n")
    assert judge(check, figures)[1] == "missed"


# reading figures

def test_parse_echo_print_and_exponents():
    text = ("f_low_ghz = 0.432859\n"
            "mismatch_max_pct = 2.500000e+00\n"
            "static_phase_error_ps = 8.5\n"
            "Note: no compatibility mode selected\n"
            "cycle 3 counted 17 for ratio 18\n")
    figures = parse_figures(text)
    assert figures["f_low_ghz"] == pytest.approx(0.432859)
    assert figures["mismatch_max_pct"] == pytest.approx(2.5)
    assert figures["static_phase_error_ps"] == pytest.approx(8.5)
    assert len(figures) == 3


def test_garbled_value_is_not_a_figure():
    figures = parse_figures("miscounts = 0x\nratio_min = 16abc\nratio_max = \n")
    assert figures == {}
    check = Check("divider", "divider", "miscounts", maximum=0)
    assert judge(check, figures)[1] == "missed"


# crossing decks and rows

def test_deck_takes_the_crossing_models_supply_and_temperature():
    deck = ("title\n.lib /kit/sky130.lib.spice tt\n.include spice/cp.spice\n.temp 27\n"
            ".param supply=1.8 skew=0\n.param vdd=1.8\nwrdata /tmp/out.txt x\n.end\n")
    crossing = next(c for c in CROSSINGS if c.name == "ss_hot_rc_low")
    text = crossing_deck(deck, crossing)
    assert "parameters_fet_ss.spice" in text
    assert "res_low__cap_low.spice" in text
    assert "parameters_res_low.spice" in text
    assert ".temp 125" in text and ".temp 27" not in text
    assert ".param supply=1.71 skew=0" in text
    assert ".param vdd=1.71" in text and ".param vdd=1.8" not in text
    assert "wrdata out.txt x" in text


def test_deck_without_a_library_line_is_refused():
    with pytest.raises(ValueError):
        crossing_deck("title\n.include spice/cp.spice\n.end\n", CROSSINGS[0])


def test_rows_come_from_the_locked_limits():
    checks = {(c.bench, c.figure): c for c in all_checks()}
    assert checks[("vco", "f_low_ghz")].maximum == 0.8
    assert checks[("vco", "f_high_ghz")].minimum == 1.0
    assert checks[("tap", "ratio_min")].minimum == 16
    assert checks[("tap", "ratio_max")].maximum == 16
    assert checks[("bbpd", "static_phase_error_ps")].maximum == 80
    assert checks[("ring", "band_overlap_min_pct")].minimum == 20


# written configuration

def signoff_configuration():
    return tomllib.loads((ROOT / "signoff/purtick.toml").read_text())


def drawn_tree(root, extracted=True):
    layout = root / "build" / "layout"
    layout.mkdir(parents=True)
    (layout / "ring.gds").write_bytes(b"")
    if extracted:
        (layout / "ring_merged.spice").write_text(".subckt ring\n.ends\n")


def test_configuration_carries_the_extracted_ring(tmp_path):
    drawn_tree(tmp_path)
    path = tmp_path / "crossings.toml"
    write_configuration(path, signoff_configuration(), tmp_path)
    written = tomllib.loads(path.read_text())
    cells = {cell["name"]: cell for cell in written["cell"]}
    assert cells["ring"]["layout"] == "build/layout/ring.gds"
    assert cells["ring"]["extracted"] == "build/layout/ring_merged.spice"
    assert "ring" in written["library"]["cells"]
    assert {corner["name"] for corner in written["corner"]} == {c.name for c in CROSSINGS}


def test_missing_extraction_fails(tmp_path):
    drawn_tree(tmp_path, extracted=False)
    path = tmp_path / "crossings.toml"
    with pytest.raises(SystemExit, match="ring_merged.spice.*make layout"):
        write_configuration(path, signoff_configuration(), tmp_path)
    assert not path.exists()


def test_missing_layout_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    with pytest.raises(SystemExit, match="ring.gds.*make layout"):
        write_configuration(path, signoff_configuration(), tmp_path)


# record

def test_each_row_carries_its_own_run_revision():
    check = Check("tap", "tap", "ratio_min", minimum=16)
    first = Run("tap", "tap", CROSSINGS[0], {"ratio_min": 16.0}, revision="aaaaaaa")
    second = Run("tap", "tap", CROSSINGS[1], {"ratio_min": 15.0}, revision="bbbbbbb")
    rows = table_rows([first, second], [check])
    assert [(row[6], row[8]) for row in rows] == [("met", "aaaaaaa"), ("missed", "bbbbbbb")]
