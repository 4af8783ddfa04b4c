#!/usr/bin/env python3
"""Record the data-retention limit of the macro at every corner, in the pattern and its complement: the array
rail stepped down from its settled level until the first loss."""

import math
import pathlib
import sys

import records

COMMAND = "make retention-limit"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PATTERNS = ("checkerboard", "complement")
DECK = records.retention_deck()
SETTINGS = records.settings(DECK)
# Depth of each corner's first sweep under the settled rail (1.30 V at tt, 0.94 V at ss, 1.25 V at
# ff, 0.88 V at sf and 0.81 V at fs). Without mismatch the macro first lost cells at 0.36 V at fs and
# 0.17 V at ff, and held every cell down to 0.23 V at tt, 0.36 V at ss and 0.30 V at sf in shallower
# sweeps. At -40 C each level under 0.35 V takes 0.5 to 1.2 CPU minutes.
DEPTHS = {"tt": 1.2, "ss": 0.825, "ff": 1.1, "sf": 0.775, "fs": 0.5}
# A sweep that lost nothing is continued below its lowest level, at most twice, by this much more depth
# and never under the lowest level below. Each level is independent of those above it, because the rail
# is restored and every cell read after each level, so a continuation is the same sweep. It keeps the
# first level one step under the rail, which holds its settled rail where the first sweep found it.
EXTENSION = 0.15
CONTINUATIONS = 2
LOWEST_LEVEL = 0.05
NOT_READ_UA = 1000
STEP = float(SETTINGS["sweep_step"])
WORDS = 16
CELLS = WORDS * int(SETTINGS["columns"])
# storage nodes read in each cell (X0 and X2)
NODES = 2 * CELLS
FIGURES = ("vdda_v", "current_ua", "hold_errors", "limit_v", "first_loss_v", "lost_at_first_loss", "margin_v")


def bench_name(corner, pattern, sweep_from=STEP):
    name = f"retention_limit_{corner}_{pattern}"
    return name if sweep_from == STEP else f"{name}_from_{round(sweep_from * 1e3)}mv"


def deck(pattern, depth, sweep_from=STEP):
    """The retention deck in a pattern, swept to depth under the settled rail, from sweep_from after the first
    level."""
    complement = PATTERNS.index(pattern)
    settings = {"complement": complement, "sweep_depth": f"{depth:g}", "sweep_from": f"{sweep_from:g}"}
    stored = [("checkerboard_retained.spice", f"{pattern}_retained.spice")] if complement else []
    return records.variant(DECK, settings, stored)


def write_inputs(folder, corner, patterns, depth, sweep_from=STEP):
    decks = {bench_name(corner, pattern, sweep_from): deck(pattern, depth, sweep_from) for pattern in patterns}
    return records.write_benches(folder, bench_name(corner, "sweep", sweep_from), decks, minutes=90)


def sweep_result(figures, where="retention run", sweep_from=STEP):
    """Settled rail, limit, first loss, nodes lost there and margin of one run, all in V. A run that lost nothing
    has no limit and no first loss, and its margin is a bound from below set by its lowest level (bottom)."""
    found = records.required(figures, FIGURES, where)
    rail, limit, first_loss, lost = (found[name] for name in ("vdda_v", "limit_v", "first_loss_v",
                                                              "lost_at_first_loss"))
    if found["current_ua"] >= NOT_READ_UA or rail <= 0:
        raise ValueError(f"{where}: the settled rail was not found (current_ua = {found['current_ua']:g}), "
                         "so the rail was not stepped")
    if found["hold_errors"] > 0:
        raise ValueError(f"{where}: {found['hold_errors']:g} nodes lost their pattern before the sweep")
    if first_loss > 0:
        if lost < 1:
            raise ValueError(f"{where}: a first loss at {first_loss:g} V that lost no node")
        if limit < 0:
            if abs(rail - first_loss - STEP) > 0.2 * STEP:
                raise ValueError(f"{where}: no level held, but the first loss at {first_loss:g} V is not the first "
                                 f"level under {rail:g} V")
            return {"rail": rail, "limit": None, "first_loss": first_loss, "lost": lost, "margin": None,
                    "bottom": None}
        if sweep_from > STEP and abs(rail - first_loss - sweep_from) < 0.2 * STEP:
            # lost at the continuation's own first level, which follows the lead level one step under the rail
            if abs(rail - limit - STEP) > 0.2 * STEP:
                raise ValueError(f"{where}: limit {limit:g} V is not the lead level under {rail:g} V")
            return {"rail": rail, "limit": None, "first_loss": first_loss, "lost": lost, "margin": None,
                    "bottom": None}
        if abs(limit - first_loss - STEP) > 0.2 * STEP:
            raise ValueError(f"{where}: limit {limit:g} V and first loss {first_loss:g} V are not one step apart")
        if abs(found["margin_v"] - (rail - limit)) > 1e-3:
            raise ValueError(f"{where}: margin_v = {found['margin_v']:g}, where the rail less the limit is "
                             f"{rail - limit:g} (a level was not read)")
        return {"rail": rail, "limit": limit, "first_loss": first_loss, "lost": lost, "margin": rail - limit,
                "bottom": None}
    if lost != 0:
        raise ValueError(f"{where}: {lost:g} nodes lost with no first loss")
    if limit <= 0 or abs(found["margin_v"] - (rail - limit)) > 1e-3:
        raise ValueError(f"{where}: limit_v = {limit:g} and margin_v = {found['margin_v']:g} from a sweep that "
                         "lost nothing (a level was not read)")
    return {"rail": rail, "limit": None, "first_loss": None, "lost": 0, "margin": rail - limit, "bottom": limit}


