#!/usr/bin/env python3
"""Plot the datasheet's waveforms and retention figures into doc/plots/, each from a bench run at its corner."""

import argparse
import pathlib
import re
import sys
import tomllib

import numpy as np

import benches
import records
from records import printed_figures, run_conditions

ROOT = records.ROOT
CONFIG = records.CONFIG
WORK = pathlib.Path("build/plots")
SOURCE = "schematic blocks with the extracted element"
COMMAND = "make plots"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
NOT_READ_UA = 1000
# written vectors get their own names, because a let over a node's own vector would replace what the bench reads
PREFIX = "plot_"

# the read: word 0 read as a 1 after word 1 read as a 0, so Q rises
READ_VECTORS = [("clk", "v(clk)"), ("wl", "v(xdut.wl0)"), ("bl", "v(xdut.xcol.bl)"), ("blb", "v(xdut.xcol.blb)"),
                ("sae", "v(xdut.sae)"), ("q", "v(q)"), ("supply", "v(vbench)")]
WRITE_CELL = "xcol.xe1.xc7"
WRITE_VECTORS = [("clk", "v(clk)"), ("wl", "v(wl15)"), ("bl", "v(xcol.bl)"), ("blb", "v(xcol.blb)"),
                 *[(node, f"v({WRITE_CELL}_{node})") for node in ("x0", "x1", "x2", "x3")], ("supply", "v(vbench)")]
WAKEUP_VECTORS = [("pd", "v(pd)"), ("clk", "v(clk)"), ("vdda", "v(xdut.vdda0)"), ("vddp", "v(xdut.vddp)"),
                  ("ready", "v(ready)"), ("q0", "v(q0)"), ("q1", "v(q1)"), ("supply", "v(vbench)")]
# the parity strike: x0 and x1 of group a of the cell of word 4 struck together, then word 4 read again
PARITY_CELL = "xe0.xc4"
PARITY_VECTORS = [("clk", "v(clk)"), *[(node, f"v({PARITY_CELL}.{node})") for node in ("x0", "x1", "x2", "x3")],
                  ("q", "v(q)"), ("perr", "v(perr)"), ("supply", "v(vbench)")]
PARITY_STRIKE = 25e-9
STRIKE_VECTORS = [(node, f"v(xe.xc4.{node})") for node in ("x0", "x1", "x2", "x3")] + [("supply", "v(vdd)")]
# the first strike of the state-1 transient, on x0 while it is high
STRIKE_STATE = 1
STRIKE_SLOT = 25e-9


class Plot:
    def __init__(self, name, bench, draw, deck=None, vectors=(), saves=(), data=None, corners=("tt",)):
        self.name = name
        self.bench = bench
        self.draw = draw
        self.deck = deck
        self.vectors = list(vectors)
        self.saves = list(saves)
        self.data = data or f"plot_{name}.txt"
        self.corners = corners

    @property
    def run_name(self):
        return f"plot_{self.name}"


def add_vectors(deck, data, vectors, saves=(), depth=len(WORK.parts)):
    """The deck moved to the plots folder, with more saves and a wrdata of the vectors (name, expression) after
    the last transient of its own text, which follows any balance passes that it includes."""
    lines = deck.split("\n")
    includes = [index for index, line in enumerate(lines) if line.startswith(".include ../spice/")]
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    transients = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line)]
    if not includes:
        raise ValueError("the deck has no include of spice/")
    if len(controls) != 1:
        raise ValueError(f"the deck has {len(controls)} .control lines, where one is expected")
    if not transients:
        raise ValueError("the deck has no tran line")
    (control,), transient = controls, transients[-1]
    if not control < transient:
        raise ValueError("the deck's tran line is outside its control section")

    indent = re.match(r"\s*", lines[transient]).group()
    names = [PREFIX + name for name, _ in vectors]
    written = [f"{indent}let {PREFIX}{name} = {expression}" for name, expression in vectors]
    written.append(f"{indent}wrdata {data} {' '.join(names)}")
    lines[transient + 1:transient + 1] = written
    lines[control + 1:control + 1] = ["set wr_singlescale", "set wr_vecnames"]
    if saves:
        lines[control:control] = [f".save {' '.join(saves)}"]
    return records.moved_includes("\n".join(lines), depth)


