Benches
=======

Every bench is a plain ngspice deck run by ``signoff`` with one thread, or a command that signoff
runs. The decks are written by hand, except the access deck, which ``scripts/benches.py`` writes
from its stimulus and which a test checks against the committed copy. Two kinds of input are
written into ``build/`` by ``make build`` and included by the decks that need them: the stored
patterns of the macro, as initial conditions of every storage node (``scripts/cell_states.py``,
``build/states/``), and the March C- sequence of A, WE and D, which has no compact form
(``scripts/march_stimulus.py``, ``build/stimulus/march.spice``). The reads, the cell-state checks,
the balance passes and the rail sweep are control loops over words, bits and levels, some of them
in include files under ``benches/`` that the wakeup and retention decks share. DMIN is a Python
command on the element's GDS (``scripts/dmin.py``).

Inputs are driven through sky130_fd_sc_hd__buf_2 cells from PWL sources with 100 ps edges, and
every output is loaded with a sky130_fd_sc_hd__buf_1 input and 20 fF. The clock runs at 50 MHz,
and the inputs of each access change 0.5 ns after the rising edge before it. The access bench
clocks the reset and the four wake-up steps at 100 MHz and makes its first access on the sixth
edge, which cut its run from 290 to 190 ns. It powers the slice up from 0 V in 2 ns with RST_N
low, so that its operating point is the unpowered circuit: from a powered start the operating
point failed on some mismatch samples and ngspice's transient fallback ran for over 30 minutes
(see the design failures). Every deck uses KLU except the retention bench's, for the reason given
there.

Extracted element
-----------------

Every bench of the macro's configuration that instantiates the element simulates it as drawn and
extracted by Magic (capacitance only). The element's own configuration simulates Magic's
extraction as it is, with its 744 capacitors. In the macro's configuration the couplings under
0.5 fF between two signal nets are moved to ground on both nets (``scripts/reduce_extraction.py``,
run by ``make build``), which leaves 140 capacitors an element and every net its total
capacitance. With all 744 couplings the slice's access run at tt took 57 CPU seconds against 28 s,
and the figures moved by less than 0.2% (access 1.6635 against 1.6621 ns, smallest split 984
against 982 mV). The macro strike's excursions moved by less than 0.01 V and the whole-array
power by 0.4% (0.4149 against 0.4134 mW). Each figure comes from one ``signoff sim`` run at tt.

The slice's fifteen load columns take the wire capacitance of each wordline from the extraction
(``spice/wordline_wire.spice``, written by ``scripts/wordline_wire.py`` and checked against a new
extraction by a test), 10.0 to 11.6 fF an element, so a wordline of the slice carries 150 to
174 fF of wire from the columns left out. The access bench prints the load on the two wordlines
it reads.

Model bench
-----------

The real-number model (``model/pegrise.sv``) sums the read path as the clock gate, the timing
block's clock buffer, WLEN, the replica row, the SAE chain, the sense latch with its set-reset latch,
and the output stage. The wordline and bitline give the split at SAE as a second output: the
bitline falls at its fitted rate from the wordline's rise, less a fitted lag, until SAE fires, and a
split under 90 mV (six offset sigmas of 15 mV) makes the read return X. READY, the switch gates and
the internal clock come from ``rtl/sequencer.sv`` with the kit's Verilog model of the clock-gating
cell, and the two bank rails (VDDA0, VDDA1) and VDDP follow the switch states. In power-down a kept
bank's rail settles at the fitted clamp level and draws half the fitted retention current, a bank
whose clamp is cut falls toward the fitted off level and draws the fitted off-bank current, and every
word of a bank turns to X, its parity bit included, if that bank's rail falls under the fitted
retention limit; it stays X until it is written. The rails move as exponentials with fitted time
constants. A kept rail closes onto VDD from the trickle's edge with one time constant and moves onto
the clamp level in power-down with another; a bank that was off rises from its off level with its
own. VDDP charges with the trickle segment's time constant scaled by 20 um over the closed width,
and discharges through its discharge device once every segment is open.

The model bench (``scripts/model_bench.py``) is a command that writes its own decks in the run
folder, includes signoff's header and netlist of the listed cells in each, and runs them in turn:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Fitted
     - CPU at tt
   * - clock
     - sequencer woken at 100 MHz, its internal clock into the timing block
     - clock pin to internal clock
     - 7.6 s
   * - timing
     - timing block on a read, loaded by sixteen row drivers, one column's periphery and the
       fifteen load columns
     - clock buffer, WLEN, replica row, SAE chain, WLEN and SAE widths
     - 3.2 s
   * - column
     - two row drivers into the full column and the load columns, reading a 1 and a 0, with
       WLEN, PRE_B and SAE from kit buffers of about the timing block's drive
     - wordline, bitline rate and lag, latch, output stage
     - 8.4 s for two runs
   * - retention
     - the sleep header in power-down with both clamps joined and one column with the retained
       pattern, both bank rails on one array rail forced from VDD down to 10 mV in 10 mV steps (a DC
       sweep, gmin 1e-15 S)
     - clamp level, retention current, retention limit
     - 15.5 s
   * - rails
     - the sleep header waking bank 0 from the clamp level, bank 1 from ground and VDDP from
       ground at 50 MHz as the sequencer does, and powering all down, with the rails loaded by the
       array and VDDP by the timing block, the decoder and the periphery of every column, the switch
       gates from the kit's buf_1
     - VDDA on, VDDA of a bank that was off, VDDP trickle, VDDP discharge
     - 4.7 s
   * - clamp
     - two copies of the sleep header with the array in power-down for 20 s, one opening the array
       switches on rails at VDD with bank 1's clamp cut, and one switching VDDAR on with both rails at
       ground (gmin 1e-15 S)
     - VDDA in retention, off level, its fall and the off bank's current
     - 5.3 s
   * - slice
     - the access bench's slice read, in its own deck
     - none (the transistors' access time and split)
     - 30.3 s

The column deck fires SAE at the timing deck's delay after WLEN and repeats once if the buffers
put it more than 10 ps off (at tt the buffers put SAE 0.21 ns late, so it ran twice). The bench then writes the parameters into an include file, runs the
model's read testbench (``model/read_tb.sv``) in Icarus, and prints the model's access time and
split beside the slice's and their error. The fitted values are the worse of the two reads. The
committed ``model/pegrise_params.svh`` is the file of a run at tt, copied by ``make model-params``.

The retention deck splits the forced rail's current into the clamp's output and the column's
leakage. The clamp gives more as the rail falls and the array leaks less, so the rail settles where
the clamp's current equals seventeen times the column's, read by linear interpolation between sweep
points; the retention current is the VDDAR supply's current there, and the retention limit is the
lowest point of the sweep at which every cell still has half the rail across both of its node
pairs. At tt it fitted a clamp level of 1.2990 V, a retention current of 0.670 nA and a limit of
0.13 V (model bench in the CI run on 447dc09), against 1.298 V and 0.675 nA of the whole 17-column
macro in the retention bench's balance at tt without mismatch (``make plots`` on 447dc09). The
limit is that of cells without mismatch at the corner of the fit; the retention bench's deeper
sweep of the macro at fs, also without mismatch, lost cells from 0.381 V.

The rail decks load each rail with one column and draw that column's rail current sixteen more
times through a current-controlled source, which stands for the other columns in the same state at
the cost of one. The rails deck closes the trickle segments with the periphery's first segment, the
main array switches and the other periphery segments on the next edges 20 ns apart, and opens all of
them together, as the sequencer does. Each time constant is the time from the switching edge (the
gate's half-supply crossing, or VDDAR's for the rise onto the clamp) until the rail has covered
63.2% of its step toward VDD, ground, the fitted clamp level or the off level. A kept rail is timed
from the trickle's edge, because the trickle alone brings it within millivolts of VDD before the main
switch closes, and so is the rise of a bank that was off. The off level is bank 1's rail at the end
of the clamp deck's 20 s, which must have settled within 5 mV, and the off-bank current is read by a
zero-volt source between the header's bank-1 pin and the bank. The rails are not exponentials. A switch in saturation charges its rail at a nearly
constant current, and in retention the array's leakage lowers VDDA almost linearly until the clamp
takes over, so the model's rails meet the circuit's at 63% of each step and differ elsewhere. The
retention time constant is the slower of the fall from VDD and the rise from ground, because the
model has one for both. The trickle must reach 63% before the first 200 um segment closes. A step
under 50 mV, one that never reaches its level and one resolved by fewer than four time points all
fail the bench.

The two-bank header's rails were fitted by ``make model-params`` at tt on 5dea60b (schematic blocks
with the extracted element), the figures that the committed parameters hold:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
   * - kept rail on, from the trickle's edge to VDD
     - 1.52 ns
   * - kept rail in retention, the slower of the fall from VDD and the rise from ground
     - 1.29 ms
   * - rail of a bank that was off, from the trickle's edge to VDD
     - 1.05 ns
   * - off level of a bank with its clamp cut, and its fall from VDD
     - 2.7 mV, 10.5 ms
   * - current of an off bank
     - 0.59 pA
   * - VDDP through the trickle alone
     - 1.29 ns
   * - VDDP discharge
     - 55.9 ns

