#!/usr/bin/env python3
"""Input offset of the sense amplifier over fixed-seed mismatch samples at tt, ss and sf."""

import argparse
import math
import pathlib
import re
import resource
import statistics
import subprocess
import sys
import textwrap

import benches

CORNERS = ("tt", "ss", "sf")
SAMPLES = 30
BENCH = "sense_offset"
COMMAND = "make sense-offset"

# The bracket is ten budget sigmas either way, and the search stops at 0.1 mV.
BRACKET = 0.15
RESOLUTION = 1e-4
# The split is applied about the common mode of a 90 mV split with one bitline still at its
# precharge level, where the sense margin is judged.
COMMON_MODE_DROP = 0.045
# 10 kohm against the bitline capacitance restores the kickback far slower than the latch decides,
# so the bitlines float during the decision as they do in a read.
SOURCE_OHMS = 10e3
READY_AT = 1e-9
SAE_AT = 2e-9
# At ss and -40 C a split of about 10 mV takes the latch more than 1.8 ns to resolve, so Q is read
# late to keep slow decisions from biasing the offset.
DECIDED_AT = 7.8e-9
STOP = 8e-9
SAE_DRIVER = "sky130_fd_sc_hd__buf_6"
UNSET = -1e9


def steps(bracket=BRACKET, resolution=RESOLUTION):
    """Halvings of the bracket needed to bring it to the resolution."""
    if bracket <= 0 or resolution <= 0:
        raise ValueError("the bracket and the resolution must be positive")
    return max(0, math.ceil(math.log2(2 * bracket / resolution)))


def decision(split, indent=""):
    """Control lines of one transient at a split, leaving q_high set to 1 or 0 (-1 where q was not read).

    Each tran makes a new plot, so results that cross transients are kept in shell variables.
    """
    lines = [
        f"alterparam split = {split}",
        "reset",
        f"tran 10p {benches.number(STOP)} 0 20p",
        "let half = v(vbench)[0] / 2",
        f"let decided = {UNSET}",
        f"meas tran decided find v(q) at={benches.number(DECIDED_AT)}",
        "set q_high = -1",
        f"if decided > {UNSET / 10}",
        "  set q_high = 0",
        "  if decided > half",
        "    set q_high = 1",
        "  end",
        "end",
    ]
    return [indent + line for line in lines]


def control(bracket=BRACKET, resolution=RESOLUTION):
    """Control lines of the search: q must be low at -bracket and high at +bracket, and the split at
    which it changes is halved down to the resolution within one run, so the sample is kept."""
    return [
        "set offset = 1000",
        f"set low = {-bracket:g}",
        f"set high = {bracket:g}",
        *decision(f"{-bracket:g}"),
        "set low_q = $q_high",
        *decision(f"{bracket:g}"),
        "set high_q = $q_high",
        "if ($low_q = 0) & ($high_q = 1)",
        f"  repeat {steps(bracket, resolution)}",
        "    let middle = ($low + $high) / 2",
        "    set middle = \"$&middle\"",
        *decision("$middle", "    "),
        "    if $q_high = 1",
        "      set high = $middle",
        "    else",
        "      set low = $middle",
        "    end",
        "  end",
        "  let offset = ($low + $high) / 2 * 1e3",
        "  set offset = \"$&offset\"",
        "else",
        f"  echo \"q did not follow a split of {bracket * 1e3:g} mV either way\"",
        "end",
        "echo \"low_q = $low_q\"",
        "echo \"high_q = $high_q\"",
        "echo \"offset_mv = $offset\"",
    ]


def cell_conditions():
    """Checkerboard in the column's sixteen cells, so that none starts at its metastable point."""
    entries = []
    for word in range(benches.WORDS):
        element, cell = divmod(word, 8)
        ones, zeros = (("x0", "x2"), ("x1", "x3")) if word % 2 else (("x1", "x3"), ("x0", "x2"))
        entries += [f"v(xe{element}.xc{cell}_{node})={{vdd}}" for node in ones]
        entries += [f"v(xe{element}.xc{cell}_{node})=0" for node in zeros]
    return [".ic " + " ".join(entries[i:i + 4]) for i in range(0, len(entries), 4)]


def circuit():
    """The column's own blocks with its bitline pair brought out, fed from the supply, and the
    fifteen other columns as loads on the control lines."""
    wordlines = [f"wl{row}" for row in range(benches.WORDS)]
    return [
        "* column, wordlines off, precharge and write driver off",
        benches.wrap("xe0 bl blb " + " ".join(wordlines[:8]) + " vdd 0 element"),
        benches.wrap("xe1 bl blb " + " ".join(wordlines[8:]) + " vdd 0 element"),
        "xpre bl blb pre_b vdd precharge",
        "xwrite 0 vdd 0 0 bl blb vdd 0 write_driver",
        "xsense bl blb sae ready q q_l vdd vdd 0 sense_amp",
        benches.wrap("xloads " + " ".join(wordlines) + " pre_b 0 sae vdd 0 ready vdd vdd vdd 0 column_loads"),
        *[f"c{net} {net} 0 18f" for net in ("pre_b", "sae", "ready")],
        *[f"v{line} {line} 0 0" for line in wordlines],
        "vpre pre_b 0 {vdd}",
        "",
        "* bitline pair, the split about the common mode",
        f".param split=0 common={{vdd-{COMMON_MODE_DROP:g}}}",
        "vbl bl_src 0 {common+split/2}",
        "vblb blb_src 0 {common-split/2}",
        f"rbl bl_src bl {SOURCE_OHMS:g}",
        f"rblb blb_src blb {SOURCE_OHMS:g}",
    ]


