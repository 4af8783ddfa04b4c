#!/usr/bin/env python3
"""Run each block's shortest bench once at the corner crossings and write their figures as a table."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/pegrise.toml"

# process corner, temperature, supply
CROSSINGS = [
    ("ss", -40, 1.98, "slow and cold at high supply"),
    ("ss", 85, 1.62, "slow and hot at low supply"),
    ("ff", 85, 1.62, "fast and hot at low supply"),
    ("ff", -40, 1.98, "fast and cold at high supply"),
]

# bench, the blocks it exercises, the figures recorded
BENCHES = [
    ("strike", "DICE array", ["upsets"]),
    ("access", "decoder, timing, precharge, sense amplifier, sequencer and header wake-up",
     ["access_ns", "perr_ns", "split_min_mv", "read_errors"]),
    ("parity_strike", "xor2, read tree and READY gate", ["upset", "perr_detected"]),
    ("write", "write driver", ["flip_fraction", "margin_ns", "write_errors"]),
    ("retention", "sleep header and clamp", ["current_ua", "vdda_v", "limit_v", "margin_v"]),
]


def parse_figures(text, bench):
    """The figures a run of the bench printed in its log, one 'name = number' a line, the last of each name."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"unreadable figure {name} = {value} in bench {bench}") from error
    if not figures:
        raise ValueError(f"bench {bench} printed no figures")
    return figures


def row_verdicts(text):
    """signoff's own lines on the rows it judged in that run."""
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def run(bench, crossing, out):
    corner, temp, vdd, _ = crossing
    folder = out / f"{bench}_{corner}_{temp}_{vdd}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp}", "--at", f"vdd={vdd}",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    logs = list((folder / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{' '.join(command)} left {len(logs)} run logs:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    # a row missed at a crossing is a result to record, and signoff sim then exits 1
    return parse_figures(logs[0].read_text(), bench), row_verdicts(done.stdout)


def table(results):
    lines = [
        "Corner crossings",
        "================",
        "",
        "Each block's shortest bench was run once at the crossings of process, temperature and supply",
        "that the specification's ranges allow beyond its five corners, on the netlists that",
        "``signoff sim`` simulates (the extracted element where it is drawn, schematics elsewhere),",
        "without mismatch. The table was written by ``scripts/crossings.py`` (``make crossings``).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Figures",
        "     - Rows judged by signoff at that crossing",
    ]
    for (bench, blocks, names), crossing, (figures, verdicts) in results:
        corner, temp, vdd, words = crossing
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"bench {bench} printed no {', '.join(missing)}")
        shown = ", ".join(f"{name} = {figures[name]:.4g}" for name in names)
        lines += [f"   * - {bench} ({blocks})", f"     - {corner}, {temp} C, {vdd} V ({words})", f"     - {shown}",
                  f"     - {'; '.join(verdicts) if verdicts else 'none at this corner'}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--doc", default="doc/crossings.rst", help="the table to write")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    jobs = [(entry, crossing) for entry in BENCHES for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, entry[0], crossing, out) for entry, crossing in jobs]
        results = [(entry, crossing, future.result()) for (entry, crossing), future in zip(jobs, futures)]
    pathlib.Path(args.doc).write_text(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