At ss the same bench failed in the clamp deck: the rail of the bank that is off was still moving
by millivolts between its last reads at the end of the 20 s run (steps of -4.72 and 0.0163 mV), so
its settle check failed and no ss figures were fitted. CI fits the model at tt only. The earlier
single-rail header fitted 0.590 ns (tt) and 1.04 ns (ss) for VDDA on from the array switch's own
edge, 1.39 ms and 49.6 ms in retention, 0.443 and 0.635 ns for the VDDP trickle and 38.9 and 39.9 ns
for its discharge.

At tt the array rail was still at 1.806 V 10 us after the switch opened, above VDD from the switch
gate's coupling. With the fitted constants the model's VDDA is 1.798 V after the sequencer bench's
5 us of stopped clock in power-down, so that case, which expects VDDA at least 0.1 V under VDD by
then, fails.

The figures below come from one ``signoff sim`` run of the model bench at tt. The blocks are
schematics and the element is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (slice)
   * - read access, clock pin to Q
     - 1.667 ns
     - 1.662 ns
   * - error of the model's access
     - 0.29%
     -
   * - bitline split at SAE
     - 945 mV
     - 982 mV

The access is the sum of 0.102 ns of clock gate, 0.095 ns of clock buffer, 0.143 ns of WLEN,
0.188 ns of replica row, 0.531 ns of SAE chain, 0.460 ns of latch and 0.148 ns of output stage. The
wordline crosses half supply 0.406 ns after WLEN, the bitline leaves its precharge 0.045 ns later
and falls at 3.53 V/ns. The run of ``make model-params`` at tt took 77 CPU seconds under ``signoff
sim`` (user and system time), of which 75 s were the ngspice runs, with the CPU times in the deck
table above. The two rail decks took 10 s of it.

A planted fault ``row_driver_narrow`` (the wordline PMOS at 2 um), since dropped from the fault list
for its cost (below), gave on the same bench on a patched copy a wordline delay of 0.714 ns and a model split of 14 mV, which the model flags as
a read error, against 75 mV in the slice. The access bench on a patched copy at ss gave a smallest
split of 1.8 mV without mismatch, which fails the sense-split row. In a ``signoff run --only
faults`` on the development machine the fault's own rerun of that row (24 access runs at ss and sf,
-40 and 85 C, six samples each) gave splits of 0.298 to 113.1 mV, 20 of them under 90 mV.

With the planted fault ``pulse_delay_short_l`` (the four inverters of the delay from SAE to the
pulse end at L = 0.15 um instead of 1.1 um) the model bench on a patched copy at tt fitted a WLEN
width of 0.756 ns against 2.749 ns, and the model still agreed with the slice (0.72%). The write
bench on a patched copy gave a flip fraction of 0.61 to 0.64 at fs and 0.48 to 0.54 at sf, three
samples each, against the row's 0.5, and the fault's own rerun in the same ``signoff run`` failed
the write-margin row with 5 of its 6 runs over 0.5.

Parity
------

The access bench reads PERR beside Q. In the slice the full column's latch output drives the
deepest input of the read tree and the other sixteen inputs are held low, so PERR follows the
column's bit through all five levels and the READY gate, and the bench times CLK to PERR on the
two reads that move it (``perr_ns``). The slice also writes its column through the write tree, with
the other fifteen inputs held low, so every write of the access and march benches passes the four
levels that set the setup time of D.

Since the other inputs are low, the slice holds each tree only as its path from the full column
(``write_tree_path`` and ``read_tree_path``, beside the whole trees in their files and sharing their
wire values): one xor2 a level with that level's wire, the side inputs tied low, and the READY gate at the end of the read path. The whole
trees stay in the macro, whose benches drive all their inputs, and the model bench fits the read
tree's delay on the whole read tree. Run by ``signoff sim access --corner tt --samples 0`` on the
same commit otherwise, the slice with the paths gave the same access times as with the whole trees
(1.6787 and 1.7105 ns against 1.6787 and 1.7106 ns) and the same smallest split (912.93 against
912.94 mV), CLK to PERR of 2.4591 and 2.4517 ns against 2.4669 and 2.4485 ns, under 8 ps apart,
and took 46 CPU seconds against 61. The march at tt by ``signoff sim`` took 543 s against 800 s
with no errors in both; its worst timed access moved from 1.7135 to 1.7256 ns, since the march's
1 ns step limit places its time points differently (the access bench, at 100 ps, moved under
0.1 ps). The mismatch samples draw their device variations in netlist order, so a sample's figures
move when devices are left out of the slice. The setup and hold record (Records outside CI) was run
on de2123f, on the slice with the whole trees, whose write path has the same four gates and wires.

The whole-array bench presets every cell to the complement of the checkerboard, parity column
included. Every checkerboard word has eight ones, so its parity bit is 0, and every preset word
carries a wrong parity bit. Word 5 is read on edge 8, before any write, and PERR must be high then
(``perr_detected``). The 32 write and read cycles follow, and PERR sampled with Q on each of the 16
reads must be low (``perr_false_alarms``). The power is still averaged over exactly those 32 cycles.
The wakeup bench retains words with their correct parity bit and prints PERR at the first read after
release (``perr_first_read``), which judges nothing.

The wakeup deck releases PD 0.5 ns after edge 1, the edge on which the reset synchronizer lets go,
where it first waited two more cycles; the first read is on edge 6. A profile of the earlier deck at
tt had put 164 of its 590 CPU seconds in the 70 ns before the release. By ``signoff sim wakeup
--corner tt`` the new timing gave a wake-up of 101.441 ns against 101.439 ns, a peak supply current
of 6.45473 against 6.45466 mA, a droop of 28.621 against 28.624 mV and no data errors in both, but
630 CPU seconds against 591: the two runs ran beside different work on the machine, and the saving
is not separable from that spread in these two runs.

The parity strike bench (``benches/parity_strike.sp``) holds one column (two extracted elements,
precharge, write driver and sense amplifier) with the timing block, the decoder and the read tree,
fed straight from the supply. Word 4 holds 0 in a checkerboard down the column and is read on the
edge at 10 ns. At 25 ns, with every wordline off, 150 fC strikes x0 upwards and x1 downwards at once
in group a of xc4, the least loaded cell, which turns on x3's NMOS and x2's PMOS and flips the cell.
Word 4 is read again on the edge at 30 ns. The bench prints ``upset`` from x0 and x2 at the end and
``perr_detected``, which is 1 only if the first read returned 0 with PERR low and the second raised
PERR, and which is forced to 0 with a message when the cell was not upset. The planted fault
``read_tree_input_left_out`` gives the read tree's first gate the second column's latch output on
both inputs, and the bench then prints ``perr_detected = 0`` at tt with the cell upset.

Deck lengths
------------

