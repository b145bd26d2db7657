import math
import os
import subprocess
import tomllib

import pytest

from benches.crossings import (CROSSINGS, ROOT, Check, Run, all_checks, crossing_deck, judge, kit,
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

@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return models


def test_deck_takes_the_crossing_models_supply_and_temperature(fake_kit):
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
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    models = [path for path in includes if "parameters_" in path or "corners/" in path]
    assert len(models) == 5
    assert all(path.startswith(str(fake_kit) + "/") for path in models)


# kit

def test_kit_comes_from_pdk_root(fake_kit):
    assert kit() == fake_kit


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        kit()
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        crossing_deck("title\n.lib /kit/sky130.lib.spice tt\n.end\n", CROSSINGS[0])


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SystemExit, match="PDK_ROOT"):
        kit()


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no sky130A models"):
        kit()


def test_char_decks_name_no_machine_path():
    for deck in sorted((ROOT / "benches" / "char").iterdir()):
        for line in deck.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() in (".lib", ".include") and words[1].startswith("/"):
                pytest.fail(f"{deck.name} names a machine path: {line}")
            if words and words[0].lower() == ".lib" and "sky130" in line:
                assert words[1].startswith("$PDK_ROOT/sky130A/"), line


CORNER_PROBE = """corner library probe
.lib benches/char/corners.lib ss_hot
Xn d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vd d 0 {vdd}
.control
op
print v(d)
.endc
.end
"""


def run_probe(tmp_path, environment):
    deck = tmp_path / "probe.sp"
    deck.write_text(CORNER_PROBE)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


def test_corner_library_loads_the_kit_from_pdk_root(tmp_path):
    result = run_probe(tmp_path, dict(os.environ))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "v(d) = 1.71" in result.stdout


def test_corner_library_fails_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_probe(tmp_path, environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stdout + result.stderr


def test_deck_without_a_library_line_is_refused(fake_kit):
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


# CPU line of the deck benches

DECK_BENCHES = ("vco", "tap", "divider", "bbpd", "ring")

BUSY_DECK = """CPU line probe
V1 a 0 sin(0 1 1e6)
R1 a b 1k
C1 b 0 1n
.control
tran 1n 400u
{line}
.endc
.end
"""


def cpu_line_of(bench):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("echo cpu `")]
    assert len(found) == 1, bench
    assert lines[found[0] + 1] == ".endc", f"{bench}: the CPU line must close the control block"
    return lines[found[0]]


def test_every_deck_bench_ends_with_the_same_cpu_line():
    lines = {cpu_line_of(bench) for bench in DECK_BENCHES}
    assert len(lines) == 1


def test_cpu_line_reads_the_run_processor_time(tmp_path):
    deck = tmp_path / "busy.sp"
    deck.write_text(BUSY_DECK.format(line=cpu_line_of("tap")))
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    assert os.waitstatus_to_exitcode(status) == 0, output
    printed = [line.split() for line in output.splitlines() if line.startswith("cpu ")]
    assert len(printed) == 1 and printed[0][2] == "s", output
    seconds = float(printed[0][1])
    measured = usage.ru_utime + usage.ru_stime
    assert measured > 0.5
    assert 0.85 * measured - 0.05 <= seconds <= measured + 0.05
    assert parse_figures(output) == {}
