#!/usr/bin/env python3
"""Record the wake-up with bank 1 off (RET = 01) at every corner: its time, peak supply current, data errors and
the cells of the powered-up bank left between the rails at the first read."""

import sys

import records

COMMAND = "make wakeup-one-bank"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WAKEUP_DECK = records.ROOT / "benches/wakeup.sp"
BENCH = "wakeup_one_bank"
FIGURES = ("wakeup_ns", "peak_supply_ma", "droop_mv", "data_errors", "cells_between", "vdda_release_v")
# the rows' bounds, which the record's verdict repeats
LIMITS = {"wakeup_ns": 200, "peak_supply_ma": 20, "data_errors": 0, "cells_between": 0}


def deck():
    """The wakeup deck with bank 1 off: its RET bit at 0 after the power-down start sets its default."""
    include = ".include power_down.spice\n"
    return records.variant(WAKEUP_DECK.read_text(), replace=[(include, include + ".param ret_bank1=0\n")])


def result(figures, where="wakeup run"):
    """The figures of one run and whether every one meets its row."""
    found = records.required(figures, FIGURES, where)
    met = all(found[name] <= limit for name, limit in LIMITS.items()) and found["wakeup_ns"] > 0
    return found, met


def table(results, cpu_minutes):
    rows = [[conditions, f"{found['wakeup_ns']:.4g}", f"{found['peak_supply_ma']:.4g}", f"{found['droop_mv']:.3g}",
             f"{found['data_errors']:g}", f"{found['cells_between']:g}", "met" if met else "not met"]
            for conditions, (found, met) in results]
    return records.document(
        "Wake-up with one bank off",
        [f"Written by ``{COMMAND}`` (``scripts/wakeup_one_bank.py``) from schematic runs of the wakeup bench with the "
         "extracted element and RET = 01: bank 0 is kept at the balance's retention level and bank 1 starts with its "
         "rail and cells at ground. The wake-up is the release of PD to the last rising Q of the first read (word 6, "
         "bank 0); word 9 of bank 1 is then written and read. Data errors count the kept bank's cells and word 9, and "
         "the cells between the rails are those of bank 1 with a storage node between 20% and 80% of its rail at the "
         f"first read's clock edge. The rows are {LIMITS['wakeup_ns']} ns, {LIMITS['peak_supply_ma']} mA, no data "
         f"error and no cell between the rails; CI runs ss and ff. The runs took {cpu_minutes:.0f} CPU minutes."],
        ["Corner", "Wake-up (ns)", "Peak supply (mA)", "Droop (mV)", "Data errors", "Cells between rails",
         "Rows"], rows)


def main(argv=None):
    options = records.parser(__doc__, BENCH, CORNERS).parse_args(argv)
    results, cpu_minutes = records.run_one_bench(options, BENCH, deck(), result, minutes=30)
    (records.ROOT / options.doc).write_text(table(results, cpu_minutes))
    print(f"wrote {options.doc}")
    return 0 if all(met for _, (_, met) in results) else 1


if __name__ == "__main__":
    sys.exit(main())