The march, array, wakeup and retention decks were first written by ``scripts/benches.py`` as
unrolled PWL sources, ``.ic`` cards and ``meas`` and ``if`` lines, and are now written by hand. The
new decks were run beside the generated ones on the 16-column macro before the parity column was
added, each by ``signoff sim`` at tt without mismatch. Every judged figure came out the same. The
figures that moved did so because of the stimulus sources: with only the old deck's PWL clock put
back, the new march and wakeup decks gave every printed figure of the old ones, and with the old
retention deck's idle stepping source put back, which had added 55 time points to each balance
pass, so did the retention deck. About half of the array's shift in power goes with its clock, WE
and odd data bits as pulse sources, and the rest was not separated.

.. list-table::
   :header-rows: 1

   * - Deck
     - Lines before
     - Lines after (with its includes)
     - CPU at tt, before and after
     - Figures at tt, before and after
   * - march
     - 608
     - 118
     - 447 and 469 s
     - worst access 1.6682 and 1.6674 ns, 4 timed reads, no errors
   * - array
     - 3,224
     - 249
     - 801 and 833 s
     - no errors, power 0.41344 and 0.41328 mW, idle 0.09950 and 0.09956 uA
   * - wakeup
     - 4,597
     - 162 (406)
     - 542 and 552 s
     - 101.336 ns, no data errors, peak supply 6.009 and 6.009 mA
   * - retention
     - 1,933
     - 209 (529)
     - 160 and 167 s
     - VDDA 1.30458 V, current 0.636908 and 0.636911 nA, no loss to 0.25 V under the rail

The CPU times of the march and array decks come from ngspice runs of the same decks alone on the
machine, and those of the wakeup and retention decks from ``signoff sim`` runs beside other work,
so they compare only roughly. The new decks are not faster, since the simulation is the same.

Cost
----

The figures below come from runs at tt on the 8-core development machine, with the extracted
element as above, where the row names the run; a run's CPU time moved by half again between hours of
the same day (below), so they compare only roughly. Device counts are the MOSFETs after flattening,
the bench's drivers and loads included, counted from the decks signoff wrote for the access and
wakeup runs on 22465df. Time points not counted again since the parity column are marked so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - MOSFETs
     - Time points
     - CPU at tt
     - Runs in CI
   * - strike
     - one element with its precharge and row drivers
     - 203
     - 10,009 in each of two transients
     - 20 s
     - 5
   * - element strike (element configuration)
     - the extracted element alone, wordlines low and bitlines high through the bench's buffers
     - 156
     - not recorded
     - 21 s
     - 3
   * - access
     - slice
     - 1,110
     - 2,623 (no mismatch, 75927ce)
     - 43 to 50 s (ngspice, eight copies, 75927ce); 53 to 81 s a run in the CI on 447dc09; with
       bypass 40.9 s against 57.3 s without, side by side (ngspice, f9760f1)
     - 24 (ss and sf, -40 and 85 C, 6 mismatch samples)
   * - write
     - the slice less its sequencer and sleep header, fed straight from the supply
     - not counted
     - 1,090
     - 10 s
     - 6 (sf and fs, 3 mismatch samples)
   * - march
     - slice
     - 1,110
     - 30,669 (75927ce)
     - 542 s of wall time one morning (``signoff sim``), 878 CPU s the same afternoon (ngspice), both on 75927ce; 593 to 931 s a run in the CI on 447dc09; with
       bypass 605 s against 726 s without, side by side (ngspice, f9760f1)
     - 5
   * - array
     - macro, 17 columns
     - 5,533
     - not counted again
     - 1,152 s (ngspice, 1 ns step limit, 75927ce); 1,180 s in the CI on 447dc09; with bypass 875 s
       against 1,001 s without, side by side (ngspice, f9760f1)
     - 1
   * - wakeup
     - macro, two balance passes and the wake-up
     - 5,533
     - not counted again
     - 689 s (447dc09); 644 to 695 s a run in the CI on 447dc09; with KLU and bypass 390 s against
       761 s with neither, side by side (ngspice, f9760f1)
     - 5
   * - retention
     - macro in power-down, two balance passes and the rail sweep
     - 5,533
     - not counted again
     - 221 s alone with the ten-level sweep (75927ce); 172 s a run with four levels (447dc09); 159 to 198 s a run in the CI on 447dc09;
       with KLU and bypass 98 s for a mismatch sample against 199 s for the nominal run with neither
       (ngspice, f9760f1)
     - 16
   * - parity strike
     - one column with the timing block, decoder and read tree, fed from the supply
     - not counted
     - not counted
     - 14 s (CI run on d812cf0)
     - 5
   * - dmin
     - element GDS
     - 96
     - none
     - 1 s
     - 1
   * - model
     - block decks and the slice, model in Icarus
     - not counted
     - see its section
     - 124 s
     - 1
   * - sequencer
     - the sequencer in Icarus, RTL and gate netlist, alone and inside the model
     - none
     - none
     - 1 s
     - 1
   * - flow
     - the sequencer through the OpenROAD flow
     - none
     - none
     - 68 s
     - 1

The planted faults rerun their rows at every corner of the row: the write-driver fault and the
pulse-delay fault rerun the write bench six times each, the layout fault redraws the element and
reruns dmin once, and the sequencer fault resynthesises the gate netlist and reruns the sequencer
bench once. The row-driver fault reran the access bench 24 times: in the ``signoff run --only
faults`` above, five runs at a time, its runs took 25 to 105 s each, 1,493 s in all, and the run
with the smallest split, 0.298 mV at ss and -40 C sample 6, took 67 s.

A run of the macro takes about 3.9 GB in ngspice (3.93 GB in the array run at tt), so
``make test`` runs one bench at a time for each 4.8 GB of memory, and at most one for each core.
On the 8-core, 24 GB development machine that is five at a time. There the whole CI run
(``bash .ci/run`` in a fresh clone of a8b3f76 with an empty HOME) took 3,020 s of wall time and
161 CPU minutes (user and system time of the whole run, installs, builds and tests included), within
the 170 of the budget. The wall times of the runs, summed from the run folders, were 17.0 minutes
for access, 16.4 for array, 56.1 for march, 17.5 for retention, 1.6 for strike, 28.6 for wakeup and
1.2 for write; with five macro runs side by side each run waits on memory, so these sums exceed
the runs' CPU time. The faults took 990 s of wall time: the row-driver fault's 24 access runs
32.3 minutes, the write-driver and pulse-delay faults 2.2 and 2.1, the layout and sequencer faults
under a minute each. The CI run is still 50 minutes on 8 cores against its aim of 30; at 161 CPU
minutes on two cores it comes to about 81 minutes of runs, under the 95 of the limit.

In the CI run before it (on 1c16cd5) the row-driver fault failed: its access run at sf, -40 C,
sample 5 passed signoff's 30-minute limit in the operating point, which the access bench's
power-up start has since mended (design failures).

The next CI run, on c6c19d4, which added only the model bench's power-down deck (about 20 CPU
seconds), was green but took 3,615 s of wall time and 195 CPU minutes, over the budget: each bench
ran 10 to 33% slower than on a8b3f76 on the same machine (march 67.9 minutes of summed run time,
wakeup 35.2, access 20.6, retention 23.4, array 18.5, the row-driver fault 35.5). The sign-off runs
were therefore cut:

- The row-driver fault is dropped from the fault list. It was caught in both green runs, but its
  24 access runs were a sixth of the summed run time, and the pulse-delay fault, at 12 write runs,
  now stands for a circuit slip that moves a figure of the model. The sense-split row has no
  planted fault of its own.
- The march and wakeup runs take a 1 ns step limit instead of 200 ps. In ``signoff sim`` at tt
  against the unchanged bench, run side by side, the march went from 605 to 551 CPU seconds with
  0 errors in both, and the wakeup from 381 to 339 s with the same figures (wake-up 101.336 ns,
  peak supply current 9.663 against 9.666 mA, droop 24.27 mV, no data errors). A 500 ps limit on
  the access bench saved 13% but moved the split at SAE of a sample by 19 mV, so the access bench
  keeps 100 ps.

