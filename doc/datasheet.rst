Pegrise datasheet
=================

Pegrise is a 256-bit SRAM hard macro, 16 words of 16 bits with a parity bit each, on SKY130
(sky130A, nfet_01v8 and pfet_01v8). It holds packet headers and configuration in a network switch
chip. Every bit is a DICE cell, whose four storage nodes are held by two groups of transistors.
Nodes that hold the same value lie in different groups, and the two groups of a cell are placed
seven group widths apart in an interleaved element of eight cells, so a charge strike on any one
storage node does not upset the bit. The parity bit flags a word that an upset of one of its cells
has changed. The array can be held at a retention voltage while the periphery is switched off, and a
sequencer brings the periphery back in four clock edges.

The macro runs from one supply of 1.62 to 1.98 V between -40 and 85 C. Reads are self-timed from a
replica row, so the access time does not depend on the clock period.

Every figure below names the run that made it and whether it comes from the transistor-level
schematics with the extracted element (written "extracted element"), the schematics alone, or
the real-number model. The drawn element is extracted by Magic with capacitance only. The other
blocks have not been drawn.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - an access starts on the rising edge; the bitlines precharge while CLK is low
   * - A[3:0]
     - input
     - word address, latched while CLK is high
   * - WE
     - input
     - write when high, latched as A
   * - D[15:0]
     - input
     - write data, latched as A; its parity passes the write tree first, so D has its own setup time
   * - Q[15:0]
     - output
     - read data, valid at the access time and held until the next read; low while READY is low
       and until the first read after READY rises
   * - PERR
     - output
     - parity error, high when the word read has odd parity over its 17 bits; valid the read
       tree's delay after the sense latch, 0.76 ns after Q at tt, and held until the next read; low
       while READY is low and until the first read after READY rises
   * - PD
     - input
     - power-down request, sampled on the rising edge of CLK, latched as A
   * - RET[1:0]
     - input
     - banks kept in power-down, sampled with PD on the edge that enters power-down, with PD's setup
       and hold; RET[k] high keeps bank k (words 8k to 8k + 7), low switches it off
   * - RST_N
     - input
     - reset, asserted asynchronously and released through a two-register synchronizer; the
       macro resets into power-down with both banks kept (RET = 11)
   * - READY
     - output
     - high while accesses are accepted
   * - VDD
     - supply
     - periphery and always-on logic
   * - VDDAR
     - supply
     - array, through each bank's array switch and retention clamp; tied to VDD at the chip level
   * - VSS
     - ground
     -

Operation
---------

A, WE, D and PD pass through latches that are transparent while CLK is low, so they must be set up
before the rising edge and held after it (Timing). On the rising edge the internal clock starts a
self-timed wordline pulse (WLEN), the precharge turns off and the addressed wordline rises. In a
write, the write driver pulls one bitline of each pair low. In a read, the cell discharges one
bitline through two access paths, and the sense-enable (SAE) fires a fixed delay after the replica
row, so the split between the bitlines is the read margin. The StrongARM sense amplifier's result
is held in a set-reset latch and drives Q. WLEN ends a fixed delay after SAE, and every wordline is
low long before the latches reopen at the falling edge of CLK. The high phase of CLK must be longer
than the WLEN pulse, 2.75 ns at tt (model bench).

Parity
^^^^^^

