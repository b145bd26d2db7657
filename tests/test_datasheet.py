import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def small():
    corners, rows = datasheet.read_rows([CASES / "purtick.toml"], ROOT)
    return corners, rows


def cells(values_file):
    corners, rows = small()
    record = datasheet.read_record(CASES / values_file, rows, corners)
    names = [corner["name"] for corner in corners]
    return {name: datasheet.row_cells(row, record.get(name, {}), names) for name, row in rows.items()}, \
        rows, record


def test_rows_and_limits_come_from_the_configuration():
    corners, rows = small()
    assert [corner["name"] for corner in corners] == ["tt", "hot"]
    assert list(rows) == ["speed_low", "overlap", "offset", "margin", "power", "spur", "miscounts"]
    assert rows["offset"].corners == ["tt"]
    assert rows["power"].corners == ["tt"]
    assert rows["miscounts"].corners == ["tt", "hot"]
    assert datasheet.limit_text(rows["speed_low"]) == "≤ 0.8 GHz"
    assert datasheet.limit_text(rows["overlap"]) == "≥ 20 %"
    assert datasheet.limit_text(rows["margin"]) == "≥ 50°"
    assert datasheet.limit_text(rows["spur"]) == "≤ −35 dBc"
    assert datasheet.limit_text(rows["miscounts"]) == "0"


def test_known_record():
    table, rows, record = cells("values.csv")

    assert table["speed_low"] == (["0.540", "**0.850**"], "unmet at hot")
    assert table["overlap"] == (["35.2", "29.2"], "met")
    assert table["offset"] == (["8.50", ""], "met")
    assert table["margin"] == (["68.6", ""], "met")
    assert table["spur"] == (["**−32.4**", "−45.0"], "unmet at tt (stretch)")
    assert table["miscounts"] == (["0", "0"], "met")

    assert datasheet.source_text(rows["overlap"], record["overlap"]) == "extracted layout and schematic"
    assert datasheet.source_text(rows["spur"], record["spur"]) == "model, parameters from the schematic"


def test_row_without_figures_is_not_run():
    table, rows, record = cells("values.csv")
    assert "power" not in record
    assert table["power"] == (["not run", ""], "not run")
    assert datasheet.source_text(rows["power"], {}) == "transistors"


def test_electrical_section_names_its_record_and_the_rows_it_lacks():
    corners, rows = small()
    record = datasheet.read_record(CASES / "values.csv", rows, corners)
    run = datasheet.read_run(CASES / "run.toml")
    text = "\n".join(datasheet.electrical_section(rows, record, corners, run, "values.csv"))
    assert "a test record at commit 0123abc (2026-12-21)" in text
    assert "The record holds no figure for ``power``." in text
    assert "comes from the schematic" not in text
    assert "   * - ``speed_low``\n" in text
    assert "   * - ``miscounts``: divider cycles whose count differs from the ratio\n" in text


@pytest.mark.parametrize("values_file", ["order_a.csv", "order_b.csv"])
def test_worst_sample_in_either_order(values_file):
    table, _, _ = cells(values_file)
    assert table["offset"][0][0] == "9.00"
    assert table["margin"][0][0] == "55.0"
    assert table["speed_low"] == (["not run", "not run"], "not run")


def test_worst_of_two_values_both_orders():
    _, rows = small()
    assert datasheet.worst(rows["offset"], [3.0, 7.0]) == 7.0
    assert datasheet.worst(rows["offset"], [7.0, 3.0]) == 7.0
    assert datasheet.worst(rows["margin"], [61.0, 55.0]) == 55.0
    assert datasheet.worst(rows["margin"], [55.0, 61.0]) == 55.0
    assert datasheet.worst(rows["spur"], [-45.0, -32.4]) == -32.4
    assert datasheet.worst(rows["spur"], [-32.4, -45.0]) == -32.4

    window = datasheet.Row("window", "x.y", 0.8, 1.25, "MHz", ["tt"], 0, False, "", "test")
    assert datasheet.worst(window, [0.9, 1.2]) == 1.2
    assert datasheet.worst(window, [1.2, 0.9]) == 1.2
    assert datasheet.worst(window, [0.85, 1.0]) == 0.85
    assert datasheet.worst(window, [1.0, 0.85]) == 0.85


