Standby current
===============

Written by ``make standby-record`` (``scripts/standby_record.py``) from schematic runs of the retention
bench with the extracted element and bank 1 off (RET = 01), one run a corner without mismatch. Each run
reads the whole macro's supply current (VDD and VDDAR) at the balance of the kept bank's rail with RET =
01, and then at a second balance with both banks kept (RET = 11). The VDD current and the rails are
those of the RET = 01 balance, VDDA1 the level at which the rail of the bank that is off floats. At -40
C the solver's shunt of 1e15 ohm on every node and gmin of 1e-15 S carry much of the picoampere currents
(design failures, solver current on the array rail). A RET = 01 figure is not read where its balance
failed or the sequencer's clamp cut did not follow RET at the balance (design failures, clamp cut lost
in the retention bench). The runs took 17 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - RET = 11 (uA)
     - RET = 01 (uA)
     - Ratio
     - VDD current, RET = 01 (uA)
     - VDDA0 (V)
     - VDDA1, off (V)
   * - tt, 1.8 V, 27 C
     - 0.0008972
     - 0.0005524
     - 0.616
     - 0.000189
     - 1.339
     - 1.427
   * - ss, 1.62 V, -40 C
     - 5.22e-05
     - 5.034e-05
     - 0.964
     - 4.49e-05
     - 0.940
     - 0.448
   * - ff, 1.98 V, 85 C
     - 0.2218
     - 0.1265
     - 0.570
     - 0.0307
     - 1.272
     - 0.002
   * - sf, 1.62 V, -40 C
     - 5.368e-05
     - not read
     - 
     - 
     - 
     - 
   * - fs, 1.62 V, 85 C
     - 0.3581
     - 0.1862
     - 0.520
     - 0.014
     - 0.865
     - 0.010
