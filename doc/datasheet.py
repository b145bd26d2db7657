#!/usr/bin/env python3
"""Writes the generated sections of doc/datasheet.rst from a recorded sign-off run and the sources."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rtl.registers import REGISTERS, STATES  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.rst"
VALUES = ROOT / "doc" / "results" / "signoff_values.csv"
RUN = ROOT / "doc" / "results" / "signoff_run.toml"
CONFIGURATIONS = [ROOT / "signoff" / "purtick.toml", ROOT / "signoff" / "ring.toml"]
LOGIC_TOP = ROOT / "rtl" / "purtick_logic.sv"
ANALOG_TOP = ROOT / "spice" / "purtick_analog.spice"

REFERENCE_HZ = 50e6
FRACTION_BITS = 20
TAP_DIVISION = 16

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted layout",
            "configured": "extracted layout where drawn"}
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[1-9][0-9]*))?$")
UNITS = {"deg": "°", "us": "µs"}

# Short text of each row; a row missing here is described by its `about`
ROW_TEXT = {
    "tuning_low": "lowest frequency, band 0, DAC 0",
    "tuning_high": "highest frequency, band 15, DAC 1023",
    "band_overlap": "least overlap of adjacent bands",
    "bandwidth_low": "least unity-gain frequency after trim, N = 16 to 20",
    "bandwidth_high": "greatest unity-gain frequency after trim, N = 16 to 20",
    "phase_margin": "least phase margin after trim, N = 16 to 20",
    "lock_time": "end of band search to 100 ppm, real logic",
    "lock_time_from_reset": "end of band search to 100 ppm from reset, the bias started by en_n, N = 16, 18 and 20",
    "jitter": "integer jitter, 10 kHz to 25 MHz, worst N (estimate)",
    "ref_spur": "reference spur at lock, worst mismatch sample",
    "static_phase_error": "detector offset, worst mismatch sample",
    "monitor_accuracy": "monitor error, 0.8 to 1.0 GHz, 2,048-cycle gate",
    "tap_low": "VCO cycles per tap cycle at 1.0 GHz, fewest",
    "tap_high": "VCO cycles per tap cycle at 1.0 GHz, most",
    "power": "supply power, locked at 0.9 GHz",
    "loop_lock_typical": "N = 18, largest 1 µs frequency error in the last 2 µs",
    "loop_lock_corners": "the same at every corner",
    "loop_transistor_count": "divider cycles miscounted, whole deck started in lock",
    "loop_transistor_correction": "runs pushed the wrong way, whole deck",
    "loop_fractional_lock": "N = 16.38, largest 1 µs frequency error in the last 2 µs",
    "loop_phase_error": "N = 18, mean edge offset over the last 2 µs",
    "model_agreement": "model against the whole deck on a 200 ps step",
    "model_acquisition": "model against the settling run's DAC code",
    "logic_bench": "failed checks of the logic bench",
    "logic_reset": "outputs unknown after reset (Icarus)",
    "flow_setup": "worst setup slack, slow and fast corners, 5 % derate",
    "flow_hold": "worst hold slack, slow and fast corners, 5 % derate",
    "flow_routing": "routing violations",
    "flow_antenna": "antenna violations",
    "fractional_jitter": "fractional jitter, worst N (estimate)",
    "fractional_spur": "largest fractional spur, worst N",
    "divider_count": "divider miscounts at 1.15 GHz, ratios 13 to 24",
    "static_phase_error_corners": "detector offset, nominal devices",
    "ring_band_overlap": "band overlap of the ring alone over the loop's current range",
    "supply_pushing": "open-loop frequency against vdd at the lock point of N = 18",
    "dac_dnl": "DAC DNL around the major carries, worst mismatch sample",
    "plate_drift": "band 15 frequency drift from 0.5 to 2.5 µs after a start",
}

# What each bench simulates: transistors, the model, or the logic
BENCHES = {
    "vco": ("circuit", "vco bench"),
    "tap": ("circuit", "tap bench"),
    "divider": ("circuit", "divider bench"),
    "bbpd": ("circuit", "detector bench"),
    "dac": ("circuit", "DAC bench"),
    "ring_drift": ("circuit", "ring drift bench"),
    "spur": ("circuit", "spur bench"),
    "ring": ("circuit", "ring bench"),
    "model": ("model", "model bench"),
    "logic": ("logic", "logic bench"),
    "flow": ("flow", "flow bench"),
}

# The loop bench's rows, each from its own runs (labels int and frac)
LOOP_RUNS = {
    "power": ("circuit", "int_step_0"),
    "loop_lock_typical": ("settle", "int_settle"),
    "loop_lock_corners": ("settle", "int_settle"),
    "loop_fractional_lock": ("settle", "frac_settle"),
    "loop_phase_error": ("settle", "int_settle"),
    "loop_transistor_count": ("circuit", "int_confirm, at tt int_step_0 and frac_confirm"),
    "loop_transistor_correction": ("circuit", "int_confirm, at tt int_step_0 and frac_confirm"),
    "model_agreement": ("model and circuit", "int_step_0 and int_step_200"),
    "model_acquisition": ("model and settle", "int_settle, at tt frac_settle too"),
}

SOURCE = {
    "circuit": "{netlist}",
    "settle": "{netlist}",
    "model": "model, parameters from the {netlist}",
    "model and circuit": "model and {netlist}",
    "model and settle": "model and {netlist}",
    "logic": "RTL around the model",
    "flow": "routed logic",
}

ANALOG_PINS = {
    "vdd": ("supply", "", "1.8 V supply"),
    "vss": ("supply", "", "ground"),
    "ref_clk": ("input", "", "50 MHz reference"),
    "code_n[9:0]": ("input", "div_clk", "DAC code, inverted"),
    "ratio_n[4:0]": ("input", "div_clk", "divider ratio, inverted, taken once per divider cycle"),
    "trim_n[4:0]": ("input", "ref_clk", "pump current in 6 µA steps, inverted"),
    "band_n[3:0]": ("input", "ref_clk", "band of the MIM bank, inverted (15 is the bank off)"),
    "pfd_en_n": ("input", "div_clk", "low enables the PFD and pump, high holds up and dn low"),
    "en_n": ("input", "ref_clk", "low enables the bias and the ring, driven from bias_en through an inverter"),
    "outbuf_en_n": ("input", "ref_clk", "low enables the output buffer, high holds clk_out low"),
    "div_clk": ("output", "", "divider output, to the logic"),
    "late": ("output", "div_clk", "detector decision, high when the divider edge is late"),
    "tap_clk": ("output", "", "VCO divided by 16, to the monitor"),
    "clk_out": ("output", "", "output clock, for a load of 200 fF"),
}

LOGIC_PINS = {
    "ref_clk": ("", "50 MHz reference, clock of the sequencer, monitor and registers"),
    "rst_n": ("async", "reset, asserted asynchronously and released in each clock domain"),
    "div_clk": ("", "divider output, clock of the integral path and the modulator"),
    "tap_clk": ("", "VCO divided by 16, counted by the monitor"),
    "late": ("div_clk", "detector decision"),
    "psel": ("ref_clk", "APB3 select"),
    "penable": ("ref_clk", "APB3 enable"),
    "pwrite": ("ref_clk", "APB3 write"),
    "paddr": ("ref_clk", "APB3 byte address"),
    "pwdata": ("ref_clk", "APB3 write data"),
    "prdata": ("ref_clk", "APB3 read data"),
    "pready": ("ref_clk", "APB3 ready, always high"),
    "pslverr": ("ref_clk", "APB3 error for an unmapped or unaligned address or a refused write"),
    "bias_en": ("ref_clk", "bias on, from the first cycle after enable, to en_n through an inverter"),
    "ring_en": ("ref_clk", "ring on, 1,536 cycles after the bias"),
    "pfd_en": ("div_clk", "PFD and pump on, from the update that closes the loop"),
    "outbuf_en": ("ref_clk", "output buffer on, with lock or CONTROL.output_force"),
    "band": ("ref_clk", "band of the MIM bank"),
    "dac_code": ("div_clk", "DAC code of the integral path"),
    "cp_trim": ("ref_clk", "pump current in 6 µA steps (4 to 31)"),
    "ratio": ("div_clk", "divider ratio from the modulator"),
    "lock": ("ref_clk", "lock flag, as STATUS.lock"),
    "cal_error": ("ref_clk", "calibration failed, as STATUS.cal_error"),
    "monitor_flag": ("ref_clk", "frequency outside the monitor window, as STATUS.monitor_flag"),
}

FIELD_TEXT = {
    "CONTROL.enable": "runs the IP, and low turns the bias, ring and PFD off",
    "CONTROL.frac_mode": "fractional mode, N = N_INT + FRAC/2^20; every write of CONTROL loads N_INT and FRAC",
    "CONTROL.start": "write 1 to restart at band search, reads 0",
    "CONTROL.override_band": "band from OVERRIDE.band",
    "CONTROL.override_dac": "preset of the integral path from OVERRIDE_DAC",
    "CONTROL.override_trim": "cp_trim and k_I from OVERRIDE",
    "CONTROL.override_loop": "loop state from OVERRIDE.loop_closed and OVERRIDE.tracking_gear",
    "CONTROL.output_force": "output buffer on before lock",
    "N_INT.n_int": "integer part of N, writes of 11 to 27, taken with FRAC at the next write of CONTROL",
    "FRAC.frac": "fractional part of N in units of 2^-20, taken with N_INT at the next write of CONTROL",
    "OVERRIDE.band": "band",
    "OVERRIDE.cp_trim": "pump current in 6 µA steps",
    "OVERRIDE.k_i": "integral step",
    "OVERRIDE.loop_closed": "loop closed",
    "OVERRIDE.tracking_gear": "close in tracking gear; set at least one update before loop_closed",
    "OVERRIDE_DAC.dac_code": "DAC preset",
    "LOCK_THRESHOLDS.r_lock": "longest run of equal decisions in a clean interval",
    "LOCK_THRESHOLDS.r_loss": "run of equal decisions that is a loss of lock",
    "MONITOR_GATE.gate": "gate in reference cycles, writes of 64 to 2,048",
    "MONITOR_WINDOW.low": "lowest count in the window, inclusive",
    "MONITOR_WINDOW.high": "highest count in the window, inclusive",
    "STATUS.lock": "locked",
    "STATUS.cal_error": "calibration failed, loop open",
    "STATUS.monitor_flag": "a count left the window or the tap stopped (sticky)",
    "STATUS.gear_high": "integral path at acquisition gain",
    "STATUS.state": "sequencer state",
    "STATUS.band": "band in force",
    "STATUS.cp_trim": "cp_trim in force",
    "STATUS.k_i": "k_I in force",
    "DAC_CODE.dac_code": "DAC code, read back every 64 divider cycles",
    "MONITOR_COUNT.count": "last completed count",
    "MONITOR_COUNT.measurements": "completed counts, wrapping",
    "CALIBRATION.delta_count": "count difference of the trim, two's complement",
    "CALIBRATION.preset": "preset of the last trim",
}

# Sequencer states: time in reference cycles of 20 ns, and what happens
STATE_TEXT = {
    "OFF": ("", "CONTROL.enable is low. Bias, ring and PFD are off."),
    "BIAS": ("1,536", "The bias starts, and its filters are bypassed until they follow their diodes."),
    "RING": ("32", "The ring starts in band 8 with the DAC at 512 and the loop open."),
    "BAND": ("464 or more", "Band search, four counts of 64 cycles and one of 128."),
    "TRIM": ("572 or more", "Counts of 256 cycles at codes 256 and 768, then cp_trim, k_I and the "
                            "preset. Once more in the neighbour band if the preset is outside 64 to 959."),
    "CLOSE": ("a few", "The preset is sent, then the loop is closed."),
    "CLOSED": ("", "Acquisition at high gear, then tracking. The lock detector runs."),
    "RETRIM": ("about 40", "New cp_trim, k_I and feed-forward for a change of N."),
    "ERROR": ("", "Calibration failed. The loop is open and lock is never raised."),
}

# Planted faults: what each patch breaks
FAULT_TEXT = {
    "divider_direct_release": "The fourth divider cell's hold follows the ratio pin rather than the latched "
                              "bit, so a 15 to 16 step starts it in the middle of a cycle.",
    "logic_slip_window": "The lock detector calls a slip when the edge difference leaves 0 rather than ±1.",
    "logic_slip_window_wide": "The lock detector calls a slip only when the edge difference leaves ±2 rather than ±1.",
    "vtoi_single_rp": "R_p is one unit instead of two, so R_p/R_d is 1 and the trimmed bandwidth halves.",
    "ring_switch_via": "The via from a single-drain band switch to its plate is left out, so the plates of "
                       "bits 0 and 1 float.",
}
CHECK_TEXT = {"lvs": "LVS", "drc": "DRC"}
COUNT_WORDS = ["No", "One", "Two", "Three", "Four", "Five", "Six", "Seven", "Eight", "Nine"]

PROGRAMMING_EXAMPLES_HZ = [0.8e9, 0.819e9, 0.9e9, 0.9125e9, 1.0e9]
MONITOR_EXAMPLES_HZ = [0.8e9, 0.819e9, 0.9e9, 1.0e9]
MONITOR_GATE = 2048
MONITOR_TOLERANCE = 0.005


class RecordError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    samples: int
    stretch: bool
    about: str
    configuration: str
    drawn: tuple = ()


@dataclass
class Figure:
    value: float
    netlist: str
    sample: int | None


# configurations and limits

def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error


def drawn_cells(data):
    """Cells of a configuration that are simulated from their extracted layout."""
    library = data.get("library", {})
    drawn = set(library.get("cells", [])) if "layout" in library else set()
    for cell in data.get("cell", []):
        if "layout" in cell or "extracted" in cell:
            drawn.add(cell["name"])
    return drawn


def bench_cells(data):
    """Cells held by each bench of a configuration."""
    cells = {}
    for bench in data.get("bench", []):
        held = bench.get("cell", [])
        cells[bench["name"]] = [held] if isinstance(held, str) else list(held)
    return cells


def read_configuration(path, root=ROOT):
    """Corners and rows of one configuration, its included limits first."""
    data = load(path)
    corners, specs = [], []
    if "include" in data:
        try:
            included = tomllib.loads((root / data["include"]).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: include {data['include']}: {error}") from error
        corners += included.get("corner", [])
        specs += included.get("spec", [])
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    if not corners:
        raise RecordError(f"{path} names no corner")

    names = [corner["name"] for corner in corners]
    process = {corner["name"]: corner["process"] for corner in corners}
    drawn, cells = drawn_cells(data), bench_cells(data)
    rows = []
    for spec in specs:
        if "min" not in spec and "max" not in spec:
            raise RecordError(f"{path}: row {spec['name']} has no limit")
        judged = spec.get("corners", names)
        if spec.get("samples", 0):
            judged = [name for name in judged if process[name] == "tt"]
        held = cells.get(spec["figure"].split(".")[0], [])
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), judged, spec.get("samples", 0),
                        spec.get("stretch", False), spec.get("about", ""), Path(path).stem,
                        tuple(cell for cell in held if cell in drawn)))
    return corners, rows


def read_faults(paths, root=ROOT):
    """Planted faults of every configuration, with the configuration that holds each."""
    faults = []
    for path in paths:
        for fault in load(path).get("fault", []):
            for key in ("name", "patch", "fails"):
                if not isinstance(fault.get(key), str) or not fault[key].strip():
                    raise RecordError(f"{path}: a fault has no {key}")
            faults.append({**fault, "configuration": shown(path, root)})
    return faults


def read_rows(paths, root=ROOT):
    """Corners of the first configuration and the rows of all, in file order."""
    corners, rows = None, {}
    for path in paths:
        own_corners, own_rows = read_configuration(path, root)
        if corners is None:
            corners = own_corners
        known = {corner["name"] for corner in corners}
        for row in own_rows:
            if row.name in rows:
                raise RecordError(f"row {row.name} is defined twice")
            if not set(row.corners) <= known:
                raise RecordError(f"row {row.name} names a corner outside {sorted(known)}")
            rows[row.name] = row
    return corners, rows


# the record

def read_run(path):
    """Commit, date and job of the recorded run."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record header")
    try:
        run = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from error
    for key in ("commit", "date", "job"):
        if not isinstance(run.get(key), str) or not run[key].strip():
            raise RecordError(f"{path}: no {key}")
    return run


