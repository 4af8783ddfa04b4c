#!/usr/bin/env python3
"""Record the macro's whole standby current (VDD and VDDAR) at every corner with RET = 01 and RET = 11."""

import sys

import records

COMMAND = "make standby-record"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BENCH = "standby_one_bank"
FIGURES = ("standby_ua", "standby_kept_ua", "standby_ratio", "current_ua", "periphery_ua", "vdda_v", "vdda1_v",
           "hold_errors")
NOT_READ = 1000


def deck():
    """The retention deck with bank 1 off, which reads the standby current with RET = 01 and then with RET = 11 in a
    second balance, and steps no rail."""
    include = ".include power_down.spice\n"
    return records.variant(records.RETENTION_DECK.read_text(), replace=[(include, include + ".param ret_bank1=0\n")])


def result(figures, where="standby run"):
    """The figures of one run. A RET = 01 balance that failed, or whose clamp cut did not follow RET, leaves its
    figures unread (None); a RET = 11 balance that failed, or a lost node, fails the record."""
    found = records.required(figures, ("standby_ua", "standby_kept_ua", "hold_errors"), where)
    if found["standby_kept_ua"] >= NOT_READ:
        raise ValueError(f"{where}: the balance with both banks kept failed")
    if found["hold_errors"] > 0:
        raise ValueError(f"{where}: {found['hold_errors']:g} nodes of the kept bank lost their pattern")
    if found["standby_ua"] >= NOT_READ:
        return {**found, "standby_ua": None}
    return records.required(figures, FIGURES, where)


def table(results, cpu_minutes):
    rows = []
    for conditions, found in results:
        if found["standby_ua"] is None:
            rows.append([conditions, f"{found['standby_kept_ua']:.4g}", "not read", "", "", "", ""])
            continue
        rows.append([conditions, f"{found['standby_kept_ua']:.4g}", f"{found['standby_ua']:.4g}",
                     f"{found['standby_ratio']:.3f}", f"{found['periphery_ua']:.3g}", f"{found['vdda_v']:.3f}",
                     f"{found['vdda1_v']:.3f}"])
    return records.document(
        "Standby current",
        [f"Written by ``{COMMAND}`` (``scripts/standby_record.py``) from schematic runs of the retention bench with "
         "the extracted element and bank 1 off (RET = 01), one run a corner without mismatch. Each run reads the whole "
         "macro's supply current (VDD and VDDAR) at the balance of the kept bank's rail with RET = 01, and then at "
         "a second balance with both banks kept (RET = 11). The VDD current and the rails are those of the RET = 01 "
         "balance, VDDA1 the level at which the rail of the bank that is off floats. At -40 C the solver's shunt "
         "of 1e15 ohm on every node and gmin of 1e-15 S carry much of the picoampere currents (design failures, "
         f"solver current on the array rail). A RET = 01 figure is not read where its balance failed or the "
         "sequencer's clamp cut did not follow RET at the balance (design failures, clamp cut lost in the retention "
         f"bench). The runs took {cpu_minutes:.0f} CPU minutes."],
        ["Corner", "RET = 11 (uA)", "RET = 01 (uA)", "Ratio", "VDD current, RET = 01 (uA)", "VDDA0 (V)",
         "VDDA1, off (V)"], rows)


def main(argv=None):
    options = records.parser(__doc__, "standby_record", CORNERS).parse_args(argv)
    results, cpu_minutes = records.run_one_bench(options, BENCH, deck(), result, minutes=30)
    (records.ROOT / options.doc).write_text(table(results, cpu_minutes))
    print(f"wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
