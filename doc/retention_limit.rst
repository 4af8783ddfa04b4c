Data-retention limit
====================

The data-retention limit is the lowest array rail (VDDA) at which every cell of the macro gives back its
value when the rail is restored. The retention bench finds the settled rail of the power-down state as
the balance on a forced rail, then steps the rail down from it 25 mV at a time, each level held for 2 ms
and followed by 2 ms at the settled rail, and reads all 256 cells after every restore. The limit is the
lowest level held before the first level that lost a cell, and the margin is the settled rail less the
limit. The sweep stops at a depth set for each corner. A sweep that lost no cell is continued below its
lowest level in at most 2 further runs of the bench, each 0.15 V deeper and never under 0.05 V, and a
sweep that still lost nothing gives no limit, only a bound on the margin from below.

The bench was run by ``signoff sim`` at each corner, without mismatch, one run of each pattern (the
checkerboard and its complement), on the schematic blocks with the extracted element, by ``make
retention-limit`` (``scripts/retention_limit.py``, which writes this file). The nodes counted are the
storage nodes X0 and X2 of each cell, 512 in all.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern
     - Settled VDDA (V)
     - Retention limit (V)
     - First loss (V)
     - Nodes lost at the first loss
     - Margin (V)
     - Depth swept (V)
   * - tt
     - checkerboard
     - 1.3036
     - not found
     - no loss down to 0.054
     - 0
     - at least 1.250
     - 1.25
   * - tt
     - complement
     - 1.3036
     - not found
     - no loss down to 0.054
     - 0
     - at least 1.250
     - 1.25
   * - ss
     - checkerboard
     - 0.9386
     - not found
     - no loss down to 0.064
     - 0
     - at least 0.875
     - 0.875
   * - ss
     - complement
     - 0.9385
     - not found
     - no loss down to 0.063
     - 0
     - at least 0.875
     - 0.875
   * - ff
     - checkerboard
     - 1.2473
     - 0.198
     - 0.173
     - 320
     - 1.050
     - 1.1
   * - ff
     - complement
     - 1.2473
     - 0.198
     - 0.173
     - 320
     - 1.050
     - 1.1
   * - sf
     - checkerboard
     - 0.8770
     - not found
     - no loss down to 0.052
     - 0
     - at least 0.825
     - 0.825
   * - sf
     - complement
     - 0.8766
     - not found
     - no loss down to 0.052
     - 0
     - at least 0.825
     - 0.825
   * - fs
     - checkerboard
     - 0.8064
     - 0.381
     - 0.356
     - 256
     - 0.425
     - 0.5
   * - fs
     - complement
     - 0.8064
     - 0.381
     - 0.356
     - 256
     - 0.425
     - 0.5

The runs of both patterns took 93.4 CPU minutes in all: 22.9 at tt, 41.0 at ss, 6.5 at ff, 19.5 at sf
and 3.5 at fs.
