# Pegrise

Pegrise is a 256-bit (16 words by 16 bits) SRAM hard macro on SKY130 for the packet-header and
configuration buffers of a network switch chip. Every bit is a DICE (dual interlocked storage
cell) whose two transistor groups are placed far apart, so a charge strike on any one storage node
cannot upset the bit. A sleep header keeps the array at a retention voltage while the periphery is
switched off, and a small sequencer brings the periphery back in four clocked steps.

The macro runs from one supply of 1.62 to 1.98 V between -40 and 85 C, with nfet_01v8 and
pfet_01v8 only.

```
  A[3:0] -> input latches -> predecode -> 16 row drivers -> WL[15:0] (+ clamps)
  CLK -> clock gate (sequencer) -> timing -> WLEN pulse, PRE_B, WE_I, SAE
                                              |
   VDDAR -> array switch || clamp -> VDDA -> array: 16 bits x 2 elements of 8 cells
   VDD ---> periphery switch (4 segments) -> VDDP -> decoder, timing, precharge,
                                                    write drivers, sense amplifiers
   PD, RST_N -> sequencer (VDD) -> switch gates, WL_CLAMP, clock enable, READY
                                    D[15:0] -> write drivers ; sense amplifiers -> Q[15:0]
```

## Results

Figures from the schematic, from the benches named, run by `signoff sim` at the typical corner and
by `signoff run` at the other corners. Every row is judged again at every corner of the specification by `signoff run`
in CI, whose table in `build/signoff/pegrise/` is the record. No figure here comes from an extracted
layout or from the model, neither of which exists yet.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Upsets after a 150 fC strike on any storage node, both states | 0 | 0 at tt, ss, ff, sf and fs | strike |
| Read access, clock edge to Q | 5 ns at ss and sf with mismatch | 2.53 ns, worst of ss and sf at -40 and 85 C with six mismatch samples (1.66 ns at tt) | access |
| March C- read errors, slice | 0 | 0 at tt, ss, ff, sf and fs | march |
| Whole-array checkerboard errors, reads and final cell states | 0 | 0 | array |
| Supply power at 50 MHz, checkerboard write and read | 0.8 mW | 0.32 mW | array |
| Wake-up, PD release to first correct read | 200 ns (stretch 120 ns) | 101 to 102 ns at all five corners, peak supply current at most 9.3 mA and droop at most 40 mV (ff) | wakeup |
| Bits lost across power-down and wake-up | 0 | 0 | wakeup |
| Array and clamp current in retention | 5 uA at ff and 85 C | at most 0.59 uA at ff | retention |
| Retention voltage above the data-retention limit | 0.2 V | not measured yet | retention |
| DMIN | 5 um | not drawn yet | |

The wake-up and retention runs start from a power-down state set by initial conditions, not from
the converged operating point, as described in the bench notes (Benches, Power-down start). The retention
current is then a bound from above.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists and runs the March C- bench on the slice at the typical corner |
| `make test` | the CI check: builds everything from source, runs the project's tests, prints the open items and runs `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=access CORNER=ss` | one bench at one corner while designing |

The build needs xschem, ngspice, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine.
`signoff run` judges every row of the specification over corners and mismatch, and its last line
is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`, which CI prints.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: dice_group, predecoder, row_driver, timing, precharge, write_driver, sense_amp, sleep_header |
| `spice/` | hand-written levels above the leaves: dice_cell, element, column, array, decoder, macro, slice |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one for each bench of the specification |
| `scripts/` | the sequencer's synthesis and SPICE writer, and the generator of the macro and slice benches |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the project's own tests, planted faults and test inputs |
| `doc/` | design review, design failures, bench costs |