The array has a seventeenth column that holds the even parity of D[15:0] for every word. On a
write, the write tree (a 16-input XOR of the D pins in four levels on VDDP) drives the parity
column's write driver, whose data latch is the same as every other column's. On a read, the read
tree (a 17-input XOR of the sense amplifiers' latch outputs in five levels on VDDP) drives PERR
through a READY gate on VDD, as Q is driven. PERR is therefore high when the word read has odd
parity over its 17 bits, which a single upset cell in that word always causes. The parity bit is
neither readable nor writable on its own.

Both trees are built from one transmission-gate XOR leaf of nfet_01v8 and pfet_01v8 with its input
inverter. The kit's XOR cells use high-threshold PMOS and are too slow for the read path. The trees
are on VDDP, so they draw nothing in power-down.

Power-down and wake-up
^^^^^^^^^^^^^^^^^^^^^^

The array is split into two retention banks. Bank 0 holds words 0 to 7 and bank 1 words 8 to 15,
each with its parity bits, and each bank has its own array rail (VDDA0, VDDA1), array switch,
trickle segment and clamp of diode-connected PMOS behind a series switch.

PD is sampled on the rising edge of CLK. The clock enable of the periphery is READY and not PD, so
no access is made on the edge that samples PD. On that edge READY falls, WL_CLAMP pulls every
wordline low from VDD, every array switch and the periphery switch open, and RET is taken into
the sequencer. A bank whose RET bit is 1 keeps its words: its rail falls until its clamp carries
the bank's leakage. A bank whose RET bit is 0 is switched off: its clamp is cut too, its rail
floats down to a few tens of millivolts and its words are lost. CLK may stop one edge after PD.
The periphery rail (VDDP) is held at ground by its discharge device. RET is read only on the edge
that enters power-down, so a change of RET while the macro is powered down waits for the next
entry.

.. list-table::
   :header-rows: 1

   * - RET[1:0]
     - Bank 0 (words 0 to 7)
     - Bank 1 (words 8 to 15)
   * - 11
     - kept
     - kept
   * - 01
     - kept
     - off
   * - 10
     - off
     - kept
   * - 00
     - off
     - off

On the first edge that samples PD low, the trickle segments of both array switches and of the
periphery switch close, and the cut clamps are joined again. The main array switches close on the
second edge and the other two periphery segments on the third and fourth, and READY rises with the
last, so the first read is clocked on the fifth edge after the release. A bank that was off
charges from near ground through its trickle segment and powers up with its cells in unknown
states, which settle to one rail or the other before the first read. Its words must be written
before they are read; the real-number model reads them, and their PERR, as unknown until then. PD
asserted during the wake-up returns the macro to power-down on the next edge, and RET is taken
again on that edge.

Reset
^^^^^

RST_N low forces READY and the clock enable low at once and opens every switch, with the clock
running or stopped, and joins both clamps, so the macro resets into power-down with both banks
kept whatever RET is. Its release passes through two registers, so the wake-up starts on the edges
after that.

Timing
------

Setup and hold
^^^^^^^^^^^^^^

The times are measured between the half-supply points of the sources of the sky130_fd_sc_hd__buf_2
cells that drive the input and CLK, with 100 ps source edges. Each is the longer of the rising and
falling input. A negative time means that the input may change after the clock edge (setup) or
before it (hold). They come from bisection to 10 ps on the slice at ss and ff (``make setup-hold``,
schematic blocks with the extracted element, no mismatch), where the criterion is the word read (A),
the value written or not written (D, WE) and the edge on which READY falls or rises (PD).

.. list-table::
   :header-rows: 1

   * - Input
     - Setup at ss (ns)
     - Hold at ss (ns)
     - Setup at ff (ns)
     - Hold at ff (ns)
   * - A[3:0]
     - 0.10
     - 0.16
     - 0.01
     - 0.09
   * - WE
     - 0.08
     - 0.17
     - -0.02
     - 0.10
   * - D[15:0]
     - 0.88
     - held after the edge
     - 0.45
     - held after the edge
   * - PD
     - 0.11
     - -0.07
     - 0.04
     - -0.01

A chip should allow margin on these for its own clock skew and for mismatch, which was not applied.

D also feeds the write tree, whose four XOR levels lie between the D pins and the parity column's
data latch, so D has a setup time of its own, about 0.8 ns longer than A's at ss. A D that misses
this setup but meets A's stores the previous word's parity bit, and the next read of that word
raises PERR. Each data column's write driver latches its own D pin in a latch that closes on the
rising edge of CLK, as A's latches do, so D[15:0] must also be held after the edge. The slice writes
its column through the write tree, so its D setup bounds every data pin, but its negative hold
(-0.87 ns at ss, -0.37 ns at ff) belongs to the parity path alone. A D that changes that long before
the edge writes its new value into the data columns. The hold of D on a data column has not been
measured.
The project's benches change the inputs 0.5 ns after the rising edge before the access and hold
them through it.

Access and wake-up
^^^^^^^^^^^^^^^^^^

The read access time runs from the rising edge of CLK to valid Q, with Q loaded by a
sky130_fd_sc_hd__buf_1 input and 20 fF. It is at most 2.62 ns over ss and sf at -40 and 85 C with
six mismatch samples each (access bench in the clean-clone CI run on c298f74, extracted element).
With the parity column and the read tree the slice reads in 1.728 ns at tt, and the real-number
model gives 1.734 ns from its fitted stages, an error of 0.34% (model bench at tt in the same CI
run, no mismatch, schematic blocks with the extracted element). The output stage's PMOS at
L = 0.18 um, which cut its leakage in power-down, added 0.01 ns to the output stage. The stages, from the model bench at
tt in the same CI run, are:

.. list-table::
   :header-rows: 1

   * - Stage
     - Delay at tt (ns)
   * - clock gate
     - 0.107
   * - clock buffer
     - 0.095
   * - WLEN
     - 0.143
   * - replica row
     - 0.187
   * - SAE chain
     - 0.544
   * - sense latch
     - 0.491
   * - output stage
     - 0.167
   * - read tree, sense latch to PERR
     - 0.914

CLK to PERR is the time to the sense latch plus the read tree's delay, because the read tree
takes the latch outputs and not Q. PERR is loaded as Q is. The model bench fits the read tree's
delay on the tree alone, from its first input to PERR through the READY gate, so the model gives
2.482 ns from CLK to PERR against the slice's 2.486 ns at tt, an error of 0.15% (model bench in
the clean-clone CI run on c298f74). CLK to PERR at ss and sf, -40 and 85 C, with six mismatch samples each, is 2.96
to 3.82 ns, slowest at ss and -40 C (access bench in the same CI run, extracted element).

