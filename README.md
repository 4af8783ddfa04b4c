# Pegrise

Pegrise is a 256-bit (16 words by 16 bits) SRAM hard macro on SKY130 for the packet-header and
configuration buffers of a network switch chip. Every bit is a DICE (dual interlocked storage
cell) whose two transistor groups are placed far apart, so a charge strike on any one storage node
cannot upset the bit. Each word also stores its even parity, and PERR flags a word read with odd
parity, which catches the upset of a cell by a strike on two nodes of one group. A sleep header
keeps the array's two retention banks, words 0 to 7 and 8 to 15, at a retention voltage or switches
either off as RET asks while the periphery is switched off, and a small sequencer brings the
periphery back in four clocked steps.

The macro runs from one supply of 1.62 to 1.98 V between -40 and 85 C, with nfet_01v8 and
pfet_01v8 only.

```
  A[3:0] -> input latches -> predecode -> 16 row drivers -> WL[15:0] (+ clamps)
  CLK -> clock gate (sequencer) -> timing -> WLEN pulse, PRE_B, WE_I, SAE
                                              |
   VDDAR -> bank 0: switch || trickle || clamp -> VDDA0 -> words 0-7, 17 bits x 1 element of 8 cells
   VDDAR -> bank 1: switch || trickle || clamp -> VDDA1 -> words 8-15
   VDD ---> periphery switch (4 segments) -> VDDP -> decoder, timing, precharge,
                                                    write drivers, sense amplifiers, XOR trees
   PD, RET[1:0], RST_N -> sequencer (VDD) -> switch gates, clamp cuts, WL_CLAMP, clock enable, READY
                                    D[15:0] -> write drivers ; sense amplifiers -> Q[15:0]
                                    D[15:0] -> write tree -> parity column's write driver
                                    17 sense latches -> read tree -> READY gate -> PERR
```

## Results

