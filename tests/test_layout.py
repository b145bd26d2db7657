import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "")


def draw(path):
    assert KLAYOUT_PYTHON, "PYTHON_EXE must name the Python that has the klayout module"
    subprocess.run([KLAYOUT_PYTHON, "layout/ring.py", str(path)], cwd=ROOT, check=True)
    return path.read_bytes()


def gds_summary(path):
    # top cells and pin texts, read by the klayout Python
    script = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "print('TOP', ' '.join(c.name for c in layout.top_cells()))\n"
        "for index in layout.layer_indexes():\n"
        "    info = layout.get_info(index)\n"
        "    for shape in layout.top_cell().shapes(index).each():\n"
        "        if shape.is_text():\n"
        "            print('TEXT', info.layer, info.datatype, shape.text_string)\n"
    )
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(path)], capture_output=True, text=True,
                            check=True)
    tops = []
    pins = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "TOP":
            tops = fields[1:]
        elif fields[0] == "TEXT":
            pins.append((int(fields[1]), int(fields[2]), fields[3]))
    return tops, pins


def schematic_ports():
    text = (ROOT / "spice/ring.spice").read_text()
    match = re.search(r"^\.subckt\s+ring\s+(.*)$", text, re.MULTILINE)
    assert match
    return set(match.group(1).split())


def test_one_top_cell_with_every_port_on_a_pin(tmp_path):
    gds = tmp_path / "ring.gds"
    draw(gds)
    tops, pins = gds_summary(gds)
    assert tops == ["ring"]
    assert {name for layer, datatype, name in pins} == schematic_ports()
    assert all(datatype == 16 for layer, datatype, name in pins)
    assert len(pins) == len(schematic_ports())


def test_drawing_is_repeatable(tmp_path):
    first = draw(tmp_path / "first.gds")
    second = draw(tmp_path / "second.gds")
    assert first == second


def test_an_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(subprocess.CalledProcessError):
        draw(blocker / "ring.gds")
