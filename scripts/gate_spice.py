#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys

GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPB", "VPWR")


class NetlistError(Exception):
    pass


def read_subckts(path):
    """Return {cell name: [port, ...]} from a SPICE library, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subckts = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            subckts[words[1]] = ports
    if not subckts:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return subckts


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read gate netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"gate netlist {path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"gate netlist {path} has no modules")
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def net_names(module, power):
    """Name every net bit: module ports first, then other public names, else net<bit>."""
    names = {}
    taken = set(power)

    for port, data in module["ports"].items():
        bits = data.get("bits")
        if not isinstance(bits, list) or len(bits) != 1:
            raise NetlistError(f"port {port} is not a single bit")
        bit = bits[0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are the same net")
        name = spice_name(port)
        if name in taken:
            raise NetlistError(f"port {port} clashes with another port or a supply")
        names[bit] = name
        taken.add(name)

    for netname, data in sorted(module["netnames"].items()):
        if data.get("hide_name"):
            continue
        bits = data.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if name and name not in taken:
                names[bit] = name
                taken.add(name)
    return names, taken


def node(bit, names, taken, power, where):
    if bit == "0":
        return power[1]
    if bit == "1":
        return power[0]
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is driven by {bit!r}")
    if bit not in names:
        name = f"net{bit}"
        while name in taken:
            name += "_"
        names[bit] = name
        taken.add(name)
    return names[bit]


def write_subckt(module, top, subckts, power):
    supply, ground = power
    names, taken = net_names(module, power)
    ports = [names[data["bits"][0]] for data in module["ports"].values()]

    used = set()
    body = []
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type")
        connections = cell.get("connections")
        if kind not in subckts:
            raise NetlistError(f"cell {cell_name}: type {kind} is not in the cell library")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")

        pins = subckts[kind]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that its .subckt lacks")

        nodes = []
        for pin in pins:
            if pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in SUPPLY_PINS:
                nodes.append(supply)
            elif pin in connections:
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} is not a single bit")
                net = node(bits[0], names, taken, power, f"cell {cell_name} pin {pin}")
                nodes.append(net)
                used.add(net)
            else:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is unconnected")

        instance = "x" + spice_name(cell_name)
        body.append(f"{instance} {' '.join(nodes)} {kind}")

    for port in ports:
        if port not in used:
            raise NetlistError(f"port {port} reaches no cell")

    lines = [f".subckt {top} {' '.join(ports + [supply, ground])}"]
    lines += sorted(body)
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE library of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        subckts = read_subckts(args.library)
        module = read_module(args.netlist, args.top)
        text = write_subckt(module, args.top, subckts, (args.supply, args.ground))
    except NetlistError as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    # a failed or interrupted run must leave no output for make to take as current
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(f"* {args.top} gate netlist on {os.path.basename(args.library)}\n")
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