def continued(earlier, later):
    """The result of a sweep made of a first part that lost nothing and its continuation."""
    if earlier["first_loss"] is not None:
        raise ValueError("a sweep that lost a cell was continued")
    if abs(earlier["rail"] - later["rail"]) > 1e-4:
        raise ValueError(f"the continued sweep settled at {later['rail']:g} V, and its first part at "
                         f"{earlier['rail']:g} V")
    if later["first_loss"] is not None and later["limit"] is None:
        # lost at the continuation's first level, so the first part's lowest level is the limit
        if abs(earlier["bottom"] - later["first_loss"] - STEP) > 0.2 * STEP:
            raise ValueError(f"the continuation lost cells at {later['first_loss']:g} V, which is not the level "
                             f"under {earlier['bottom']:g} V")
        return {**later, "limit": earlier["bottom"], "margin": later["rail"] - earlier["bottom"]}
    return later


def worst(results):
    """The run with the highest limit. A run that lost nothing is taken where its lowest level is at or above
    that limit, because its own limit could then be higher, and a run that held no level is taken first."""
    results = list(results)
    if not results:
        raise ValueError("no runs to pick the worst of")
    none_held = [result for result in results if result["first_loss"] is not None and result["limit"] is None]
    if none_held:
        return max(none_held, key=lambda result: result["first_loss"])
    limited = [result for result in results if result["limit"] is not None]
    unbounded = [result for result in results if result["first_loss"] is None]
    highest = max(limited, key=lambda result: (result["limit"], -result["margin"])) if limited else None
    weakest = max(unbounded, key=lambda result: result["bottom"]) if unbounded else None
    if highest is None or (weakest is not None and weakest["bottom"] >= highest["limit"]):
        return weakest
    return highest


def cells(result):
    """Table cells: settled rail, limit, first loss, nodes lost and margin."""
    rail = f"{result['rail']:.4f}"
    if result["first_loss"] is None:
        return [rail, "not found", f"no loss down to {result['bottom']:.3f}", "0",
                f"at least {result['margin']:.3f}"]
    if result["limit"] is None:
        return [rail, "none held", f"{result['first_loss']:.3f}", f"{result['lost']:.0f}", "under 0.025"]
    return [rail, f"{result['limit']:.3f}", f"{result['first_loss']:.3f}", f"{result['lost']:.0f}",
            f"{result['margin']:.3f}"]


