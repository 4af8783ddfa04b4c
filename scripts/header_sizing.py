#!/usr/bin/env python3
"""Record the sizing of the sleep header's bank devices: switch options from the kit's device models, and the
retained and off bank, the clamp and the wake-up of a bank from the schematic header with the extracted element,
written to doc/header_sizing.rst."""

import collections
import dataclasses
import pathlib
import re
import sys
import textwrap

import numpy as np

import cell_states
import plots
import records

COMMAND = "make header-sizing"
NAME = "header_sizing"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WAKE_CORNERS = ("tt", "ss", "ff")
BANKS = 2
WORDS_PER_BANK = cell_states.CELLS_PER_ELEMENT

# the retention limit at fs, 85 C, 1.62 V of the first design, which the retained rail is held against
RETENTION_LIMIT_V = 0.375
# the first design's 200 um switch dropped about 45 mV in a 16-bit write at ff
FIRST_DROP_MV = 45.0
# a bank's trickle must bring its rail within 5% of VDD in one 20 ns clock period
CLOCK_NS = 20.0
SETTLED_SHARE = 0.95
# share of VDD at which a falling gate edge is taken to start
EDGE_START = 0.95
# peak VDD current of the first design's wake-up, the periphery trickle into an empty VDDP at ff
PERIPHERY_PEAK_MA = 8.0
PEAK_LIMIT_MA = 20.0
# an off bank should draw well under a retained bank's current at ff, 85 C
OFF_SHARE_AIM = 0.4
# the closed switch's resistance is read at this drain-source voltage
RON_VOLTS = 0.01

# wake-up: the trickle's gate falls at TRICKLE_AT and the main switch's one clock period later
EDGE_NS = 0.1
TRICKLE_AT_NS = 1.0
ARRAY_AT_NS = TRICKLE_AT_NS + CLOCK_NS
WAKE_END_NS = ARRAY_AT_NS + CLOCK_NS
FEED_OHMS = 1.0
FEED_NH = 1.0


@dataclasses.dataclass(frozen=True)
class Switch:
    width: float
    length: float
    fingers: int
    stack: int = 1

    def text(self):
        stacked = f", {self.stack} in series" if self.stack > 1 else ""
        return f"{self.width:g} um, L {self.length:g} um, nf {self.fingers}{stacked}"

    def gate_area(self):
        return self.width * self.length * self.stack


# main switch of one bank: the present size, and longer channels and a stack widened for its resistance at ss
MAIN = {
    "l018": Switch(100, 0.18, 20),
    "l025": Switch(140, 0.25, 28),
    "l035": Switch(180, 0.35, 36),
    "l050": Switch(240, 0.5, 48),
    "stack": Switch(200, 0.18, 40, stack=2),
}
FIRST_MAIN = Switch(200, 0.18, 40)
SERIES = {"l015": Switch(1, 0.15, 1), "l025": Switch(1, 0.25, 1), "l050": Switch(1, 0.5, 1)}
TRICKLE = {"w3_l018": Switch(3, 0.18, 1), "w4_l025": Switch(4, 0.25, 1), "w6_l025": Switch(6, 0.25, 1),
           "w8_l025": Switch(8, 0.25, 2), "w12_l025": Switch(12, 0.25, 2), "w16_l025": Switch(16, 0.25, 4)}
PERIPHERY = {f"l{round(length * 100):03d}": Switch(200, length, 40) for length in (0.18, 0.25, 0.35, 0.5)}
# schematic devices of bank 0 (bank 1 the same) and their options
CHOSEN = {"ma": ("main", "l025"), "mt": ("trickle", "w16_l025"), "ms": ("series", "l025")}
DEVICE_GROUPS = {"main": MAIN, "series": SERIES, "trickle": TRICKLE, "periphery": PERIPHERY,
                 "first": {"main": FIRST_MAIN}}

