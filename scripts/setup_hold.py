#!/usr/bin/env python3
"""Setup and hold times of A, WE, D and PD about the rising edge of CLK, on the slice at ss and ff."""

import argparse
import dataclasses
import pathlib
import re
import resource
import subprocess
import sys
import textwrap

import benches

CORNERS = ("ss", "ff")
INPUTS = ("a", "we", "d", "pd")
KINDS = ("setup", "hold")
DIRECTIONS = ("rise", "fall")
LOWEST = -1.5e-9
HIGHEST = 1.5e-9
RESOLUTION = 10e-12
COMMAND = "make setup-hold"

PERIOD = benches.PERIOD
FAST_PERIOD = benches.PERIOD / 2
FIRST = benches.ACCESS_PROLOGUE
SPLIT_MV = 90.0
UNSET = -1e9
ADDRESS = ("a0", "a1", "a2", "a3")
# words written by the D and WE probes, at the far end of the bitlines from the write driver
PROBE_WORDS = (12, 13, 14, 15)


@dataclasses.dataclass(frozen=True)
class Probe:
    input: str
    kind: str
    direction: str

    @property
    def name(self):
        return f"{self.input}_{self.kind}_{self.direction}"


def probes(inputs=INPUTS):
    return [Probe(pin, kind, direction) for pin in inputs for kind in KINDS for direction in DIRECTIONS]


def bisect(passes_at, searches, lowest=LOWEST, highest=HIGHEST, resolution=RESOLUTION):
    """Smallest passing time of every search, all of them stepped together.

    passes_at({search: seconds}) returns {search: bool}. Each search must fail at the lowest time and
    pass at the highest, otherwise the bracket holds no edge and the search fails. The answer is the
    passing end of the final bracket, so it errs toward the longer time.
    """
    searches = list(searches)
    if not searches or resolution <= 0 or highest <= lowest:
        raise ValueError("bisection needs searches, a positive resolution and a bracket")

    def ask(times):
        found = passes_at(dict(times))
        missing = [search for search in times if search not in found]
        if missing:
            raise ValueError(f"no verdict for {', '.join(map(str, missing))}")
        return found

    at_low = ask({search: lowest for search in searches})
    at_high = ask({search: highest for search in searches})
    bad = [str(search) for search in searches if at_low[search] or not at_high[search]]
    if bad:
        raise ValueError(f"no edge between {lowest * 1e9:g} and {highest * 1e9:g} ns for {', '.join(bad)}")
    low = {search: lowest for search in searches}
    high = {search: highest for search in searches}
    while any(high[search] - low[search] > resolution for search in searches):
        middle = {search: (low[search] + high[search]) / 2 for search in searches}
        found = ask(middle)
        for search in searches:
            if found[search]:
                high[search] = middle[search]
            else:
                low[search] = middle[search]
    return high


def worst(times):
    """{(input, kind): (seconds, direction)}, the longer of the two directions of each."""
    result = {}
    for probe, seconds in times.items():
        key = (probe.input, probe.kind)
        if key not in result or seconds > result[key][0]:
            result[key] = (seconds, probe.direction)
    return result


def parse(text, names):
    """{name: passed} from the pass_NAME lines of one run, which must also say that the run was valid."""
    valid = re.findall(r"(?m)^valid = (\S+)\s*$", text)
    if valid != ["1"]:
        raise ValueError("the run did not reach the state its probes need" if valid else "the run printed no validity")
    found = {}
    for name, value in re.findall(r"(?m)^pass_(\w+) = (\S+)\s*$", text):
        if value not in ("0", "1") or name in found:
            raise ValueError(f"pass_{name} = {value} is not a single 0 or 1")
        found[name] = value == "1"
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no verdict for {', '.join(missing)}")
    return {name: found[name] for name in names}


