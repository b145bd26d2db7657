"""The logic bench's CPU line, against processor time spent on purpose."""

import re
import runpy
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"cpu (\S+) s in all, (\S+) s in the bench and (\S+) s in its simulations and builds")


def read(line):
    match = LINE.fullmatch(line)
    assert match, line
    return [float(value) for value in match.groups()]


def test_cpu_line_splits_the_bench_from_its_children():
    cpu_line = runpy.run_path(str(ROOT / "benches" / "logic.py"))["cpu_line"]
    _, own_before, children_before = read(cpu_line())
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    child = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.9:\n    pass\n"
    subprocess.run([sys.executable, "-c", child], check=True)
    total, own_after, children_after = read(cpu_line())
    assert 0.2 <= own_after - own_before <= 0.5
    assert 0.75 <= children_after - children_before <= 1.4
    # each of the three figures is rounded to 0.1 s on its own, so their sum may differ by 0.15 s
    assert abs(total - own_after - children_after) <= 0.15 + 1e-9
    assert "=" not in cpu_line()