DC_OPTIONS = ".option method=gear gmin=1e-15 rshunt=1e+15 klu"
PFET = ("sky130_fd_pr__pfet_01v8 L={length:g} W={width:g} nf={fingers} ad='int((nf+1)/2) * W/nf * 0.29' "
        "as='int((nf+2)/2) * W/nf * 0.29'\n+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def pfet(name, drain, gate, source, body, switch):
    """Instance lines of a switch as xschem netlists the kit's pfet_01v8, a stack from source to drain."""
    nodes = [source, *(f"{name}_{level}" for level in range(1, switch.stack)), drain]
    size = PFET.format(length=switch.length, width=switch.width, fingers=switch.fingers)
    return [f"x{name}_{level} {nodes[level + 1]} {gate} {nodes[level]} {body} {size}" for level in range(switch.stack)]


def element_kinds(bank):
    """Stored bits of each distinct element of a bank in the checkerboard, by slot, with their count."""
    counted = collections.Counter(
        tuple(cell_states.checkerboard(bank * WORDS_PER_BANK + slot, bit) for slot in range(WORDS_PER_BANK))
        for bit in range(cell_states.COLUMNS))
    return sorted(counted.items(), key=lambda item: (-item[1], item[0]))


def bank_load(bank, rail, bitline, stored=True, label=None):
    """One element of each kind on the rail, each through its own current probe, and a copy source for the
    rest of its kind; .nodeset lines of the stored pattern where stored."""
    lines, levels = [], []
    for kind, (bits, count) in enumerate(element_kinds(bank)):
        tag = f"{bank if label is None else label}_{kind}"
        element = f"xbank{tag}"
        lines += [f"vload{tag} {rail} load{tag} 0", f"vbitline{tag} {bitline} bitline{tag} 0",
                  f"{element} bitline{tag} bitline{tag} " + "0 " * WORDS_PER_BANK + f"load{tag} 0 element"]
        if count > 1:
            lines.append(f"fcopies{tag} {rail} 0 vload{tag} {count - 1}")
        for slot, bit in enumerate(bits):
            for node in ("x0", "x1", "x2", "x3"):
                high = bool(bit) == (node in ("x0", "x2"))
                levels.append(f"v({element}.xc{slot}_{node})={{vdd}}" if high else f"v({element}.xc{slot}_{node})=0")
    if stored:
        lines += [".nodeset " + " ".join(levels[start:start + 4]) for start in range(0, len(levels), 4)]
    return lines


def load_vectors(bank):
    return [f"i(vload{bank}_{kind})" for kind in range(len(element_kinds(bank)))]


def bitline_vectors(bank):
    return [f"i(vbitline{bank}_{kind})" for kind in range(len(element_kinds(bank)))]


def counts(bank):
    return np.array([count for _, count in element_kinds(bank)], dtype=float)


def device_deck():
    lines = ["Sleep header switch options, leakage when open and resistance when closed", DC_OPTIONS,
             "vopen open 0 {vdd}"]
    control = [".control", "set num_threads=1", "op"]
    for group, options in DEVICE_GROUPS.items():
        for key, switch in options.items():
            name = f"{group}_{key}"
            lines += [f"vleak_{name} leak_{name} 0 {{vdd}}", *pfet(f"leak_{name}", "0", "open", f"leak_{name}",
                                                                     f"leak_{name}", switch),
                      f"vsource_{name} source_{name} 0 {{vdd}}", f"vdrain_{name} drain_{name} 0 {{vdd-{RON_VOLTS}}}",
                      *pfet(f"on_{name}", f"drain_{name}", "0", f"source_{name}", f"source_{name}", switch)]
            control += [f"let {name}_leak_na = -i(vleak_{name}) * 1e9", f'echo "{name}_leak_na = $&{name}_leak_na"',
                        f"let {name}_ron = {RON_VOLTS} / i(vdrain_{name})", f'echo "{name}_ron = $&{name}_ron"']
    return "\n".join([*lines, *control, ".endc", ".end"]) + "\n"


def bank_deck(bitline="{vdd}"):
    """Both banks on one forced rail swept from VDD to ground: bank 0 retained (clamp on), bank 1 off (clamp
    cut), both switches and trickles open."""
    lines = [f"Sleep header in power-down with one bank retained and one off, rails forced from VDD to ground",
             DC_OPTIONS,
             "vsup vdd 0 {vdd}", "vsupa vddar 0 {vdd}", "vtrickle trickle_b 0 {vdd}", "varray arr_b 0 {vdd}",
             "vclamp0 clamp_b0 0 0", "vclamp1 clamp_b1 0 {vdd}", "vperiphery per_b 0 {vdd}",
             "xhdr vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b0 clamp_b1 per_b per_b per_b per_b 0 sleep_header",
             "* one forced level for both rails, from VDD at sweep 0 to ground at sweep 1",
             "vsweep sweep 0 0", "bforce force 0 v={vdd}*(1-v(sweep))",
             "vrail0 force vdda0 0", "vrail1 force vdda1 0", f"vbitline bitline 0 {bitline}"]
    for bank in range(BANKS):
        lines += bank_load(bank, f"vdda{bank}", "bitline")
    vectors = ["v(force)", "i(vrail0)", "i(vrail1)", "v(xhdr.cut0)", "v(xhdr.cut1)",
               *(vector for bank in range(BANKS) for vector in load_vectors(bank) + bitline_vectors(bank))]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "dc vsweep 0 1 0.005",
               f"wrdata bank_sweep.txt {' '.join(vectors)}", "let points = length(v(force))",
               'echo "points = $&points"', ".endc", ".end"]
    return "\n".join([*lines, *control]) + "\n"


