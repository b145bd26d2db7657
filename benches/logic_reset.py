"""Reset test of purtick_logic: outputs and register reads after reset that are unknown or wrong."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_reset.sv"

# outputs 8 reference cycles after reset, with the sequencer in BIAS and the APB idle
OUTPUTS = {"prdata": 0, "pready": 1, "pslverr": 0, "bias_en": 1, "ring_en": 0, "pfd_en": 0,
           "outbuf_en": 0, "band": 8, "dac_code": 512, "cp_trim": 12, "ratio": 18, "lock": 0,
           "cal_error": 0, "monitor_flag": 0}

# Read-only fields that have moved from their reset value by the time of the reads: the sequencer
# is in BIAS, and integ's gear, high from reset, has crossed to STATUS.
RUNNING = {("STATUS", "state"): 1, ("STATUS", "gear_high"): 1}

OUTPUT_LINE = re.compile(r"^(\w+) = ([01xzXZ]+)$")
READ_LINE = re.compile(r"^read_([0-9a-fA-F]{2}) = ([01xzXZ]{32}) ([01xzXZ]) ([01xzXZ])$")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def register_map(rtl_dir=ROOT / "rtl"):
    sys.path.insert(0, str(rtl_dir))
    try:
        from registers import REGISTERS
    finally:
        sys.path.remove(str(rtl_dir))
    return REGISTERS


def expected_reads(registers):
    """{address: (name, value)}: each register's reset value, with RUNNING's fields in place."""
    expected = {}
    for name, entry in registers.items():
        value = entry["reset"]
        for (register, field), field_value in RUNNING.items():
            if register == name:
                low, width = entry["fields"][field]
                mask = ((1 << width) - 1) << low
                value = (value & ~mask) | (field_value << low)
        expected[entry["address"]] = (name, value)
    return expected


def judge(stdout, expected):
    """Lines that miss: an output or a read with an x or z bit, or a value other than expected."""
    outputs = {}
    reads = {}
    for line in stdout.splitlines():
        line = line.strip()
        match = READ_LINE.match(line)
        if match:
            reads[int(match.group(1), 16)] = match.groups()[1:]
            continue
        match = OUTPUT_LINE.match(line)
        if match and match.group(1) in OUTPUTS:
            outputs[match.group(1)] = match.group(2)

    missing = [name for name in OUTPUTS if name not in outputs]
    missing += [f"read of 0x{address:02x}" for address in expected if address not in reads]
    if missing:
        raise RuntimeError(f"logic_reset: nothing printed for {', '.join(missing)}\n{stdout}")

    misses = []
    for name, bits in outputs.items():
        if re.search(r"[xzXZ]", bits):
            misses.append(f"{name} reads {bits}")
        elif int(bits, 2) != OUTPUTS[name]:
            misses.append(f"{name} reads {int(bits, 2)}, not {OUTPUTS[name]}")
    for address, (name, value) in expected.items():
        data, ready, error = reads[address]
        if re.search(r"[xzXZ]", data + ready + error):
            misses.append(f"{name} reads {data} (pready {ready}, pslverr {error})")
        elif int(data, 2) != value or ready != "1" or error != "0":
            misses.append(f"{name} reads 0x{int(data, 2):08x} (pready {ready}, pslverr {error}), "
                          f"not 0x{value:08x}")
    return misses


def reset_misses(build_dir, rtl_dir=ROOT / "rtl"):
    """Compile and run the reset bench on the RTL in rtl_dir; the outputs and reads that miss."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "logic_reset.vvp"
    sources = sorted(str(path) for path in Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {rtl_dir}")
    expected = expected_reads(register_map(rtl_dir))
    addresses = build_dir / "addresses.hex"
    addresses.write_text("".join(f"{address:02x}\n" for address in expected))

    compile_run = subprocess.run(
        [_tool("iverilog"), "-g2012", "-s", "logic_reset", "-o", str(image), str(BENCH), *sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.exists():
        raise RuntimeError("logic_reset: compile failed\n" + compile_run.stdout + compile_run.stderr)

    run = subprocess.run([_tool("vvp"), "-n", str(image), f"+addresses={addresses}",
                          f"+count={len(expected)}"], capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError("logic_reset: simulation failed\n" + run.stdout + run.stderr)
    return judge(run.stdout, expected)


if __name__ == "__main__":
    misses = reset_misses(ROOT / "build" / "logic_reset")
    for miss in misses:
        print(f"# reset: {miss}")
    print(f"reset_unknown_outputs = {len(misses)}")