With those cuts the CI run on 3156562 (fresh clone, empty HOME) was green in 2,120 s of wall time
and 147 CPU minutes for the whole run, within the budget's 170. Its summed run times were 19.1
minutes for access, 16.4 for array, 50.3 for march, 21.3 for retention, 1.8 for strike, 28.6 for
wakeup and 1.6 for write, and the four faults took 73 s (the write-driver and pulse-delay faults'
write runs 2.2 and 2.0 minutes of summed run time). On two cores 147 CPU minutes come to about 74
minutes of runs, under the 95 of the limit; on 8 cores the run is 35 minutes against the aim of 30.

The retention and wakeup benches then gained their balance passes, and the wakeup deck the default
solver in place of KLU. The CI run on 6761ae1 (fresh clone, empty HOME, nothing else running) was
green in 1,490 s of wall time and 107 CPU minutes for the whole run, with both configurations
signed off. Its summed run times, read from the run folders, were 10.5 minutes for access, 10.7
for array, 25.3 for march, 24.3 for retention, 1.4 for strike, 28.3 for wakeup and 0.8 for write,
and the four faults took 54 s. The march and array runs took half their time of the run on
3156562 on an idler machine, so the spread between runs of the same benches remains large. On two
cores 107 CPU minutes come to about 54 minutes of runs.

The parity column then raised the cost. The CI run on d812cf0 (fresh clone, empty HOME, nothing
else running) met every row of both configurations but took 214 CPU minutes (12,704 s user and
122 s system) and 51 minutes of wall time, over the budget's 170, and its faults check failed on a
patch that no longer applied (design failures). Its summed run times were 27.1 minutes for access,
17.1 for array, 62.6 for march, 35.9 for retention, 1.9 for strike, 1.2 for parity strike, 58.1 for
wakeup and 1.2 for write. The cuts that followed (the slice's tree paths, the shorter access run and
the earlier release in the wakeup deck) are described in the design failures. The same decks ran
slower in CI than alone: an access run at tt took 46 CPU seconds alone and its mismatch runs about
62 s each in CI beside five macro runs, and a retention run 127 s alone and 199 to 237 s in the later CI
run while the wakeup runs ran beside it, so the sum depends on which runs share the machine's memory.

The CI run on 22465df, with those cuts (fresh clone, empty HOME, nothing else running), was green
with both configurations signed off and all five faults caught, but took 253 CPU minutes (15,032 s
user and 153 s system) and 56 minutes of wall time, further over the budget. Its summed run times
were 24.9 minutes for access, 22.0 for array, 75.0 for march (about 900 s a run against 543 s alone),
58.0 for retention (199 to 237 s a run), 55.0 for wakeup, 1.9 for strike, 1.7 for parity strike and
1.8 for write. The march and retention runs shared the machine with the array and wakeup runs this
time, and took far longer than alone. The budget is not met.

Runs side by side do not explain the sums. On 75927ce, with no CI running, three copies of the
retention deck's nominal run at tt took 210 to 218 CPU seconds side by side against 221 s for one
alone just before, and copies of the access deck at tt took 43 to 48 s each, six side by side
beside two array runs, against 48 and 50 s, two beside the same array runs. The march deck at tt, which ``signoff sim`` ran in 542 s of
wall time in the morning of the same day, took 878 CPU seconds beside six other runs in the
afternoon and more than 746 s (stopped after 12 minutes) beside one to five, with the same deck and cells:
the same work costs far more at some hours than at others on this machine, so CPU seconds from
different hours compare only roughly. The march's five corners, run side by side from the deck that
signoff wrote at tt with the corner lines of the limits file put in by hand, took 878 (tt), 1,002
(ss), 869 (ff), 973 (sf) and 808 s (fs), with 27,632 to 32,123 time points each and 0 errors; the 1
ns step limit accounts for 3,390 of them, the rest are set by the edges. A 600 ns part of the same
march took 143 s with the slice's tree paths and 105 s with D joined straight to the column and PERR
left on a 1 Mohm load, with 4,856 against 4,798 time points: the paths' 96 transistors add about a
third to the cost of each iteration. The kit's models give every transistor its own copy of all the
size bins of its type (48 for nfet_01v8), about 750 kB a transistor in ngspice; in a chain of 400
inverters a copy of the models with only the bin in use ran the same 4,128 time points and 16,244
iterations in 49 s against 67 s.

Three cuts followed on 75927ce. The retention deck steps its rail only to 25 mV, 0.2, 0.225 and 0.25
V under the settled rail (Power-down start), which took ``signoff sim retention --corner tt`` from
832 to 688 CPU seconds with the same figures. The whole-array deck takes a 1 ns step limit instead
of 200 ps, as the march and wakeup decks do: an ngspice run of the array deck at tt took 1,152 CPU
seconds against 1,275 s for ``signoff sim array --corner tt`` beside it, with 0 errors, PERR
detected on the preset word and no false alarm in both, and a supply power of 0.460724 against
0.46229 mW (0.34% lower). The wakeup deck ends 1 ns before edge 9, after its second read is sampled
at 188 ns, instead of at 210 ns; ``signoff sim wakeup --corner tt`` gave the same figures (wake-up
101.441 ns, no data errors) in 689 CPU seconds against 684 s, so no saving could be read beside the
other work of the machine.

The CI run on 447dc09, with these cuts (fresh clone, empty HOME, with only a two-minute build of an
older commit beside it), was green with both configurations signed off and all five faults caught,
in 53 minutes of wall time and 233 CPU minutes (13,846 s user and 145 s system), still over the
budget of 170; the item then stood in the pending list. Summed from the run folders, the runs took 25.8
minutes for access (53 to 81 s a run), 19.7 for array (one run of 1,180 s), 69.0 for march (593 to
931 s a run), 47.4 for retention (159 to 198 s a run, against 58.0 minutes before), 55.2 for wakeup
(644 to 695 s a run), 2.2 for strike, 1.4 for the element's strike, 1.4 for parity strike and 1.4
for write, and the faults' runs 11.0 minutes in all (80 s of wall time).

The march's growth since the last run before the parity column, 303 s a run in the CI on 6761ae1
against 830 s now, was traced with a 600 ns part of each march deck, the deck of 6761ae1 built in a
clone of that commit, both run side by side at tt: 87 CPU seconds before the parity column and 113 s
now, with 4,769 against 4,856 time points and 21,242 against 21,800 iterations. The tree paths
account for the difference, as the part without them above showed: an iteration took 3.1 ms before the
parity column and 4.0 ms now, 9 us more for each of the paths' 96 transistors. Alone they cost no
more than others: in chains of 200 transistors, xor2 leaves took 1.75 us a transistor and iteration
and inverters 1.6 us, against about 3 us a transistor in the slice. A likely cause, which was not
measured because this machine gives no cache counters, is that every transistor carries its own copy
of its model (the kit's size bins, above), so that the slice's working set is near the machine's 16
MB cache and the macro's far past it, and a run's CPU time depends on what else shares that cache;
that would also explain why the same deck took 542 s in the morning and more than 746 s in the
afternoon. This comparison found no circuit change behind the rest of the growth from 303 to 830 s.

The CI run on 40f68da, whose decks and circuits are those of 447dc09 (it changed only the plot
script, its test and the documents), was green with both configurations signed off and all five
faults caught, in 63 minutes of wall time and 269 CPU minutes (16,001 s user and 160 s system),
against 233 for the same work on 447dc09 two hours earlier. Its summed run times were 23.7 minutes
for access, 23.6 for array, 86.3 for march (863 to 1,189 s a run), 53.5 for retention (184 to 215 s
a run), 62.4 for wakeup (680 to 845 s a run), 2.4 for strike, 1.3 for the element's strike, 1.7 for
parity strike, 2.1 for write and 17.2 for the faults' runs. The same work thus cost 15% more CPU in
one run than in the other, which bounds what a single CI run can show about a cut.

Where the time goes was then read from ngspice's own accounting (``rusage all`` after each
transient, in copies of the decks that signoff wrote on f9760f1). In the wakeup deck at tt with
Sparse 1.3, the wake-up transient took 470 s over 2,501 time points (692 of them rejected) and
8,962 iterations on 29,826 equations: 250 s evaluating the devices, 132 s factorising and 51 s
solving; the two balance passes took 74 and 68 s. The march at tt took 726 s over 30,662 time points
(7,065 rejected) and 138,130 iterations, 570 s of them evaluating the devices. Raising ngspice's
iteration limit a time point (itl4 20 or 40) left the access run's 9,066 iterations and 306 rejected
points unchanged, so the rejections come from the truncation error, not from Newton failing, and
gear of order 3 saved nothing. In a retention run at tt the deck takes 17 s to read and each
``reset`` 7.5 to 8.5 s, against 18 to 23 s for each of its three transients.