def read_record(path, rows, corners):
    """Figures of the record by row and corner, as signoff writes spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    corner_names = {corner["name"] for corner in corners}
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path}: the first line is not {','.join(HEADER)}")

    record, seen = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise RecordError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise RecordError(f"{where}: row {name} is in no configuration")
        row = rows[name]
        match = WHERE.match(place)
        if not match or match["corner"] not in corner_names:
            raise RecordError(f"{where}: '{place}' is not a corner")
        sample = int(match["sample"]) if match["sample"] else None
        if (sample is None) != (row.samples == 0):
            raise RecordError(f"{where}: row {name} is sampled {row.samples} times, the record "
                              f"says '{place}'")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: '{text}' is not a finite number")
        if unit != row.unit:
            raise RecordError(f"{where}: unit '{unit}', the row's is '{row.unit}'")
        if netlist not in NETLISTS:
            raise RecordError(f"{where}: netlist '{netlist}' is not one of {sorted(NETLISTS)}")
        if (name, place) in seen:
            raise RecordError(f"{where}: {name} at {place} given twice")
        seen.add((name, place))
        record.setdefault(name, {}).setdefault(match["corner"], []).append(Figure(value, netlist, sample))
    if not record:
        raise RecordError(f"{path}: no figures")
    return record


# judging and formatting

def worst(row, values):
    """The value nearest to failing the row's limit, or furthest past it."""
    if not values:
        raise RecordError(f"row {row.name}: no values")
    if row.minimum is None:
        return max(values)
    if row.maximum is None:
        return min(values)
    return min(values, key=lambda value: min(value - row.minimum, row.maximum - value))