The smallest bitline split at SAE is 304 mV over the access bench's runs above, against the 90 mV
that six offset sigmas of the sense amplifier's budget need. The sense amplifier's offset sigma
itself is 7.5 mV at tt, 6.7 mV at ss and 6.9 mV at sf over 30 mismatch samples each (``make
sense-offset``, schematic sense amplifier in the column with the extracted element). The wake-up
from the release of PD, 0.5 ns after a rising edge, to the first correct read is 101.0 to 102.5 ns
at every corner with a 50 MHz clock and both banks kept, from the array rails' settled retention
level (wakeup bench in the clean-clone CI run on c298f74, extracted element), with a peak supply current of at most
5.47 mA and a droop of at most 46.8 mV, both at ff, through the bench's 1 ohm and 1 nH feed.

With bank 1 off (RET = 01), the wake-up to the first correct read of bank 0 is 101.0 to 102.5 ns
at every corner, with a peak supply current of at most 5.97 mA (ff) through the same feed, and
word 9 of bank 1 is written and read back correctly after it (``make wakeup-one-bank``, schematic
blocks with the extracted element, :doc:`wakeup_one_bank`). Bank 1's rail charges from near ground
through its 16 um trickle segment on the first edge. At tt, ff, sf and fs every cell of bank 1 has
settled to one state or the other by the first read. At ss and -40 C the cells of words 11 and 15
are still in a power-up state with one node pair fighting at the first read, which the row on the
powered-up bank does not meet (open items). The words of a bank that was off hold no data until
they are written.

.. figure:: plots/read.png

   A read of a 1 at tt (access bench, schematic blocks with the extracted element).

.. figure:: plots/write.png

   A write at tt (write bench, schematic blocks with the extracted element).

.. figure:: plots/wakeup.png

   Wake-up at tt from PD release to the first read (wakeup bench, schematic blocks with the
   extracted element).