class Deck:
    """The slice with the access bench's drivers and prologue, then probe cycles on given edges."""

    def __init__(self, period):
        fast = 1000 if period == FAST_PERIOD else FIRST
        self.bench = benches.Bench(fast=fast)
        benches.wakeup_sequence(self.bench)
        self.checks = []
        self.valid = []
        self.measures = []
        self.saves = []

    def edge(self, index):
        return self.bench.edge(FIRST + index)

    def set(self, pins, time, level):
        for pin in pins:
            self.bench.stimulus.set(pin, time, level)

    def start(self, pins, level):
        for pin in pins:
            self.bench.stimulus.start(pin, level)

    def measure(self, name, text):
        self.measures.append(name)
        return [f"let {name} = {UNSET}", f"meas tran {name} {text}"]

    def read_check(self, name, index, value):
        """A read on the edge gives Q = value with the sense margin at SAE in the right direction."""
        edge = self.edge(index)
        sign = 1 if value else -1
        lines = [
            *self.measure(f"q_{name}", f"find v(q) at={benches.number(edge + benches.SAMPLE)}"),
            *self.measure(f"sae_{name}", f"when v(xdut.sae)=$&half rise=1 td={benches.number(edge)}"),
            f"let pass_{name} = 0",
            f"if (sae_{name} > 0) & (sae_{name} < {benches.number(edge + PERIOD / 2)})",
            *["  " + line for line in self.measure(f"bl_{name}", f"find v(xdut.xcol.bl) at=$&sae_{name}")],
            *["  " + line for line in self.measure(f"blb_{name}", f"find v(xdut.xcol.blb) at=$&sae_{name}")],
            f"  let split_{name} = {sign} * (bl_{name} - blb_{name}) * 1e3",
            f"  if (split_{name} >= {SPLIT_MV:g}) & (q_{name} {'>' if value else '<'} half)",
            f"    let pass_{name} = 1",
            "  end",
            "end",
        ]
        self.checks.append((name, lines))

    def cell_check(self, name, word, value):
        """The word's cell holds value at the end of the run, both of its groups."""
        nodes = [benches.cell_node("xdut", word, node) for node in ("x0", "x2")]
        self.saves += [f"v({node})" for node in nodes]
        compare = ">" if value else "<"
        lines = [f"let pass_{name} = 0",
                 f"if (v({nodes[0]})[last] {compare} half) & (v({nodes[1]})[last] {compare} half)",
                 f"  let pass_{name} = 1", "end"]
        self.checks.append((name, lines))

    def ready_check(self, name, time, high, validity=False):
        """READY is high (or low) at the time; a validity check voids the run where it is not."""
        label = f"ready_{name}"
        lines = [*self.measure(label, f"find v(ready) at={benches.number(time)}")]
        if validity:
            lines += [f"if {label} {'<' if high else '>'} half", "  let valid = 0", "end"]
            self.valid += lines
        else:
            lines += [f"let pass_{name} = 0", f"if {label} {'>' if high else '<'} half", f"  let pass_{name} = 1",
                      "end"]
            self.checks.append((name, lines))

    def kept(self, word, value):
        """A word that no probe writes still holds its preset value at the end, or the run is void."""
        nodes = [benches.cell_node("xdut", word, node) for node in ("x0", "x2")]
        self.saves += [f"v({node})" for node in nodes]
        compare = "<" if value else ">"
        self.valid += [f"if (v({nodes[0]})[last] {compare} half) | (v({nodes[1]})[last] {compare} half)",
                       "  let valid = 0", "end"]

    def text(self, title, edges, cells=()):
        self.bench.clock(FIRST + edges)
        stop = self.edge(edges)
        conditions = list(cells)
        control = [
            f"tran 20p {benches.number(stop)} 0 100p",
            "let supply = v(vbench)[0]", "let half = supply / 2", "let last = length(v(clk)) - 1",
            "let valid = 1",
            *self.measure("ready_before", f"find v(ready) at={benches.number(self.edge(0) - 2e-9)}"),
            "if ready_before < half", "  let valid = 0", "end",
            *self.valid,
        ]
        for name, lines in self.checks:
            control += lines + [f"echo \"pass_{name} = $&pass_{name}\""]
        control += ["echo \"valid = $&valid\""]
        options = [".option method=gear klu"]
        if conditions:
            options += ["", "* stored pattern at the start", *conditions]
        deck = self.bench.deck(title, stop, options=options, control="\n".join(control),
                               extra_saves=["v(xdut.sae)", "v(xdut.xcol.bl)", "v(xdut.xcol.blb)", *self.saves])
        return deck.replace(f"{benches.GENERATED}\n", "")


def address(deck, time, word):
    for bit, pin in enumerate(ADDRESS):
        deck.set([pin], time, (word >> bit) & 1)