def bench_entry(name, deck, source):
    """A [[bench]] table for the configuration, keeping the source bench's settings other than its deck."""
    configured = tomllib.loads((ROOT / CONFIG).read_text())
    matches = [bench for bench in configured["bench"] if bench["name"] == source]
    if len(matches) != 1:
        raise ValueError(f"{CONFIG} has {len(matches)} benches named {source}")
    entry = {key: value for key, value in matches[0].items() if key not in ("name", "deck")}
    lines = ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    for key, value in entry.items():
        if isinstance(value, list):
            value = "[" + ", ".join(f'"{item}"' for item in value) + "]"
        elif isinstance(value, str):
            value = f'"{value}"'
        lines.append(f"{key} = {value}")
    return "\n".join(lines)


def write_inputs(plots, work=WORK):
    """Decks of the chosen plots and a configuration that runs them beside the macro's own benches."""
    (ROOT / work).mkdir(parents=True, exist_ok=True)
    config = [f'include = "{CONFIG}"', ""]
    for plot in plots:
        if plot.vectors:
            deck = work / f"{plot.run_name}.sp"
            (ROOT / deck).write_text(add_vectors(plot.deck(), plot.data, plot.vectors, plot.saves,
                                                 depth=len(work.parts)))
        else:
            deck = pathlib.Path("benches") / f"{plot.bench}.sp"
        config += [bench_entry(plot.run_name, deck.as_posix(), plot.bench), ""]
    path = work / "plots.toml"
    (ROOT / path).write_text("\n".join(config))
    return path


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written by add_vectors, keyed by name, time first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
    expected = ["time", *(PREFIX + name for name in names)]
    if not rows or rows[0] != expected:
        raise ValueError(f"{path}: columns {rows[0] if rows else 'none'}, where {expected} are expected")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(expected):
            raise ValueError(f"{path}, line {number}: {len(row)} columns, where {len(expected)} are expected")
        try:
            table.append([float(value) for value in row])
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from error
    table = np.array(table)
    if len(table) < 2:
        raise ValueError(f"{path}: {len(table)} time points")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(["time", *names])}


def crossings(time, wave, level, rising):
    """Interpolated times at which the wave passes the level upwards (rising) or downwards."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    start, stop = time[index], time[index + 1]
    before, after = wave[index], wave[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def first_crossing(time, wave, level, rising, after=-np.inf, what="the wave"):
    found = crossings(time, wave, level, rising)
    found = found[found > after]
    if not len(found):
        raise ValueError(f"{what} does not {'rise' if rising else 'fall'} through {level:.3g} V "
                         f"after {after * 1e9:.4g} ns")
    return found[0]


def first_rise(data, names, level, after):
    """The earliest rise through the level after a time, of any of the named waves."""
    times = [crossings(data["time"], data[name], level, True) for name in names]
    times = [found[found > after] for found in times]
    times = [found[0] for found in times if len(found)]
    if not times:
        raise ValueError(f"none of {', '.join(names).upper()} rises through {level:.3g} V after {after * 1e9:.4g} ns")
    return min(times)


def half_supply(data):
    """Half the bench supply where it ends, since the access bench powers the slice up from 0 V."""
    return data["supply"][-1] / 2


def read_edge(data):
    """The clock edge of the first read that raises Q, and the time at which Q passes half supply."""
    half = half_supply(data)
    q_rise = first_crossing(data["time"], data["q"], half, True, what="Q")
    edges = crossings(data["time"], data["clk"], half, True)
    edges = edges[edges < q_rise]
    if not len(edges):
        raise ValueError("Q rises before the first clock edge")
    return edges[-1], q_rise


def strike_time(time, wave, stop):
    """Time of the wave's largest departure from its starting level before stop."""
    inside = time < stop
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two time points before {stop * 1e9:.4g} ns")
    departure = np.abs(wave[inside] - wave[0])
    return time[inside][np.argmax(departure)]


def retention_point(figures):
    """(current in uA, settled array rail in V) of one retention run, or None where no balance was found."""
    needed = ("current_ua", "vdda_v", "hold_errors")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"the retention run printed no {', '.join(missing)}")
    if figures["current_ua"] < NOT_READ_UA:
        if figures["vdda_v"] <= 0 or figures["hold_errors"] > 0:
            raise ValueError(f"current_ua = {figures['current_ua']:g} from a run that found no balance or lost cells")
        return figures["current_ua"], figures["vdda_v"]
    if figures["vdda_v"] < 0:
        return None
    raise ValueError(f"current_ua = {figures['current_ua']:g} with a balance at {figures['vdda_v']:g} V "
                     f"and {figures['hold_errors']:g} nodes lost")