Characteristics
---------------

The specification's rows and the project's own rows, as judged by ``signoff run`` in CI, named
by their bench. Each row holds at every corner it lists, except the one marked not met, which stands in
the open items. The figures are those of the clean-clone CI
run on c298f74.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Bench
     - Source
   * - Upsets after a 150 fC strike on any one storage node, both states
     - 0
     - 0
     - tt, ss, ff, sf, fs
     - strike
     - extracted element
   * - Upsets, extracted element alone with all its couplings
     - 0
     - 0
     - tt, ss, ff
     - element strike
     - extracted element
   * - Read access, CLK to valid Q, with mismatch
     - at most 5 ns
     - 2.62 ns
     - ss, -40 C, sample 6 (worst of 24 runs at ss and sf, -40 and 85 C)
     - access
     - extracted element
   * - Smallest bitline split at SAE, with mismatch (own row)
     - at least 90 mV
     - 304 mV
     - ss, -40 C, sample 4 (same 24 runs)
     - access
     - extracted element
   * - Wordline rise to cell flip as a share of the wordline pulse (own row)
     - at most 0.5
     - 0.19
     - fs, sample 2 (worst of 6 runs at sf and fs)
     - write
     - extracted element
   * - March C- read errors on the critical column
     - 0
     - 0
     - tt, ss, ff, sf, fs
     - march
     - extracted element
   * - Whole-array checkerboard read errors
     - 0
     - 0
     - tt
     - array
     - extracted element
   * - Supply power, 50 MHz, checkerboard write and read
     - at most 0.8 mW
     - 0.461 mW
     - tt
     - array
     - extracted element
   * - Wake-up, PD release to first correct read, 50 MHz
     - at most 200 ns
     - 102.5 ns
     - ss (101.0 to 102.5 ns over the five corners)
     - wakeup
     - extracted element
   * - Wake-up at typical (stretch)
     - at most 120 ns
     - 101.5 ns
     - tt
     - wakeup
     - extracted element
   * - Stored bits lost across power-down and wake-up
     - 0
     - 0
     - tt, ss, ff, sf, fs
     - wakeup
     - extracted element
   * - Array and clamp current in retention
     - at most 5 uA
     - 0.191 uA
     - ff, 85 C
     - retention
     - extracted element
   * - Retention voltage above the retention limit, with mismatch
     - at least 0.2 V
     - at least 0.25 V, the depth of the bench's sweep, at every corner
     - three samples at each corner
     - retention
     - extracted element
   * - Whole-macro standby current, VDD and VDDAR, RET = 11 (own row)
     - at most 0.5 uA
     - 0.222 uA
     - ff, 85 C
     - retention
     - extracted element
   * - Whole-macro standby current, VDD and VDDAR, RET = 01 (own row)
     - at most 0.5 uA
     - 0.127 uA
     - ff, 85 C
     - retention
     - extracted element
   * - Standby current with RET = 01 over RET = 11, same run (own row)
     - at most 0.99
     - 0.570
     - ff, 85 C
     - retention
     - extracted element
   * - Wake-up with bank 1 off, PD release to first correct read (own row)
     - at most 200 ns
     - 102.5 ns
     - ss
     - wakeup
     - extracted element
   * - Bits of the kept bank and of word 9 lost across a wake-up with bank 1 off (own row)
     - 0
     - 0
     - ss, ff
     - wakeup
     - extracted element
   * - Cells of bank 1 between 20% and 80% of its rail at the first read (own row)
     - 0
     - 34 at ss, not met (open items); 0 at ff
     - ss, ff
     - wakeup
     - extracted element
   * - Peak supply current of a wake-up with bank 1 off, 1 ohm and 1 nH feed (own row)
     - at most 20 mA
     - 5.98 mA
     - ff
     - wakeup
     - extracted element
   * - DMIN, drain spacing of the off transistors of a cell's two groups
     - at least 5 um
     - 16.16 um
     - none (layout)
     - dmin
     - drawn GDS
   * - Model access time against the transistors
     - at most 10%
     - 0.34% (model 1.734 ns, slice 1.728 ns)
     - tt
     - model
     - model and extracted element
   * - CLK to PERR, with mismatch (own row)
     - at most 5 ns
     - 3.82 ns (2.96 to 3.82 ns over the 24 runs)
     - ss and sf, -40 and 85 C, six samples each
     - access
     - extracted element
   * - Reads of correctly stored words with PERR high (own row)
     - 0
     - 0 of 16
     - tt
     - array
     - extracted element
   * - PERR on the read of a word stored with a wrong parity bit (own row)
     - 1
     - 1
     - tt
     - array
     - extracted element
   * - PERR on the read of a word after a two-node strike within one group (own row)
     - 1
     - 1, with the cell upset, at each corner
     - tt, ss, ff, sf, fs
     - parity strike
     - extracted element
   * - Sequencer bench failures around the model
     - 0
     - 0
     - none (logic)
     - sequencer
     - model
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - none (logic)
     - sequencer
     - RTL and gate netlist
   * - Routing violations after the OpenROAD flow
     - 0
     - 0
     - slow and fast Liberty
     - flow
     - placed and routed sequencer
   * - Worst setup slack at 10 ns, 5% derate
     - at least 0
     - 4.24 ns
     - slow
     - flow
     - placed and routed sequencer
   * - Worst hold slack, 5% derate
     - at least 0
     - 0.13 ns
     - fast
     - flow
     - placed and routed sequencer