def wake_control(vectors, name):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 5p {WAKE_END_NS}n 0 20p uic", f"wrdata {name} {' '.join(vectors)}",
            "let points = length(time)", 'echo "points = $&points"', ".endc", ".end"]


def gate_edges():
    return [f"vtrickle trickle_b 0 pwl(0 {{vdd}} {TRICKLE_AT_NS}n {{vdd}} {TRICKLE_AT_NS + EDGE_NS}n 0)",
            f"varray arr_b 0 pwl(0 {{vdd}} {ARRAY_AT_NS}n {{vdd}} {ARRAY_AT_NS + EDGE_NS}n 0)"]


def feed(node, supply="vfeed", name="feed"):
    return [f"{supply} {name} 0 {{vdd}}", f"r{name} {name} {name}_l {FEED_OHMS:g}",
            f"l{name} {name}_l {node} {FEED_NH:g}n", f".ic v({node})={{vdd}} v({name}_l)={{vdd}}"]


def wake_deck():
    """Both banks off (RET = 00) come back from ground through the schematic header, VDDAR through the feed."""
    lines = ["Sleep header waking two banks from ground through a 1 ohm and 1 nH feed",
             ".option method=gear gmin=1e-15 rshunt=1e+15 klu",
             "vsup vdd 0 {vdd}", *feed("vddar"), *gate_edges(),
             "* the clamp cut is released with the trickle, on the first edge",
             f"vclamp clamp_b 0 pwl(0 {{vdd}} {TRICKLE_AT_NS}n {{vdd}} {TRICKLE_AT_NS + EDGE_NS}n 0)",
             "vperiphery per_b 0 {vdd}", "vbitline bitline 0 {vdd}",
             "xhdr vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b clamp_b per_b per_b per_b per_b 0 sleep_header"]
    for bank in range(BANKS):
        lines += bank_load(bank, f"vdda{bank}", "bitline", stored=False)
    vectors = ["v(feed)", "i(vfeed)", "v(trickle_b)", "v(arr_b)", "v(vdda0)", "v(vdda1)"]
    return "\n".join([*lines, *wake_control(vectors, "wake.txt")]) + "\n"


def trickle_deck():
    """Each trickle option alone charging one bank from ground through its own feed, main switch left out."""
    lines = ["Trickle options each waking one bank from ground through a 1 ohm and 1 nH feed",
             ".option method=gear gmin=1e-15 rshunt=1e+15 klu", *gate_edges(), "vbitline bitline 0 {vdd}"]
    vectors = ["v(trickle_b)", "v(arr_b)"]
    for key, switch in TRICKLE.items():
        supply = f"vfeed_{key}"
        lines += [*feed(f"supply_{key}", supply, f"feed_{key}"),
                  *pfet(f"trickle_{key}", f"rail_{key}", "trickle_b", f"supply_{key}", f"supply_{key}", switch)]
        lines += bank_load(0, f"rail_{key}", "bitline", stored=False, label=key)
        vectors += [f"v(feed_{key})", f"i({supply})", f"v(rail_{key})"]
    return "\n".join([*lines, *wake_control(vectors, "trickle.txt")]) + "\n"