def simulate(config, bench, corners, out, jobs=1):
    """Run one bench by signoff sim at the corners and return each corner's run folder."""
    records.simulate(config, [bench], corners, out, jobs)
    return {corner: ROOT / out / "spec" / bench / corner for corner in corners}


def figure(rows, title, caption, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, height), dpi=100, squeeze=False)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7.5, wrap=True)
    return fig, [axis for (axis,) in axes]


def finish(fig, axes, path, xlabel, legend=True):
    axes[-1].set_xlabel(xlabel)
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.5)
        if legend:
            axis.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8, frameon=False)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.0f} kB)")


def caption(bench, conditions, circuit):
    return (f"{bench.capitalize()} bench, {circuit}, at {conditions}; {SOURCE}. "
            f"One signoff sim run with the bench's vectors written out ({COMMAND}).")


def waveforms(plot, folder):
    return read_wrdata(folder / plot.data.replace("{$state}", str(STRIKE_STATE)), [name for name, _ in plot.vectors])


def draw_waves(data, zero, span, groups, title, text, height, labels=None):
    """One panel of waveforms for each group of names, over span (before, after) about zero, in ns."""
    window = (data["time"] >= zero - span[0]) & (data["time"] <= zero + span[1])
    time = (data["time"][window] - zero) * 1e9
    fig, axes = figure(len(groups), title, text, height)
    for axis, names in zip(axes, groups):
        for name in names:
            label = (labels or {}).get(name, name.upper())
            axis.plot(time, data[name][window], label=label, linewidth=1)
        axis.set_ylabel("V")
    return fig, axes


def mark(axis, at, text, height, side="left"):
    axis.axvline(at, color="grey", linestyle=":", linewidth=0.8)
    if text:
        axis.annotate(text, xy=(at, height), xytext=(8 if side == "left" else -8, 0), textcoords="offset points",
                      ha=side, fontsize=7.5, xycoords=("data", "axes fraction"))


def draw_read(plot, folders, path):
    data = waveforms(plot, folders["tt"])
    edge, q_rise = read_edge(data)
    access = (q_rise - edge) * 1e9
    fig, axes = draw_waves(data, edge, (1e-9, 6e-9), (("clk", "wl"), ("bl", "blb"), ("sae", "q")),
                           "Read of a 1 from word 0 in the far column, access bench at tt",
                           caption("access", run_conditions(folders["tt"]), "slice"), 5.2)
    mark(axes[2], access, f"Q at half supply {access:.2f} ns after CLK", 0.3)
    finish(fig, axes, path, "time from the clock edge (ns)")


def draw_write(plot, folders, path):
    data = waveforms(plot, folders["tt"])
    edge = first_crossing(data["time"], data["clk"], half_supply(data), True, what="CLK")
    fig, axes = draw_waves(data, edge, (0.5e-9, 5e-9), (("clk", "wl"), ("bl", "blb"), ("x0", "x1", "x2", "x3")),
                           "Write of a 1 into word 15 (farthest cell), write bench at tt",
                           caption("write", run_conditions(folders["tt"]),
                                   "the slice without its sequencer and sleep header"), 5.2)
    finish(fig, axes, path, "time from the clock edge (ns)")


def draw_wakeup(plot, folders, path):
    data = waveforms(plot, folders["tt"])
    half = half_supply(data)
    release = first_crossing(data["time"], data["pd"], half, False, what="PD")
    valid = first_rise(data, ("q0", "q1"), half, release)
    wakeup = (valid - release) * 1e9
    fig, axes = draw_waves(data, release, (10e-9, valid - release + 10e-9),
                           (("vdda", "vddp"), ("clk", "ready"), ("q0", "q1")),
                           "Wake-up from power-down to the first read, wakeup bench at tt",
                           caption("wakeup", run_conditions(folders["tt"]), "macro"), 5.4)
    for axis in axes:
        mark(axis, 0, None, 0)
        mark(axis, wakeup, None, 0)
    mark(axes[0], wakeup, f"first Q at half supply {wakeup:.1f} ns after PD release", 0.1, side="right")
    finish(fig, axes, path, "time from PD release (ns)")