def launch(deck, index):
    """Time at which the bench launches the inputs of the access on edge index."""
    return deck.edge(index - 1) + benches.LAUNCH


def address_deck(times):
    """Reads with all four address bits moving, against one word that holds 1 among words that hold 0."""
    deck = Deck(PERIOD)
    pattern = {word: int(word == 15) for word in range(benches.WORDS)}
    cells = deck.bench.cell_conditions(".ic", lambda word: pattern[word])
    # word 15 holds 1: 0000 to 1111 before edge 0, then 1111 to 0000 after edge 1
    address(deck, deck.edge(0) - times["setup_rise"], 15)
    deck.read_check("a_setup_rise", 0, 1)
    address(deck, deck.edge(1) + times["hold_fall"], 0)
    deck.read_check("a_hold_fall", 1, 1)
    # word 0 is written to 1 and word 15 to 0, then 1111 to 0000 before edge 4 and 0000 to 1111 after edge 5
    deck.set(["we", "d"], launch(deck, 2), 1)
    address(deck, launch(deck, 3), 15)
    deck.set(["d"], launch(deck, 3), 0)
    deck.set(["we"], launch(deck, 4), 0)
    address(deck, deck.edge(4) - times["setup_fall"], 0)
    deck.read_check("a_setup_fall", 4, 1)
    address(deck, deck.edge(5) + times["hold_rise"], 15)
    deck.read_check("a_hold_rise", 5, 1)
    return deck.text("Pegrise address setup and hold probe, slice", 6, cells)


def write_cycles(deck, pin, cycles):
    """One access a cycle from edge 0, each to its own word: (probe, word, time the pin moves, its new
    level, the value the word must hold at the end)."""
    for index, (name, word, time, level, expected) in enumerate(cycles):
        address(deck, launch(deck, index), word)
        deck.set([pin], time, level)
        deck.cell_check(name, word, expected)


def write_enable_deck(times):
    """Writes of 1 into words that hold 0, with WE moving about the edge."""
    deck = Deck(PERIOD)
    first, second, third, fourth = PROBE_WORDS
    stored = {0: 1}
    cells = deck.bench.cell_conditions(".ic", lambda word: stored.get(word, 0))
    deck.kept(0, 1)
    deck.kept(1, 0)
    deck.start(["d"], 1)
    write_cycles(deck, "we", [
        ("we_setup_rise", first, deck.edge(0) - times["setup_rise"], 1, 1),
        ("we_hold_fall", second, deck.edge(1) + times["hold_fall"], 0, 1),
        ("we_hold_rise", third, deck.edge(2) + times["hold_rise"], 1, 0),
        ("we_setup_fall", fourth, deck.edge(3) - times["setup_fall"], 0, 0),
    ])
    return deck.text("Pegrise write enable setup and hold probe, slice", 4, cells)


def data_deck(times):
    """Writes into words that hold the other value, with D moving about the edge."""
    deck = Deck(PERIOD)
    first, second, third, fourth = PROBE_WORDS
    stored = {0: 1, first: 0, second: 1, third: 1, fourth: 0}
    cells = deck.bench.cell_conditions(".ic", lambda word: stored.get(word, 0))
    deck.kept(0, 1)
    deck.kept(1, 0)
    deck.set(["we"], launch(deck, 0), 1)
    write_cycles(deck, "d", [
        ("d_setup_rise", first, deck.edge(0) - times["setup_rise"], 1, 1),
        ("d_setup_fall", second, deck.edge(1) - times["setup_fall"], 0, 0),
        ("d_hold_rise", third, deck.edge(2) + times["hold_rise"], 1, 0),
        ("d_hold_fall", fourth, deck.edge(3) + times["hold_fall"], 0, 1),
    ])
    return deck.text("Pegrise write data setup and hold probe, slice", 4, cells)