def write_inputs(folder):
    decks = {"header_devices": device_deck(), "header_banks": bank_deck(), "header_banks_bitlines_low": bank_deck("0"),
             "header_wake": wake_deck(), "header_trickles": trickle_deck()}
    return records.write_benches(folder, NAME, decks)


def read_columns(path, names, scale):
    """Columns of an ngspice wrdata file with one scale and its vector names on the first line, keyed by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    expected = [scale, *names]
    if not rows or rows[0] != expected:
        raise ValueError(f"{path}: columns {rows[0] if rows else 'none'}, where {expected} are expected")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:] if len(row) == len(expected)])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if len(table) != len(rows) - 1 or len(table) < 2:
        raise ValueError(f"{path}: {len(rows) - 1} rows, some not of {len(expected)} columns or fewer than two")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(expected)}


def balance(level, delivered):
    """The level at which the current delivered into a forced rail changes sign, found once along the sweep."""
    # a level with exactly zero current counts as negative, so a crossing on a level is found once
    positive = delivered > 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(changes) != 1:
        raise ValueError(f"the forced rail's current changes sign {len(changes)} times, where once is expected")
    index = changes[0]
    share = delivered[index] / (delivered[index] - delivered[index + 1])
    return level[index] + share * (level[index + 1] - level[index]), index, share


def at_balance(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def bank_point(columns, bank, supply):
    """Settled rail, the bank's current from VDDAR (through its switch, trickle and clamp) and the drop across its
    clamp's series switch, at the forced level where the rail draws nothing."""
    level = columns["v(force)"]
    rail, index, share = balance(level, columns[f"i(vrail{bank})"])
    load = sum(count * columns[vector] for count, vector in zip(counts(bank), load_vectors(bank)))
    return {"rail": rail, "current_na": at_balance(load, index, share) * 1e9,
            "series_drop_mv": (supply - at_balance(columns[f"v(xhdr.cut{bank})"], index, share)) * 1e3}


def bank_columns(path):
    names = ["v(force)", "i(vrail0)", "i(vrail1)", "v(xhdr.cut0)", "v(xhdr.cut1)",
             *(vector for bank in range(BANKS) for vector in load_vectors(bank) + bitline_vectors(bank))]
    return read_columns(path, names, "v-sweep")


def banks_result(path):
    columns = bank_columns(path)
    supply = columns["v(force)"][0]
    retained, off = bank_point(columns, 0, supply), bank_point(columns, 1, supply)
    return {"retained": retained, "off": off, "share": off["current_na"] / retained["current_na"]}


def wake_figures(time, supply, feed_current, rail, trickle_gate, array_gate):
    """Time from the trickle's gate edge until the rail stays within 5% of VDD (ns, None where it does not by the
    end of the run), the rail as the main switch's gate starts to fall (V), and the peak current drawn from the
    feed before and after that (mA)."""
    trickle_edge = plots.first_crossing(time, trickle_gate, supply / 2, False, what="the trickle's gate")
    # the main switch conducts before its gate is halfway down, so its phase starts with the gate's edge
    array_edge = plots.first_crossing(time, array_gate, EDGE_START * supply, False, trickle_edge,
                                      what="the main switch's gate")
    level = SETTLED_SHARE * supply
    rises = plots.crossings(time, rail, level, True)
    rises = rises[rises > trickle_edge]
    settled = rises[-1] if len(rises) and rail[-1] > level else None
    drawn = -feed_current
    trickle_phase = (time >= trickle_edge) & (time < array_edge)
    array_phase = time >= array_edge
    if not trickle_phase.any() or not array_phase.any():
        raise ValueError("the run does not cover both phases of the wake-up")
    return {"charge_ns": (settled - trickle_edge) * 1e9 if settled is not None else None,
            "trickle_peak_ma": drawn[trickle_phase].max() * 1e3, "array_peak_ma": drawn[array_phase].max() * 1e3,
            "rail_at_array_v": float(np.interp(array_edge, time, rail))}