Retention
---------

In power-down the rail of a kept bank settles where its clamp and its open switch carry the bank's
leakage, and the rail of a bank that is off floats down to where the leakage of its open switch,
trickle segment and cut clamp meets the bank's. The locked retention rows are judged with both banks
kept (RET = 11), the two rails then settling alike. The retention bench finds that level as a balance: a bench source forces the rail in a
staircase, and the settled rail is where the current it delivers crosses zero. The array and clamp
current is read there, and the rail is then driven down from its settled level in steps of 2 ms,
restored for 2 ms after each, with all 256 cells read after every restore. The settled rails and
currents below come from the retention bench's three mismatch samples at each corner and its
nominal run at ff in the clean-clone CI run on c298f74 (schematic blocks with the extracted element, ngspice's gmin at
1e-15 S), and the retention limit from ``make
retention-limit`` without mismatch, in the checkerboard and its complement (:doc:`retention_limit`).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled VDDA (V)
     - Array and clamp current
     - Retention limit (V)
     - Margin to the limit (V)
   * - tt, 1.8 V, 27 C
     - 1.322 to 1.352
     - 0.82 to 0.85 nA
     - under 0.054
     - at least 1.26
   * - ss, 1.62 V, -40 C
     - 0.942 to 0.973
     - about 8.7 pA
     - under 0.064
     - at least 0.87
   * - ff, 1.98 V, 85 C
     - 1.261 to 1.289
     - 0.191 to 0.208 uA
     - 0.198
     - 1.06 to 1.09
   * - sf, 1.62 V, -40 C
     - 0.844 to 0.883
     - about 10 pA
     - under 0.052
     - at least 0.79
   * - fs, 1.62 V, 85 C
     - 0.857 to 0.887
     - 0.357 to 0.363 uA
     - 0.381
     - 0.47 to 0.50

The retention limit is the lowest level held before the first level that lost a cell. It was found
at ff (0.198 V, 320 of 512 storage nodes lost at 0.173 V) and fs (0.381 V, 256 lost at 0.356 V), the
same in both patterns. At tt, ss and sf no cell was lost down to the lowest level swept, so the
limit is given as a bound. At -40 C the leakage that would discharge a high node at such a rail is
so small that a cell is not lost within the 2 ms of a step, so that bound belongs to the 2 ms step
and is no static limit. The margin is the settled rail of each mismatch sample less the limit found
without mismatch. In CI the sweep steps to 25 mV, 0.2, 0.225 and 0.25 V under the settled rail, and
no cell was lost there on any run, which meets the specification's 0.2 V at every corner.