def test_limit_itself_is_met():
    _, rows = small()
    assert datasheet.met(rows["speed_low"], 0.8)
    assert not datasheet.met(rows["speed_low"], 0.8001)
    assert datasheet.met(rows["overlap"], 20)
    assert not datasheet.met(rows["overlap"], 19.99)


def test_sampled_row_short_of_samples_is_incomplete():
    _, rows = small()
    figures = {"tt": [datasheet.Figure(4.0, "schematic", 1), datasheet.Figure(6.0, "schematic", 2)]}
    assert datasheet.row_cells(rows["offset"], figures, ["tt", "hot"]) == \
        (["6.00", ""], "incomplete, tt 2 of 3 samples")


@pytest.mark.parametrize("values_file", [
    "garbled_header.csv", "garbled_value.csv", "garbled_nan.csv", "garbled_fields.csv",
    "garbled_corner.csv", "garbled_unit.csv", "garbled_row.csv", "garbled_netlist.csv",
    "garbled_sample.csv", "garbled_twice.csv", "garbled_blank.csv", "garbled_empty.csv",
    "no_such_record.csv",
])
def test_garbled_or_missing_record_fails(values_file):
    corners, rows = small()
    with pytest.raises(datasheet.RecordError):
        datasheet.read_record(CASES / values_file, rows, corners)


def test_run_header():
    assert datasheet.read_run(CASES / "run.toml")["commit"] == "0123abc"
    with pytest.raises(datasheet.RecordError):
        datasheet.read_run(CASES / "run_no_date.toml")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_run(CASES / "no_such_run.toml")


def test_sections_keep_the_prose():
    text = ("Title\n=====\n\nProse before.\n\n.. generated: table\n\nold table\n\n"
            ".. end generated: table\n\nProse after.\n")
    result = datasheet.replace_sections(text, {"table": ["new table"]}, {"table": "a record"})
    assert "Prose before.\n" in result and "Prose after.\n" in result
    assert "old table" not in result
    assert ".. generated: table by doc/datasheet.py from a record" in result
    assert datasheet.replace_sections(result, {"table": ["new table"]}, {"table": "a record"}) == result

    with pytest.raises(datasheet.RecordError):
        datasheet.replace_sections(text, {"table": [], "other": []}, {"table": "", "other": ""})
    with pytest.raises(datasheet.RecordError):
        datasheet.replace_sections(text, {}, {})


def test_analog_buses_gather_most_significant_first():
    text = ".subckt purtick_analog vdd vss\n+ code_n2 code_n1 code_n0 en_n\n+ out1 out0 late\n\n"
    assert datasheet.analog_ports(text) == ["vdd", "vss", "code_n[2:0]", "en_n", "out[1:0]", "late"]


def test_frequency_plan_examples():
    lines = datasheet.programming_section(datasheet.REGISTERS)
    text = "\n".join(lines)
    assert "398459 (0x6147B)" in text
    assert "819.000006 MHz" in text
    monitor = "\n".join(datasheet.monitor_section(datasheet.REGISTERS))
    assert "0x090C08F4" in monitor


def test_project_sources_and_committed_record():
    sections, _, _ = datasheet.generate(datasheet.VALUES, datasheet.RUN)
    _, rows = datasheet.read_rows(datasheet.CONFIGURATIONS)
    electrical = "\n".join(sections["electrical"])
    for name in rows:
        assert f"``{name}``" in electrical
    registers = "\n".join(sections["registers"])
    for register in datasheet.REGISTERS.values():
        for field in register["fields"]:
            assert f"- {field}\n" in registers + "\n"


TYPICAL = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""

DRAWN = TYPICAL + """
[library]
cells = ["bias", "ring", "bbpd"]

[[cell]]
name = "ring"
layout = "build/ring.gds"
extracted = "build/ring.spice"

[[bench]]
name = "vco"
cell = ["bias", "ring"]

[[bench]]
name = "bbpd"
cell = "bbpd"

[[bench]]
name = "model"
command = "python3 model.py"
cell = ["bias", "ring", "bbpd"]

[[bench]]
name = "loop"
command = "python3 loop.py"
cell = ["bias", "ring", "bbpd"]

[[spec]]
name = "tuning_low"
figure = "vco.f_low_ghz"
max = 0.8

[[spec]]
name = "static_phase_error"
figure = "bbpd.static_phase_error_ps"
max = 80

[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 50

[[spec]]
name = "loop_lock_typical"
figure = "loop.int_freq_error_ppm"
max = 100

[[spec]]
name = "model_agreement"
figure = "loop.model_step_error_pct"
max = 20

[[fault]]
name = "vtoi_single_rp"
patch = "a.patch"
fails = "spec:phase_margin"
"""

