#!/usr/bin/env python3
"""Smallest charge that upsets a DICE cell when two of its nodes are struck together, at tt."""

import argparse
import itertools
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
NODES = ("x0", "x1", "x2", "x3")
PAIRS = list(itertools.combinations(NODES, 2))
STATES = (1, 0)
HIGHEST_FC = 320.0
RESOLUTION_FC = 5.0
STRUCK_CELL = 3
SUPPLY = 1.8


def level(node, state):
    """Stored level of a node: X0 = X2 = state, X1 = X3 = not state."""
    return state if node in ("x0", "x2") else 1 - state


def cases():
    return [(pair, state) for pair in PAIRS for state in STATES]


def deck(charges_fc, element, node_name):
    """One transient with an element for every case, each struck on its pair with its own charge."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [
        "Pegrise two-node strikes, one element for each pair and state",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {ROOT}/build/netlists/dice_group.spice",
        f".include {element}",
        ".temp 27",
        ".option method=gear klu",
        "",
        f"vsup vdd 0 {SUPPLY}",
        f"vhigh high_src 0 {SUPPLY}",
        "vlow low_src 0 0",
    ]
    saves = []
    conditions = []
    for index, ((first, second), state) in enumerate(cases()):
        top = f"xe{index}"
        wordlines = " ".join(f"wl{index}" for _ in range(8))
        lines += [
            "",
            f"xe{index} bl{index} blb{index} {wordlines} vdd 0 element",
            f"xbl{index} high_src 0 0 vdd vdd bl{index} sky130_fd_sc_hd__buf_2",
            f"xblb{index} high_src 0 0 vdd vdd blb{index} sky130_fd_sc_hd__buf_2",
            f"xwl{index} low_src 0 0 vdd vdd wl{index} sky130_fd_sc_hd__buf_2",
        ]
        for cell in range(8):
            stored = state if cell == STRUCK_CELL else (cell + state) % 2
            for node in NODES:
                value = SUPPLY * level(node, stored)
                conditions.append(f"v({top}.{node_name.format(cell=cell, node=node)})={value}")
        peak = charges_fc[index] * 1e-15 / (200e-12 - 10e-12)
        for node in (first, second):
            sign = 1 - 2 * level(node, state)
            net = f"{top}.{node_name.format(cell=STRUCK_CELL, node=node)}"
            lines.append(f"i{index}_{node} 0 {net} exp(0 {sign * peak:.6g} 1n 10p 1n 200p)")
        saves += [f"v({top}.{node_name.format(cell=STRUCK_CELL, node=node)})" for node in NODES]
    lines += [""] + [".ic " + " ".join(conditions[i:i + 4]) for i in range(0, len(conditions), 4)]
    lines += ["", ".save " + " ".join(saves), "", ".control", "set num_threads=1", "tran 5p 6n 0 10p",
              "let last = length(time) - 1"]
    for index, (_, state) in enumerate(cases()):
        top = f"xe{index}"
        lines.append("let upset = 0")
        for node in NODES:
            net = f"{top}.{node_name.format(cell=STRUCK_CELL, node=node)}"
            lines += [f"if abs(v({net})[last] - {SUPPLY * level(node, state)}) gt {0.1 * SUPPLY}",
                      "  let upset = 1", "end"]
        lines.append(f"echo \"upset_{index} = $&upset\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_upsets(text, count):
    """The upset flag of every case from ngspice's output; anything missing or not 0 or 1 is an error."""
    found = {}
    for index, value in re.findall(r"(?m)^upset_(\d+) = (\S+)$", text):
        if value not in ("0", "1"):
            raise ValueError(f"upset_{index} has the value {value}")
        found[int(index)] = value == "1"
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ValueError(f"no upset flag for cases {missing}")
    return [found[index] for index in range(count)]


def simulate(charges_fc, element, node_name):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "pairs.sp"
        path.write_text(deck(charges_fc, element, node_name))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return parse_upsets(done.stdout, len(charges_fc))


def bisect(upsets_at, count, highest=HIGHEST_FC, resolution=RESOLUTION_FC):
    """Smallest upsetting charge of each case to within the resolution, all cases in each call.

    upsets_at(charges) returns one flag a case. A case that holds at the highest charge gets None.
    """
    low = [0.0] * count
    high = [highest] * count
    at_top = upsets_at(high)
    if len(at_top) != count:
        raise ValueError("the simulation returned the wrong number of cases")
    while any(high[i] - low[i] > resolution for i in range(count) if at_top[i]):
        middle = [(low[i] + high[i]) / 2 for i in range(count)]
        flags = upsets_at(middle)
        for i in range(count):
            if not at_top[i] or high[i] - low[i] <= resolution:
                continue
            if flags[i]:
                high[i] = middle[i]
            else:
                low[i] = middle[i]
    return [high[i] if at_top[i] else None for i in range(count)]


def table(thresholds, source):
    lines = [
        "Two-node strikes",
        "================",
        "",
        "The table gives the smallest charge on each node that upsets a DICE cell when two of its",
        "nodes are struck together, each pulled toward the other rail by a double-exponential current",
        "(10 ps rise, 200 ps fall), while the cell holds at 1.8 V and 27 C with its wordline low and",
        "its bitlines high. The charge was found by bisection to 5 fC between 0 and",
        f"{HIGHEST_FC:.0f} fC. State 1 holds X0 = X2 = 1. A pair of same-valued nodes lies in different",
        "groups of the element, and the pairs X0 with X1 and X2 with X3 lie within one group.",
        "",
        f"The figures come from ``make strike-pairs`` on {source}, which runs ``scripts/strike_pairs.py``",
        "and writes this table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Nodes",
        "     - State 1",
        "     - State 0",
    ]
    by_case = dict(zip(cases(), thresholds))
    for pair in PAIRS:
        lines.append(f"   * - {pair[0].upper()} and {pair[1].upper()}")
        for state in STATES:
            value = by_case[(pair, state)]
            lines.append(f"     - no upset at {HIGHEST_FC:.0f} fC" if value is None else f"     - {value:.0f} fC")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("element", help="netlist of the element subcircuit")
    parser.add_argument("--node", default="xc{cell}.{node}",
                        help="name of a storage node inside the element, with {cell} and {node}")
    parser.add_argument("--source", default="the schematic element", help="what the element netlist is, for the table")
    parser.add_argument("--out", required=True, help="the reStructuredText table to write")
    args = parser.parse_args()
    element = pathlib.Path(args.element).resolve()
    if not element.is_file():
        print(f"no element netlist at {element}", file=sys.stderr)
        return 1
    thresholds = bisect(lambda charges: simulate(charges, element, args.node), len(cases()))
    pathlib.Path(args.out).write_text(table(thresholds, args.source))
    for ((first, second), state), value in zip(cases(), thresholds):
        print(f"{first}_{second}_s{state}_fc = {'none' if value is None else f'{value:.1f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
