#!/usr/bin/env python3
"""Least saturation margin of every transconductor over a 1.0 Vpp, 1 kHz cycle at the trimmed code."""

import os
import re
import sys
from collections import namedtuple

from ngrun import FILTER, ROOT, ngspice, value

CELL = "felbiquad_gm"
TOP = "felbiquad"
TRIM_GATES = ("vbp", "vcmfb")
START = 2e-3
STOP = 3e-3
MOS_MODEL = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")

Transistor = namedtuple("Transistor", "name model drain gate source bulk")


def statements(text):
    """Netlist statements with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s;|\s\$\s", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def bodies(text):
    """Every subcircuit's statements, split into words, by name."""
    found = {}
    name = None
    for statement in statements(text):
        words = statement.split()
        if name is None:
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise ValueError(".subckt without a name")
                name = words[1]
                if name in found:
                    raise ValueError(f"the netlist defines {name} twice")
                found[name] = []
        elif words[0].startswith(".ends"):
            name = None
        elif words[0] == ".subckt":
            raise ValueError(f"{name}: a subcircuit defined inside it")
        elif not words[0].startswith("."):
            found[name].append(words)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def body(text, cell):
    found = bodies(text)
    if cell not in found:
        raise ValueError(f"the netlist does not define {cell}")
    return found[cell]


def nodes_and_model(words):
    """An instance's nodes and the subcircuit or model it places, parameters left out."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise ValueError(f"{words[0]} places nothing")
    return nodes[:-1], nodes[-1]


def transistors(text, cell=CELL):
    """Every MOS in one subcircuit, flat, as written in a schematic or an extracted netlist."""
    devices = []
    for words in body(text, cell):
        if not words[0].startswith("x"):
            continue
        nodes, model = nodes_and_model(words)
        if not MOS_MODEL.search(model):
            continue
        if len(nodes) != 4:
            raise ValueError(f"{cell}: {words[0]} has {len(nodes)} terminals, a MOS needs 4")
        devices.append(Transistor(words[0], model, *nodes))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell}: a device name is used twice")
    if not devices:
        raise ValueError(f"{cell} holds no MOS")
    return devices


def placements(text, top=TOP, cell=CELL, prefix="xdut"):
    """Hierarchical paths of every instance of cell below top, in netlist order."""
    found = bodies(text)
    if top not in found:
        raise ValueError(f"the netlist does not define {top}")

    def walk(name, path, depth):
        if depth > 20:
            raise ValueError(f"{name} holds itself")
        paths = []
        for words in found[name]:
            if not words[0].startswith("x"):
                continue
            model = nodes_and_model(words)[1]
            if model == cell:
                paths.append(f"{path}.{words[0]}")
            elif model in found:
                paths += walk(model, f"{path}.{words[0]}", depth + 1)
        return paths

    paths = walk(top, prefix, 0)
    if not paths:
        raise ValueError(f"{top} holds no {cell}")
    return paths


def checked(devices):
    """Devices that must stay saturated: no diodes, no shorted dummies, no common-mode trim devices."""
    kept = []
    for device in devices:
        # an extracted device may have drain and source exchanged, so a diode is a gate on either side
        if device.gate in (device.drain, device.source):
            continue
        if device.drain == device.source:
            continue
        if device.gate in TRIM_GATES:
            continue
        kept.append(device)
    if not kept:
        raise ValueError("no device left to check")
    return kept


def probe(path, device, quantity):
    return f"@n.{path}.{device.name}.n{device.model}[{quantity}]"


def load(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no samples")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise ValueError(f"{path}: a column name is repeated")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


def least_margins(columns, devices, paths):
    """The least vds - vdss over the record, and its device, for each instance."""
    # psp reports vds and vdss as magnitudes whichever way the device is oriented or conducts
    time = columns.get("time", [])
    if not time or time[0] > START + 1e-6 or time[-1] < STOP - 1e-6:
        raise ValueError(f"the record does not cover {START * 1e3:g} to {STOP * 1e3:g} ms")

    worst = {}
    for path in paths:
        least = None
        for device in devices:
            try:
                vds = columns[probe(path, device, "vds")]
                vdss = columns[probe(path, device, "vdss")]
            except KeyError as missing:
                raise ValueError(f"the record lacks {missing}") from None
            if not vds or len(vds) != len(vdss):
                raise ValueError(f"{path}.{device.name}: vds and vdss differ in length")
            margin = min(drain - saturation for drain, saturation in zip(vds, vdss))
            if least is None or margin < least[0]:
                least = (margin, device)
        worst[path] = least
    return worst


def describe(device):
    kind = "nmos" if device.model.endswith("nmos") else "pmos"
    return f"{device.name} ({kind}, gate {device.gate}, channel {device.drain} to {device.source})"


def deck(devices, paths):
    vectors = [probe(path, device, quantity) for path in paths for device in devices
               for quantity in ("vds", "vdss")]
    saves = "\n".join(f"save {vector}" for vector in vectors)
    return f"""{FILTER}
.include {ROOT}/benches/code.inc
.include {ROOT}/benches/trim_search.inc
.control
set num_threads=1
{saves}
tran 1u {STOP * 1e3:g}m {START * 1e3:g}m 2u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata margins.txt {" ".join(vectors)}
.endc
.end
"""


def main():
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        devices = checked(transistors(handle.read()))
    with open(os.path.join(ROOT, "design", f"{TOP}.spice")) as handle:
        paths = placements(handle.read())

    output = ngspice("headroom.sp", deck(devices, paths))
    print(f"trim_code = {round(value(output, 'trim_code'))}")

    worst = least_margins(load(os.path.join(os.environ["SIGNOFF_DIR"], "margins.txt")), devices, paths)
    for path in paths:
        margin, device = worst[path]
        print(f"least margin in {path.split('.')[-1]} of {len(devices)} devices at {describe(device)}")
        print(f"sat_margin_mv = {1000 * margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"headroom.py: {error}")