At ss and sf ngspice's shunt of 1e15 ohm on every node, which the power-down benches need, carries
most of the current shown, so the settled rail there is 0.12 to 0.14 V lower than without it and
the margin is understated (design failures, solver current on the array rail). At 27 and 85 C the
shunt's share is under 2%. At tt the default gmin of 1e-12 S would have pulled the settled rail from
1.304 to 1.155 V (``make gmin-record``, before the banks). The real-number model settles a kept
bank's rail at 1.342 V with 0.699 nA for both banks and keeps its words down to 0.13 V, and an off
bank's rail falls to 2.7 mV with 10.5 ms of time constant, the figures that the model bench fitted
at tt from the sleep header and one column in power-down, scaled to 17 columns (``make
model-params`` on 5dea60b, schematic blocks and extracted element).

Standby current
^^^^^^^^^^^^^^^

The whole macro's standby current is the VDD and VDDAR current in power-down with the clock
stopped. Most of it is the kept banks' clamps at 85 C: at ff and 85 C the array and clamps take
0.191 uA of 0.222 uA with RET = 11, and the blocks on VDD 0.031 uA, of which the periphery switch
takes 2 nA and each sense amplifier's output stage 1.4 nA (:doc:`periphery_rail`). A bank that is
off draws almost nothing from the supply, because its clamp is cut and its switch and trickle
segment at L = 0.25 um leak 0.07 nA there (:doc:`header_sizing`). The figures below are from
``make standby-record`` (one run a corner without mismatch, schematic blocks with the extracted
element, :doc:`standby_record`); the figures at ff are also those of the standby rows in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - RET = 11
     - RET = 01
     - RET = 01 over RET = 11
   * - tt, 1.8 V, 27 C
     - 0.90 nA
     - 0.55 nA
     - 0.62
   * - ss, 1.62 V, -40 C
     - 52 pA
     - 50 pA
     - 0.96
   * - ff, 1.98 V, 85 C
     - 0.222 uA
     - 0.127 uA
     - 0.57
   * - sf, 1.62 V, -40 C
     - 54 pA
     - not read
     -
   * - fs, 1.62 V, 85 C
     - 0.358 uA
     - 0.186 uA
     - 0.52

At tt and ss the rail of the bank that is off (1.43 and 0.45 V) was still falling at the balance
from the level that the bench's wake-up edge gave it, fed only by its own charge. At sf the
sequencer's clamp cut did not hold in the run, so the RET = 01 figure there is not read (design
failures, clamp cut lost in the retention bench). At -40 C the solver's shunt on every node
carries most of the picoamperes shown.

The wake-up from power-down to the first correct read is given under Timing. No stored bit was
lost across power-down and wake-up at any corner.

.. figure:: plots/retention.png

   Array and clamp current and settled array rail in retention at each corner (retention bench,
   schematic blocks with the extracted element).

Soft errors
-----------

A double-exponential current of 150 fC (10 ps rise, 200 ps fall) into any one storage node, pulling
a high node down or a low node up, upset no cell in either state, with the wordline off and the
supply at the corner's level. This holds at tt, ss, ff, sf and fs in the macro's strike bench (one
element with its precharge and row drivers, extracted element) and at tt, ss and ff on the
extracted element alone with all its couplings (element configuration). Both benches strike cell
xc4 of the element, whose storage nodes carry the least extracted capacitance.

Two nodes struck together can upset a cell. The table gives the smallest charge on each node that
upset it at 1.8 V and 27 C, found by bisection to 5 fC up to 320 fC (``make strike-pairs``,
extracted element). State 1 holds X0 = X2 = 1. X0 and X1 are driven by group A and X2 and X3 by
group B. The sensitive drains of the two groups of a cell lie at least 16.16 um apart (DMIN, read
from the drawn GDS), so one particle track does not reach both groups. A pair within one group (X0
with X1, or X2 with X3) upsets the cell at 25 fC in one state, so the off PMOS of one node and the
off NMOS of the other are placed at opposite ends of the group, 1.34 um apart.