def power_down_deck(times):
    """PD requests and releases about the edge, judged by READY, with the clock at 100 MHz throughout.

    The edge that samples PD high drops READY, and READY rises with the fourth edge that samples it low.
    """
    deck = Deck(FAST_PERIOD)
    late = 0.8 * FAST_PERIOD
    deck.set(["pd"], deck.edge(0) - times["setup_rise"], 1)
    deck.ready_check("pd_setup_rise", deck.edge(0) + late, False)
    deck.ready_check("powered_down", deck.edge(1) + late, False, validity=True)
    deck.set(["pd"], deck.edge(2) - times["setup_fall"], 0)
    deck.ready_check("pd_setup_fall", deck.edge(5) + late, True)
    deck.ready_check("woken", deck.edge(7) - 2e-9, True, validity=True)
    deck.set(["pd"], deck.edge(7) + times["hold_rise"], 1)
    deck.ready_check("pd_hold_rise", deck.edge(7) + late, True)
    deck.ready_check("powered_down_again", deck.edge(8) + late, False, validity=True)
    deck.set(["pd"], deck.edge(9) + times["hold_fall"], 0)
    deck.ready_check("pd_hold_fall", deck.edge(12) + late, False)
    deck.ready_check("woken_again", deck.edge(13) + late, True, validity=True)
    return deck.text("Pegrise power-down request setup and hold probe, slice", 14)


DECKS = {"a": address_deck, "we": write_enable_deck, "d": data_deck, "pd": power_down_deck}


def bench_name(pin, corner):
    return f"setup_hold_{pin}_{corner}"


def write_step(folder, corner, times, inputs=INPUTS):
    """One deck for each input at this step of its searches, and a configuration that runs them."""
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/pegrise.toml"', ""]
    for pin in inputs:
        name = bench_name(pin, corner)
        deck = DECKS[pin]({f"{probe.kind}_{probe.direction}": times[probe] for probe in times if probe.input == pin})
        deck = deck.replace(".include ../spice/", f".include {'../' * len(folder.parts)}spice/", 1)
        (folder / f"{name}.sp").write_text(deck)
        may_fail = sorted(set(re.findall(r"(?m)^\s*meas tran (\w+)", deck)))
        config += ["[[bench]]", f'name = "{name}"', f'deck = "{folder / name}.sp"', "minutes = 10",
                   "may_fail = [" + ", ".join(f'"{measure}"' for measure in may_fail) + "]", ""]
    path = folder / f"setup_hold_{corner}.toml"
    path.write_text("\n".join(config))
    return path


class Runner:
    """Runs each step's decks at one corner through signoff sim and reads their verdicts."""

    def __init__(self, work, runs, corner, jobs, inputs=INPUTS):
        self.work, self.runs, self.corner, self.jobs, self.inputs = work, runs, corner, jobs, inputs
        self.step = 0

    def __call__(self, times):
        config = write_step(self.work, self.corner, times, self.inputs)
        out = self.runs / f"{self.corner}_{self.step}"
        self.step += 1
        names = [bench_name(pin, self.corner) for pin in self.inputs]
        done = subprocess.run(["signoff", "sim", str(config), *names, "--corner", self.corner, "--samples", "0",
                               "-j", str(self.jobs), "--out", str(out)], capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"signoff sim failed at {self.corner}, step {self.step - 1}:\n{done.stdout[-3000:]}"
                               f"{done.stderr[-2000:]}")
        verdicts = {}
        for pin in self.inputs:
            log = out / "spec" / bench_name(pin, self.corner) / self.corner / "run.log"
            if not log.is_file():
                raise RuntimeError(f"signoff sim left no {log}")
            found = parse(log.read_text(), [probe.name for probe in times if probe.input == pin])
            verdicts.update({probe: found[probe.name] for probe in times if probe.input == pin})
        line = " ".join(f"{probe.name}@{times[probe] * 1e12:.0f}ps={int(verdicts[probe])}" for probe in times)
        print(f"{self.corner} step {self.step - 1}: {line}", flush=True)
        return verdicts