def met(row, value):
    return ((row.minimum is None or value >= row.minimum)
            and (row.maximum is None or value <= row.maximum))


def number(value, unit=""):
    if value == 0:
        return "0"
    if not unit and value == int(value):
        return str(int(value))
    magnitude = abs(value)
    digits = 4 if magnitude < 0.1 else 3 if magnitude < 1 else 2 if magnitude < 10 else 1 if magnitude < 1000 else 0
    return f"{value:.{digits}f}".replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit)


def limit_text(row):
    unit = unit_text(row.unit)
    space = "" if unit in ("", "°") else " "
    parts = []
    if row.minimum is not None:
        parts.append(f"≥ {row.minimum:g}".replace("-", "−"))
    if row.maximum is not None:
        if row.maximum == 0 and row.minimum is None and not unit:
            return "0"
        parts.append(f"≤ {row.maximum:g}".replace("-", "−"))
    return " and ".join(parts) + (f"{space}{unit}" if unit else "")


def bench_of(row):
    bench = row.figure.split(".")[0]
    if bench == "loop":
        if row.name not in LOOP_RUNS:
            raise RecordError(f"row {row.name}: the loop bench's run is not known")
        kind, runs = LOOP_RUNS[row.name]
        return kind, f"loop bench, {runs}"
    if bench not in BENCHES:
        raise RecordError(f"row {row.name}: bench {bench} is not known")
    return BENCHES[bench]


