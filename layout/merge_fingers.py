"""Merge the parallel fingers of an extracted netlist into instances with m."""

import sys
from collections import OrderedDict

# terminals of the kit devices we expect from Magic
TERMINALS = {"fet": 4, "cap_mim": 2}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError("%s: %r is not a number" % (where, text)) from None


def kind_of(model):
    for kind in TERMINALS:
        if kind in model:
            return kind
    return None


def logical_lines(text):
    # join continuation lines, keeping the number of each line's first physical line
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("line %d: continuation with nothing before it" % number_)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse_device(tokens, where):
    positional = [t for t in tokens[1:] if "=" not in t]
    named = [t for t in tokens[1:] if "=" in t]
    if tokens[1:] != positional + named:
        raise NetlistError("%s: parameters before the model" % where)
    if len(positional) < 2:
        raise NetlistError("%s: no nodes or no model" % where)
    *nodes, model = positional
    kind = kind_of(model)
    if kind is None:
        raise NetlistError("%s: unknown device %s" % (where, model))
    if len(nodes) != TERMINALS[kind]:
        raise NetlistError("%s: %s needs %d nodes, has %d" % (where, model, TERMINALS[kind], len(nodes)))
    params = {}
    for item in named:
        key, _, value = item.partition("=")
        if not key or key in params:
            raise NetlistError("%s: bad parameter %r" % (where, item))
        params[key.lower()] = number(value, where)
    return {"name": tokens[0], "kind": kind, "model": model, "nodes": nodes, "params": params}


def group_key(device):
    # size without the junction terms, which are summed per terminal below
    params = device["params"]
    size = tuple(sorted((k, round(v, 6)) for k, v in params.items() if k not in JUNCTION + ("m",)))
    nodes = device["nodes"]
    if device["kind"] == "fet":
        drain, gate, source, bulk = nodes
        return (device["model"], gate, bulk, tuple(sorted((drain, source))), size)
    return (device["model"], tuple(nodes), size)


def multiplier(devices):
    count = sum(d["params"].get("m", 1.0) for d in devices)
    if count != int(count):
        raise NetlistError("%s: a multiplier that is not whole" % devices[0]["name"])
    return count


def merge_group(devices, like=None):
    # like: the schematic's device, whose name and drain we take
    first = devices[0]
    count = multiplier(devices)
    params = {k: v for k, v in first["params"].items() if k not in JUNCTION + ("m",)}
    nodes = list((like or first)["nodes"])

    # The junction areas and perimeters are summed on each terminal and shared equally among the
    # m copies. BSIM4's junction terms are linear in them, so the merged device carries exactly
    # the charge of its fingers, whichever way each finger's drain and source were named.
    if first["kind"] == "fet" and any(k in d["params"] for d in devices for k in JUNCTION):
        drain, source = nodes[0], nodes[2]
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for d in devices:
            copies = d["params"].get("m", 1.0)
            p = d["params"]
            flipped = d["nodes"][0] != drain
            for side, other in (("d", "s"), ("s", "d")):
                take = other if flipped else side
                totals["a" + side] += copies * p.get("a" + take, 0.0)
                totals["p" + side] += copies * p.get("p" + take, 0.0)
        if drain == source:
            totals = {k: totals[k[0] + "d"] / 2 + totals[k[0] + "s"] / 2 for k in totals}
        for key in ("ad", "pd", "as", "ps"):
            params[key] = totals[key] / count

    params["m"] = count
    return {"name": (like or first)["name"], "model": first["model"], "nodes": nodes, "params": params}


def format_value(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return "%.6g" % value


def format_device(device):
    text = " ".join([device["name"]] + device["nodes"] + [device["model"]])
    for key, value in device["params"].items():
        if key == "m" and value == 1:
            continue
        text += " %s=%s" % (key, format_value(value))
    return text


def schematic_devices(text):
    """The schematic's devices by group key, for their names. Keys with two devices are dropped."""
    found = {}
    for number_, line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            try:
                device = parse_device(tokens, "line %d" % number_)
            except NetlistError:
                continue
            key = group_key(device)
            found[key] = None if key in found else device
    return {key: device for key, device in found.items() if device is not None}


def merge(text, schematic=""):
    """Merged netlist and counts. Each instance takes the name and drain of the schematic's device
    of the same kind, terminals, size and multiplier, where there is exactly one, so that benches
    can find the ring's devices by their schematic names."""
    out = []
    groups = None
    counts = {"fingers": 0, "instances": 0, "capacitors": 0, "named": 0}
    named = schematic_devices(schematic)

    for number_, line in logical_lines(text):
        where = "line %d" % number_
        if not line or line.startswith("*"):
            if groups is None:
                out.append(line)
            continue
        tokens = line.split()
        head = tokens[0].lower()

        if head == ".subckt":
            if groups is not None:
                raise NetlistError("%s: .subckt inside a subcircuit" % where)
            out.append(line)
            groups = OrderedDict()
        elif head == ".ends":
            if groups is None:
                raise NetlistError("%s: .ends without .subckt" % where)
            taken = set()
            for key, devices in groups.items():
                like = named.get(key)
                if like is not None and (like["params"].get("m", 1.0) != multiplier(devices)
                                         or like["name"].lower() in taken):
                    like = None
                if like is not None:
                    taken.add(like["name"].lower())
                    counts["named"] += 1
                out.append(format_device(merge_group(devices, like)))
                counts["instances"] += 1
            groups = None
            out.append(line)
        elif groups is None:
            raise NetlistError("%s: %r outside a subcircuit" % (where, line))
        elif head.startswith("x"):
            device = parse_device(tokens, where)
            groups.setdefault(group_key(device), []).append(device)
            counts["fingers"] += 1
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError("%s: a capacitor needs two nodes and a value" % where)
            number(tokens[3], where)
            out.append(line)
            counts["capacitors"] += 1
        else:
            raise NetlistError("%s: unexpected line %r" % (where, line))

    if groups is not None:
        raise NetlistError("the netlist ends inside a subcircuit")
    if counts["fingers"] == 0:
        raise NetlistError("no devices found")
    return "\n".join(out) + "\n", counts


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED")
    source, schematic, target = sys.argv[1:]
    with open(source) as handle:
        text = handle.read()
    with open(schematic) as handle:
        names = handle.read()
    try:
        merged, counts = merge(text, names)
    except NetlistError as error:
        sys.exit("merge_fingers: %s: %s" % (source, error))
    with open(target, "w") as handle:
        handle.write("* %s with its parallel fingers merged (layout/merge_fingers.py)\n" % source)
        handle.write(merged)
    print("merge_fingers: %d devices into %d instances (%d with schematic names), %d capacitors kept"
          % (counts["fingers"], counts["instances"], counts["named"], counts["capacitors"]))


if __name__ == "__main__":
    main()