def table(results, cpu_minutes=None):
    paragraphs = [
        "A, WE, D and PD pass through latches that are transparent while the buffered CLK pin is low, and PD "
        "also reaches the sequencer's state register and clock gate, so each must be set up before the "
        "rising edge of CLK and held after it. The times below were found on the slice with the access "
        "bench's drivers (sky130_fd_sc_hd__buf_2 from PWL sources with 100 ps edges) and loads, by bisection "
        f"to {RESOLUTION * 1e12:.0f} ps between {LOWEST * 1e9:g} and {HIGHEST * 1e9:g} ns on the time between "
        "the half-supply points of the input's source and the clock's source. Each figure is the shortest time "
        "that passed, for the worse of the rising and the falling input. A negative setup time means that the "
        "input may change after the clock edge, and a negative hold time that it may change before it.",
        "The corners are ss (1.62 V, -40 C) and ff (1.98 V, 85 C). The blocks are schematics, the element is "
        "extracted, and no mismatch is applied. Every probe deck was run by ``signoff sim`` with one ngspice "
        f"thread, in ``{COMMAND}`` (``scripts/setup_hold.py``, which writes this file)"
        + (f", in {cpu_minutes:.0f} CPU minutes." if cpu_minutes is not None else "."),
        "A probe passes as follows:",
    ]
    lines = ["Setup and hold", "==============", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100) + [""]
    items = [
        "A: all four bits move together between words 0 and 15, and the read returns the addressed word on Q "
        f"with a bitline split at SAE of at least {SPLIT_MV:g} mV in its direction, from a pattern in which "
        "that word alone holds 1. Without the split a read that selected no word could pass by chance.",
        "WE: a write of 1 into a word that holds 0 is made when WE is set up or held high, and nothing is "
        "written when it is set up or held low, judged by the cell at the end of the run.",
        "D: the written cell holds the value that D had at the edge. The slice writes its column through the "
        "write tree, as the parity column is written, so these times include the tree's four XOR levels. The "
        "setup bounds every data pin. The hold is the parity path's alone: each data column's write driver "
        "latches its own D pin in a latch that closes on the rising edge of CLK, so a data pin must be held "
        "after the edge.",
        "PD: the edge that samples PD high drops READY before the next edge, and READY rises with the fourth "
        "edge that samples PD low, so a late request or release moves READY by one edge. These probes run at "
        "100 MHz, as the access bench's wake-up does, and the others at 50 MHz.",
    ]
    for item in items:
        wrapped = textwrap.wrap(item, 98)
        lines += ["- " + wrapped[0], *("  " + line for line in wrapped[1:])]
    lines += [""] + textwrap.wrap(
        "Each deck holds the four probes of one input, in cycles that use their own words, after the access "
        "bench's reset and wake-up. A deck whose stored pattern or power-down sequence went wrong is void and "
        "stops the search.", 100)
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input",
        "     - Setup (ns)",
        "     - Hold (ns)",
        "     - Corner",
        "     - Run",
    ]
    for corner, times in results.items():
        worst_of = worst(times)
        for pin in INPUTS:
            setup, setup_edge = worst_of[(pin, "setup")]
            hold, hold_edge = worst_of[(pin, "hold")]
            lines += [f"   * - {pin.upper()}", f"     - {setup * 1e9:.2f} ({setup_edge})",
                      f"     - {hold * 1e9:.2f} ({hold_edge})", f"     - {corner}", f"     - ``{COMMAND}``"]
    lines += [
        "",
        "The edge in parentheses is the direction of the input that set the figure. Both directions are",
        "listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input",
        "     - Corner",
        "     - Setup, rising (ns)",
        "     - Setup, falling (ns)",
        "     - Hold, rising (ns)",
        "     - Hold, falling (ns)",
    ]
    for corner, times in results.items():
        by_name = {probe.name: seconds for probe, seconds in times.items()}
        for pin in INPUTS:
            lines += [f"   * - {pin.upper()}", f"     - {corner}"]
            lines += [f"     - {by_name[f'{pin}_{kind}_{direction}'] * 1e9:.2f}"
                      for kind in KINDS for direction in DIRECTIONS]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/setup_hold", help="folder for the probe decks")
    parser.add_argument("--runs", help="folder for signoff's runs (default: runs under --work)")
    parser.add_argument("--doc", default="doc/setup_hold.rst")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    if len(work.parts) != 2 or work.is_absolute():
        raise SystemExit("--work must be a folder two levels under the project's root")
    runs = pathlib.Path(args.runs) if args.runs else work / "signoff"
    results = {}
    for corner in args.corners.split(","):
        results[corner] = bisect(Runner(work, runs, corner, args.jobs), probes())
        for probe, seconds in results[corner].items():
            print(f"{corner} {probe.name}_ns = {seconds * 1e9:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    pathlib.Path(args.doc).write_text(table(results, (used.ru_utime + used.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
