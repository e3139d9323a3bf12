# ==============================================================================
# netmerge.py           Parallel devices of a flat extraction merged
# ==============================================================================

# Magic's flat extraction gives one transistor a finger and one capacitor a
# unit, so the drawn bank has 82 transistors where its schematic has 25, and
# every oscillator run that holds it took a third more CPU. Devices that share
# every terminal and size are merged into one instance with m, which ngspice
# simulates as the same parallel devices. Drain and source areas are summed on
# the net that each one touches, because half the fingers of a switch are
# drawn the other way round. Parasitic capacitors are kept as extracted.

import os
import sys
from collections import OrderedDict

FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)
SIDES = (("ad", "pd"), ("as", "ps"))


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    """A SPICE value with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    value = text.lower()
    try:
        if value[-1] in scales:
            return float(value[:-1]) * scales[value[-1]]
        return float(value)
    except (ValueError, IndexError):
        raise MergeError(f"not a number: {text!r}")


def parse_device(line):
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise MergeError(f"no single kit model in: {line}")
    index = models[0]
    parameters = OrderedDict()
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise MergeError(f"parameter without a value in: {line}")
        parameters[key.lower()] = value
    return {"name": words[0], "nodes": words[1:index], "model": words[index],
            "parameters": parameters}


def read_extraction(path):
    """The body of the one subcircuit in a flat extraction: devices and capacitors."""
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error}")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError(f"{path}: one .subckt and its .ends expected")
    devices, capacitors = [], []
    for line in lines[starts[0] + 1:ends[0]]:
        first = line[0].lower()
        if first == "x":
            devices.append(parse_device(line))
        elif first == "c":
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"{path}: capacitor line not understood: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise MergeError(f"{path}: line not understood: {line}")
    if not devices:
        raise MergeError(f"{path}: no devices")
    return devices, capacitors


def read_ports(path, cell):
    """Port order of the cell's .subckt line in the schematic netlist."""
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error}")
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise MergeError(f"{path}: no .subckt {cell}")


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def count_of(device):
    return int(number(device["parameters"].get("m", "1")))


def merge(devices):
    """Devices grouped with their parallel twins, as (device, count) pairs."""
    groups = OrderedDict()
    for device in devices:
        sizes = tuple((key, value) for key, value in device["parameters"].items()
                      if key not in ("ad", "as", "pd", "ps", "m", "mult"))
        nodes = device["nodes"]
        if device["model"] in FETS:
            if len(nodes) != 4:
                raise MergeError(f"{device['name']}: a transistor has four nodes")
            key = (device["model"], nodes[1], nodes[3], frozenset((nodes[0], nodes[2])), sizes)
        elif device["model"] in CAPACITORS:
            key = (device["model"], tuple(nodes), sizes)
        else:
            key = (device["name"],)
        groups.setdefault(key, []).append(device)
    return [combine(group) for group in groups.values()]


def combine(group):
    first = group[0]
    count = sum(count_of(device) for device in group)
    if first["model"] not in FETS:
        return first, count
    drain, source = first["nodes"][0], first["nodes"][2]
    totals = {drain: [0.0, 0.0], source: [0.0, 0.0]}
    for device in group:
        weight = count_of(device)
        for node, (area, perimeter) in zip((device["nodes"][0], device["nodes"][2]), SIDES):
            totals[node][0] += weight * number(device["parameters"].get(area, "0"))
            totals[node][1] += weight * number(device["parameters"].get(perimeter, "0"))
    merged = dict(first, parameters=OrderedDict(first["parameters"]))
    share = 0.5 if drain == source else 1.0
    for node, (area, perimeter) in zip((drain, source), SIDES):
        merged["parameters"][area] = f"{share * totals[node][0] / count:.6g}"
        merged["parameters"][perimeter] = f"{share * totals[node][1] / count:.6g}"
    return merged, count


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def netlist(cell, ports, merged, capacitors):
    nets = {node for device, _ in merged for node in device["nodes"]}
    nets |= {node for a, b, _ in capacitors for node in (a, b)}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MergeError(f"ports not in the extraction: {' '.join(missing)}")
    lines = [f"* {cell}, extracted by Magic, parallel devices merged",
             f".subckt {cell} {' '.join(ports)}"]
    for index, (device, count) in enumerate(merged):
        parameters = OrderedDict(device["parameters"])
        parameters.pop("m", None)
        if count > 1:
            parameters["mult"] = str(count)
            parameters["m"] = str(count)
        words = [f"X{index}", *device["nodes"], device["model"]]
        words += [f"{key}={value}" for key, value in parameters.items()]
        lines.append(" ".join(words))
    for index, (a, b, value) in enumerate(capacitors):
        lines.append(f"C{index} {a} {b} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        raise MergeError("usage: netmerge.py FLAT_EXTRACTION SCHEMATIC_NETLIST OUTPUT")
    flat, schematic, output = arguments
    cell = os.path.splitext(os.path.basename(schematic))[0]
    devices, capacitors = read_extraction(flat)
    merged = merge(devices)
    text = netlist(cell, read_ports(schematic, cell), merged, capacitors)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"{cell}: {len(devices)} devices merged into {len(merged)}, "
          f"{len(capacitors)} parasitic capacitors kept")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MergeError as error:
        print(f"netmerge: {error}", file=sys.stderr)
        sys.exit(1)