def wake_result(path):
    columns = read_columns(path, ["v(feed)", "i(vfeed)", "v(trickle_b)", "v(arr_b)", "v(vdda0)", "v(vdda1)"], "time")
    supply = columns["v(feed)"][0]
    figures = [wake_figures(columns["time"], supply, columns["i(vfeed)"], columns[f"v(vdda{bank})"],
                            columns["v(trickle_b)"], columns["v(arr_b)"]) for bank in range(BANKS)]
    # both banks share the feed, so its peaks are the same in both; the slower bank sets the charge time
    if any(figure["charge_ns"] is None for figure in figures):
        raise ValueError(f"{path}: a bank's rail did not stay within {100 - 100 * SETTLED_SHARE:g}% of VDD")
    return {**figures[0], "charge_ns": max(figure["charge_ns"] for figure in figures),
            "rail_at_array_v": min(figure["rail_at_array_v"] for figure in figures)}


def trickle_results(path):
    names = ["v(trickle_b)", "v(arr_b)"]
    for key in TRICKLE:
        names += [f"v(feed_{key})", f"i(vfeed_{key})", f"v(rail_{key})"]
    columns = read_columns(path, names, "time")
    results = {}
    for key in TRICKLE:
        results[key] = wake_figures(columns["time"], columns[f"v(feed_{key})"][0], columns[f"i(vfeed_{key})"],
                                    columns[f"v(rail_{key})"], columns["v(trickle_b)"], columns["v(arr_b)"])
    return results


def device_results(log):
    names = [f"{group}_{key}_{figure}" for group, options in DEVICE_GROUPS.items() for key in options
             for figure in ("leak_na", "ron")]
    found = records.required(records.printed_figures(log), names, log)
    if any(value <= 0 for value in found.values()):
        raise ValueError(f"{log}: a leakage or resistance that is not positive")
    return found


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


def write_drop(devices, switch_key):
    """A one-word write's drop (mV) across a bank's main switch at ff, the first design's 45 mV at 200 um, L 0.18 um
    scaled by the resistance, with each bank carrying half the first design's current."""
    return FIRST_DROP_MV / 2 * devices["ff"][f"main_{switch_key}_ron"] / devices["ff"]["first_main_ron"]


BENCHES = {"header_devices": ("ff", "ss"), "header_banks": CORNERS, "header_banks_bitlines_low": ("ff", "fs"),
           "header_wake": WAKE_CORNERS, "header_trickles": ("ss", "ff")}


def run(work, jobs):
    """Every bench at its corners, and the CPU seconds taken."""
    config = write_inputs(work)
    runs = work / "signoff"
    cpu = 0.0
    # one folder a bench, because signoff empties its output folder on every call
    for bench, corners in BENCHES.items():
        cpu += records.simulate(config, [bench], corners, runs / bench, jobs)
    return runs, cpu


def results(runs):
    folder = lambda bench, corner: records.run_folders(runs / bench, bench, corner)[0]  # noqa: E731
    return {
        "devices": {corner: device_results(folder("header_devices", corner) / "run.log")
                    for corner in BENCHES["header_devices"]},
        "banks": {corner: banks_result(folder("header_banks", corner) / "bank_sweep.txt")
                  for corner in BENCHES["header_banks"]},
        "bitlines_low": {corner: banks_result(folder("header_banks_bitlines_low", corner) / "bank_sweep.txt")
                         for corner in BENCHES["header_banks_bitlines_low"]},
        "wake": {corner: wake_result(folder("header_wake", corner) / "wake.txt") for corner in BENCHES["header_wake"]},
        "trickles": {corner: trickle_results(folder("header_trickles", corner) / "trickle.txt")
                     for corner in BENCHES["header_trickles"]},
    }


