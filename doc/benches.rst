Benches
=======

Every bench is a plain ngspice deck run by ``signoff`` with one thread. The decks for the slice
and the macro (access, march, array, wakeup and retention) are written by ``scripts/benches.py``
from their stimulus and committed with it, and a test checks that the committed decks equal the
generator's output. The strike deck is written by hand.

Inputs are driven through sky130_fd_sc_hd__buf_2 cells from PWL sources with 100 ps edges, and
every output is loaded with a sky130_fd_sc_hd__buf_1 input and 20 fF. The clock runs at 50 MHz,
and the inputs of each access change 0.5 ns after the rising edge before it.

Cost
----

The figures below come from single ``signoff sim`` runs at tt on the schematic, on the 8-core
development machine, except the march bench's time points, which come from the ``signoff run`` of
the whole configuration. There the march took 12 to 14 CPU minutes at every corner. Device counts are the MOSFETs after flattening, the bench's drivers and
loads included.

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
     - 23 s
     - 5
   * - access
     - slice
     - about 1,020
     - 3,611
     - 82 s
     - 24 (ss and sf, -40 and 85 C, 6 mismatch samples)
   * - march
     - slice
     - about 1,020
     - 31,526
     - 12.0 min
     - 5
   * - array
     - macro
     - about 5,200
     - 7,555
     - 13.1 min with KLU (27.7 min with Sparse 1.3)
     - 1
   * - wakeup
     - macro
     - about 5,200
     - 3,083
     - 5.1 min
     - 5
   * - retention
     - macro
     - about 5,200
     - 114
     - 30 s
     - 16

A run of the macro takes about 3.9 GB in ngspice (measured on the retention bench at ff), so
``make test`` runs one bench at a time for each 4.8 GB of memory, and at most one for each core.
On the 8-core, 24 GB development machine that is five at a time, and the whole CI run
(``bash .ci/run`` in a fresh clone with an empty HOME) took 1,932 s, of which ``signoff run`` spent
1,910 s on the benches. The longest single run is the march at ss, about 14 CPU minutes.

Power-down start
----------------

The plan starts the wakeup and retention benches from the power-down operating point. For the
whole macro, ngspice 45 did not reach that point. With the retained pattern held by ``.ic`` or
``.nodeset`` on the cell nodes, the operating point ran for more than ten minutes at tt with
Sparse 1.3 and with KLU, with the default gmin and with 1e-15, and with VDDP forced to ground.
Without them it converges in 30 s, but every cell then sits at its metastable point (all four
nodes at 0.32 V), which pulls VDDA to 0.55 V.

Both benches therefore start with ``uic`` from a state set by initial conditions. VDDP starts at
ground, which is its real power-down level because the sleep header's discharge device holds it
there. Every cell starts with its pattern at 0.4 VDD, and VDDA starts there too, below its
retention level at every corner, so the array rail rises during the run. The retention bench
reads the array and clamp current 20 to 40 ns into the run. While VDDA rises, the clamp current
is larger than the array leakage, so the figure bounds the settled current from above, and the
bench fails the figure when VDDA falls. The wake-up starts from a lower array rail than the real
one, which makes the recovery harder, not easier. The data-retention limit, which needs a slow
sweep of the array supply from the converged operating point, is not measured yet.

In the ``signoff sim`` run of the retention bench at ff, VDDA was 0.92 V at 40 ns and still rising
(3.8 mV over the last 20 ns), and the current was 0.59 uA.
