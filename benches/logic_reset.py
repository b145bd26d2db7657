"""Reset test of purtick_logic: how many outputs hold an x or z bit after reset."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_reset.sv"
OUTPUTS = ("prdata", "pready", "pslverr", "bias_en", "ring_en", "pfd_en", "outbuf_en", "band",
           "dac_code", "cp_trim", "ratio", "lock", "cal_error", "monitor_flag")
LINE = re.compile(r"^(\w+) = ([01xzXZ]+)$")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def unknown_outputs(build_dir, rtl_dir=ROOT / "rtl"):
    """Compile and run the reset bench on the RTL in rtl_dir; count outputs with an x or z bit."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "logic_reset.vvp"
    sources = sorted(str(path) for path in Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {rtl_dir}")

    compile_run = subprocess.run(
        [_tool("iverilog"), "-g2012", "-s", "logic_reset", "-o", str(image), str(BENCH), *sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.exists():
        raise RuntimeError("logic_reset: compile failed\n" + compile_run.stdout + compile_run.stderr)

    run = subprocess.run([_tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError("logic_reset: simulation failed\n" + run.stdout + run.stderr)

    values = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in OUTPUTS:
            values[match.group(1)] = match.group(2)
    missing = [name for name in OUTPUTS if name not in values]
    if missing:
        raise RuntimeError(f"logic_reset: no value printed for {', '.join(missing)}\n" + run.stdout)

    return sum(1 for bits in values.values() if re.search(r"[xzXZ]", bits))


if __name__ == "__main__":
    print(f"reset_unknown_outputs = {unknown_outputs(ROOT / 'build' / 'logic_reset')}")