Two of ngspice's options cut this without touching a tolerance. With ``bypass=1`` a transistor
whose terminal voltages have moved by less than reltol times the voltage plus vntol since its last
evaluation, and whose currents predicted from its last conductances by less than reltol times the
current plus abstol, keeps its last stamp instead of being evaluated again (the bypass test of
ngspice's BSIM4 load routine); most of the macro's cells are idle at any time point. KLU factorises
the macro's matrix about four times as fast as Sparse 1.3 (31 against 132 s in the wake-up
transient). Run side by side in pairs at tt, each pair at one hour, the decks took:

.. list-table::
   :header-rows: 1

   * - Deck
     - Before (CPU s)
     - After (CPU s)
     - Figures before and after
   * - access, bypass
     - 57.3
     - 40.9
     - access 1.71045 and 1.71111 ns, CLK to PERR 2.4591 and 2.46178 ns, split 912.93 and 913.15 mV
   * - march, bypass
     - 726
     - 605
     - 0 errors in both
   * - array, bypass
     - 1,001
     - 875
     - 0 errors in both, power 0.460724 and 0.460909 mW, PERR on the preset word and no false alarm
   * - wakeup, KLU and bypass
     - 761
     - 390
     - wake-up 101.441 and 101.442 ns, peak 6.455 and 6.454 mA, droop 28.62 and 28.51 mV
   * - retention, bypass alone
     - 199
     - 184
     - settled rail 1.29826 and 1.29827 V, current 0.674962 and 0.674893 nA

The array run's idle current, 40 ns after its clock stops, moved from 0.1376 to 0.1475 uA with
bypass; no row or document uses it. The whole of both power-down benches then ran in ``signoff sim
wakeup retention -j 4`` with KLU and bypass (the working tree after f9760f1): 21 runs in 48 CPU
minutes for the command, wakeup 269 to 286 s and retention 86 to 102 s a run of wall time, against
680 to 846 and 184 to 215 s in the CI run on 40f68da. Every row's figure was the same to its printed
digits but the wake-up at ss (102.447 against 102.463 ns) and sf (102.074 against 102.071 ns), and
so were the retention current, the periphery current and the settled rail at tt, ff and fs. The
peak supply current at ff was 10.384 against 10.396 mA and the droop 46.1 against 43.7 mV, the
minimum of a ringing supply read at other time points. ``signoff sim march access -j 4`` then gave
0 errors at all five corners (511 to 663 s a run) and the access, split and CLK-to-PERR rows within
0.02% of the CI run on 40f68da (2.59177, 415.945 mV and 3.81802 ns against 2.59163, 416 and
3.81822), in 70 CPU minutes for the command against 110 summed in that CI run.

KLU does move one figure. At -40 C the settled rail, where the delivered current is a few
picoamperes, came out 4 to 13 mV away from Sparse 1.3's: 0.8453 against 0.8588 V in the wakeup run
at sf, 0.8669 against 0.8625 V in the retention run at ss, sample 2, and by 1 to 5 mV on the other
samples at ss and sf. Bypass alone left that run at 0.86244 V. With abstol at 1e-14 A, Sparse 1.3
read 0.862467 V with its two reads of a level 0.0002 pA apart, and KLU failed the balance's own
settling test, 1.36 pA apart: KLU's solution of this matrix carries about a picoampere of noise,
which the default abstol of 1 pA hides. No row reads the settled rail at -40 C, which the solver's
1e15 ohm shunt already puts 0.12 to 0.14 V under the circuit's own level (datasheet, Retention); the
wake-up from it moved by at most 0.016 ns, and the sweep's verdict 0.2 V under it did not change. The
decks therefore take KLU, and the datasheet's settled rails come from these runs. KLU without bypass
is not safe here: a copy of the wakeup deck at sf with KLU alone had not finished its first balance
pass after 16 CPU minutes, the nanosecond steps of the design failures (KLU noise in the power-down
benches), and was stopped. With bypass the noise no longer changes the stamps of idle devices, and
all 21 runs above finished in 86 to 286 s; as the seeds are fixed, these are the runs that CI makes.

The balance's first pass also no longer reloads the deck: its parameters as read are the first
pass's (a rail start of 1.45 V, and the wakeup's stimulus held back by 1 s), which saves one
``reset`` of about 8 s in each of the 21 runs. The three mismatch samples at tt gave the same
settled rails with and without it (1.25324, 1.27519 and 1.27079 V).

The records outside CI that run the retention deck (``make balance-record``, ``make gmin-record``
and ``make retention-limit``) put back the default solver without bypass in their copies, the
options of their published runs, because the free rail of the first two is where KLU's noise
stalled before and the last one's deep sweep has not been run with KLU. ``make plots`` and ``make
crossings`` run the committed decks as they are; neither has been rerun since the options changed.

The CI run on 9be3798, with these changes (``bash .ci/run`` in a fresh clone, empty HOME, nothing
else running), was green with both configurations signed off and all five faults caught, in 25
minutes of wall time and 110 CPU minutes for the whole run (6,490 s user and 103 s system), within
the budget of 170 and under the aim of 30 minutes on 8 cores. Summed from the run folders, the runs
took 15.5 minutes for access (32 to 47 s a run), 11.2 for array (one run of 672 s), 29.4 for march
(318 to 386 s a run), 19.1 for retention (69 to 75 s a run), 22.8 for wakeup (261 to 283 s a run),
1.7 for strike, 0.9 for parity strike and 0.9 for write, and the faults' runs 4.9 minutes (58 s of
wall time). Its figures at tt and every figure of the power-down benches are those of the ``signoff
sim`` runs above. Against the CI run on 40f68da, the worst figure of each access-bench row moved by
under 0.05% (access 2.59177 against 2.59163 ns, split 415.945 against 415.737 mV, CLK to PERR
3.81802 against 3.81822 ns), while single mismatch runs moved more, at most 3% in a split (681.5
against 661.3 mV at sf, -40 C, sample 2), 0.8% in CLK to PERR (3.764 against 3.736 ns at ss, -40 C,
sample 6) and 0.4% in access. The model bench's errors became 0.46% (from 0.50%) and 0.13% (from
0.24%), as the slice's access and CLK to PERR at tt moved to 1.71111 and 2.46178 ns.

The CI run on 55d1755, an hour later, with the same decks and circuits (it changed the records
outside CI, their tests and a comment), was green with the same figures to the last digit and all
five faults caught, but took 148 CPU minutes (8,773 s user and 129 s system) and 37 minutes of wall
time. Its summed run times were 13.0 minutes for access, 16.1 for array (967 s), 53.9 for march (580
to 687 s a run, against 318 to 386 s an hour before), 23.9 for retention, 25.0 for wakeup, 1.6 each
for strike, parity strike and write, and 110 s of wall time for the faults.

The same work still costs more at some hours than at others. The runs of the CI on 9be3798 took 0.40
to 0.60 of their times in the CI run on 447dc09, while the side-by-side pairs above, made one after the
other on one evening, put the saving at 0.13 to 0.51 of a deck's time. Applied to the summed run
times of the slowest CI run seen (40f68da, 269 CPU minutes), those pairs give about 190 minutes for
the present decks, over the budget: the budget holds at this CI run's speed of the machine, not at
the slowest seen.

