#!/usr/bin/env python3
"""Record the settled array rail and retention current of the balance and the free rail at the five corners."""

import pathlib
import sys

import records

COMMAND = "make balance-record"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# the corners at which the free rail settles, where both methods must agree
CHECKED = ("tt", "ff", "fs")
# the free rail's settling tolerance in the retention deck
SETTLE_TOLERANCE_MV = 5.0
AGREEMENT_MV = SETTLE_TOLERANCE_MV
# the free rail's run, 8 ms from 0 C up and 1.5 s below
FREE_RUN = ((0, 8e-3), (-273, 1.5))
NOT_READ_UA = 1000
METHODS = ("balance", "free")


def bench_name(method):
    return f"retention_{method}"


def write_inputs(folder):
    deck = records.retention_deck()
    decks = {bench_name(method): records.variant(deck, {"sweep": 0, "free_rail": int(method == "free")})
             for method in METHODS}
    return records.write_benches(folder, "balance_record", decks)


def balance_point(figures, where="balance run"):
    """Settled rail (V) and array and clamp current (uA) of a balance run."""
    found = records.required(figures, ("vdda_v", "current_ua", "hold_errors"), where)
    if found["current_ua"] >= NOT_READ_UA or found["vdda_v"] <= 0:
        raise ValueError(f"{where}: the balance failed (current_ua = {found['current_ua']:g}, "
                         f"vdda_v = {found['vdda_v']:g})")
    if found["hold_errors"] > 0:
        raise ValueError(f"{where}: {found['hold_errors']:g} nodes lost their pattern")
    return {"rail": found["vdda_v"], "current": found["current_ua"]}


def free_point(figures, where="free-rail run"):
    """Extrapolated final rail (V), current (uA, None where the rail did not settle) and the distance still to
    settle (mV) of a free-rail run."""
    found = records.required(figures, ("vdda_final_v", "vdda_settle_mv", "current_ua", "hold_errors"), where)
    settled = found["vdda_settle_mv"] < SETTLE_TOLERANCE_MV
    if found["hold_errors"] > 0:
        raise ValueError(f"{where}: {found['hold_errors']:g} nodes lost their pattern")
    if settled == (found["current_ua"] >= NOT_READ_UA):
        raise ValueError(f"{where}: current_ua = {found['current_ua']:g} with "
                         f"{found['vdda_settle_mv']:g} mV still to settle")
    if found["vdda_final_v"] <= 0:
        raise ValueError(f"{where}: vdda_final_v = {found['vdda_final_v']:g}")
    return {"rail": found["vdda_final_v"], "current": found["current_ua"] if settled else None,
            "settle_mv": found["vdda_settle_mv"]}


def verdict(balance, free, tolerance_mv=AGREEMENT_MV):
    """Difference of the rails (balance less free, mV) and whether the methods agree."""
    difference = (balance["rail"] - free["rail"]) * 1e3
    if free["current"] is None:
        return difference, "free rail not settled"
    return difference, "agree" if abs(difference) <= tolerance_mv else "disagree"


def table(results, cpu_minutes):
    (edge, warm), (_, cold) = FREE_RUN
    text = (
        "The retention bench finds the settled array rail (VDDA) of the power-down state by a balance. A bench "
        "source forces the rail in a staircase, and the settled rail is where the current it delivers crosses "
        "zero. The free-rail start, which the bench used before the balance and keeps as an option, leaves the "
        f"rail to the clamp from a hand estimate for {warm * 1e3:g} ms ({cold:g} s below {edge:g} C), samples it at 60, 80 and 100% of the run and extrapolates the samples as an "
        "exponential approach. Both were run by ``signoff sim`` on the retention bench without its sweep, "
        "without mismatch, on the schematic blocks with the extracted element, by "
        f"``{COMMAND}`` (``scripts/balance_record.py``, which writes this file). The current is that of the "
        "array and clamp (VDDAR) at the settled rail. The difference is the balance less the free rail's "
        "extrapolated value, or less its last sample where the three samples were not an approach."
    )
    header = ["Corner", "Balance VDDA (V)", "Balance current (uA)", "Free VDDA (V)", "Free current (uA)",
              "Free rail still to settle (mV)", "Difference (mV)", f"Within {AGREEMENT_MV:g} mV"]
    rows = []
    for corner, (balance, free) in results.items():
        difference, agreement = verdict(balance, free)
        rows.append([corner, f"{balance['rail']:.4f}", f"{balance['current']:.3g}", f"{free['rail']:.4f}",
                     f"{free['current']:.3g}" if free["current"] is not None else "not settled",
                     f"{free['settle_mv']:.3g}" if free["settle_mv"] < NOT_READ_UA else "not an approach",
                     f"{difference:+.1f}", agreement])
    checked = [corner for corner in CHECKED if corner in results]
    agreed = [corner for corner in checked if verdict(*results[corner])[1] == "agree"]
    unsettled = [corner for corner, (_, free) in results.items() if free["current"] is None]
    closing = ""
    if checked:
        closing += (f"The method check is the agreement at {records.listed(checked)}, where the free rail settles, and "
                 f"{len(agreed)} of {len(checked)} corners agree within {AGREEMENT_MV:g} mV. ")
    if unsettled:
        closing += (f"At {records.listed(unsettled)} the free rail had not settled within {AGREEMENT_MV:g} mV at the end of "
                 "its run, which is why the bench uses the balance. ")
    summary = f"The {2 * len(results)} runs took {cpu_minutes:.1f} CPU minutes."
    return records.document("Settled array rail by balance and free rail", [text], header, rows,
                            [closing + summary])


def main():
    args = records.parser(__doc__, "balance_record", CORNERS).parse_args()
    corners = args.corners.split(",")
    work = pathlib.Path(args.work)
    config = write_inputs(work)
    runs = work / "signoff"
    cpu = records.simulate(config, [bench_name(method) for method in METHODS], corners, runs, args.jobs)
    results = {}
    for corner in corners:
        logs = {method: records.run_folders(runs, bench_name(method), corner)[0] / "run.log" for method in METHODS}
        results[corner] = (balance_point(records.printed_figures(logs["balance"]), logs["balance"]),
                           free_point(records.printed_figures(logs["free"]), logs["free"]))
    pathlib.Path(args.doc).write_text(table(results, cpu / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