def netlist_text(netlist, drawn, fitted):
    """The netlist a figure was simulated on, naming the drawn cells it holds."""
    cells = " and ".join(drawn)
    if netlist == "layout" and drawn:
        return f"extracted {cells}"
    if netlist == "schematic" and drawn:
        return f"schematic with the extracted {cells}" + ("'s fitted curve" if fitted else "")
    return NETLISTS[netlist] + (", ring and divider fitted" if fitted else "")


def source_text(row, figures):
    kind, _ = bench_of(row)
    netlists = sorted({figure.netlist for values in figures.values() for figure in values})
    if not netlists:
        return {"logic": "RTL around the model", "flow": "routed logic", "model": "model"}.get(kind, "transistors")
    fitted = kind.endswith("settle")
    words = " and ".join(netlist_text(netlist, row.drawn, fitted) for netlist in netlists)
    return SOURCE[kind].format(netlist=words)


def row_cells(row, figures, corner_names):
    """Figures by corner and the row's status, as table cells."""
    cells, unmet, missing, short = [], [], [], []
    for corner in corner_names:
        values = [figure.value for figure in figures.get(corner, [])]
        judged = corner in row.corners
        if not values:
            cells.append("not run" if judged else "")
            if judged:
                missing.append(corner)
            continue
        value = worst(row, values)
        text = number(value, row.unit)
        if not judged:
            cells.append(f"({text})")
            continue
        if row.samples and len(values) < row.samples:
            short.append(f"{corner} {len(values)} of {row.samples} samples")
        if met(row, value):
            cells.append(text)
        else:
            cells.append(f"**{text}**")
            unmet.append(corner)

    if len(missing) == len(row.corners):
        status = "not run"
    else:
        parts = []
        if unmet:
            parts.append("unmet at " + ", ".join(unmet))
        if missing:
            parts.append("not run at " + ", ".join(missing))
        if short:
            parts.append("incomplete, " + ", ".join(short))
        status = "; ".join(parts) if parts else "met"
    if row.stretch:
        status += " (stretch)"
    return cells, status