The clean-clone CI run on ff72885, with the retention banks (``bash .ci/run`` with an empty HOME),
was green with both configurations ending as they should (element SIGNOFF PASS, pegrise SIGNOFF
OPEN on the one open row) in 46.4 minutes of wall time and 154 CPU minutes (8,990 s user and 248 s
system), beside records that ran on the machine at the same time. Its run folders give these
summed wall times: access 12.9 minutes for 24 runs, array 12.4, march 44.8 for five, retention 25.8
for 17, wakeup 48.6 for seven, strike 1.0, write 1.0 and parity strike 1.1, and 78 s for the six
faults. The new runs of the banks took: the retention run with RET = 01 at ff 2.8 minutes (two
balances, no sweep, against 1.5 for the nominal run at ff), the wakeup run with RET = 01 at ff 6.0
minutes and at ss 20.0 minutes, against 4.4 to 4.7 minutes for each wakeup run with both banks kept.
The run at ss was long because bank 1's rail floated up from ground on its clamp, which reset
leaves joined, through the balance passes at -40 C. The wakeup deck now holds a bank that is off
at ground through 10 ohm during the passes and lets it go for the wake-up, which starts it at ground
as before; with that, a ``signoff sim`` run of the deck at ss with RET = 01 took 5.8 minutes of wall time beside one other run, with the same figures (102.49 ns, 34 cells, 2.35 mA).

The clean-clone CI run on c298f74, with that deck and nothing else running on the machine, ended
the same way in 29.6 minutes of wall time and 132 CPU minutes (7,676 s user and 242 s system),
within the budget's 170. Every row's figure was that of the run on ff72885 but the peak supply
current of the wake-up with bank 1 off at ff, 5.980 against 5.967 mA. Its summed wall times were
access 16.5 minutes, array 10.7, march 37.4, retention 24.7, wakeup 31.7, strike 1.7, write 1.0 and
parity strike 1.1. The runs of the banks took: retention with RET = 01 at ff 3.1 minutes, wakeup
with RET = 01 at ff 4.4 and at ss 4.6, against 4.4 to 4.7 minutes for each wakeup run with both banks
kept. On two cores 132 CPU minutes come to about 66 minutes of runs.

Power-down start
----------------

The power-down operating point of the whole macro was out of reach in ngspice 45. With the
retained pattern held by ``.ic`` or ``.nodeset`` on the cell nodes it ran for more than ten minutes,
and without them every cell settled at its metastable point, which pulled VDDA to 0.55 V. The
wakeup and retention benches therefore start with ``uic`` from a power-down state. VDDP starts at
ground, which is its real power-down level because the sleep header's discharge device holds it
there, every cell starts with its pattern, the clamp's middle node starts halfway between VDD and
the array rail, and the array rail and every high cell node start at the level of the run.

The settled array rail is found as a balance on a forced rail, in each bench's own deck before its
main transient. A bench source (``vbalance``) forces VDDA through 10 ohm in a staircase of nine
levels, and the current that it delivers is read at 70 and 90% of each level. Above the settled rail
the array draws more than the clamp and the open array switch give, and below it less, so the
delivered current falls through zero at the settled rail. The first pass steps from 1.45 to 0.65 V
in 0.1 V and finds the first pair of levels between which the current changes sign. The second
pass starts again from that pair's upper level and spans the pair in steps of 12.5 mV. The
settled rail is the zero of a straight line fitted through the four levels about the crossing,
two on each side, and the retention current is the VDDAR supply's current interpolated there. Each
level lasts 1 ms (the first 2 ms) with a time-step limit of 100 us. The bench fails the current
and skips its sweep when either pass finds no crossing, when the line does not cross zero among
its four levels, when the two reads of any of those levels differ by more than 0.5 pA and 1% of the
clamp's current, or when a cell has lost its pattern at the two levels about the crossing.

The current tolerance is set by what the transient resolves at -40 C, where the array and clamp
carry a few picoamperes. Within a level the two reads agree within 0.05 pA on every run, but the
settled current scatters by about 2 pA from one level to the next, and for about 0.3 ms after each
breakpoint of the source it jitters by up to 5 pA (design failures, picoampere scatter). The reads
therefore come late in each level, the line through four levels averages the scatter, and the
solver's shunt of 1e15 ohm on every node is kept. That shunt draws most of the rail's current at
-40 C, so the settled rail at ss and sf is 0.12 to 0.14 V lower than without it, which understates
the margin (design failures, solver current on the array rail). At 27 and 85 C its share is under
2% and moves the rail by about 1 mV.

The data-retention limit is found in a later transient from the same start at the settled rail, in
which a second bench source (``vstep``) drives VDDA through 10 ohm down from the settled rail, first
25 mV under it and then in 25 mV steps from 0.2 V, the row's bar, to 0.25 V under it. Each step
dwells 2 ms, the rail is restored for 2 ms, and all 256 cells are read after each restore. The limit
is the lowest rail held before the first loss, and a sweep that loses nothing bounds the margin from
below at 0.25 V. A run that loses a cell at 0.2 V under the rail reads a margin of 0.025 V, under
the bar. The levels from 0.05 to 0.175 V under the rail, which the deck stepped until 75927ce, are
left to ``make retention-limit``: the deck takes a cell that holds 0.2 V under the rail to hold at
those shallower levels too. In the nominal run at tt on 75927ce the ten levels took about 80 of the
run's 215 seconds of wall time (timed from its log, four other runs beside it), and the four that
remain cut ``signoff sim retention --corner tt`` (the nominal run and three mismatch samples, side
by side) from 832 to 688 CPU seconds with the same figures: a retention current of 0.000675 uA and a
margin of at least 0.25 V on every sample. An idle bench source is left out through 1e18 ohm. Every
transient uses the default solver rather than KLU, and a print step of 1 ns, for the reasons given
in the design failures. ``make retention-limit`` sweeps on to the first loss for the datasheet
(:doc:`retention_limit`), and ``make balance-record`` compares the balance with the older free-rail
transient (:doc:`balance_record`).

In ``signoff sim retention`` with its rows' corners and mismatch samples on the extracted element
(16 runs on the development machine, three at a time, 27 CPU minutes in all), every run found its
balance and no cell was lost down to 0.25 V under the settled rail. The settled rails were 1.261
to 1.281 V at tt, 1.215 to 1.247 V at ff, 0.776 to 0.794 V at fs, 0.859 to 0.880 V at ss and
0.855 to 0.867 V at sf, and the retention current at ff was 0.177 uA without mismatch and 0.183
to 0.185 uA with it.

The wakeup bench runs the same two balance passes with its stimulus held back (a ``td`` on every
input source), then starts the wake-up from the settled rail with the forcing source left out. The
switch gates and WL_CLAMP start at VDD and the supply nodes at VDD, as the sequencer and the bench
hold them in power-down. The whole deck uses the default solver, because KLU held the static
balance passes to nanosecond steps (design failures). The table compares ``signoff sim wakeup`` at
the five corners without mismatch with the same runs of the earlier deck, which started VDDA and
the high cell nodes at 0.4 VDD and used KLU (both on the extracted element).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled rail (V)
     - VDDA at release (V), 0.4 VDD start
     - VDDA at release (V), settled start
     - Wake-up (ns), 0.4 VDD start
     - Wake-up (ns), settled start
     - Peak supply current (mA), 0.4 VDD start
     - Peak supply current (mA), settled start
   * - tt
     - 1.305
     - 0.753
     - 1.329
     - 101.336
     - 101.336
     - 9.66
     - 6.01
   * - ss
     - 0.888
     - 0.699
     - 0.912
     - 102.242
     - 102.250
     - 5.80
     - 5.49
   * - ff
     - 1.247
     - 0.867
     - 1.272
     - 100.947
     - 100.947
     - 12.87
     - 9.82
   * - sf
     - 0.893
     - 0.725
     - 0.918
     - 101.868
     - 101.868
     - 5.58
     - 5.48
   * - fs
     - 0.807
     - 0.683
     - 0.827
     - 101.749
     - 101.749
     - 7.28
     - 6.49

