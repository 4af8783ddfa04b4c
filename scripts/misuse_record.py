#!/usr/bin/env python3
"""Record the macro in power-down with CLK stopped while A, WE and D toggle at 50 MHz: the supply current and VDDP
with and without the toggling, and the stored nodes lost."""

import re
import sys

import records

COMMAND = "make misuse-record"
CORNERS = ("ff",)
WAKEUP_DECK = records.ROOT / "benches/wakeup.sp"
BENCH = "misuse_toggling"
INPUTS = ["a0", "a1", "a2", "a3", "we"] + [f"d{bit}" for bit in range(16)]
# toggling from 0.2 us, read over the last half microsecond of a 1.2 us run; a run of 2 us at ff took over
# 45 CPU minutes
TOGGLE_FROM, READ_FROM, STOP = 0.2e-6, 0.7e-6, 1.2e-6
FIGURES = ("quiet_ua", "toggling_ua", "vddp_quiet_v", "vddp_toggling_v", "vddp_toggling_max_v", "lost_quiet",
           "lost_toggling")
NOT_READ = 1000

CONTROL = f"""if $start_v > 0
  set run = 0
  while $run < 2
    alterparam retention_start = $start_v
    alterparam stimulus_delay = 0
    alterparam toggle = $run
    reset
    alter rbalance0 = 1e+18
    alter rbalance1 = 1e+18
    save $cells_high $cells_low
    tran 100p {STOP:g} 0 2n uic
    meas tran supply_avg avg i(vsup) from={READ_FROM:g} to={STOP:g}
    meas tran vddp_avg avg v(xdut.vddp) from={READ_FROM:g} to={STOP:g}
    meas tran vddp_top max v(xdut.vddp) from={TOGGLE_FROM:g} to={STOP:g}
    .include lost_nodes.ctl
    let lost_end = lost[length(lost) - 1]
    let current_ua = -supply_avg * 1e6
    if $run < 1
      set quiet_ua = "$&current_ua"
      set vddp_quiet_v = "$&vddp_avg"
      set lost_quiet = "$&lost_end"
    else
      set toggling_ua = "$&current_ua"
      set vddp_toggling_v = "$&vddp_avg"
      set vddp_toggling_max_v = "$&vddp_top"
      set lost_toggling = "$&lost_end"
    end
    let next = $run + 1
    set run = "$&next"
  end
  echo "quiet_ua = $quiet_ua"
  echo "toggling_ua = $toggling_ua"
  echo "vddp_quiet_v = $vddp_quiet_v"
  echo "vddp_toggling_v = $vddp_toggling_v"
  echo "vddp_toggling_max_v = $vddp_toggling_max_v"
  echo "lost_quiet = $lost_quiet"
  echo "lost_toggling = $lost_toggling"
else
  echo "no retention level was found on the forced rail, so the power-down was not run"
  echo "quiet_ua = {NOT_READ}"
  echo "toggling_ua = {NOT_READ}"
end
"""


def toggling_source(pin, phase):
    """A 50 MHz square wave from TOGGLE_FROM, of amplitude VDD times toggle, held back as the wakeup deck's stimulus
    is while the balance runs, because its edges would set a breakpoint every 10 ns there; every second input half
    a period later."""
    delay = TOGGLE_FROM + phase * 10e-9
    return f"v{pin}_src {pin}_src 0 pulse(0 {{vdd*toggle}} {{stimulus_delay+{delay:g}}} 100p 100p 9.9n 20n)"


def deck():
    """The wakeup deck with CLK stopped, PD held high, the inputs toggling and the control section above."""
    text = WAKEUP_DECK.read_text()
    replace = []
    for pin, pattern in (("clk", r"(?m)^vclk_src .*$"), ("pd", r"(?m)^vpd_src .*$")):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise ValueError(f"the wakeup deck has {len(found)} sources of {pin}, where one is expected")
        level = "0" if pin == "clk" else "{vdd}"
        replace.append((found[0], f"v{pin}_src {pin}_src 0 {level}"))
    for index, pin in enumerate(INPUTS):
        found = re.findall(rf"(?m)^v{pin}_src .*$", text)
        if len(found) != 1:
            raise ValueError(f"the wakeup deck has {len(found)} sources of {pin}, where one is expected")
        replace.append((found[0], toggling_source(pin, index % 2)))
    start = text.index("if $start_v > 0")
    end = text.index(".endc")
    replace.append((text[start:end], CONTROL))
    replace.append((".param stimulus_delay=1\n", ".param stimulus_delay=1\n.param toggle=0\n"))
    replace.append(("Pegrise wake-up from power-down, macro", "Pegrise power-down with inputs toggling, macro"))
    return records.variant(text, replace=replace)


def result(figures, where="misuse run"):
    found = records.required(figures, FIGURES, where)
    if found["quiet_ua"] >= NOT_READ or found["toggling_ua"] >= NOT_READ:
        raise ValueError(f"{where}: the power-down was not run")
    return found


def table(results, cpu_minutes):
    rows = [[conditions, f"{found['quiet_ua']:.4g}", f"{found['toggling_ua']:.4g}", f"{found['vddp_quiet_v']:.3g}",
             f"{found['vddp_toggling_v']:.3g} (at most {found['vddp_toggling_max_v']:.3g})",
             f"{found['lost_quiet']:g} / {found['lost_toggling']:g}"] for conditions, found in results]
    return records.document(
        "Inputs toggling in power-down",
        [f"Written by ``{COMMAND}`` (``scripts/misuse_record.py``) from schematic runs of the macro with the extracted "
         "element, as the wakeup bench builds it: the stored pattern at the balance's retention level with RET = 11, "
         f"PD held high, CLK stopped and RST_N released, for {STOP * 1e6:g} us. In the second run A[3:0], WE and "
         f"D[15:0] toggle at 50 MHz from {TOGGLE_FROM * 1e6:g} us through the bench's buffers, every second input half a "
         "period later. The current is the average VDD and VDDAR supply current over the last "
         f"{(STOP - READ_FROM) * 1e6:g} us of each run, which starts from initial conditions, so it is the difference "
         "between the two runs that the toggling causes; the settled standby current comes from the retention "
         "bench. The lost nodes are the stored nodes on the wrong side of half their bank's rail at the end of the "
         f"run. The runs took {cpu_minutes:.0f} CPU minutes."],
        ["Corner", "Quiet (uA)", "Toggling (uA)", "VDDP quiet (V)", "VDDP toggling (V)", "Nodes lost, quiet / toggling"],
        rows)


def main(argv=None):
    options = records.parser(__doc__, "misuse_record", CORNERS).parse_args(argv)
    results, cpu_minutes = records.run_one_bench(options, BENCH, deck(), result, minutes=90)
    (records.ROOT / options.doc).write_text(table(results, cpu_minutes))
    print(f"wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
