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


def mirror_fingers(tmp_path):
    # every finger of the input mirror with its drain net and centre, from the drawing script itself
    script = (
        "import runpy, sys\n"
        "sys.argv = ['ring.py', sys.argv[1]]\n"
        "drawing = runpy.run_path('layout/ring.py')\n"
        "for row, (fingers, first_single, drains) in zip(drawing['mirror'], drawing['mirror_rows']()):\n"
        "    for strip, net in drains.items():\n"
        "        for finger in (strip - 1, strip):\n"
        "            if 0 <= finger < fingers:\n"
        "                print(net, row.gate(finger) + row.l / 2, row.y + row.w / 2)\n"
    )
    result = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(tmp_path / "ring.gds")], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    fingers = {}
    for line in result.stdout.splitlines():
        net, x, y = line.split()
        fingers.setdefault(net, []).append((float(x), float(y)))
    return fingers


def test_mirror_has_the_schematic_fingers(tmp_path):
    fingers = mirror_fingers(tmp_path)
    text = (ROOT / "spice/ring.spice").read_text()
    count = {name: int(m) for name, m in re.findall(r"^(xdiode|xsink) .* m=(\d+)", text, re.MULTILINE)}
    assert len(fingers["ictl"]) == count["xdiode"] == 48
    assert len(fingers["vgnd"]) == count["xsink"] == 34
    every = fingers["ictl"] + fingers["vgnd"]
    assert len(set(every)) == len(every)


def test_mirror_devices_share_a_centre(tmp_path):
    fingers = mirror_fingers(tmp_path)
    centre = {net: [sum(axis) / len(points) for axis in zip(*points)] for net, points in fingers.items()}
    # one finger pitch is 4.29 um; a plain split of the rows would put the centres rows apart
    assert abs(centre["ictl"][0] - centre["vgnd"][0]) < 0.5
    assert abs(centre["ictl"][1] - centre["vgnd"][1]) < 0.5