The true start moved the wake-up by 8 ps at ss and not at all elsewhere, because the first read
waits for the fourth edge after the release and the array switch closes on the first. No bit was
lost from either start. The peak supply current fell by up to 3.6 mA (tt and ff), because the array
switch now closes onto a rail within 0.5 V of VDD instead of about 1 V under it, and the droop
moved by under 1 mV. VDDA reads 20 to 25 mV over the settled rail at the release, from the
supply's first time point under ``uic``. The earlier deck took 4.0 CPU minutes a run at these
corners (20.1 minutes for the five) and the present one about 5.8, for its balance passes and the
default solver in place of KLU (about 29 minutes for the five, read from a run of the five wakeup
and sixteen retention runs together, less the retention runs' own time).

Retention banks
---------------

The retention and wakeup decks take RET from two parameters, ``ret_bank0`` and ``ret_bank1``
(1 kept, 0 off), which the rows with one bank off set through ``at``. A bank that is off starts
with its rail, clamp and cells at ground (``scripts/cell_states.py --by-bank`` writes each bank's
high level times its parameter), and its rail is left off the balance's forcing source. With both
banks kept, reset holds the sequencer in power-down with RET = 11 for the whole run, as before the
banks. With a bank off, the retention deck releases RST_N and gives four clock edges, so that the
macro wakes on the third and powers down on the fourth, which takes RET. The deck then reads the
standby current (VDD and VDDAR) at the balance of the kept bank, checks that both clamp cuts
follow RET there, and balances again with both banks kept, so the RET = 01 run prints both
currents and their ratio. It steps no rail, because the locked rows judge retention with both
banks kept.

The wakeup deck keeps reset through its balance whatever RET is, and holds a bank that is off at
ground through 10 ohm during the balance passes. The wake-up run lets it go and starts it at ground,
with its clamp joined, as reset leaves it, until the release 30 ns later.
Its checks read the banks kept from RET at the end of the run: the cells of a kept bank are held
to their pattern at the release and at the end, and word 9, written and read after the first read,
to its complement in either bank. The cells of a bank that was off are counted when one of their
storage nodes lies between 20% and 80% of that bank's rail at the first read's clock edge, and
the count is 1000 when the rail itself is then under 90% of the supply. A run with bank 0 off
prints failing figures, because the first read is of word 6 in bank 0.

Sequencer
---------

The sequencer bench is one command, ``scripts/sequencer_bench.py``, which compiles two Icarus
testbenches with the kit's functional cell models (``FUNCTIONAL``, one unit of delay a cell) and
runs each on the RTL and on the gate netlist that Yosys writes (``build/sequencer/sequencer.v``).
It prints ``unknown_outputs`` from the reset test and ``failures`` from the bench around the model,
each summed over both views, with a line for every miss. It exits with 1, and prints no figure
for that testbench, when Icarus fails to compile or run it, when it does not finish within 120 s,
or when its count disagrees with the lines it printed.

The bench around the model (``benches/sequencer_bench.sv``) instantiates the real-number macro
model ``model/pegrise.sv`` with its budget parameters, clocks it at 50 MHz, changes the inputs
8 ns after each rising edge and checks the switch gates inside the model's sequencer, READY, Q,
the internal clock and the words read back. Its cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Checked
   * - wake-up
     - each of the four edges after PD falls closes the array switch and the trickle segment,
       then one segment each, READY rises with the fourth, a write offered on the fourth edge
       is not made, and the first read is made on the fifth
   * - power-down
     - the edge that samples PD opens every switch, drops READY and raises WL_CLAMP, and a write
       offered on that edge is not made
   * - PD during the wake-up
     - PD after one, two or three steps returns the macro to power-down on the next edge
   * - clock stopped
     - the clock stops for 5 us one edge after PD, VDDP falls under half of VDD, VDDA stays between
       the retention limit and VDD, and every word reads back after the next wake-up
   * - RST_N in every state
     - RST_N falls in power-down, at each wake-up step, when ready and 1 ns into a write. Within
       3 ns READY is low, WL_CLAMP high, every switch open and Q low, no access is made while it
       is low, and after its release the two synchronizer edges and the four steps follow. The
       words not being written read back.
   * - RET
     - each RET value (11, 01, 10, 00) is taken on the edge that enters power-down, with RET
       flipped for two edges while powered down, which changes nothing. With the clock stopped
       until each cut bank's rail is under the retention limit (at most 50 ms), CLAMP_B follows
       ~RET, every kept rail stays between the limit and VDD, the kept words read back and every
       word of a cut bank reads X on Q and PERR until it is written again
   * - PD during the wake-up with one bank off
     - from a power-down with bank 1 off, PD after one, two or three steps returns the macro to
       power-down and takes RET again on that edge (10, 01 and 11)
   * - RST_N in power-down with one bank off
     - RST_N with bank 0 off, and with both kept, joins both clamps at once, and RET = 00 held
       while powered down changes nothing until the next entry

The reset test (``benches/sequencer_reset.sv``) runs the sequencer alone at 100 MHz in two cases,
with the clock stopped low or high at power-on. RST_N starts unknown and falls at 2 ns with the
clock stopped, and every output must be known and at its reset value 3 ns later, so a
synchronous reset fails. Note that the clock gate's latch is closed while CLK is high, so with
the clock stopped high CLKI is judged only after CLK falls. RST_N is then released in the middle
of the high phase in one case and of the low phase in the other, READY must rise on the sixth
edge after the release and not before, and every output must stay known from the first check to
the end. Each case then reaches the ready state, stops the clock at the other level, asserts
RST_N again with the same checks (with the clock high CLKI must stay high until CLK falls and
stay low on the next edge), and releases it at the other phase. ``unknown_outputs`` counts every
output found unknown, or known but away from its reset value, at each check.

Both figures were 0 in a ``signoff sim`` run at tt, on both views, with the model and its budget
parameters. The two testbenches take about 1 CPU second in all (0.8 s user and 0.1 s system).

Sequencer flow
--------------

``scripts/sequencer_flow.py`` takes the gate netlist through the OpenROAD flow (ORFS in
``$FLOW_HOME``) on sky130hd, with ``flow/config.mk`` and ``flow/sequencer.sdc``, in
``build/flow``. The synthesised netlist ties the synchronizer's first D input to a constant,
which OpenROAD makes an unroutable power net, so the script first puts a conb_1 tie cell in its
place with Yosys. The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners together, with 0.1 ns setup and hold margins. The clock is 10 ns, the
fastest clock of the benches, and the SDC sets 5% derates, early and late, on cells and nets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - PD, RST_N input delay
     - 3.0 ns max, 0.5 ns min, driven by sky130_fd_sc_hd__buf_2
   * - READY, ARR_B, PER_B0 to PER_B3, WL_CLAMP output delay
     - 3.0 ns max, 0 min
   * - output load
     - 22 fF (a buf_1 input and 20 fF)
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - CLKI
     - a generated clock of CLK on its port
   * - RST_N
     - false path, because its assertion is asynchronous and its release passes the synchronizer

The other clock gates are on the flow's don't-use list, so the resizer keeps the
sky130_fd_sc_hd__dlclkp_1 of the RTL, and so are the lpflow cells, as in synthesis. The script
fails unless the final netlist still holds that clock gate under its name and holds no lpflow
cell. After routing and RCX extraction the flow's final report gives the worst setup and hold
slack at each corner, recovery and removal of the synchronized reset and the clock gate's checks
included. The script prints the worst of each over both corners and, as ``violations``, the
detailed router's DRC count plus the nets that still break the antenna rule. The figures below
come from one ``signoff sim`` run of the flow bench, whose routing gave no violation.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 4.236 ns
     - 5.936 ns
   * - worst hold slack
     - 0.204 ns
     - 0.132 ns (removal at the PER_B0 register)

The run took 58 s user and 10 s system on one thread (67 s wall, 0.6 GB peak). The die is 50 by
50 um and holds 34 cells after clock tree and repair, tap and filler cells aside. The flow's
``make lvs`` is not run.

Records outside CI
------------------

These make targets record figures that CI does not judge:

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Cost
   * - ``make strike-pairs``
     - the smallest charge that upsets a cell when two of its nodes are struck together, every
       pair in both states, at tt on the extracted element (:doc:`strike_pairs`)
     - 6.2 min, seven ngspice runs of twelve elements each
   * - ``make crossings``
     - each block's shortest bench at four crossings of process, temperature and supply
       (:doc:`crossings`), the retention bench with its balance and sweep
     - 20 runs with the parity strike bench and CLK to PERR, five at a time in about 5 minutes on
       447dc09's benches, 18.1 minutes of summed run time; every figure within its limit
   * - ``make plots``
     - waveforms of a read and a write on the slice, a strike on one cell, the two-node strike and
       PERR of the parity strike bench and the wake-up of the macro at tt, and the retention current
       and settled array rail at the five corners, as PNG files in ``doc/plots/``, all made on the
       17-column macro on 447dc09's benches
     - about 28 CPU minutes on 447dc09: access 56 s, write 16 s, strike 24 s, parity strike 15 s,
       wakeup 674 s (4.3 GB) and 904 s for the five retention runs, one at a time
   * - ``make gmin-record``
     - the retention bench's first transient at tt and ff at gmin 1e-15 and 1e-12
       (:doc:`gmin_record`)
     - four runs of 30 to 60 CPU seconds
   * - ``make balance-record``
     - the settled array rail and retention current by the balance and by the free rail at the five
       corners without mismatch (:doc:`balance_record`)
     - 9.7 CPU minutes for 10 runs, two at a time in 5.0 minutes
   * - ``make retention-limit``
     - the first loss of the array rail stepped down from its settled level, at the five corners in
       the checkerboard and its complement (:doc:`retention_limit`)
     - 93 CPU minutes for 16 runs (41 at ss), two at a time in 47 minutes
   * - ``make setup-hold``
     - setup and hold of A, WE, D and PD about the rising edge of CLK on the slice at ss and ff,
       by bisection to 10 ps (:doc:`setup_hold`)
     - 41 CPU minutes for 88 slice decks of four probes each, about 28 s a deck
   * - ``make sense-offset``
     - the sense amplifier's input offset in the column, 30 fixed-seed mismatch samples at tt, ss
       and sf (:doc:`sense_offset`)
     - 21 CPU minutes for 90 runs of 14 transients, about 14 s a run
   * - ``make header-sizing``
     - the sleep header's bank switches, trickle segments, series switches and clamps from kit
       devices and the header with one bank's load (:doc:`header_sizing`)
     - 5.2 CPU minutes at one run at a time
   * - ``make periphery-rail``
     - the retention balance at ff and the wake-up at ss and ff for four periphery rails in
       power-down, with the VDD current of each block (:doc:`periphery_rail`)
     - 39 CPU minutes for 12 runs, four at a time
   * - ``make standby-record``
     - the whole macro's standby current with RET = 01 and 11 at the five corners
       (:doc:`standby_record`)
     - five runs of two balances each, two at a time
   * - ``make wakeup-one-bank``
     - the wake-up with bank 1 off at the five corners (:doc:`wakeup_one_bank`)
     - 47 CPU minutes for five runs, two at a time
   * - ``make misuse-record``
     - the macro in power-down at ff with A, WE and D toggling at 50 MHz, against the same run
       without (:doc:`misuse_record`)
     - 17 CPU minutes for one run at ff (two transients of 1.2 us after the balance)

In ``make crossings`` on 447dc09's benches (schematic blocks with the extracted element, no
mismatch), every figure at the four crossings held its row's limit: no upset in the strike bench,
access at most 2.48 ns and CLK to PERR at most 3.58 ns (ss, 85 C, 1.62 V), smallest split 630 mV, a
flip at most 0.170 of the wordline pulse and no write error, and PERR high after the two-node strike
that upset its cell at every crossing. The retention bench found its balance at all four crossings
and lost no cell at its levels down to 0.25 V under the settled rail, with rails of 0.926 to 1.385 V
and at most 0.138 uA (fast and hot at low supply).

