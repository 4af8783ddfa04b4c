#!/usr/bin/env python3
"""Fit the real-number model's read path from block runs at one corner and hold it to the slice read."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import benches  # noqa: E402

CELLS = ["sequencer", "timing", "row_driver", "precharge", "write_driver", "sense_amp", "element",
         "predecoder", "sleep_header", "xor2", "ready_gate", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2",
         "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_6"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
DRIVER = "sky130_fd_sc_hd__buf_2"
EDGE = 100e-12
TIMEOUT = 600
TREE_INPUTS = 17
# control-line wire across the seventeen columns, as in the slice
CONTROL_WIRE = "19f"

# bitline window for the discharge rate, in mV below the precharged level
RATE_FROM_MV = 200.0
RATE_TO_MV = 800.0

PARAMETERS = ["vdd_v", "clock_gate_ns", "clock_buffer_ns", "wlen_ns", "replica_ns", "sae_chain_ns",
              "latch_ns", "output_ns", "wordline_ns", "bitline_lag_ns", "bitline_rate_mv_per_ns", "wlen_width_ns",
              "vdda_clamp_v", "retention_current_ua", "retention_limit_v", "vdda_on_tau_ns", "vdda_retention_tau_ns",
              "vddp_trickle_tau_ns", "vddp_discharge_tau_ns", "vdda_off_v", "vdda_off_tau_ns", "vdda_wake_tau_ns",
              "off_bank_current_ua", "read_tree_ns"]


class BenchError(Exception):
    pass


# netlists

def subckt_names(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def resolve(path, provided, seen=None):
    """SPICE text of a file with its .include lines inlined, less the subcircuits that `provided` names."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise BenchError(f"no file {path}")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and not skipping:
            if len(words) != 2:
                raise BenchError(f"unread include in {path}: {line}")
            lines.append(resolve(path.parent / words[1].strip("\"'"), provided, seen))
        elif keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"unnamed subcircuit in {path}")
            skipping = words[1].lower() in provided
            if not skipping:
                lines.append(line)
        elif keyword == ".ends":
            if not skipping:
                lines.append(line)
            skipping = False
        elif not skipping:
            lines.append(line)
    return "\n".join(lines)


def levels(netlist):
    """The slice's hand-written levels, less what the netlist already holds (the extracted element)."""
    provided = subckt_names(pathlib.Path(netlist).read_text())
    missing = {cell.lower() for cell in CELLS} - provided
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(sorted(missing))}")
    return resolve(ROOT / "spice" / "slice.spice", provided)


# waveforms