Parity detects any single-bit upset in a word, so every two-node upset in the table, which flips
one cell, raises PERR on the next read of that word. This covers the pairs within one group, which
no spacing of the groups can keep apart. Parity does not correct the word, and it does not detect
two upset cells in one word. The parity strike bench strikes the two nodes of one group of a cell in
the state that they upset, then reads the word and requires PERR high.

.. list-table::
   :header-rows: 1

   * - Nodes
     - State 1
     - State 0
   * - X0 and X1
     - no upset at 320 fC
     - 25 fC
   * - X0 and X2
     - 40 fC
     - 105 fC
   * - X0 and X3
     - 25 fC
     - no upset at 320 fC
   * - X1 and X2
     - 25 fC
     - no upset at 320 fC
   * - X1 and X3
     - 100 fC
     - 40 fC
   * - X2 and X3
     - no upset at 320 fC
     - 25 fC

.. figure:: plots/strike.png

   A 150 fC strike on one storage node at tt, with the other three nodes of the cell (strike bench,
   extracted element).

.. figure:: plots/parity.png

   150 fC on X0 and X1 of one group of the cell of word 4, holding a 0, at tt, then the read of word
   4 with Q and PERR (parity strike bench, schematic blocks with the extracted element).

Misuse
------

.. list-table::
   :header-rows: 1

   * - Case
     - What the macro does
     - Simulated
   * - RST_N asserted during an access
     - READY and the clock enable fall at once and both switches open, so the word being written
       or read may be corrupted. The other words are kept.
     - sequencer bench, around the model (RST_N 1 ns into a write)
   * - PD asserted during an access
     - PD is latched while CLK is low, so the access in progress completes. The next rising edge
       samples PD and makes no access.
     - sequencer bench, around the model (an access offered on the edge that samples PD)
   * - CLK stopped after PD
     - Allowed from one edge after the edge that samples PD. The array is held by the clamp.
     - sequencer bench, around the model (the clock stopped for 5 us, every word read back)
   * - PD asserted during the wake-up
     - The macro returns to power-down on the next edge, and RET is taken again on that edge. A
       bank that was off and is now kept holds whatever its cells powered up to.
     - sequencer bench, around the model, with bank 1 off
   * - RET changed while powered down
     - Ignored until the next entry into power-down; the banks stay as RET was on the entry edge.
     - sequencer bench, around the model, every RET value
   * - A word of a bank that was off read before it is written
     - Q and PERR give whatever the cells powered up to; the model gives X.
     - wakeup bench with bank 1 off (cells settled at the first read at tt, ff, sf and fs, not at
       ss); sequencer bench (X in the model)
   * - Inputs moving in power-down
     - The input latches are on the switched-off VDDP and the inputs reach only their gates, and
       WL_CLAMP holds every wordline low from VDD, so no write can be made. With A, WE and D
       toggling at 50 MHz and CLK stopped, the VDD and VDDAR current was 0.187 uA against 0.185 uA
       without the toggling, VDDP averaged 0.45 mV against 0.03 mV with its highest, 0.12 V, at the
       first edge, and no stored node was lost (ff, 85 C, RET = 11, averages over the
       last 0.5 us of 1.2 us runs).
     - ``make misuse-record`` on 98c5b35 (:doc:`misuse_record`, schematic blocks with the
       extracted element)

Area
----

The drawn element of eight bits is 35.6 by 20.3 um (722 um2), so the array of 34 elements (17
columns of two) takes about 24,500 um2 without its periphery. The periphery has not been drawn, so
the macro's area is not known yet.

.. figure:: element_layout.png

   The drawn element: the groups A0 to A7 of the eight cells, then B0 to B7 (``make layout-png``).

Not built
---------

The periphery has no layout, so every block but the element is simulated from its schematic with
the wire loads estimated there.