At tt the default gmin of 1e-12 S pulled the settled array rail from 1.304 to 1.155 V and raised
the array and clamp current from 0.64 to 2.3 nA, while at ff, where the real leakage is 0.18 uA,
both moved by under 1%. The power-down benches therefore keep a gmin of 1e-15 S.

In the runs of ``make balance-record`` (schematic blocks with the extracted element, no mismatch),
the balance and the free rail gave the same settled rail within 0.7 mV at tt, ff and fs, and the same
current within 1%. At ss and sf the free rail's three samples after 1.5 s were not an exponential
approach, and the last of them was 27 mV over the balance at ss and 24 mV under it at sf.

In the runs of ``make retention-limit`` on the same circuit without mismatch, the stepped rail first
lost cells at the two hot corners only, at the same level in both patterns: at fs at 0.356 V (limit
0.381 V, margin 0.425 V), where 256 of the 512 storage nodes read were lost at once, and at ff at
0.173 V (limit 0.198 V). At tt, ss and sf no cell was lost down to the lowest levels swept, 0.05 to
0.06 V, so those margins are bounds from below. At -40 C a level under 0.35 V took 0.5 to 1.2 CPU
minutes. The record runs mismatch samples only when asked (``SAMPLES=3``), and none has been run.
The record was run before the idle stepping source was moved from 1 Tohm to 1e18 ohm and the
balance levels from 200 us to 1 ms. Its settled rails at tt, ff and fs are those of the present
bench within 1 mV, while at ss and sf the present bench settles 48 mV lower and 16 mV higher
(0.891 and 0.893 V against 0.939 and 0.877 V). The levels stepped at those two corners are
therefore not the present bench's, and the finding there, no loss down to about 0.05 V, does not
depend on them.

The plots are drawn by ``scripts/plots.py``. For each waveform it writes the bench's deck into
``build/plots/`` with a ``wrdata`` of the plotted vectors after its last transient, together with a
configuration that includes the macro's and adds these decks as benches of their own, runs each by
``signoff sim`` at tt without mismatch, and reads the file from the run folder. The access and
wakeup decks are the committed ones with the waveform file added, as are the write and strike
decks. The wordline (access), the bitlines (write) and PD (wakeup) are added to their saves. The
retention plot reads the figures that the committed retention deck prints in one ``signoff sim``
run at the five corners, and a corner where the bench found no balance (it then prints
``current_ua = 1000`` and ``vdda_v = -1``) would be marked so. Every plot comes from the schematic blocks
with the extracted element, and no waveform data is committed.

.. list-table::
   :header-rows: 1

   * - Plot
     - Bench and circuit
     - Shown
   * - ``read.png``
     - access, slice
     - CLK, WL0, BL, BLB, SAE and Q on the read of a 1 from word 0 after a read of 0. Q passes
       half supply 1.62 ns after CLK, and the bench's slower read takes 1.66 ns.
   * - ``write.png``
     - write, the slice without its sequencer and sleep header
     - CLK, WL15, BL, BLB and the four storage nodes of word 15 while a 1 is written over a 0
   * - ``strike.png``
     - strike, one element with its precharge and row drivers
     - the four storage nodes of the struck cell (xc4) on the 150 fC strike on X0 while it holds a 1
   * - ``wakeup.png``
     - wakeup, macro
     - VDDA, VDDP, CLK, READY, Q0 and Q1 from PD release to the first read. Q1 passes half supply
       101.2 ns after the release, and the bench's wake-up figure is 101.3 ns.
   * - ``retention.png``
     - retention, macro in power-down
     - current and settled rail at tt (0.00064 uA, 1.305 V), ss (8.1 pA, 0.891 V), ff (0.177 uA,
       1.247 V), sf (4.5 pA, 0.893 V) and fs (0.311 uA, 0.807 V), the -40 C currents being mostly the
       solver's shunt (Power-down start)

The wakeup bench starts VDDA at its settled level, so the plot shows VDDA at 1.33 V at the release,
24 mV over the balance of 1.305 V (Power-down start).

The longest setup time is 0.11 ns (PD rising, ss) and the longest hold time 0.19 ns (D rising, ss),
both well inside the 0.5 ns after the edge at which the benches launch their inputs. The sense
amplifier's offset sigma is 6.7 to 7.5 mV at tt, ss and sf, under half the 15 mV of its budget,
and the largest offset of the 90 samples is 13.7 mV.