def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which the waveform crosses `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise BenchError("a waveform needs equal time and value vectors of two points or more")
    above = values >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g}")
    index = hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, at):
    time = np.asarray(time, dtype=float)
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"time {at:.4g} lies outside the run")
    return float(np.interp(at, time, values))


def discharge(time, bitline, start, precharged):
    """Straight-line fit of a falling bitline: its rate in mV/ns and the time at which the line leaves
    the precharged level, from the two crossings of the fit window."""
    early = crossing(time, bitline, precharged - RATE_FROM_MV / 1e3, False, start)
    late = crossing(time, bitline, precharged - RATE_TO_MV / 1e3, False, start)
    rate = (RATE_TO_MV - RATE_FROM_MV) / ((late - early) * 1e9)
    return rate, early - RATE_FROM_MV / rate * 1e-9


def text_lines(path, kind):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no {kind} {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"empty {kind} {path}")
    return lines


def read_waves(path, names):
    """Columns of an ngspice wrdata file (one scale, vector names on the first line)."""
    lines = text_lines(path, "waveform file")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path} has {len(header)} columns, not {len(names) + 1}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"unread line in {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{path} holds no usable waveform")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return waves


def rename(waves, scale):
    """The sweep's scale under its own name (read_waves calls every scale time)."""
    waves = dict(waves)
    waves[scale] = waves.pop("time")
    return waves


def figures(text, names):
    """Values printed as 'name = number'; each name must appear exactly once with a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {word}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


# decks

class Deck:
    def __init__(self, title, header, netlist):
        self.lines = [title, f".include {header}", f".include {netlist}", ""]
        self.stimulus = benches.Stimulus()
        self.pins = []

    def add(self, *lines):
        self.lines += list(lines)

    def drive(self, pin, changes, start=0, cell=DRIVER):
        """A bench pin from a PWL source through one of the kit's buffers."""
        self.stimulus.start(pin, start)
        for time, level in changes:
            self.stimulus.set(pin, time, level)
        self.pins.append((pin, cell))

    def text(self, stop, saves, waves, ic=(), step_limit=50e-12, options="gear klu"):
        lines = list(self.lines)
        lines += ["", "* bench drivers, 100 ps edges through the kit's buffer", "vbench vbench 0 {vdd}"]
        for pin, cell in self.pins:
            lines.append(self.stimulus.pwl(pin))
            lines.append(f"xdrv_{pin} {pin}_src 0 0 vbench vbench {pin} {cell}")
        lines += list(ic)
        lines += ["", f".option method={options}", benches.wrap(".save " + " ".join(saves)), "",
                  ".control", "set num_threads=1",
                  f"tran 10p {benches.number(stop)} 0 {benches.number(step_limit)}",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  benches.wrap(f"wrdata {waves} " + " ".join(saves)), ".endc", ".end", ""]
        return "\n".join(lines)


CLOCK_PERIOD = 10e-9
CLOCK_EDGES = 8


def clock_deck(header, netlist):
    """The sequencer's clock gate, woken at 100 MHz, with the timing block's clock buffer as load."""
    deck = Deck("Pegrise model bench, clock gate", header, netlist)
    deck.add("vsup vdd 0 {vdd}",
             benches.wrap("xseq clk pd vdd vdd rst_n ready clki trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 "
                          "per_b2 per_b3 wl_clamp vdd 0 sequencer"),
             "xtim clk clki we lat lat_b wlen pre_b we_i sae vdd 0 timing")
    edges = [CLOCK_PERIOD * (index + 1) for index in range(CLOCK_EDGES)]
    deck.drive("clk", [change for edge in edges for change in ((edge, 1), (edge + CLOCK_PERIOD / 2, 0))])
    deck.drive("rst_n", [(CLOCK_PERIOD / 2, 1)])
    deck.drive("pd", [])
    deck.drive("we", [])
    saves = ["v(clk)", "v(clki)"]
    return deck.text(edges[-1] + CLOCK_PERIOD / 2, saves, "clock.txt"), edges


def measure_clock(waves, edges, vdd):
    """Clock pin to internal clock on the last edge; the gate must stay shut until READY is up."""
    half = vdd / 2
    first = crossing(waves["time"], waves["clki"], half, True)
    if first < edges[5]:
        raise BenchError(f"the internal clock ran at {first * 1e9:.2f} ns, before READY")
    pin = crossing(waves["time"], waves["clk"], half, True, edges[-1] - 1e-9)
    gated = crossing(waves["time"], waves["clki"], half, True, pin)
    return {"clock_gate_ns": (gated - pin) * 1e9}


TIMING_EDGES = (10e-9, 30e-9)


def timing_deck(header, netlist):
    """The timing block on a read, loaded by the sixteen row drivers and one column's periphery."""
    deck = Deck("Pegrise model bench, timing", header, netlist)
    deck.add(levels(netlist), "", "vsup vdd 0 {vdd}",
             "xtim clk clki we lat lat_b wlen pre_b we_i sae vdd 0 timing", "",
             "* the row drivers, none selected, on the decoder's wire")
    deck.add(*[f"xrow{row} 0 0 wlen wl{row} 0 vdd 0 row_driver" for row in range(16)], "cwlen wlen 0 8f")
    deck.add("", "* one column's periphery, the other sixteen columns and the control wires",
             "xpre bl blb pre_b vdd precharge",
             "xwrite 0 lat lat_b we_i bl blb vdd 0 write_driver",
             "xsense bl blb sae ready q q_l vdd vdd 0 sense_amp",
             benches.wrap("xloads " + " ".join(f"wl{row}" for row in range(16))
                          + " pre_b we_i sae lat lat_b ready vdd vdd vdd vdd 0 column_loads"),
             *[f"c{net} {net} 0 {CONTROL_WIRE}" for net in ("pre_b", "we_i", "sae", "lat", "lat_b", "ready")],
             "xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1", "cload_q q 0 20f")
    clock = [change for edge in TIMING_EDGES for change in ((edge, 1), (edge + 10e-9, 0))]
    deck.drive("clk", clock)
    deck.drive("clki", clock)
    deck.drive("we", [])
    deck.drive("ready", [], start=1)
    saves = ["v(clki)", "v(xtim.ck)", "v(wlen)", "v(xtim.rep_wl)", "v(sae)", "v(pre_b)"]
    return deck.text(TIMING_EDGES[-1] + 12e-9, saves, "timing.txt")


def measure_timing(waves, vdd):
    """Internal clock to SAE on the second read, stage by stage, and the pulse widths around it."""
    half = vdd / 2
    time = waves["time"]
    start = TIMING_EDGES[-1] - 1e-9
    clki = crossing(time, waves["clki"], half, True, start)
    ck = crossing(time, waves["ck"], half, True, clki)
    wlen = crossing(time, waves["wlen"], half, True, ck)
    replica = crossing(time, waves["rep_wl"], half, True, wlen)
    sae = crossing(time, waves["sae"], half, True, replica)
    wlen_end = crossing(time, waves["wlen"], half, False, wlen)
    sae_end = crossing(time, waves["sae"], half, False, sae)
    pre_rise = crossing(time, waves["pre_b"], half, True, start)
    pre_fall = crossing(time, waves["pre_b"], half, False, pre_rise)
    return {
        "clock_buffer_ns": (ck - clki) * 1e9,
        "wlen_ns": (wlen - ck) * 1e9,
        "replica_ns": (replica - wlen) * 1e9,
        "sae_chain_ns": (sae - replica) * 1e9,
        "wlen_width_ns": (wlen_end - wlen) * 1e9,
        "sae_width_ns": (sae_end - sae) * 1e9,
        "precharge_off_ns": (pre_rise - wlen) * 1e9,
        "precharge_on_ns": (pre_fall - wlen_end) * 1e9,
    }


COLUMN_EDGES = (10e-9, 30e-9)

# The timing block drives these lines through inverters of 5/2.5, 8/2.5 and 6/3 um, so the bench
# buffers that stand in for it are the kit's of about that strength. With buf_2 on SAE the latch
# delay came out 0.1 ns high and the model's access 6.5% over the slice's at tt.
WLEN_DRIVER = "sky130_fd_sc_hd__buf_4"
PRECHARGE_DRIVER = "sky130_fd_sc_hd__buf_6"
SAE_DRIVER = "sky130_fd_sc_hd__buf_6"
READ_WORDS = (0, 1)


def cell_ic(word, value, column="xcol", level="{vdd}"):
    element, cell = divmod(word, 8)
    high, low = (("x0", "x2"), ("x1", "x3")) if value else (("x1", "x3"), ("x0", "x2"))
    return " ".join([f"v({column}.xe{element}.xc{cell}_{node})={level}" for node in high]
                    + [f"v({column}.xe{element}.xc{cell}_{node})=0" for node in low])


def column_deck(header, netlist, timing, shift_ns=0.0):
    """Row driver into its wordline and the column, reading a 1 from word 0 and a 0 from word 1.

    WLEN, PRE_B and SAE come from bench buffers at the offsets that the timing run measured, so the
    sense amplifier sees the split that the column develops by then. `shift_ns` moves SAE to make up
    for the unequal delays of the buffers.
    """
    deck = Deck("Pegrise model bench, row driver and column", header, netlist)
    deck.add(levels(netlist), "", "vsup vdd 0 {vdd}", "",
             "* row drivers of words 0 and 1, the other fourteen unselected on the same wlen",
             "xrow0 pl0 ph0 wlen wl0 0 vdd 0 row_driver",
             "xrow1 pl1 ph0 wlen wl1 0 vdd 0 row_driver",
             *[f"xrow{row} 0 0 wlen wl{row} 0 vdd 0 row_driver" for row in range(2, 16)],
             "cwlen wlen 0 8f", "",
             "* the full column on the read tree's first input, and the other sixteen as loads",
             benches.wrap("xcol " + " ".join(f"wl{row}" for row in range(16))
                          + " pre_b we_i sae 0 vdd 0 q q_l ready vdd vdd vdd vdd 0 column"),
             benches.wrap("xloads " + " ".join(f"wl{row}" for row in range(16))
                          + " pre_b we_i sae 0 vdd ready vdd vdd vdd vdd 0 column_loads"),
             benches.wrap("xtree q_l " + " ".join(["0"] * (TREE_INPUTS - 1)) + " ready perr vdd vdd 0 read_tree"),
             *[f"c{net} {net} 0 {CONTROL_WIRE}" for net in ("pre_b", "we_i", "sae", "ready")],
             "xload_q q 0 0 vbench vbench q_out sky130_fd_sc_hd__buf_1", "cload_q q 0 20f",
             "xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1", "cload_perr perr 0 20f")
    wlen, pre, sae = [], [], []
    sae_at = timing["replica_ns"] + timing["sae_chain_ns"] + shift_ns
    for edge in COLUMN_EDGES:
        wlen += [(edge, 1), (edge + timing["wlen_width_ns"] * 1e-9, 0)]
        pre += [(edge + timing["precharge_off_ns"] * 1e-9, 1),
                (edge + (timing["wlen_width_ns"] + timing["precharge_on_ns"]) * 1e-9, 0)]
        sae += [(edge + sae_at * 1e-9, 1), (edge + (sae_at + timing["sae_width_ns"]) * 1e-9, 0)]
    deck.drive("wlen", wlen, cell=WLEN_DRIVER)
    deck.drive("pre_b", pre, cell=PRECHARGE_DRIVER)
    deck.drive("sae", sae, cell=SAE_DRIVER)
    deck.drive("we_i", [])
    deck.drive("ph0", [], start=1)
    deck.drive("pl0", [(COLUMN_EDGES[0] + 8e-9, 0)], start=1)
    deck.drive("pl1", [(COLUMN_EDGES[0] + 8e-9, 1)])
    # the set-reset latch is cleared while READY is low, so q starts low for the read of a 1
    deck.drive("ready", [(2e-9, 1)])
    ic = ["", "* word 0 holds 1, every other word 0",
          *[f".ic {cell_ic(word, word == 0)}" for word in range(16)]]
    saves = ["v(wlen)", "v(wl0)", "v(wl1)", "v(xcol.bl)", "v(xcol.blb)", "v(sae)", "v(q_l)", "v(q)"]
    return deck.text(COLUMN_EDGES[-1] + 12e-9, saves, "column.txt", ic)


COLUMN_NODES = ["wlen", "wl0", "wl1", "bl", "blb", "sae", "q_l", "q"]
SAE_ATTEMPTS = 3
SAE_TOLERANCE_NS = 0.01


def measure_column(waves, vdd):
    """Wordline, bitline and sense path of both reads; the model takes the worse of each."""
    half = vdd / 2
    time = waves["time"]
    reads = []
    for edge, word, value in zip(COLUMN_EDGES, READ_WORDS, (1, 0)):
        start = edge - 1e-9
        wlen = crossing(time, waves["wlen"], half, True, start)
        wordline = crossing(time, waves[f"wl{word}"], half, True, wlen)
        falling = waves["blb"] if value else waves["bl"]
        precharged = value_at(time, falling, wlen)
        rate, leaves = discharge(time, falling, wlen, precharged)
        sae = crossing(time, waves["sae"], half, True, wlen)
        split = abs(value_at(time, waves["bl"], sae) - value_at(time, waves["blb"], sae)) * 1e3
        latch = crossing(time, waves["q_l"], half, bool(value), sae)
        out = crossing(time, waves["q"], half, bool(value), latch)
        reads.append({"wordline_ns": (wordline - wlen) * 1e9, "bitline_lag_ns": (leaves - wordline) * 1e9,
                      "bitline_rate_mv_per_ns": rate, "latch_ns": (latch - sae) * 1e9,
                      "output_ns": (out - latch) * 1e9, "column_split_mv": split, "sae_ns": (sae - wlen) * 1e9})
    return worst_read(reads)


def worst_read(reads):
    """Slowest wordline, latch and output, latest and slowest bitline and smallest split over the reads."""
    if not reads:
        raise BenchError("no read to fit")
    return {
        "wordline_ns": max(read["wordline_ns"] for read in reads),
        "bitline_lag_ns": max(read["bitline_lag_ns"] for read in reads),
        "sae_ns": sum(read["sae_ns"] for read in reads) / len(reads),
        "bitline_rate_mv_per_ns": min(read["bitline_rate_mv_per_ns"] for read in reads),
        "latch_ns": max(read["latch_ns"] for read in reads),
        "output_ns": max(read["output_ns"] for read in reads),
        "column_split_mv": min(read["column_split_mv"] for read in reads),
    }


# power-down: the array rail settles where the clamp's current equals the array's leakage
ARRAY_COLUMNS = 17
RETENTION_STEP_V = 0.01
RETENTION_NODES = [f"xcol.xe{element}.xc{cell}_x{node}" for element in (0, 1) for cell in range(8)
                   for node in range(4)]


def retained(word):
    """The retained pattern of the power-down deck: a checkerboard down the column."""
    return word % 2


def retention_deck(header, netlist, vdd):
    """The sleep header in power-down with both banks kept and one column on a common forced array
    rail, swept down from VDD.

    Zero-volt sources split the rail's current into both clamps' output and the column's leakage; the
    column's periphery sits on a discharged VDDP with its control lines low, as in power-down, and
    its cells start from the retained pattern, which the sweep carries down from point to point.
    """
    nodesets = []
    for word in range(16):
        element, cell = divmod(word, 8)
        high, low = ((0, 2), (1, 3)) if retained(word) else ((1, 3), (0, 2))
        nodesets.append(".nodeset " + " ".join(
            [f"v(xcol.xe{element}.xc{cell}_x{node})={{vdd}}" for node in high]
            + [f"v(xcol.xe{element}.xc{cell}_x{node})=0" for node in low]))
    saves = ["i(vclamp)", "i(vcolumn)", "i(vsupa)"] + [f"v({node})" for node in RETENTION_NODES]
    return "\n".join([
        "Pegrise model bench, power-down rail", f".include {header}", f".include {netlist}",
        levels(netlist), "",
        "vsup vdd 0 {vdd}", "vsupa vddar 0 {vdd}",
        "* the array rail, forced and swept; vclamp and vcolumn read the two currents",
        "vrail rail 0 {vdd}", "vclamp rail vdda_hdr 0", "vcolumn rail vdda_col 0",
        "* every switch segment off and both clamps on, the two bank rails joined",
        "xhdr vdd vddar vdda_hdr vdda_hdr vddp vdd vdd 0 0 vdd vdd vdd vdd 0 sleep_header",
        "* one column in power-down: wordlines clamped low, periphery rail discharged",
        "vperiphery vddp_col 0 0",
        benches.wrap("xcol " + " ".join(["0"] * 16) + " 0 0 0 0 0 0 0 q_l 0 vdda_col vdda_col vddp_col vdd 0 column"),
        "", "* the retained pattern", *nodesets, "",
        "* gmin of 1e-12 S across the cells' junctions would outweigh their leakage (gmin record)",
        ".option method=gear klu gmin=1e-15",
        ".control", "set num_threads=1",
        # down to one step above ground, where no pattern can be told apart
        f"dc vrail {benches.number(vdd)} {benches.number(RETENTION_STEP_V)} {benches.number(-RETENTION_STEP_V)}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        benches.wrap("wrdata retention.txt " + " ".join(saves)), ".endc", ".end", ""])


def holds(waves, index):
    """Whether every cell at sweep point `index` keeps its pattern with half the rail across each pair."""
    rail = waves["rail"][index]
    for word in range(16):
        element, cell = divmod(word, 8)
        node = [waves[f"xcol.xe{element}.xc{cell}_x{n}"][index] for n in range(4)]
        sign = 1 if retained(word) else -1
        if min(sign * (node[0] - node[1]), sign * (node[2] - node[3])) <= rail / 2:
            return False
    return True


def measure_retention(waves, columns=ARRAY_COLUMNS):
    """Settled rail, supply current there and retention limit from the power-down sweep.

    The clamp's output current rises and the array's leakage (the column's times `columns`) falls as
    the rail is lowered, so the rail settles at their crossing, read by linear interpolation between
    the sweep points. The limit is the lowest point of the sweep from which every cell still holds.
    """
    rail = np.asarray(waves["rail"], dtype=float)
    if rail.size < 3 or np.any(np.diff(rail) >= 0):
        raise BenchError("the power-down sweep must fall through three points or more")
    clamp = -np.asarray(waves["clamp"], dtype=float)
    leakage = columns * np.asarray(waves["column"], dtype=float)
    surplus = clamp - leakage
    above = np.nonzero((surplus[:-1] < 0) & (surplus[1:] >= 0))[0]
    if above.size == 0:
        raise BenchError("the clamp's current never met the array's leakage in the sweep")
    index = above[0]
    share = -surplus[index] / (surplus[index + 1] - surplus[index])
    settled = rail[index] + share * (rail[index + 1] - rail[index])
    supply = -np.asarray(waves["supply"], dtype=float)
    current = supply[index] + share * (supply[index + 1] - supply[index])
    if not holds(waves, index) or not holds(waves, index + 1):
        raise BenchError(f"the pattern is lost at the settled rail of {settled:.3f} V")
    held = [point for point in range(rail.size) if holds(waves, point)]
    lowest = held[-1]
    if held != list(range(lowest + 1)):
        raise BenchError("the pattern comes back lower in the sweep after it was lost")
    if lowest == rail.size - 1:
        raise BenchError("no cell was lost down to the end of the sweep, so no limit was found")
    return {"vdda_clamp_v": float(settled), "retention_current_ua": float(current) * 1e6,
            "retention_limit_v": float(rail[lowest])}


# rail time constants
# Each is the time from its gate's edge until the rail has covered 1 - 1/e of its step, which is the
# time constant of a true exponential. The rails are not exponential (a switch in saturation charges
# its rail at a near-constant current), so the model meets the circuit at that point of the step.
SETTLED_SHARE = 1.0 - math.exp(-1.0)
MIN_STEP_V = 0.05
MIN_STEP_POINTS = 4


def checked_wave(time, values, points):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < points:
        raise BenchError(f"a waveform needs equal time and value vectors of {points} points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise BenchError("the waveform holds unread values or a time that does not increase")
    return time, values


def time_constant(time, values, at, final, before=None):
    """Time from `at` until the waveform has covered SETTLED_SHARE of its step toward `final`."""
    time, values = checked_wave(time, values, MIN_STEP_POINTS)
    initial = value_at(time, values, at)
    step = final - initial
    if abs(step) < MIN_STEP_V:
        raise BenchError(f"no step from {initial:.4g} V toward {final:.4g} V after {at:.4g} s")
    reached = crossing(time, values, initial + SETTLED_SHARE * step, step > 0, at)
    if before is not None and reached > before:
        raise BenchError(f"the step from {at:.4g} s was cut off at {before:.4g} s before it settled")
    points = np.count_nonzero((time > at) & (time <= reached))
    if points < MIN_STEP_POINTS:
        raise BenchError(f"the step from {at:.4g} s is resolved by only {points} points")
    return reached - at


def slowest(constants):
    if not constants:
        raise BenchError("no step to fit")
    return max(constants)


# A level read at the end of a transient is taken as settled when the exponential through three equally
# spaced samples of the last 40% of the run has less than 5 mV still to go, as the retention bench reads
# its free rail. Steps this small in sum are solver noise, whose ratio means nothing.
SETTLE_SAMPLES = (0.6, 0.8, 1.0)
SETTLE_TOLERANCE_V = 0.005
SETTLE_NOISE_V = 0.0005


def settled_level(time, values, at):
    """The waveform's last value, once it has settled after `at`."""
    time, values = checked_wave(time, values, MIN_STEP_POINTS)
    end = time[-1]
    if not time[0] <= at < end:
        raise BenchError(f"the settling from {at:.4g} s lies outside the run")
    window = [at + share * (end - at) for share in SETTLE_SAMPLES]
    points = np.count_nonzero(time >= window[0])
    if points < MIN_STEP_POINTS:
        raise BenchError(f"the settling is resolved by only {points} points")
    samples = [value_at(time, values, sample) for sample in window]
    first, last = samples[1] - samples[0], samples[2] - samples[1]
    if abs(first) + abs(last) < SETTLE_NOISE_V:
        return samples[-1]
    if first * last <= 0 or abs(last) >= abs(first):
        raise BenchError(f"the level is not approaching a settled value (steps of {first * 1e3:.3g} "
                         f"and {last * 1e3:.3g} mV)")
    ratio = last / first
    still = last * ratio / (1 - ratio)
    if abs(still) >= SETTLE_TOLERANCE_V:
        raise BenchError(f"the level at {samples[-1]:.4g} V still had {still * 1e3:.3g} mV to settle")
    return samples[-1]


def column_copies(rail, column_rail, source):
    """A column on `rail` through a zero-volt source, whose current an f source draws again for the
    other columns, so the whole array loads the rail at the cost of one."""
    return [f"v{source} {rail} {column_rail} 0", f"f{source} {rail} 0 v{source} {ARRAY_COLUMNS - 1}"]


# The sequencer drives the switch gates from size-1 flops, so buf_1 stands in for them. The wake-up
# runs at 50 MHz: the trickle segments close with the first periphery segment, the main array
# switches with the second, and one more periphery segment closes on each later edge.
HEADER_DRIVER = "sky130_fd_sc_hd__buf_1"
WAKE_AT = 2e-9
SEGMENT_PERIOD = 20e-9
POWER_DOWN_AT = WAKE_AT + 4 * SEGMENT_PERIOD
RAILS_STOP = POWER_DOWN_AT + 2e-6
RAILS_NODES = ["trickle_b", "arr_b", "per_b0", "per_b1", "vdda0", "vdda1", "vddp"]


def rails_deck(header, netlist, clamp):
    """The sleep header waking both array rails and VDDP and powering them down, loaded by the array
    and the periphery.

    Bank 0 was kept, so its rail starts at the clamp level with its cells at the retained pattern.
    Bank 1 was off, so its rail starts at ground and its clamp is cut until the trickle closes. VDDP
    starts discharged. Every switch opens at once on power-down, as the sequencer opens them.
    """
    wordlines = " ".join(f"wl{row}" for row in range(16))
    deck = Deck("Pegrise model bench, switched rails", header, netlist)
    deck.add(levels(netlist), "", "vsup vdd 0 {vdd}", "vsupa vddar 0 {vdd}",
             benches.wrap("xhdr vdd vddar vdda0 vdda1 vddp trickle_b arr_b 0 clamp_b1 per_b0 per_b1 per_b2 per_b3 0 "
                          "sleep_header"), "",
             "* idle periphery with the wordlines clamped",
             "xtim 0 0 0 lat lat_b wlen pre_b we_i sae vddp 0 timing",
             benches.wrap(f"xdec 0 0 0 0 lat lat_b wlen wl_clamp {wordlines} vddp 0 decoder"), "",
             "* the array and the periphery of every column, and the parity trees",
             *column_copies("vdda0", "vdda0_col", "column_a0"), *column_copies("vdda1", "vdda1_col", "column_a1"),
             *column_copies("vddp", "vddp_col", "column_p"),
             benches.wrap(f"xcol {wordlines} pre_b we_i sae lat lat_b 0 q q_l 0 vdda0_col vdda1_col vddp_col vdd 0 "
                          "column"),
             benches.wrap(f"xloads {wordlines} pre_b we_i sae lat lat_b 0 vdda0 vdda1 vddp vdd 0 column_loads"),
             *[f"c{net} {net} 0 {CONTROL_WIRE}" for net in ("pre_b", "we_i", "sae", "lat", "lat_b")],
             benches.wrap("xwtree " + " ".join(["0"] * (TREE_INPUTS - 1)) + " parity vddp 0 write_tree"),
             benches.wrap("xrtree " + " ".join(["0"] * TREE_INPUTS) + " 0 perr vddp vdd 0 read_tree"))
    deck.drive("trickle_b", [(WAKE_AT, 0), (POWER_DOWN_AT, 1)], start=1, cell=HEADER_DRIVER)
    deck.drive("arr_b", [(WAKE_AT + SEGMENT_PERIOD, 0), (POWER_DOWN_AT, 1)], start=1, cell=HEADER_DRIVER)
    deck.drive("clamp_b1", [(WAKE_AT, 0)], start=1, cell=HEADER_DRIVER)
    for segment in range(4):
        closes = WAKE_AT + segment * SEGMENT_PERIOD
        deck.drive(f"per_b{segment}", [(closes, 0), (POWER_DOWN_AT, 1)], start=1, cell=HEADER_DRIVER)
    deck.drive("wl_clamp", [], start=1)
    level = benches.number(clamp)
    ic = ["", "* bank 0 at its retained pattern on the clamped rail, bank 1 discharged",
          f".ic v(vdda0)={level} v(vdda1)=0",
          *[f".ic {cell_ic(word, retained(word), level=level)}" for word in range(8)]]
    saves = [f"v({node})" for node in RAILS_NODES]
    return deck.text(RAILS_STOP, saves, "rails.txt", ic, step_limit=5e-9)


def measure_rails(waves, vdd):
    """Both array rails from the trickle gate's edge, VDDP through the trickle alone, and VDDP through
    the discharge device.

    The kept rail is timed from the trickle's edge as well as the off one, because the trickle alone
    may carry it most of the way before the main switch closes a period later.
    """
    half = vdd / 2
    time = waves["time"]
    trickle = crossing(time, waves["trickle_b"], half, False)
    closed = crossing(time, waves["arr_b"], half, False)
    if closed <= trickle:
        raise BenchError("the main array switches closed before their trickle segments")
    down = crossing(time, waves["arr_b"], half, True, closed)
    periphery = crossing(time, waves["per_b0"], half, False)
    segment = crossing(time, waves["per_b1"], half, False, periphery)
    opened = crossing(time, waves["per_b0"], half, True, periphery)
    return {"vdda_on_tau_ns": time_constant(time, waves["vdda0"], trickle, vdd, before=down) * 1e9,
            "vdda_wake_tau_ns": time_constant(time, waves["vdda1"], trickle, vdd, before=down) * 1e9,
            "vddp_trickle_tau_ns": time_constant(time, waves["vddp"], periphery, vdd, before=segment) * 1e9,
            "vddp_discharge_tau_ns": time_constant(time, waves["vddp"], opened, 0.0) * 1e9}


# In this deck at ss (schematic header, extracted element) an off bank's rail still fell by 0.2 V/s
# after 2 s and settled after about 14 s, so the run is long. The time points follow the rails'
# motion, so at tt a run of 20 s took the same 5 CPU seconds as one of 2 s.
CLAMP_STOP = 20.0
CLAMP_NODES = ["arr_b", "vddar_rise", "vdda0_fall", "vdda1_fall", "vdda0_rise", "vdda1_rise"]
CLAMP_NAMES = CLAMP_NODES + ["off_current"]


def clamp_deck(header, netlist):
    """Both array rails settling in power-down, in two copies of the sleep header with the array.

    In the falling copy every switch opens on rails at VDD with bank 0 kept and bank 1's clamp cut,
    so bank 0 falls onto the clamp and bank 1 to where the leakage of its open switches meets its
    own, and voff reads what the header delivers into bank 1. In the rising copy both banks are kept
    and VDDAR is switched on with the switches open and the array discharged.
    """
    deck = Deck("Pegrise model bench, array rails in power-down", header, netlist)
    deck.add(levels(netlist), "", "vsup vdd 0 {vdd}", "vsupa_fall vddar_fall 0 {vdd}",
             f"vsupa_rise vddar_rise 0 pwl(0 0 {benches.number(WAKE_AT)} 0 "
             f"{benches.number(WAKE_AT + EDGE)} {{vdd}})")
    copies = {"fall": ("falling", "trickle_b arr_b 0 clamp_b1"), "rise": ("rising", "vdd vdd 0 0")}
    for copy, (comment, gates) in copies.items():
        rail1 = "off_fall" if copy == "fall" else f"vdda1_{copy}"
        deck.add("", f"* {comment} rails, the periphery discharged",
                 benches.wrap(f"xhdr_{copy} vdd vddar_{copy} vdda0_{copy} {rail1} vddp_{copy} {gates} "
                              "vdd vdd vdd vdd 0 sleep_header"),
                 *(["voff off_fall vdda1_fall 0"] if copy == "fall" else []),
                 *column_copies(f"vdda0_{copy}", f"vdda0_col_{copy}", f"column0_{copy}"),
                 *column_copies(f"vdda1_{copy}", f"vdda1_col_{copy}", f"column1_{copy}"),
                 benches.wrap(f"xcol_{copy} " + " ".join(["0"] * 25)
                              + f" vdda0_col_{copy} vdda1_col_{copy} 0 vdd 0 column"))
    for gate in ("trickle_b", "arr_b", "clamp_b1"):
        deck.drive(gate, [(WAKE_AT, 1)], cell=HEADER_DRIVER)
    ic = ["", "* the retained pattern on the falling rails",
          *[f".ic {cell_ic(word, retained(word), 'xcol_fall')}" for word in range(16)]]
    saves = [f"v({node})" for node in CLAMP_NODES] + ["i(voff)"]
    # gmin of 1e-12 S across the cells' junctions would outweigh their leakage (gmin record)
    return deck.text(CLAMP_STOP, saves, "clamp.txt", ic, step_limit=CLAMP_STOP / 200,
                     options="gear klu gmin=1e-15")


def measure_clamp(waves, vdd, clamp):
    """The slowest kept rail onto the clamp level, falling from VDD or rising from ground, and the off
    bank's settled rail, its fall from VDD and the current delivered into it there."""
    half = vdd / 2
    time = waves["time"]
    opened = crossing(time, waves["arr_b"], half, True)
    powered = crossing(time, waves["vddar_rise"], half, True)
    kept = [time_constant(time, waves["vdda0_fall"], opened, clamp),
            *[time_constant(time, waves[f"vdda{bank}_rise"], powered, clamp) for bank in (0, 1)]]
    off = settled_level(time, waves["vdda1_fall"], opened)
    current = float(np.asarray(waves["off_current"], dtype=float)[-1])
    if not current > 0:
        raise BenchError(f"the header delivered {current:.4g} A into the off bank at its settled rail")
    return {"vdda_retention_tau_ns": 1e9 * slowest(kept),
            "vdda_off_v": off,
            "vdda_off_tau_ns": 1e9 * time_constant(time, waves["vdda1_fall"], opened, off),
            "off_bank_current_ua": current * 1e6}


# read tree
TREE_EDGES = ((5e-9, 1), (15e-9, 0), (25e-9, 1), (35e-9, 0))
TREE_STOP = 45e-9
TREE_NODES = ["in0", "perr"]


def read_tree_deck(header, netlist):
    """The read tree from its first input to PERR through the READY gate, loaded as the access bench loads it."""
    text = levels(netlist)
    if "read_tree" not in subckt_names(text):
        raise BenchError("the slice's levels hold no read_tree")
    held = " ".join(["0"] * (TREE_INPUTS - 1))
    deck = Deck("Pegrise model bench, read tree", header, netlist)
    deck.add(text, "", "vsup vdd 0 {vdd}",
             f"xtree in0 {held} ready perr vdd vdd 0 read_tree",
             "xload_perr perr 0 0 vbench vbench perr_out sky130_fd_sc_hd__buf_1", "cload_perr perr 0 20f")
    deck.drive("in0", list(TREE_EDGES))
    deck.drive("ready", [], start=1)
    saves = [f"v({node})" for node in TREE_NODES]
    return deck.text(TREE_STOP, saves, "read_tree.txt")


def measure_read_tree(waves, vdd):
    """Input 0 to PERR on the second rise and fall, each before the next input edge; the model takes
    the slower."""
    half = vdd / 2
    time = waves["time"]
    delays = []
    for (at, level), following in zip(TREE_EDGES[2:], list(TREE_EDGES[3:]) + [(TREE_STOP, None)]):
        start = crossing(time, waves["in0"], half, bool(level), at - 1e-9)
        out = crossing(time, waves["perr"], half, bool(level), start)
        if out > following[0]:
            raise BenchError(f"PERR did not follow input 0 before {following[0]:.4g} s")
        delays.append((out - start) * 1e9)
    return {"read_tree_ns": slowest(delays)}


def slice_deck(header, netlist, deck=ROOT / "benches" / "access.sp"):
    """The committed access deck, with the slice replaced by the project's levels below the signoff
    netlist and its other includes inlined, so that it runs from the bench's own folder."""
    deck = pathlib.Path(deck)
    lines = text_lines(deck, "access deck")
    provided = subckt_names(pathlib.Path(netlist).read_text())
    slice_level = (ROOT / "spice" / "slice.spice").resolve()
    out, found = [lines[0], f".include {header}", f".include {netlist}"], False
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].lower() != ".include":
            out.append(line)
            continue
        if len(words) != 2:
            raise BenchError(f"unread include in {deck}: {line}")
        path = (deck.parent / words[1].strip("\"'")).resolve()
        if path == slice_level:
            out.append(levels(netlist))
            found = True
        else:
            out.append(resolve(path, provided))
    if not found:
        raise BenchError("the access deck does not include the slice")
    return "\n".join(out) + "\n"


SLICE_FIGURES = ["access_ns", "split_min_mv", "read_errors", "perr_ns", "perr_errors"]
FAILED_NS = 1000.0


def slice_figures(output):
    """The slice read's printed figures; a read error or a time the deck could not take voids the run."""
    found = figures(output, SLICE_FIGURES)
    for name in ("read_errors", "perr_errors"):
        if found[name] != 0:
            raise BenchError(f"the slice read failed ({name} = {found[name]:g})")
    for name in ("access_ns", "perr_ns"):
        if found[name] >= FAILED_NS or found[name] <= 0:
            raise BenchError(f"the slice read gave no time for {name} ({found[name]:g})")
    return found


# model

def params_text(parameters, corner):
    lines = [f"// generated by scripts/model_bench.py from its block runs at {corner} "
             "(make model-params copies the tt run's file into model/)"]
    for name in PARAMETERS:
        if name not in parameters:
            raise BenchError(f"no fitted value of {name}")
        lines.append(f"parameter real {name} = {parameters[name]:.6g};")
    return "\n".join(lines) + "\n"


MODEL_FIGURES = ["model_access_ns", "model_perr_ns", "model_split_mv", "model_read_errors", "model_perr_errors"]


def run_model(params, workdir, model=ROOT / "model" / "pegrise.sv"):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    verilog = pathlib.Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [ROOT / "model/read_tb.sv", pathlib.Path(model), ROOT / "rtl/sequencer.sv",
               verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"no file {source}")
    image = pathlib.Path(workdir) / "read_tb.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", f"-DPEGRISE_PARAMS=\"{params}\"",
               "-I", str(ROOT / "model"), "-o", str(image), *map(str, sources)]
    run(command, workdir, "iverilog")
    output = run(["vvp", "-n", str(image)], workdir, "vvp")
    return figures(output, MODEL_FIGURES)


CPU = {}


def print_cpu():
    print("CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU.items()), file=sys.stderr)


def run(command, workdir, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{name} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {TIMEOUT} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    CPU[name] = CPU.get(name, 0.0) + spent
    (pathlib.Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} failed with exit code {result.returncode}: {result.stderr.strip()[-500:]}")
    return result.stdout


def spice(name, text, workdir):
    """Run one deck in batch mode; an error in its log voids it."""
    deck = pathlib.Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    output = run(["ngspice", "-b", deck.name], workdir, f"{name}.ngspice")
    log = (pathlib.Path(workdir) / f"{name}.ngspice.log").read_text()
    for line in log.splitlines():
        if re.search(r"\berror\b|timestep too small|singular matrix", line, re.I):
            raise BenchError(f"{name}: {line.strip()}")
    return output


def agreement(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError(f"times must be positive (model {model_ns}, transistors {transistor_ns})")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        (workdir / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        parameters = {"vdd_v": vdd}

        text, edges = clock_deck(header, netlist)
        spice("clock", text, workdir)
        parameters.update(measure_clock(read_waves(workdir / "clock.txt", ["clk", "clki"]), edges, vdd))

        spice("timing", timing_deck(header, netlist), workdir)
        timing = measure_timing(read_waves(workdir / "timing.txt",
                                           ["clki", "ck", "wlen", "rep_wl", "sae", "pre_b"]), vdd)
        parameters.update(timing)

        target = timing["replica_ns"] + timing["sae_chain_ns"]
        shift = 0.0
        for attempt in range(SAE_ATTEMPTS):
            spice("column", column_deck(header, netlist, timing, shift), workdir)
            column = measure_column(read_waves(workdir / "column.txt", COLUMN_NODES), vdd)
            miss = target - column["sae_ns"]
            if abs(miss) <= SAE_TOLERANCE_NS:
                break
            shift += miss
        else:
            raise BenchError(f"SAE in the column run stayed {miss:.3f} ns off the timing run's")
        parameters.update(column)

        spice("retention", retention_deck(header, netlist, vdd), workdir)
        names = ["clamp", "column", "supply"] + RETENTION_NODES
        parameters.update(measure_retention(rename(read_waves(workdir / "retention.txt", names), "rail")))

        spice("rails", rails_deck(header, netlist, parameters["vdda_clamp_v"]), workdir)
        parameters.update(measure_rails(read_waves(workdir / "rails.txt", RAILS_NODES), vdd))

        spice("clamp", clamp_deck(header, netlist), workdir)
        parameters.update(measure_clamp(read_waves(workdir / "clamp.txt", CLAMP_NAMES), vdd,
                                        parameters["vdda_clamp_v"]))

        spice("read_tree", read_tree_deck(header, netlist), workdir)
        parameters.update(measure_read_tree(read_waves(workdir / "read_tree.txt", TREE_NODES), vdd))

        params = workdir / "pegrise_params.svh"
        params.write_text(params_text(parameters, corner))
        model = run_model(params, workdir)

        transistor = slice_figures(spice("slice", slice_deck(header, netlist), workdir))
        access_error = agreement(model["model_access_ns"], transistor["access_ns"])
        perr_error = agreement(model["model_perr_ns"], transistor["perr_ns"])
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        print_cpu()
        return 1

    for name in PARAMETERS[1:] + ["column_split_mv"]:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"model_access_ns = {model['model_access_ns']:.6g}")
    print(f"model_split_mv = {model['model_split_mv']:.6g}")
    print(f"model_read_errors = {model['model_read_errors']:g}")
    print(f"model_perr_ns = {model['model_perr_ns']:.6g}")
    print(f"model_perr_errors = {model['model_perr_errors']:g}")
    print(f"transistor_access_ns = {transistor['access_ns']:.6g}")
    print(f"transistor_split_mv = {transistor['split_min_mv']:.6g}")
    print(f"transistor_perr_ns = {transistor['perr_ns']:.6g}")
    print(f"error_pct = {access_error:.4g}")
    print(f"perr_error_pct = {perr_error:.4g}")
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
