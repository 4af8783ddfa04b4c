Setup and hold
==============

A, WE, D and PD pass through latches that are transparent while the buffered CLK pin is low, and PD
also reaches the sequencer's state register and clock gate, so each must be set up before the rising
edge of CLK and held after it. The times below were found on the slice with the access bench's
drivers (sky130_fd_sc_hd__buf_2 from PWL sources with 100 ps edges) and loads, by bisection to 10 ps
between -1.5 and 1.5 ns on the time between the half-supply points of the input's source and the
clock's source. Each figure is the shortest time that passed, for the worse of the rising and the
falling input. A negative setup time means that the input may change after the clock edge, and a
negative hold time that it may change before it.

The corners are ss (1.62 V, -40 C) and ff (1.98 V, 85 C). The blocks are schematics, the element is
extracted, and no mismatch is applied. Every probe deck was run by ``signoff sim`` with one ngspice
thread, in ``make setup-hold`` (``scripts/setup_hold.py``, which writes this file), in 92 CPU
minutes.

A probe passes as follows:

- A: all four bits move together between words 0 and 15, and the read returns the addressed word on
  Q with a bitline split at SAE of at least 90 mV in its direction, from a pattern in which that
  word alone holds 1. Without the split a read that selected no word could pass by chance.
- WE: a write of 1 into a word that holds 0 is made when WE is set up or held high, and nothing is
  written when it is set up or held low, judged by the cell at the end of the run.
- D: the written cell holds the value that D had at the edge. The slice writes its column through
  the write tree, as the parity column is written, so these times include the tree's four XOR
  levels. The setup bounds every data pin. The hold is the parity path's alone: each data column's
  write driver latches its own D pin in a latch that closes on the rising edge of CLK, so a data pin
  must be held after the edge.
- PD: the edge that samples PD high drops READY before the next edge, and READY rises with the
  fourth edge that samples PD low, so a late request or release moves READY by one edge. These
  probes run at 100 MHz, as the access bench's wake-up does, and the others at 50 MHz.

Each deck holds the four probes of one input, in cycles that use their own words, after the access
bench's reset and wake-up. A deck whose stored pattern or power-down sequence went wrong is void and
stops the search.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup (ns)
     - Hold (ns)
     - Corner
     - Run
   * - A
     - 0.10 (fall)
     - 0.16 (rise)
     - ss
     - ``make setup-hold``
   * - WE
     - 0.08 (fall)
     - 0.17 (rise)
     - ss
     - ``make setup-hold``
   * - D
     - 0.88 (fall)
     - -0.87 (rise)
     - ss
     - ``make setup-hold``
   * - PD
     - 0.11 (rise)
     - -0.07 (fall)
     - ss
     - ``make setup-hold``
   * - A
     - 0.01 (fall)
     - 0.09 (rise)
     - ff
     - ``make setup-hold``
   * - WE
     - -0.02 (fall)
     - 0.10 (rise)
     - ff
     - ``make setup-hold``
   * - D
     - 0.45 (fall)
     - -0.37 (rise)
     - ff
     - ``make setup-hold``
   * - PD
     - 0.04 (rise)
     - -0.01 (fall)
     - ff
     - ``make setup-hold``

The edge in parentheses is the direction of the input that set the figure. Both directions are
listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Corner
     - Setup, rising (ns)
     - Setup, falling (ns)
     - Hold, rising (ns)
     - Hold, falling (ns)
   * - A
     - ss
     - -0.13
     - 0.10
     - 0.16
     - -0.09
   * - WE
     - ss
     - -0.16
     - 0.08
     - 0.17
     - -0.07
   * - D
     - ss
     - 0.88
     - 0.88
     - -0.87
     - -0.88
   * - PD
     - ss
     - 0.11
     - 0.08
     - -0.10
     - -0.07
   * - A
     - ff
     - -0.08
     - 0.01
     - 0.09
     - 0.01
   * - WE
     - ff
     - -0.09
     - -0.02
     - 0.10
     - 0.02
   * - D
     - ff
     - 0.38
     - 0.45
     - -0.37
     - -0.43
   * - PD
     - ff
     - 0.04
     - 0.02
     - -0.04
     - -0.01
