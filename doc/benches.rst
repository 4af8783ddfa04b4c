Benches
=======

Every bench is a plain ngspice deck run by ``signoff`` with one thread, or a command that signoff
runs. The decks for the slice and the macro (access, march, array, wakeup and retention) are
written by ``scripts/benches.py`` from their stimulus and committed with it, and a test checks
that the committed decks equal the generator's output. The strike, element strike and write decks
are written by hand. DMIN is a Python command on the element's GDS (``scripts/dmin.py``).

Inputs are driven through sky130_fd_sc_hd__buf_2 cells from PWL sources with 100 ps edges, and
every output is loaded with a sky130_fd_sc_hd__buf_1 input and 20 fF. The clock runs at 50 MHz,
and the inputs of each access change 0.5 ns after the rising edge before it. The access bench
clocks the reset and the four wake-up steps at 100 MHz and makes its first access on the sixth
edge, which cut its run from 290 to 190 ns. Every deck uses KLU.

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

Cost
----

The figures below come from single ``signoff sim`` runs at tt on the 8-core development machine,
with the extracted element as above. Device counts are the MOSFETs after flattening, the bench's
drivers and loads included.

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
     - about 1,020
     - 2,494
     - 28 s
     - 24 (ss and sf, -40 and 85 C, 6 mismatch samples)
   * - write
     - the slice less its sequencer and sleep header, fed straight from the supply
     - not counted
     - 1,090
     - 10 s
     - 6 (sf and fs, 3 mismatch samples)
   * - march
     - slice
     - about 1,020
     - 31,784
     - 9.0 min
     - 5
   * - array
     - macro
     - about 5,200
     - 7,567
     - 12.1 min
     - 1
   * - wakeup
     - macro
     - about 5,200
     - 3,061
     - 5.1 min
     - 5
   * - retention
     - macro in power-down, settling and the rail sweep
     - about 5,200
     - 130 and 368 in its two transients at ff
     - 64 s at ff
     - 16
   * - dmin
     - element GDS
     - 96
     - none
     - 1 s
     - 1

The planted faults rerun their rows at every corner of the row: the write-driver fault reruns the
write bench six times and the layout fault redraws the element and reruns dmin once.

A run of the macro takes about 3.9 GB in ngspice (3.93 GB in the array run at tt), so
``make test`` runs one bench at a time for each 4.8 GB of memory, and at most one for each core.
On the 8-core, 24 GB development machine that is five at a time. There the whole CI run
(``bash .ci/run`` in a fresh clone with an empty HOME, with the retention bench's sweep in it)
took 1,311 s. Summed from the run folders, the macro's benches took about 91 minutes of run time
(access 13.9, array 10.9, march 27.4, retention 14.2, strike 1.3, wakeup 22.1, write 0.8), to which
the planted faults add about half a minute and the element's configuration under a minute, so
the sign-off runs stay near 93 CPU minutes.

Power-down start
----------------

The power-down operating point of the whole macro was out of reach in ngspice 45. With the
retained pattern held by ``.ic`` or ``.nodeset`` on the cell nodes it ran for more than ten minutes,
and without them every cell settled at its metastable point, which pulled VDDA to 0.55 V. The
wakeup and retention benches therefore start with ``uic`` from a power-down state. VDDP starts at
ground, which is its real power-down level because the sleep header's discharge device holds it
there, and every cell starts with its pattern.

The retention bench starts the array rail and every high cell node at a hand estimate of the
settled rail for the corner's temperature: 0.556 VDD less 0.15 V from 50 C up, 0.722 VDD from 0 C
and 0.52 VDD below. The hot corners start below their settled level, because a start at that level
lost cells in the first time step at ff. The first transient lasts 8 ms from 0 C up and 1.5 s below,
where a few picoamperes charge the rail through the clamp with a time constant of 100 to 200 ms.
The rail is then sampled at 60, 80 and 100% of the run and extrapolated as an exponential. The
array and clamp current is read there, and the bench fails the current unless the rail is within
5 mV of its final value and every cell holds its pattern. The wakeup bench still starts VDDA and the
high nodes at 0.4 VDD, below the retention level, which makes the recovery harder, not easier.

The data-retention limit is found in a second transient from the same start, in which a bench
source drives VDDA through 10 ohm (1 Tohm in the first transient) down from the settled rail in
25 mV steps to 0.25 V under it. Each step dwells 2 ms, the rail is restored for 2 ms, and all 256
cells are read after each restore. The limit is the lowest rail held before the first loss, and a
sweep that loses nothing bounds the margin from below at 0.25 V. Both transients use the default
solver rather than KLU, and a print step of 1 ns, for the reasons given in the design failures.

In ``signoff sim retention`` with its rows' corners and mismatch samples on the extracted element
(16 runs, 824 CPU seconds in all, 32 to 62 s each), no cell was lost down to 0.25 V under the
settled rail at tt, ff and fs, on every sample. The settled rails were 1.261 to 1.280 V at tt, 1.214
to 1.247 V at ff and 0.775 to 0.793 V at fs, and the retention current at ff was 0.177 uA. At ss and
sf (-40 C) the three samples of the rail moved by 1 to 6 mV with a reversal after 1.5 s, so none of
those six runs settled and no margin was measured there. A ``signoff sim`` run of a copy of the
bench with the sweep taken to 0.5 V under the rail first lost cells 0.45 V under the settled 0.806 V
at fs without mismatch, which puts the limit at 0.381 V and the margin at 0.425 V.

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
       (:doc:`crossings`), the retention bench with its first transient only
     - 6.5 CPU minutes for 16 runs
   * - ``make gmin-record``
     - the retention bench's first transient at tt and ff at gmin 1e-15 and 1e-12
       (:doc:`gmin_record`)
     - four runs of 30 to 60 CPU seconds

At the four crossings every strike, access and write figure held its row's limit (no upset, access
at most 2.42 ns, smallest split 688 mV, flip at most 0.165 of the wordline pulse, no write error).
At the two crossings at -40 C the retention bench's array rail did not settle within 5 mV in 8 ms,
as at ss and sf, so no retention current was read there. This case is listed among the open items.

At tt the default gmin of 1e-12 S pulled the settled array rail from 1.304 to 1.155 V and raised
the array and clamp current from 0.64 to 2.3 nA, while at ff, where the real leakage is 0.18 uA,
both moved by under 1%. The power-down benches therefore keep a gmin of 1e-15 S.