The macro's benches simulate the basic element as drawn and extracted by Magic (capacitance only,
with its couplings under 0.5 fF grounded, as the bench notes describe), and every other block from
its schematic. The figures come from the `signoff run` of `bash .ci/run` in a fresh clone of c298f74, whose table in
`build/signoff/pegrise/spec/` is the record, except the figures at tt of rows judged elsewhere,
which come from single `signoff sim` runs. The model's figures come from the real-number model,
fitted by its bench from block runs at the same corner (Benches, Model bench), and the sequencer
bench checks the logic inside that model.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Upsets after a 150 fC strike on any storage node, both states | 0 | 0 at tt, ss, ff, sf and fs | strike |
| Upsets on the extracted element alone, all its couplings kept | 0 | 0 at tt, ss and ff | element strike (`signoff run signoff/element.toml`) |
| Read access, clock edge to Q | 5 ns at ss and sf, -40 and 85 C, with mismatch | 2.62 ns, worst of 24 runs at ss and sf, -40 and 85 C, six mismatch samples each (ss, -40 C, sample 6); 1.73 ns at tt | access |
| CLK to PERR through the read tree's five levels (own row) | 5 ns at ss and sf, -40 and 85 C, with mismatch | 3.82 ns, worst of the same 24 runs (ss, -40 C, sample 3); 2.49 ns at tt | access |
| Smallest bitline split at SAE (own row) | at least 90 mV at ss and sf with mismatch | 304 mV, worst of the same 24 runs (ss, -40 C, sample 4) | access |
| Wordline rise to cell flip as a share of the wordline pulse (own row) | at most 0.5 at sf and fs with mismatch | 0.19, worst of 6 runs (fs, sample 2); 0.14 at tt | write |
| March C- read errors, slice | 0 | 0 at tt, ss, ff, sf and fs | march |
| Whole-array checkerboard errors, reads and final cell states, 17 columns | 0 | 0 at tt | array |
| Reads of correctly stored words with PERR high (own row) | 0 | 0 of 16 at tt | array |
| PERR on the read of a word stored with a wrong parity bit (own row) | 1 | 1 at tt | array |
| PERR on the read of a word after a two-node strike that upsets one of its cells (own row) | 1 | 1 at tt, ss, ff, sf and fs | parity strike |
| Supply power at 50 MHz, checkerboard write and read | 0.8 mW | 0.46 mW at tt | array |
| Wake-up, PD release to first correct read | 200 ns (stretch 120 ns) | 101.0 to 102.5 ns at all five corners from the settled retention rail with both banks kept, peak supply current at most 5.47 mA and droop at most 46.8 mV (ff) | wakeup |
| Bits lost across power-down and wake-up | 0 | 0 at all five corners | wakeup |
| Array and clamp current in retention | 5 uA at ff and 85 C | 0.191 uA at ff, both bank rails settled at 1.272 V (the balance of a forced rail) | retention |
| Retention voltage above the data-retention limit | 0.2 V at every corner, three mismatch samples | at least 0.25 V at every corner on every sample, the depth of the bench's sweep, with no cell lost | retention |
| Data-retention limit, no mismatch, both patterns (datasheet) | | 0.381 V at fs, 0.198 V at ff, no loss down to 0.05 to 0.06 V at tt, ss and sf (before the banks); margin at least 0.47 V on the rails of the CI run | `make retention-limit` |
| Whole-macro standby current, VDD and VDDAR, RET = 11 (own row) | 0.5 uA at ff and 85 C | 0.222 uA | retention |
| Whole-macro standby current, RET = 01 (own row), and its ratio to RET = 11 | 0.5 uA, and a ratio under 0.99, at ff and 85 C | 0.127 uA, ratio 0.570 | retention with RET = 01 |
| Wake-up with bank 1 off (own row) | 200 ns at ss | 102.5 ns; 101.0 to 102.5 ns at all five corners (`make wakeup-one-bank`) | wakeup with RET = 01 |
| Bits of the kept bank and of word 9 lost across a wake-up with bank 1 off (own row) | 0 at ss and ff | 0 | wakeup with RET = 01 |
| Cells of bank 1 between 20% and 80% of its rail at the first read (own row) | 0 at ss and ff | 0 at ff; 34 at ss, not met and open in `signoff/pending` | wakeup with RET = 01 |
| Peak supply current of the wake-up with bank 1 off (own row) | 20 mA at ff | 5.98 mA | wakeup with RET = 01 |
| Sense amplifier offset sigma (budget, datasheet) | 15 mV | 7.49 mV at tt, 6.72 mV at ss, 6.87 mV at sf, 30 mismatch samples each | sense offset (`make sense-offset`) |
| Setup and hold of A, WE, D and PD about CLK (datasheet) | | setup of D through the write tree 0.88 ns (ss), of A, WE and PD at most 0.11 ns (PD, ss); hold of A, WE and PD at most 0.17 ns (WE, ss); hold of D measured on the parity path only, and D must be held after the edge | `make setup-hold` |
| DMIN, off-transistor drain spacing between a cell's groups | 5 um | 16.16 um | dmin, on the drawn GDS |
| Drain spacing of the off PMOS and NMOS of one group (reported) | | 1.34 um | dmin |
| Model access time against the slice's | 10% at tt | 0.34% at tt | model |
| Model CLK to PERR against the slice's (own row) | 10% at tt | 0.15% at tt | model |
| Sequencer outputs unknown or away from their reset value after RST_N falls | 0 | 0, RTL and gate netlist in Icarus | sequencer |
| Sequencer bench failures around the model | 0 | 0, RTL and gate netlist inside the model | sequencer |
| Routing violations after the OpenROAD flow | 0 | 0 | flow |
| Worst setup and hold slack at 10 ns, slow and fast corners, 5% derate | at least 0 | 4.134 ns setup (slow), 0.154 ns hold (fast) | flow |

The drawn element is 35.6 by 20.3 um (722 um2) for eight bits, so the array of 34 elements (16 data
columns and the parity column) takes about 24,600 um2 without its periphery. The picture of the element is `doc/element_layout.png`, and
the datasheet's waveform and retention plots are in `doc/plots/`. The datasheet itself is
`doc/datasheet.rst`.