def table(rows, cpu, samples=0, missing=()):
    """rows: (corner, pattern) to the worst result; cpu: corner to CPU seconds."""
    runs = f"{samples} fixed-seed mismatch samples (seeds 1 to {samples}) of each" if samples else \
        "without mismatch, one run of each"
    about = (
        "The data-retention limit is the lowest array rail (VDDA) at which every cell of the macro gives back "
        "its value when the rail is restored. The retention bench finds the settled rail of the power-down "
        f"state as the balance on a forced rail, then steps the rail down from it {STEP * 1e3:g} mV at a time, "
        f"each level held for {float(SETTINGS['sweep_dwell']) * 1e3:g} ms and followed by "
        f"{float(SETTINGS['sweep_restore']) * 1e3:g} ms at the settled rail, and reads all "
        f"{CELLS} cells after every restore. "
        "The limit is the lowest level held before the first level that lost a cell, and the margin is the "
        "settled rail less the limit. The sweep stops at a depth set for each corner. A sweep that lost no "
        f"cell is continued below its lowest level in at most {CONTINUATIONS} further runs of the bench, each "
        f"{EXTENSION:g} V deeper and never under {LOWEST_LEVEL:g} V, and a sweep that still lost nothing gives "
        "no limit, only a bound on the margin from below."
    )
    command = f"{COMMAND}{f' SAMPLES={samples}' if samples else ''}"
    how = (
        f"The bench was run by ``signoff sim`` at each corner, {runs} pattern (the checkerboard and its "
        f"complement), on the schematic blocks with the extracted element, by ``{command}`` "
        "(``scripts/retention_limit.py``, which writes this file). "
        + ("Each row gives the sample with the highest limit. " if samples else "")
        + f"The nodes counted are the storage nodes X0 and X2 of each cell, {NODES} in all."
    )
    header = ["Corner", "Pattern", "Settled VDDA (V)", "Retention limit (V)", "First loss (V)",
              "Nodes lost at the first loss", "Margin (V)", "Depth swept (V)"]
    keys = sorted(rows, key=lambda key: (CORNERS.index(key[0]), PATTERNS.index(key[1])))
    table_rows = [[corner, pattern, *cells(rows[(corner, pattern)]), f"{rows[(corner, pattern)]['depth']:g}"]
                     for corner, pattern in keys]
    done = [corner for corner in CORNERS if corner in cpu]
    text = (f"The runs of both patterns took {sum(cpu.values()) / 60:.1f} CPU minutes in all: "
            + records.listed(f"{cpu[corner] / 60:.1f} at {corner}" for corner in done) + ".")
    if missing:
        text += f" No run was made at {', '.join(missing)}."
    return records.document("Data-retention limit", [about, how], header, table_rows, [text])


def sweep_corner(work, corner, jobs, samples, depth):
    """Results of every pattern at one corner, each a list over the samples, with the CPU seconds taken."""
    sweep_from, cpu, results = STEP, 0.0, {}
    pending = list(PATTERNS)
    for _ in range(CONTINUATIONS + 1):
        config = write_inputs(work, corner, pending, depth, sweep_from)
        runs = work / "signoff" / bench_name(corner, "sweep", sweep_from)
        names = [bench_name(corner, pattern, sweep_from) for pattern in pending]
        cpu += records.simulate(config, names, [corner], runs, jobs, samples)
        for pattern in pending:
            logs = [folder / "run.log" for folder in
                    records.run_folders(runs, bench_name(corner, pattern, sweep_from), corner, samples)]
            found = [{**sweep_result(records.printed_figures(log), log, sweep_from), "depth": depth} for log in logs]
            earlier = results.get(pattern)
            results[pattern] = found if earlier is None else [
                continued(first, later) if first["first_loss"] is None else first
                for first, later in zip(earlier, found)]
        pending = [pattern for pattern in pending if any(result["first_loss"] is None for result in results[pattern])]
        deeper = min([depth + EXTENSION] + [result["rail"] - LOWEST_LEVEL for pattern in pending
                                            for result in results[pattern]])
        deeper = round(STEP * math.floor(deeper / STEP + 1e-6), 6)
        if not pending or deeper < depth + STEP:
            break
        sweep_from, depth = round(depth + STEP, 6), deeper
    return results, cpu


def main():
    parser = records.parser(__doc__, "retention_limit", CORNERS)
    parser.add_argument("--samples", type=int, default=0, help="fixed-seed mismatch samples of each run")
    args = parser.parse_args()
    corners = args.corners.split(",")
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown:
        parser.error(f"no corner {', '.join(unknown)}")
    rows, cpu = {}, {}
    # one corner at a time, shallowest sweep first, with the table rewritten after each, so a record cut
    # short keeps what has finished
    for corner in sorted(corners, key=DEPTHS.get):
        results, cpu[corner] = sweep_corner(pathlib.Path(args.work), corner, args.jobs, args.samples, DEPTHS[corner])
        for pattern, found in results.items():
            rows[(corner, pattern)] = worst(found)
        missing = [name for name in CORNERS if name not in cpu]
        pathlib.Path(args.doc).write_text(table(rows, cpu, args.samples, missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