# reStructuredText

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            marker = "   * -" if index == 0 else "     -"
            lines.append(f"{marker} {cell}".rstrip())
    return lines


def electrical_section(rows, record, corners, run, values_name):
    corner_names = [corner["name"] for corner in corners]
    words = [f"Generated by ``doc/datasheet.py`` from ``{values_name}``, the figures of {run['job']} "
             f"at commit {run['commit']} ({run['date']})."]
    netlists = {figure.netlist for name, corners_ in record.items() if bench_of(rows[name])[0] != "logic"
                for values in corners_.values() for figure in values}
    drawn = any(rows[name].drawn for name in record)
    if netlists == {"schematic"} and not drawn:
        words.append("Every figure of transistors or the model in this record comes from the schematic.")
    absent = [f"``{name}``" for name in rows if name not in record]
    if absent:
        listed = ", ".join(absent[:-1]) + (" and " if len(absent) > 1 else "") + absent[-1]
        words.append(f"The record holds no figure for {listed}.")
    lines = [" ".join(words), ""]
    table = []
    for row in rows.values():
        figures = record.get(row.name, {})
        cells, status = row_cells(row, figures, corner_names)
        text = ROW_TEXT.get(row.name, row.about)
        if row.samples:
            text += f" ({row.samples} samples)"
        _, bench = bench_of(row)
        table.append([f"``{row.name}``: {text}" if text else f"``{row.name}``", limit_text(row), *cells, status,
                      source_text(row, figures), bench])
    header = ["Row", "Limit", *corner_names, "Status", "Source", "Bench and run"]
    lines += list_table(header, table, [30, 10] + [7] * len(corner_names) + [12, 16, 16])
    return lines


