#!/usr/bin/env python3
"""Ground the small couplings of an extracted element for the macro's benches."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from node_capacitance import number

RAILS = ("vss", "vdda")
THRESHOLD = 0.5e-15

GENERATED = ("* written by scripts/reduce_extraction.py from Magic's extraction: couplings under {:g} fF between "
             "signal nets moved to vss on both nets, parallel capacitors merged")


def reduce(text, threshold=THRESHOLD):
    """The netlist with every coupling under the threshold split onto both nets as capacitance to vss.

    Each net keeps its total capacitance. Capacitors to a rail and couplings at or above the threshold
    stay where they are, one capacitor for each pair of nets.
    """
    lines = []
    merged = defaultdict(float)
    inside = False
    ended = False
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = True
        if inside and first.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"cannot read the capacitor line {line!r}")
            one, other, farads = words[1], words[2], number(words[3])
            if one == other:
                continue
            if one in RAILS or other in RAILS or farads >= threshold:
                merged[tuple(sorted((one, other)))] += farads
            else:
                merged[tuple(sorted((one, "vss")))] += farads
                merged[tuple(sorted((other, "vss")))] += farads
            continue
        if first == ".ends":
            if not merged:
                raise ValueError("the netlist holds no capacitor")
            lines += [f"C{index} {one} {other} {farads:.6g}" for index, ((one, other), farads)
                      in enumerate(sorted(merged.items()))]
            inside = False
            ended = True
        lines.append(line)
    if not ended:
        raise ValueError("the netlist has no .ends")
    return "\n".join([GENERATED.format(threshold * 1e15)] + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = reduce(arguments.netlist.read_text())
    except (OSError, ValueError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