def deck():
    stimulus = benches.Stimulus()
    stimulus.start("sae", 0)
    stimulus.set("sae", SAE_AT, 1)
    stimulus.start("ready", 0)
    stimulus.set("ready", READY_AT, 1)
    lines = ["Pegrise sense amplifier input offset, one mismatch sample", ".include ../../spice/slice.spice", "",
             ".option method=gear klu", "", "vsup vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]
    lines += circuit()
    lines += ["", "* SAE and READY through the kit's buffers, 100 ps edges"]
    for pin, cell in (("sae", SAE_DRIVER), ("ready", "sky130_fd_sc_hd__buf_2")):
        lines += [stimulus.pwl(pin), f"xdrv_{pin} {pin}_src 0 0 vbench vbench {pin} {cell}"]
    lines += ["", "* output load", "xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1", "cload_q q 0 20f"]
    lines += ["", *cell_conditions()]
    lines += ["", ".save v(q) v(vbench) v(bl) v(blb) v(sae)", "", ".control", "set num_threads=1", *control(),
              ".endc", ".end", ""]
    return "\n".join(lines)


def offset(text):
    """The offset in mV of one run's log; a run whose search did not bracket the offset fails."""
    found = re.findall(r"(?m)^offset_mv = (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"expected one offset_mv line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"offset_mv is {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) > BRACKET * 1e3:
        raise ValueError(f"offset_mv = {found[0]}: the search did not bracket the offset")
    return value


def corner_offsets(runs, corner, samples=SAMPLES):
    """Offsets of every sample of a corner, from signoff's run folders."""
    folders = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != samples:
        raise ValueError(f"{runs}: {len(folders)} samples at {corner}, not {samples}")
    values = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        try:
            values.append(offset(log.read_text()))
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    return values


def summary(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    return statistics.mean(values), statistics.stdev(values)


def table(results, samples=SAMPLES, cpu_minutes=None):
    paragraphs = [
        "The sense amplifier is an untrimmed StrongARM latch whose offset sigma is budgeted at 15 mV, so the "
        "smallest bitline split at SAE must be at least 90 mV. Its input offset was found for "
        f"{samples} fixed-seed mismatch samples at each corner (seeds 1 to {samples}), each sample one ngspice "
        f"run by ``signoff sim`` with the kit's mismatch models, in ``{COMMAND}`` (``scripts/sense_offset.py``, "
        "which writes this file)" + (f", in {cpu_minutes:.0f} CPU minutes." if cpu_minutes is not None else "."),
        "The bench holds the sense amplifier in the column, between the two extracted elements, the precharge "
        "and the write driver, with the other fifteen columns as loads on SAE and READY. Each bitline is fed "
        f"through {SOURCE_OHMS / 1e3:g} kohm about a common mode {COMMON_MODE_DROP * 1e3:g} mV under the supply, "
        f"which is that of a 90 mV split with one bitline still precharged. SAE rises through a buf_6 at "
        f"{SAE_AT * 1e9:g} ns and Q is read at {DECIDED_AT * 1e9:g} ns. The split (BL less BLB) at which Q "
        f"changes was bisected to {RESOLUTION * 1e3:g} mV from {BRACKET * 1e3:g} mV either way, within one run, "
        "so every step sees the same mismatch draw. A positive offset needs BL higher than BLB by that much to "
        "read a 1. The blocks are schematics and the element is extracted.",
    ]
    lines = ["Sense amplifier offset", "======================", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Mean (mV)",
        "     - Sigma (mV)",
        "     - Largest (mV)",
        "     - Samples",
    ]
    for corner, values in results.items():
        mean, sigma = summary(values)
        largest = max(values, key=abs)
        lines += [f"   * - {corner}", f"     - {mean:.2f}", f"     - {sigma:.2f}", f"     - {largest:.2f}",
                  f"     - {len(values)}"]
    return "\n".join(lines) + "\n"


def write_inputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{BENCH}.sp").write_text(deck())
    config = ['include = "signoff/pegrise.toml"', "", "[[bench]]", f'name = "{BENCH}"',
              f'deck = "{folder / BENCH}.sp"', "minutes = 5", ""]
    path = folder / "sense_offset.toml"
    path.write_text("\n".join(config))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/sense_offset", help="folder for the deck and its runs")
    parser.add_argument("--runs", help="folder for signoff's runs (default: runs under --work)")
    parser.add_argument("--doc", default="doc/sense_offset.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    if len(work.parts) != 2 or work.is_absolute():
        raise SystemExit("--work must be a folder two levels under the project's root")
    config = write_inputs(work)
    runs = pathlib.Path(args.runs) if args.runs else work / "signoff"
    done = subprocess.run(["signoff", "sim", str(config), BENCH, "--corner", args.corners,
                           "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(runs)])
    if done.returncode != 0:
        return done.returncode
    results = {}
    for corner in args.corners.split(","):
        results[corner] = corner_offsets(runs / "spec" / BENCH, corner, args.samples)
        mean, sigma = summary(results[corner])
        print(f"{corner}: mean {mean:.3f} mV, sigma {sigma:.3f} mV over {len(results[corner])} samples")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    pathlib.Path(args.doc).write_text(table(results, args.samples, (used.ru_utime + used.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