LAYOUT = TYPICAL + """
[library]
cells = ["ring"]
layout = "build/ring.gds"

[[bench]]
name = "ring"
cell = ["ring"]

[[spec]]
name = "ring_band_overlap"
figure = "ring.band_overlap_min_pct"
min = 20

[[fault]]
name = "ring_switch_via"
patch = "b.patch"
fails = "lvs"
"""


def drawn_configurations(tmp_path):
    paths = [tmp_path / "main.toml", tmp_path / "ring.toml"]
    paths[0].write_text(DRAWN)
    paths[1].write_text(LAYOUT)
    return paths


def on(netlist):
    return {"tt": [datasheet.Figure(1.0, netlist, None)]}


def test_source_names_the_extracted_ring_where_a_bench_holds_it(tmp_path):
    _, rows = datasheet.read_rows(drawn_configurations(tmp_path), tmp_path)
    assert rows["tuning_low"].drawn == ("ring",)
    assert rows["static_phase_error"].drawn == ()
    assert datasheet.source_text(rows["tuning_low"], on("schematic")) == "schematic with the extracted ring"
    assert datasheet.source_text(rows["static_phase_error"], on("schematic")) == "schematic"
    assert datasheet.source_text(rows["phase_margin"], on("schematic")) == \
        "model, parameters from the schematic with the extracted ring"
    assert datasheet.source_text(rows["loop_lock_typical"], on("schematic")) == \
        "schematic with the extracted ring's fitted curve"
    assert datasheet.source_text(rows["model_agreement"], on("schematic")) == \
        "model and schematic with the extracted ring"
    assert datasheet.source_text(rows["ring_band_overlap"], on("layout")) == "extracted ring"


def test_source_without_a_drawn_cell_stays_schematic():
    _, rows = small()
    fitted = datasheet.Row("loop_lock_typical", "loop.int_freq_error_ppm", None, 100, "ppm", ["tt"], 0, False,
                           "", "test")
    assert datasheet.source_text(fitted, on("schematic")) == "schematic, ring and divider fitted"
    assert datasheet.source_text(rows["margin"], on("schematic")) == "model, parameters from the schematic"


def test_record_of_drawn_benches_is_not_called_schematic_alone(tmp_path):
    corners, rows = datasheet.read_rows(drawn_configurations(tmp_path), tmp_path)
    record = {"tuning_low": on("schematic")}
    run = datasheet.read_run(CASES / "run.toml")
    text = "\n".join(datasheet.electrical_section(rows, record, corners, run, "values.csv"))
    assert "comes from the schematic" not in text
    assert "     - schematic with the extracted ring\n" in text


def test_fault_section_counts_and_names_every_fault(tmp_path):
    faults = datasheet.read_faults(drawn_configurations(tmp_path), tmp_path)
    assert [fault["name"] for fault in faults] == ["vtoi_single_rp", "ring_switch_via"]
    text = "\n".join(datasheet.fault_section(faults))
    assert text.startswith("Two faults are planted")
    assert "row ``phase_margin``" in text
    assert "     - LVS" in text

    with pytest.raises(datasheet.RecordError):
        datasheet.fault_section([{"name": "unknown", "fails": "lvs", "configuration": "x"}])


def test_fault_without_its_check_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text('[[fault]]\nname = "vtoi_single_rp"\npatch = "a.patch"\n')
    with pytest.raises(datasheet.RecordError):
        datasheet.read_faults([path], tmp_path)


def test_project_faults_and_sources():
    faults = datasheet.read_faults(datasheet.CONFIGURATIONS)
    assert sorted(fault["name"] for fault in faults) == \
        ["divider_direct_release", "logic_slip_window", "logic_slip_window_wide", "ring_switch_via",
         "vtoi_single_rp"]
    assert datasheet.fault_section(faults)[0].startswith("Five faults")

    _, rows = datasheet.read_rows(datasheet.CONFIGURATIONS)
    for name, row in rows.items():
        bench = row.figure.split(".")[0]
        holds_ring = bench in ("vco", "spur", "model", "loop", "ring", "ring_drift", "dac")
        assert row.drawn == (("ring",) if holds_ring else ()), name