def corners_section(corners):
    spread = {"high": "high", "low": "low", None: "typical"}
    table = [[f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g} V",
              f"{corner['temp']:g} °C".replace("-", "−"), spread[corner.get("res")],
              spread[corner.get("cap")]] for corner in corners]
    return list_table(["Corner", "Process", "Supply", "Temperature", "Resistors", "MIM"], table,
                      [12, 10, 10, 12, 10, 10])


def register_section(registers):
    table = []
    for name, register in sorted(registers.items(), key=lambda item: item[1]["address"]):
        clear = register.get("write_one_to_clear", ())
        for field, (low, width) in sorted(register["fields"].items(), key=lambda item: item[1][0]):
            key = f"{name}.{field}"
            if key not in FIELD_TEXT:
                raise RecordError(f"register field {key} has no description")
            bits = f"[{low + width - 1}:{low}]" if width > 1 else f"[{low}]"
            reset = (register["reset"] >> low) & ((1 << width) - 1)
            access = "ro, w1c" if field in clear else register["access"]
            table.append([f"0x{register['address']:02X}", name, field, bits, str(reset), access,
                          FIELD_TEXT[key]])
    return list_table(["Address", "Register", "Field", "Bits", "Reset", "Access", "Meaning"], table,
                      [8, 16, 14, 8, 8, 8, 38])


