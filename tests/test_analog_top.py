"""Wiring of the analog top: the output buffer's enable comes from its own pin."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "purtick_analog.spice"


def subcircuit(text, name):
    """Ports and instance lines (continuations joined) of one subcircuit."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.lower().startswith(f".subckt {name} "):
            inside = True
            lines.append(line)
            continue
        if inside and line.lower().startswith(".ends"):
            break
        if inside and line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ValueError(f"no subcircuit {name}")
    return lines[0].split()[2:], [line.split() for line in lines[1:]]


def instance(instances, name):
    found = [words for words in instances if words[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {name}")
    return found[0]


def buffer_enable_source(text):
    """The pin that enables the output buffer, through exactly one logic driver."""
    ports, instances = subcircuit(text, "purtick_analog")
    enable = instance(instances, "Xoutbuf")[4]
    users = [words[0] for words in instances if enable in words[1:-1] and not words[0].lower().startswith("cw_")]
    drivers = [words for words in instances if words[-1] == "logic_driver" and words[4] == enable]
    if len(drivers) != 1 or sorted(users) != sorted(["Xoutbuf", drivers[0][0]]):
        raise ValueError(f"the buffer's enable {enable} is shared or not driven once: {users}")
    pin = drivers[0][3]
    if pin not in ports:
        raise ValueError(f"the buffer's enable comes from {pin}, not a pin")
    return pin


def test_the_buffer_has_its_own_enable_pin():
    assert buffer_enable_source(TOP.read_text()) == "outbuf_en_n"


def test_a_buffer_on_the_ring_enable_is_found():
    shared = TOP.read_text().replace("Xoutbuf vdd vss vco outbuf_en clk_out outbuf",
                                     "Xoutbuf vdd vss vco en clk_out outbuf")
    assert shared != TOP.read_text()
    with pytest.raises(ValueError):
        buffer_enable_source(shared)


def test_a_missing_buffer_fails():
    text = TOP.read_text().replace("Xoutbuf vdd vss vco outbuf_en clk_out outbuf", "")
    with pytest.raises(ValueError):
        buffer_enable_source(text)