def draw_strike(plot, folders, path):
    data = waveforms(plot, folders["tt"])
    hit = strike_time(data["time"], data["x0"], STRIKE_SLOT)
    fig, axes = draw_waves(data, hit, (0.5e-9, 3e-9), (("x0", "x1", "x2", "x3"),),
                           "150 fC strike on X0 of a cell holding a 1, strike bench at tt",
                           caption("strike", run_conditions(folders["tt"]),
                                   "one element with precharge and row drivers"), 3.8, labels={"x0": "X0 (struck)"})
    finish(fig, axes, path, "time from the struck node's deepest point (ns)")


def draw_parity(plot, folders, path):
    data = waveforms(plot, folders["tt"])
    fig, axes = draw_waves(data, PARITY_STRIKE, (1e-9, 20e-9), (("clk",), ("x0", "x1", "x2", "x3"), ("q", "perr")),
                           "150 fC on X0 and X1 of one group, then a read with PERR, parity strike bench at tt",
                           caption("parity_strike", run_conditions(folders["tt"]),
                                   "one column with its timing, row drivers and read tree"), 5.2,
                           labels={"x0": "X0 (struck)", "x1": "X1 (struck)"})
    finish(fig, axes, path, "time from the strike (ns)")


def draw_retention(plot, folders, path):
    points = {corner: retention_point(printed_figures(folders[corner] / "run.log")) for corner in plot.corners}
    conditions = {corner: run_conditions(folders[corner]) for corner in plot.corners}
    fig, axes = figure(2, "Retention current and settled array rail, retention bench",
                       f"Retention bench, macro in power-down, no mismatch samples; {SOURCE}. "
                       f"One signoff sim run at the five corners ({COMMAND}).", 5.0)
    positions = np.arange(len(plot.corners))
    for axis, index, label, style in ((axes[0], 0, "array and clamp\ncurrent (uA)", ".3g"),
                                      (axes[1], 1, "settled VDDA (V)", ".3f")):
        settled = [(position, points[corner][index]) for position, corner in zip(positions, plot.corners)
                   if points[corner] is not None]
        if settled:
            x, y = zip(*settled)
            axis.plot(x, y, "o")
            for position, value in settled:
                axis.annotate(f"{value:{style}}", (position, value), xytext=(6, 0), textcoords="offset points",
                              va="center", fontsize=7.5)
        for position, corner in zip(positions, plot.corners):
            if points[corner] is None:
                axis.text(position, 0.5, "no balance\nfound", ha="center", va="center", fontsize=7.5,
                          color="firebrick", transform=axis.get_xaxis_transform())
        axis.set_ylabel(label)
    axes[0].set_yscale("log")
    axes[1].set_xticks(positions, [conditions[corner].replace(", ", "\n") for corner in plot.corners], fontsize=8)
    axes[1].set_xlim(-0.5, len(positions) - 0.5)
    finish(fig, axes, path, "corner", legend=False)


def strike_deck():
    return (ROOT / "benches/strike.sp").read_text()


def write_deck():
    return (ROOT / "benches/write.sp").read_text()


def parity_deck():
    return (ROOT / "benches/parity_strike.sp").read_text()


def wakeup_deck():
    return (ROOT / "benches/wakeup.sp").read_text()


PLOTS = {plot.name: plot for plot in [
    Plot("read", "access", draw_read, benches.access_bench, READ_VECTORS, saves=["v(xdut.wl0)"]),
    Plot("write", "write", draw_write, write_deck, WRITE_VECTORS, saves=["v(xcol.bl)", "v(xcol.blb)"]),
    Plot("strike", "strike", draw_strike, strike_deck, STRIKE_VECTORS, data="plot_strike_s{$state}.txt"),
    Plot("parity", "parity_strike", draw_parity, parity_deck, PARITY_VECTORS),
    Plot("wakeup", "wakeup", draw_wakeup, wakeup_deck, WAKEUP_VECTORS, saves=["v(pd)"]),
    Plot("retention", "retention", draw_retention, corners=CORNERS),
]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)}; all by default, one run at a time")
    parser.add_argument("--out", default=str(WORK / "runs"), help="folder for the runs")
    parser.add_argument("--doc", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="retention runs side by side, about 4 GB each")
    args = parser.parse_args()
    unknown = sorted(set(args.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    chosen = [PLOTS[name] for name in (args.plots or PLOTS)]
    config = write_inputs(chosen)
    for plot in chosen:
        folders = simulate(config, plot.run_name, plot.corners, pathlib.Path(args.out) / plot.name,
                           args.jobs if len(plot.corners) > 1 else 1)
        plot.draw(plot, folders, ROOT / args.doc / f"{plot.name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
