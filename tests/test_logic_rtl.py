"""Icarus testbenches of the calibrating logic, its reset test and its synthesis check."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import tool

from benches.logic_reset import expected_reads, judge, reset_misses
from rtl.registers import REGISTERS
from model.design import (F_CROSSOVER, F_REF, K_BB_PLAN, PUMP_UNIT_OVER_DAC_LSB, RP_OVER_RD,
                          dac_gain_from_counts, integral_step, pump_trim)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
LOGIC_SOURCES = ["sync.sv", "reset_sync.sv", "handshake.sv", "divide.sv", "bandsearch.sv", "trim.sv",
                 "lockdet.sv", "monitor.sv", "regs.sv", "seq.sv", "integ.sv", "mash111.sv",
                 "purtick_logic.sv"]

# trim constants in 2^-8, as in rtl/trim.sv
PUMP_GAIN = 5271
INTEGRAL_GAIN = 5667
GATE, CODE_LOW, CODE_HIGH = 256, 256, 768


def run_testbench(bench, sources, workdir, *plusargs):
    image = workdir / f"{bench}.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", bench, "-o", str(image), str(ROOT / "tests" / "rtl" / f"{bench}.sv")]
        + [str(RTL / source) for source in sources],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stdout + compile_run.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "FAIL" not in log, log
    assert re.search(r"^errors = 0$", log, re.M), log
    checks = re.search(r"^checks = (\d+)$", log, re.M)
    assert checks, log
    return int(checks.group(1)), log


# fixed-point trim, as written in doc/logic.md
def round_half_away(numerator, denominator):
    magnitude = (2 * abs(numerator) // denominator + 1) // 2
    return -magnitude if numerator < 0 else magnitude


def trim_reference(n_ratio, count_low, count_high):
    """cp_trim, k_I, preset and their flags from N in 2^-20 and the two counts."""
    delta = count_high - count_low
    if delta <= 0:
        return {"delta": delta}
    n_eighth = n_ratio >> 12
    cp_trim = round_half_away(PUMP_GAIN * n_eighth, delta << 16)
    ki = min(round_half_away(INTEGRAL_GAIN * n_eighth, delta << 16), 255)
    preset = 256 + round_half_away(n_ratio - (count_low << 16), delta << 7)
    return {"delta": delta, "cp_trim": cp_trim, "ki": ki, "preset": preset,
            "cp_trim_bad": not 4 <= cp_trim <= 31, "preset_bad": not 64 <= preset <= 959}


def feed_forward_reference(n_delta, delta):
    return round_half_away(8 * n_delta, delta)


def test_trim_constants_match_design():
    w_c = 2 * math.pi * F_CROSSOVER
    pump = w_c * GATE * (CODE_HIGH - CODE_LOW) / (RP_OVER_RD * PUMP_UNIT_OVER_DAC_LSB * 16 * F_REF)
    integral = w_c**2 * 1024 * GATE * (CODE_HIGH - CODE_LOW) / (3 * K_BB_PLAN * 16 * F_REF)
    assert PUMP_GAIN == round(pump * 256)
    assert INTEGRAL_GAIN == round(integral * 256)


def test_trim_reference_follows_design_formulas():
    # the fixed point stays within one step of the float trim equations
    for n in (16.0, 16.38, 18.0, 19.7, 20.0):
        for delta in (20, 28, 41):
            n_ratio = round(n * 2**20)
            count_low = round(16 * n) - 5
            k_dac = dac_gain_from_counts(count_low, count_low + delta, GATE, CODE_LOW, CODE_HIGH)
            result = trim_reference(n_ratio, count_low, count_low + delta)
            assert abs(result["cp_trim"] - pump_trim(n, k_dac)) <= 0.51
            assert abs(result["ki"] - integral_step(n, k_dac)) <= 0.51
            preset = CODE_LOW + (16 * n - count_low) * (CODE_HIGH - CODE_LOW) / delta
            assert abs(result["preset"] - preset) <= 0.51


def test_trim_matches_formula(tmp_path):
    cases = []
    for n in (16.0, 16.38, 18.0, 18.1, 19.7, 20.0):
        n_ratio = round(n * 2**20)
        for delta in (18, 28, 35, 52):
            for offset in (-20, -3, 0, 7, 30):
                count_low = round(16 * n) + offset
                cases.append((0, n_ratio, count_low, count_low + delta))
            for n_delta in (0, 104858, -1048576, 1677722, -2097152, 16777215):
                cases.append((1, n_ratio, n_delta, 0))
    # a flat ring, a falling one, a weak ring with cp_trim above 31, and presets out of range
    cases += [(0, 18 << 20, 288, 288), (0, 18 << 20, 290, 280), (0, 18 << 20, 288, 299),
              (0, 18 << 20, 200, 230), (0, 18 << 20, 400, 430)]
    case_file = tmp_path / "cases.txt"
    case_file.write_text("".join(f"{kind} {n} {a} {b}\n" for kind, n, a, b in cases))

    checks, log = run_testbench("tb_trim", ["trim.sv", "divide.sv"], tmp_path, f"+cases={case_file}")
    assert checks == len(cases)

    delta = None
    for line in re.findall(r"^result (.*)$", log, re.M):
        kind, n_ratio, first, second, delta_count, cp, ki, preset, feed, cp_bad, preset_bad, feed_bad = map(int, line.split())
        if kind == 0:
            expected = trim_reference(n_ratio, first, second)
            assert delta_count == expected["delta"], line
            delta = delta_count
            if delta <= 0:
                continue
            assert cp_bad == expected["cp_trim_bad"], line
            if not expected["cp_trim_bad"]:
                assert cp == expected["cp_trim"], line
            assert ki == expected["ki"], line
            assert preset_bad == expected["preset_bad"], line
            if not expected["preset_bad"]:
                assert preset == expected["preset"], line
        else:
            expected = trim_reference(n_ratio, 0, delta)
            feed_expected = feed_forward_reference(first, delta)
            assert feed_bad == (abs(feed_expected) >= 1 << 20), line
            if not feed_bad:
                assert feed == feed_expected, line
            assert cp_bad == expected["cp_trim_bad"], line
            if not cp_bad:
                assert cp == expected["cp_trim"], line
            assert ki == expected["ki"], line


def test_bandsearch(tmp_path):
    checks, _ = run_testbench("tb_bandsearch", ["bandsearch.sv", "monitor.sv", "sync.sv"], tmp_path)
    assert checks >= 8


def test_lockdet(tmp_path):
    checks, _ = run_testbench("tb_lockdet", ["lockdet.sv", "sync.sv"], tmp_path)
    assert checks >= 6


def test_monitor(tmp_path):
    checks, _ = run_testbench("tb_monitor", ["monitor.sv", "sync.sv"], tmp_path)
    assert checks >= 6


def test_handshake(tmp_path):
    checks, _ = run_testbench("tb_handshake", ["handshake.sv", "sync.sv"], tmp_path)
    assert checks >= 1000


def test_regs(tmp_path):
    checks, log = run_testbench("tb_regs", ["regs.sv"], tmp_path)
    assert checks >= 30

    # the register map agrees with the RTL's reset values
    read = {int(address, 16): int(value, 16) for address, value in re.findall(r"^reset (\w+) (\w+)$", log, re.M)}
    writable = {name: entry for name, entry in REGISTERS.items() if entry["access"] == "rw"}
    assert len(writable) == 8
    for name, entry in writable.items():
        assert read[entry["address"]] == entry["reset"], name


def test_logic_top(tmp_path):
    checks, log = run_testbench("tb_purtick_logic", LOGIC_SOURCES, tmp_path)
    assert checks >= 100
    assert len(re.findall(r": lock [\d.]+ us after band search", log)) == 4, log


# reset test
def rtl_copy(tmp_path, name, old, new):
    """A copy of the RTL with one line of one file replaced."""
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy, ignore=shutil.ignore_patterns("*.mk", "__pycache__"))
    path = copy / name
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return copy


def test_reset_outputs_and_registers_known(tmp_path):
    assert reset_misses(tmp_path) == []


def test_reset_counts_undriven_output(tmp_path):
    copy = rtl_copy(tmp_path, "purtick_logic.sv", "    assign outbuf_en = lock || output_force;\n", "")
    misses = reset_misses(tmp_path / "build", rtl_dir=copy)
    assert len(misses) == 1 and misses[0].startswith("outbuf_en"), misses


def test_reset_reads_a_register_left_without_reset(tmp_path):
    copy = rtl_copy(tmp_path, "monitor.sv", "            measurements <= '0;\n", "")
    misses = reset_misses(tmp_path / "build", rtl_dir=copy)
    assert len(misses) == 1 and misses[0].startswith("MONITOR_COUNT"), misses


def test_reset_reads_a_wrong_reset_value(tmp_path):
    copy = rtl_copy(tmp_path, "regs.sv", "            run_lock <= 10'd64;\n", "            run_lock <= 10'd32;\n")
    misses = reset_misses(tmp_path / "build", rtl_dir=copy)
    assert len(misses) == 1 and misses[0].startswith("LOCK_THRESHOLDS"), misses


def test_reset_judges_every_bit_of_a_read():
    expected = expected_reads(REGISTERS)
    outputs = "\n".join(f"{name} = 0" for name in ("prdata", "pslverr", "ring_en", "pfd_en",
                                                   "outbuf_en", "lock", "cal_error", "monitor_flag"))
    outputs += "\npready = 1\nbias_en = 1\nband = 1000\ndac_code = 1000000000\ncp_trim = 01100\nratio = 10010"

    def reads(changed=None, bits=None):
        lines = []
        for address, (_, value) in expected.items():
            data = format(value, "032b") if address != changed else bits
            lines.append(f"read_{address:02x} = {data} 1 0")
        return outputs + "\n" + "\n".join(lines)

    assert judge(reads(), expected) == []
    control = REGISTERS["CONTROL"]["address"]
    assert len(judge(reads(control, format(1 << 31 | 1, "032b")), expected)) == 1
    assert len(judge(reads(control, "x" + format(1, "031b")), expected)) == 1
    with pytest.raises(RuntimeError, match="nothing printed"):
        judge(outputs, expected)


def test_reset_status_reads_the_running_fields():
    name, value = expected_reads(REGISTERS)[REGISTERS["STATUS"]["address"]]
    assert name == "STATUS" and value == REGISTERS["STATUS"]["reset"] | 0x18


def test_reset_compile_error_raises(tmp_path):
    copy = rtl_copy(tmp_path, "purtick_logic.sv", "endmodule", "")
    with pytest.raises(RuntimeError, match="compile failed"):
        reset_misses(tmp_path / "build", rtl_dir=copy)


def test_synthesis_has_no_latch(tmp_path):
    sources = " ".join(str(RTL / source) for source in LOGIC_SOURCES)
    script = (f"read_slang {sources}; synth -top purtick_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    run = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                         capture_output=True, text=True, timeout=600)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr + log
    assert not re.search(r"^(ERROR|Error)", log, re.M), log
    assert re.search(r"\$_DFF", log), log