The wake-up and retention runs start from a power-down state set by initial conditions, not from
the converged operating point. Each finds the settled array rail in its own deck first, as the
balance of a forced rail, and starts from it, as the bench notes describe (Benches, Power-down
start). At ss and sf the solver's shunt on every node lowers that rail by 0.12 to 0.14 V, which
understates the retention margin there.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists and runs the March C- bench on the slice at the typical corner |
| `make test` | the CI check: builds everything from source, runs the project's tests, prints the open items and runs `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=access CORNER=ss` | one bench at one corner while designing |
| `make layout` | draws the element with Magic into `build/layout/` (part of `make build`) |
| `make layout-png` | renders the element's GDS to `doc/element_layout.png` |
| `make strike-pairs` | records the two-node strike table in `doc/strike_pairs.rst`, outside CI |
| `make crossings` | runs each block's shortest bench at the corner crossings and writes `doc/crossings.rst`, outside CI |
| `make model-params` | runs the model bench at tt and copies its fitted parameters to `model/pegrise_params.svh` |
| `make gmin-record` | runs the retention bench's first transient at two gmin values for `doc/gmin_record.rst`, outside CI |
| `make balance-record` | finds the settled array rail by the balance and by the free rail at the five corners and writes `doc/balance_record.rst`, outside CI |
| `make retention-limit` | steps the array rail down from its settled level to the first loss at the five corners in both patterns and writes `doc/retention_limit.rst`, outside CI; `SAMPLES=3` adds fixed-seed mismatch samples |
| `make sense-offset` | finds the sense amplifier's input offset for 30 fixed-seed mismatch samples at tt, ss and sf and writes `doc/sense_offset.rst`, outside CI |
| `make setup-hold` | bisects the setup and hold of A, WE, D and PD about CLK on the slice at ss and ff and writes `doc/setup_hold.rst`, outside CI |
| `make header-sizing` | sizes the sleep header's bank switches, trickle segments, series switches and clamps from device and header runs and writes `doc/header_sizing.rst`, outside CI |
| `make periphery-rail` | runs the retention balance at ff and the wake-up at ss and ff for four choices of the periphery rail in power-down and writes `doc/periphery_rail.rst`, outside CI |
| `make standby-record` | reads the whole macro's standby current with RET = 11 and 01 at the five corners and writes `doc/standby_record.rst`, outside CI |
| `make wakeup-one-bank` | runs the wake-up with bank 1 off at the five corners and writes `doc/wakeup_one_bank.rst`, outside CI, which runs ss and ff |
| `make misuse-record` | runs the macro in power-down with A, WE and D toggling at 50 MHz at ff and writes `doc/misuse_record.rst`, outside CI |
| `make plots` | runs the access, write, strike, parity strike and wakeup benches at tt and the retention bench at the five corners, and plots them into `doc/plots/`, outside CI |

The build needs xschem, ngspice, Magic, Yosys with read_slang, Icarus Verilog, Python 3 with pytest,
numpy, matplotlib and the klayout module, the sky130A kit under `$PDK_ROOT`, OpenROAD with its flow scripts
under `$FLOW_HOME`, and `signoff`, the sign-off command installed on the machine.
`signoff run` judges every row of the specification over corners and mismatch, and its last line
is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`, which CI prints.
CI's CPU budget is 170 CPU minutes, so that it stays under 95 minutes on two cores; the clean-clone
CI run on c298f74, with the retention banks, took 132 CPU minutes and 30 minutes on 8 cores (bench
notes, Cost, which also say how much the same runs' cost varies
between hours on this machine). The macro's configuration now ends in `SIGNOFF OPEN`, not signed off: every row is met
but the count of powered-up cells between the rails after a wake-up with bank 1 off at ss, which
stands in `signoff/pending` with its attempts.

## Contents

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: dice_group, predecoder, row_driver, timing, precharge, write_driver, sense_amp, sleep_header, xor2, ready_gate |
| `layout/` | the Magic Tcl script that draws the basic element |
| `spice/` | hand-written levels above the leaves: dice_cell, element, column, array, decoder, write_tree, read_tree, macro, slice |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro, its parameters at tt and its read testbench |
| `benches/` | ngspice testbenches, one for each bench of the specification, and the sequencer's Icarus testbenches |
| `flow/` | the sequencer's OpenROAD flow settings and timing constraints |
| `scripts/` | the sequencer's synthesis, SPICE writer, bench and flow runners, the generator of the slice's access bench, the writers of the stored patterns and the march stimulus that the macro and march decks include from `build/`, the model bench, the DMIN measurement, the extraction readers and the records outside CI |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the project's own tests, planted faults and test inputs |
| `doc/` | design review, design failures, bench notes and costs, the records outside CI, the layout picture and the plots |
