#!/usr/bin/env python3
"""Record the retention current and array rail at tt and ff at two gmin values, on the extracted element."""

import argparse
import math
import pathlib
import re
import sys

import records

GMINS = (1e-15, 1e-12)
CORNERS = ("tt", "ff")
FIGURES = ("current_ua", "vdda_v", "vdda_settle_mv", "periphery_ua")
COMMAND = "make gmin-record"


def bench_name(gmin):
    return f"retention_gmin_{-round(math.log10(gmin))}"


def write_inputs(folder):
    """Decks of the retention bench's first transient with the free rail at each gmin, and a configuration that
    runs them. The free rail is kept because this record reads how far it still had to settle."""
    deck = records.retention_deck()
    decks = {bench_name(gmin): records.variant(deck, {"sweep": 0, "free_rail": 1}, [("gmin=1e-15", f"gmin={gmin:g}")])
             for gmin in GMINS}
    return records.write_benches(folder, "gmin", decks)


def figures(log):
    """The 'name = number' lines of one run, every one of FIGURES required."""
    text = log.read_text() if log.exists() else ""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    values = {name: float(found[name]) for name in FIGURES}
    if values["current_ua"] >= 1000:
        raise SystemExit(f"{log}: the bench failed its current (the rail did not settle or lost the pattern)")
    return values


def table(results):
    lines = [
        "Retention current against gmin",
        "==============================",
        "",
        "The retention bench's first transient with the free rail was run on the extracted element at two",
        f"values of ngspice's gmin, with the rest of the bench unchanged, by ``{COMMAND}``",
        "(``scripts/gmin_record.py``, which writes this file). The current is that of the array and clamp",
        "(VDDAR), and the periphery current is that of VDD through the open periphery switch.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - gmin (S)",
        "     - Array and clamp current (uA)",
        "     - VDDA (V)",
        "     - VDDA still to settle (mV)",
        "     - Periphery current (uA)",
    ]
    for (corner, gmin), values in results.items():
        lines += [f"   * - {corner}", f"     - {gmin:g}", f"     - {values['current_ua']:.4g}",
                  f"     - {values['vdda_v']:.4f}", f"     - {values['vdda_settle_mv']:.3g}",
                  f"     - {values['periphery_ua']:.4g}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/gmin_record", help="folder for decks and runs")
    parser.add_argument("--doc", default="doc/gmin_record.rst")
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    config = write_inputs(work)
    runs = work / "signoff"
    names = [bench_name(gmin) for gmin in GMINS]
    # two runs at a time, because each takes about 4 GB
    records.simulate(config, names, CORNERS, runs, jobs=2)
    results = {}
    for corner in CORNERS:
        for gmin in GMINS:
            results[(corner, gmin)] = figures(runs / "spec" / bench_name(gmin) / corner / "run.log")
    pathlib.Path(args.doc).write_text(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