def logic_ports(text):
    """Direction, width and name of every port of purtick_logic."""
    match = re.search(r"module\s+purtick_logic\s*\((.*?)\);", text, re.S)
    if not match:
        raise RecordError("purtick_logic has no port list")
    ports = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        port = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", line)
        if not port:
            raise RecordError(f"purtick_logic: port line '{line}' not understood")
        width = int(port[2]) + 1 if port[2] else 1
        ports.append((port[1], width, port[3]))
    return ports


def analog_ports(text):
    """Ports of the purtick_analog subcircuit, buses gathered most significant bit first."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\.subckt\s+purtick_analog\s", line)), None)
    if start is None:
        raise RecordError("purtick_analog subcircuit not found")
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()

    ports = []
    for word in words:
        bit = re.fullmatch(r"(\w*?)(\d+)", word)
        if bit and ports and ports[-1][0] == bit[1] and ports[-1][2] == int(bit[2]) + 1:
            ports[-1] = (bit[1], ports[-1][1], int(bit[2]))
        elif bit:
            ports.append((bit[1], int(bit[2]), int(bit[2])))
        else:
            ports.append((word, None, None))
    return [name if high is None else f"{name}[{high}:{low}]" for name, high, low in ports]


def analog_pin_section(text):
    table = []
    for name in analog_ports(text):
        if name not in ANALOG_PINS:
            raise RecordError(f"analog pin {name} has no description")
        direction, domain, meaning = ANALOG_PINS[name]
        table.append([f"``{name}``", direction, domain, meaning])
    return list_table(["Pin", "Direction", "Domain", "Meaning"], table, [18, 10, 10, 50])


def logic_pin_section(text):
    table = []
    for direction, width, name in logic_ports(text):
        if name not in LOGIC_PINS:
            raise RecordError(f"logic pin {name} has no description")
        domain, meaning = LOGIC_PINS[name]
        label = f"{name}[{width - 1}:0]" if width > 1 else name
        table.append([f"``{label}``", direction, domain, meaning])
    return list_table(["Pin", "Direction", "Domain", "Meaning"], table, [18, 10, 10, 50])


def state_section(states):
    table = []
    for code, name in sorted(states.items()):
        if name not in STATE_TEXT:
            raise RecordError(f"state {name} has no description")
        cycles, action = STATE_TEXT[name]
        table.append([str(code), name, cycles, action])
    return list_table(["STATUS.state", "State", "Cycles", "Action"], table, [10, 10, 12, 60])


def fault_section(faults):
    table = []
    for fault in faults:
        if fault["name"] not in FAULT_TEXT:
            raise RecordError(f"fault {fault['name']} has no description")
        check = fault["fails"]
        if check.startswith("spec:"):
            check = f"row ``{check.removeprefix('spec:')}``"
        else:
            check = CHECK_TEXT.get(check, f"``{check}``")
        table.append([f"``{fault['name']}``", f"``{fault['configuration']}``", FAULT_TEXT[fault["name"]],
                      check])
    count = COUNT_WORDS[len(faults)] if len(faults) < len(COUNT_WORDS) else str(len(faults))
    plural = "fault is" if len(faults) == 1 else "faults are"
    lines = [f"{count} {plural} planted in the sign-off configurations.", ""]
    return lines + list_table(["Fault", "Configuration", "Change", "Must fail"], table, [22, 18, 46, 14])


def gigahertz(frequency):
    text = f"{frequency / 1e9:.4f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text) + " GHz"


def programming_section(registers):
    low, width = registers["FRAC"]["fields"]["frac"]
    scale = 1 << FRACTION_BITS
    table = []
    for target in PROGRAMMING_EXAMPLES_HZ:
        ratio = target / REFERENCE_HZ
        integer = math.floor(ratio)
        fraction = round((ratio - integer) * scale)
        if fraction == scale:
            integer, fraction = integer + 1, 0
        if fraction >= 1 << width:
            raise RecordError(f"FRAC of {fraction} does not fit {width} bits")
        output = REFERENCE_HZ * (integer + fraction / scale)
        error = (output / target - 1) * 1e6
        mode = 1 if fraction else 0
        table.append([gigahertz(target), f"{ratio:g}", str(integer),
                      f"{fraction} (0x{fraction:05X})" if fraction else "0", str(mode),
                      f"{output / 1e6:.6f} MHz",
                      "0" if output == target else f"{error:+.3f} ppm".replace("-", "−")])
    return list_table(["Output", "N", "N_INT", "FRAC", "frac_mode", "Frequency set", "Error"], table,
                      [10, 8, 8, 18, 10, 18, 12])


def monitor_section(registers):
    fields = registers["MONITOR_WINDOW"]["fields"]
    table = []
    for frequency in MONITOR_EXAMPLES_HZ:
        count = frequency * MONITOR_GATE / (TAP_DIVISION * REFERENCE_HZ)
        low = math.floor(count * (1 - MONITOR_TOLERANCE))
        high = math.ceil(count * (1 + MONITOR_TOLERANCE))
        word = (low << fields["low"][0]) | (high << fields["high"][0])
        table.append([gigahertz(frequency), f"{count:g}", str(low), str(high), f"0x{word:08X}"])
    return list_table(["Output", "Nominal count", "low", "high", "MONITOR_WINDOW"], table,
                      [12, 12, 10, 10, 16])


# sections of the datasheet

SECTION = re.compile(r"^\.\. generated: (?P<name>\w+)\b.*?\n(?P<body>.*?)^\.\. end generated: (?P=name)$",
                     re.S | re.M)


def replace_sections(text, sections, origins):
    """The datasheet with each generated section replaced and the prose around them kept."""
    found = [match["name"] for match in SECTION.finditer(text)]
    for name in found:
        if found.count(name) > 1:
            raise RecordError(f"section {name} is marked twice")
        if name not in sections:
            raise RecordError(f"section {name} is marked but not generated")
    for name in sections:
        if name not in found:
            raise RecordError(f"section {name} has no markers")

    def body(match):
        name = match["name"]
        lines = [f".. generated: {name} by doc/datasheet.py from {origins[name]}; edits here are overwritten",
                 "", *sections[name], "", f".. end generated: {name}"]
        return "\n".join(lines)

    return SECTION.sub(body, text)


def shown(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def generate(values, run_path, configurations=CONFIGURATIONS, root=ROOT):
    run = read_run(run_path)
    corners, rows = read_rows(configurations, root)
    record = read_record(values, rows, corners)
    values_name = shown(values, root)
    record_name = f"{values_name} (commit {run['commit']}, {run['date']})"
    limits = ", ".join(shown(path, root) for path in configurations)
    sections = {
        "analog_pins": analog_pin_section(ANALOG_TOP.read_text()),
        "logic_pins": logic_pin_section(LOGIC_TOP.read_text()),
        "registers": register_section(REGISTERS),
        "corners": corners_section(corners),
        "states": state_section(STATES),
        "programming": programming_section(REGISTERS),
        "monitor": monitor_section(REGISTERS),
        "electrical": electrical_section(rows, record, corners, run, values_name),
        "faults": fault_section(read_faults(configurations, root)),
    }
    origins = {
        "analog_pins": "spice/purtick_analog.spice",
        "logic_pins": "rtl/purtick_logic.sv",
        "registers": "rtl/registers.py",
        "corners": limits,
        "states": "rtl/registers.py",
        "programming": "rtl/registers.py",
        "monitor": "rtl/registers.py",
        "electrical": f"{record_name} and the limits of {limits}",
        "faults": limits,
    }
    return sections, origins, record_name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    arguments = parser.parse_args()
    try:
        sections, origins, record_name = generate(arguments.values, arguments.run)
        if not arguments.datasheet.is_file():
            raise RecordError(f"{arguments.datasheet}: no datasheet to fill")
        text = replace_sections(arguments.datasheet.read_text(), sections, origins)
    except RecordError as error:
        sys.exit(f"datasheet: {error}")
    arguments.datasheet.write_text(text)
    print(f"{shown(arguments.datasheet, ROOT)}: generated sections {', '.join(sections)}; "
          f"the electrical table from the record {record_name}")


if __name__ == "__main__":
    main()
