"""Reader for the value-change dumps that ngspice's eprvcd writes of event nodes."""

import numpy as np


def read_vcd(path):
    """Return {name: (times_s, values)} for every one-bit signal; values are 0/1, x reads -1."""
    with open(path) as handle:
        lines = handle.read().split("\n")

    scale = None
    names = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words:
            continue
        if words[0] == "$timescale":
            scale = _timescale(words[1:-1] if words[-1] == "$end" else words[1:])
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise ValueError(f"unsupported variable line in {path}: {' '.join(words)}")
            names[words[3]] = words[4]
        elif words[0] == "$enddefinitions":
            break
    if scale is None or not names:
        raise ValueError(f"{path} has no timescale or no variables")

    changes = {code: ([], []) for code in names}
    time = None
    for line in lines[index:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:]) * scale
            continue
        if line[0] not in "01xXzZ" or line[1:] not in changes:
            raise ValueError(f"unparsed line in {path}: {line!r}")
        value = {"0": 0, "1": 1}.get(line[0], -1)
        stamp = 0.0 if time is None else time
        changes[line[1:]][0].append(stamp)
        changes[line[1:]][1].append(value)

    return {names[code]: (np.array(t), np.array(v, dtype=int)) for code, (t, v) in changes.items()}


def _timescale(words):
    text = "".join(words)
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for unit in sorted(units, key=len, reverse=True):
        if text.endswith(unit):
            return float(text[: -len(unit)] or 1) * units[unit]
    raise ValueError(f"unknown timescale {text!r}")


def bus_record(signals, bits):
    """Step record (times, values) of an unsigned bus from its bit names, most significant first."""
    times = np.unique(np.concatenate([signals[name][0] for name in bits]))
    value = np.zeros(len(times), dtype=np.int64)
    for name in bits:
        bit_times, bit_values = signals[name]
        if np.any(bit_values < 0):
            raise ValueError(f"bit {name} is unknown at some time")
        at = np.searchsorted(bit_times, times, side="right") - 1
        if np.any(at < 0):
            raise ValueError(f"bit {name} has no value at the start")
        value = value * 2 + bit_values[at]
    return times, value
