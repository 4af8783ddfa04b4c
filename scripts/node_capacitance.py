"""Wire capacitance of every net of an extracted element, and of each cell's storage nodes."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}
NODE = re.compile(r"xc(\d+)_x([0-3])$")
CELLS = 8


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpna]?)f?", text.lower())
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(match[1]) * SCALES[match[2]]


def net_capacitance(text):
    """{net: farads}, each capacitor counted on both of its nets."""
    totals = defaultdict(float)
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = True
        elif first == ".ends":
            inside = False
        elif inside and first[0] == "c":
            if len(words) < 4:
                raise ValueError(f"cannot read the capacitor line {line!r}")
            farads = number(words[3])
            for net in words[1:3]:
                totals[net] += farads
    if not totals:
        raise ValueError("the netlist holds no capacitor")
    return dict(totals)


def cell_capacitance(totals):
    """{cell: farads on its four storage nodes}, for every one of the eight cells."""
    cells = defaultdict(float)
    found = defaultdict(set)
    for net, farads in totals.items():
        if match := NODE.match(net):
            cells[int(match[1])] += farads
            found[int(match[1])].add(int(match[2]))
    missing = [f"xc{cell}_x{node}" for cell in range(CELLS) for node in range(4) if node not in found[cell]]
    if missing:
        raise ValueError(f"the netlist has no capacitance on {', '.join(missing)}")
    return dict(cells)


def least(cells):
    return min(cells, key=lambda cell: (cells[cell], cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/element.spice"))
    arguments = parser.parse_args(argv)
    try:
        totals = net_capacitance(arguments.netlist.read_text())
        cells = cell_capacitance(totals)
    except (OSError, ValueError) as error:
        print(f"node_capacitance: {error}", file=sys.stderr)
        return 1
    for net in [f"wl{k}" for k in range(CELLS)] + ["bl", "blb"]:
        print(f"{net}_ff = {totals.get(net, 0) * 1e15:.3f}")
    for cell in range(CELLS):
        nodes = " ".join(f"{totals[f'xc{cell}_x{node}'] * 1e15:.3f}" for node in range(4))
        print(f"xc{cell}_ff = {cells[cell] * 1e15:.3f}  ({nodes})")
    print(f"least = xc{least(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