def schematic_sizes(netlist):
    """Width, length and fingers of every pfet of the netlisted header, by instance name."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ValueError(f"no netlist {netlist}; run make netlists")
    text = netlist.read_text().replace("\n+", " ")
    found = re.findall(r"(?m)^X(\w+) .*? sky130_fd_pr__pfet_01v8 L=(\S+) W=(\S+) nf=(\S+)", text)
    return {name.lower(): Switch(float(width), float(length), int(fingers)) for name, length, width, fingers in found}


def check_schematic(sizes):
    """The chosen options must be the sizes in the schematic, in both banks."""
    for bank in range(BANKS):
        for device, (group, key) in CHOSEN.items():
            name = f"{device}{bank}"
            if sizes.get(name) != DEVICE_GROUPS[group][key]:
                raise ValueError(f"{name} in the schematic is {sizes.get(name)}, where the record chose "
                                 f"{DEVICE_GROUPS[group][key]}")


def number(value, digits=3):
    return f"{value:.{digits}g}"


def document(found, sizes, cpu_minutes):
    devices, banks, wake = found["devices"], found["banks"], found["wake"]
    main_key, series_key, trickle_key = (CHOSEN[device][1] for device in ("ma", "ms", "mt"))
    diode = sizes["mc01"]
    ff, fs = banks["ff"], banks["fs"]
    title = "Sleep header bank sizing"
    lines = [title, "=" * len(title), ""]

    def paragraph(text):
        lines.extend([*textwrap.wrap(text, 104), ""])

    def table(header, rows):
        lines.extend([*list_table(header, rows), ""])

    paragraph(
        "Each retention bank's rail (VDDA0, VDDA1) is fed from VDDAR by a main switch (gate ARR_B), a trickle segment "
        "(gate TRICKLE_B) and a clamp of two diode-connected PMOS behind a series switch (gate CLAMP_B0 or CLAMP_B1). "
        "In power-down ARR_B and TRICKLE_B are at VDD, and a retained bank's rail settles where its clamp supplies "
        "the bank's leakage. An off bank's clamp is cut, so its rail floats down to where the leakage of its open "
        "switch, trickle and cut series switch meets the bank's own. Both banks have the sizes below.")
    table(["Device", "Size", "Set at", "Reason"], [
        ["MA0, MA1 (main switch)", MAIN[main_key].text(), "ff, 85 C (leakage); ss, -40 C (resistance)",
         f"leaks {number(devices['ff'][f'main_{main_key}_leak_na'])} nA open against "
         f"{number(devices['ff']['main_l018_leak_na'])} nA for 100 um at L 0.18 um, with no more resistance at ss"],
        ["MT0, MT1 (trickle)", TRICKLE[trickle_key].text(), "ss, -40 C (charge); ff, 85 C (peak)",
         "the widest option run; its first-edge peak stays small, and it leaves the rail highest when the main "
         "switch closes, which lowers the second edge's peak"],
        ["MS0, MS1 (series switch)", SERIES[series_key].text(), "ff, 85 C (leakage when cut)",
         f"leaks {number(devices['ff'][f'series_{series_key}_leak_na'])} nA cut against "
         f"{number(devices['ff']['series_l015_leak_na'])} nA at L 0.15 um"],
        ["MC01, MC02, MC11, MC12 (clamp diodes)", diode.text(), "fs, 85 C, 1.62 V (lowest retained rail)",
         "half the first design's 2 um, because each clamp carries half the array's leakage"],
    ])

    paragraph(
        f"The figures were made by ``{COMMAND}`` (``scripts/header_sizing.py``, which writes this file), whose decks "
        "are run by ``signoff sim`` with the kit's corner models. The options are kit devices alone, written as xschem "
        "netlists the header. A device's leakage is read with its gate and source at VDD and its drain at ground, and "
        f"its resistance with its gate at ground and {RON_VOLTS * 1e3:g} mV across it. Every other figure comes from "
        "the schematic header as netlisted, with each bank loaded by the extracted element (wordlines at ground, "
        "bitlines at VDD). A bank's load is one element of each stored column of the checkerboard (the two "
        "alternating data columns, eight elements each, and the parity column) beside a current-controlled source "
        "that draws the current of the rest of that column kind. Without mismatch the copies are identical, so the "
        "source stands for them exactly.")

    lines.extend(["Power-down", "----------", ""])
    paragraph(
        "Both rails are forced to one level, swept from VDD to ground in steps of 0.5% of VDD (DC, gmin 1e-15 S, "
        "rshunt 1e15 ohm), with bank 0 retained (CLAMP_B0 at ground, its pattern given as .nodeset) and bank 1 off "
        "(CLAMP_B1 at VDD). A bank's settled rail is the level at which the current that the forcing source delivers "
        "into it changes sign, interpolated between the two levels around it. The bank's current is that of its "
        "elements at that level, which its switch, trickle and clamp supply from VDDAR. The series switch's drop is "
        "VDDAR less its drain at the retained bank's settled rail (bench header_banks).")
    rows = []
    for corner, result in banks.items():
        retained, off = result["retained"], result["off"]
        rows.append([corner, f"{retained['rail']:.3f}", number(retained["current_na"]),
                     number(retained["series_drop_mv"], 2), f"{off['rail']:.3f}", number(off["current_na"]),
                     f"{100 * result['share']:.2g}"])
    table(["Corner", "Retained rail (V)", "Retained bank (nA)", "Series switch drop (mV)", "Off rail (V)",
           "Off bank (nA)", "Off against retained (%)"], rows)
    paragraph(
        f"At ff and 85 C an off bank draws {number(ff['off']['current_na'])} nA against "
        f"{number(ff['retained']['current_na'])} nA for a retained bank, {100 * ff['share']:.2g}% of it, where the "
        f"aim is under {100 * OFF_SHARE_AIM:g}%. At fs, 85 C and 1.62 V the retained rail settles at "
        f"{fs['retained']['rail']:.3f} V, {fs['retained']['rail'] - RETENTION_LIMIT_V:.2f} V above the first "
        f"design's retention limit of {RETENTION_LIMIT_V} V there, with {number(fs['retained']['series_drop_mv'], 2)} mV "
        "across the series switch.")
    rows = []
    for corner, result in found["bitlines_low"].items():
        rows.append([corner, f"{result['retained']['rail']:.3f}", number(result["retained"]["current_na"]),
                     f"{result['off']['rail']:.3f}", number(result["off"]["current_na"]),
                     f"{100 * result['share']:.2g}"])
    paragraph(
        "The bitline level in power-down follows the periphery rail, which is held at ground today, so the same "
        "sweep was run with the bitlines at ground (bench header_banks_bitlines_low).")
    table(["Corner", "Retained rail (V)", "Retained bank (nA)", "Off rail (V)", "Off bank (nA)",
           "Off against retained (%)"], rows)

    lines.extend(["Main switch", "-----------", ""])
    paragraph(
        "Longer channels and a stack were each widened to about the resistance at ss of 100 um at L 0.18 um, the "
        "first design's switch of 200 um halved for a bank (bench header_devices, kit device models). The drop is "
        f"that of a write at ff, the first design's {FIRST_DROP_MV:g} mV across its 200 um switch scaled by the "
        "resistance, with each bank carrying half the first design's current. The option with the least gate area "
        "whose leakage is negligible against a retained bank was chosen.")
    rows = []
    for key, switch in MAIN.items():
        rows.append([switch.text() + (" (chosen)" if key == main_key else ""), f"{switch.gate_area():g}",
                     number(devices["ff"][f"main_{key}_leak_na"]), number(devices["ss"][f"main_{key}_ron"]),
                     number(devices["ff"][f"main_{key}_ron"]), number(write_drop(devices, key))])
    table(["Option", "Gate area (um2)", "Leakage, ff, 85 C (nA)", "Resistance, ss, -40 C (ohm)",
           "Resistance, ff, 85 C (ohm)", "Write drop, ff (mV)"], rows)
    lines.extend(["Series switch and trickle", "-------------------------", ""])
    rows = [[f"series, {switch.text()}" + (" (chosen)" if key == series_key else ""),
             number(devices["ff"][f"series_{key}_leak_na"]), number(devices["ss"][f"series_{key}_ron"])]
            for key, switch in SERIES.items()]
    rows += [[f"trickle, {switch.text()}" + (" (chosen)" if key == trickle_key else ""),
              number(devices["ff"][f"trickle_{key}_leak_na"]), number(devices["ss"][f"trickle_{key}_ron"])]
             for key, switch in TRICKLE.items()]
    paragraph("Leakage when open and resistance when closed of the options (bench header_devices, kit device models).")
    table(["Option", "Leakage, ff, 85 C (nA)", "Resistance, ss, -40 C (ohm)"], rows)

    lines.extend(["Wake-up", "-------", ""])
    paragraph(
        f"A bank that was off comes back from ground. Its trickle closes on the first edge ({TRICKLE_AT_NS:g} ns) "
        f"and its main switch one {CLOCK_NS:g} ns period later, with VDDAR fed through {FEED_OHMS:g} ohm and "
        f"{FEED_NH:g} nH and both banks off (RET = 00), which is the worst case for the peak (bench header_wake, "
        "schematic header). The charge time runs from the trickle's gate edge until the slower rail stays within "
        f"{100 - 100 * SETTLED_SHARE:g}% of VDD. The peaks are those of the feed while only the trickles are closed "
        "and after the main switches close. The periphery is left out of this run, so the wake-up's first edge is "
        f"bounded by adding the periphery trickle's {PERIPHERY_PEAK_MA:g} mA of the first design.")
    rows = [[corner, number(result["charge_ns"]), f"{result['rail_at_array_v']:.3f}",
             number(result["trickle_peak_ma"]), number(result["array_peak_ma"]),
             number(result["trickle_peak_ma"] + PERIPHERY_PEAK_MA)] for corner, result in wake.items()]
    table(["Corner", "Charge time (ns)", "Rail at the main switch's edge (V)", "Trickle peak, both banks (mA)",
           "Main switch peak, both banks (mA)", "First edge with the periphery trickle (mA)"], rows)
    paragraph(
        "Each trickle option alone was run on one bank from ground, with no main switch (bench header_trickles, kit "
        "device with the extracted element). The cells of a bank that powers up from ground pass through their "
        "metastable point together, because the copies are identical, and draw current while they do, which holds "
        "the rail under VDD at ss.")
    rows = []
    for key, switch in TRICKLE.items():
        ss_result, ff_result = found["trickles"]["ss"][key], found["trickles"]["ff"][key]
        charge = ss_result["charge_ns"]
        rows.append([switch.text() + (" (chosen)" if key == trickle_key else ""),
                     f"{ss_result['rail_at_array_v']:.3f}",
                     number(charge) if charge is not None else f"over {WAKE_END_NS - TRICKLE_AT_NS:g}",
                     number(ff_result["trickle_peak_ma"])])
    table(["Option", "Rail at the main switch's edge, ss (V)", "Charge time, ss (ns)", "Peak, ff (mA)"], rows)

    lines.extend(["Periphery segment", "-----------------", ""])
    paragraph(
        "One 200 um segment of the periphery switch, open with VDD across it and closed at ss (bench "
        "header_devices, kit device models). The width for the same resistance scales the segment by its "
        "resistance against L 0.18 um, so it is an estimate.")
    reference = devices["ss"]["periphery_l018_ron"]
    rows = [[f"{switch.length:g}", number(devices["ff"][f"periphery_{key}_leak_na"]),
             number(devices["ss"][f"periphery_{key}_ron"]),
             f"{switch.width * devices['ss'][f'periphery_{key}_ron'] / reference:.0f}"]
            for key, switch in PERIPHERY.items()]
    table(["L (um)", "Leakage, ff, 85 C (nA)", "Resistance, ss, -40 C (ohm)", "Width for the L 0.18 um resistance (um)"],
          rows)
    paragraph(f"The runs took {cpu_minutes:.1f} CPU minutes.")
    return "\n".join(lines).rstrip() + "\n"


def main():
    options = records.parser(__doc__, NAME, CORNERS)
    options.add_argument("--netlist", default="build/netlists/sleep_header.spice")
    args = options.parse_args()
    sizes = schematic_sizes(args.netlist)
    check_schematic(sizes)
    runs, cpu = run(pathlib.Path(args.work), args.jobs)
    pathlib.Path(args.doc).write_text(document(results(runs), sizes, cpu / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
