Inputs toggling in power-down
=============================

Written by ``make misuse-record`` (``scripts/misuse_record.py``) from schematic runs of the macro with
the extracted element, as the wakeup bench builds it: the stored pattern at the balance's retention
level with RET = 11, PD held high, CLK stopped and RST_N released, for 1.2 us. In the second run A[3:0],
WE and D[15:0] toggle at 50 MHz from 0.2 us through the bench's buffers, every second input half a
period later. The current is the average VDD and VDDAR supply current over the last 0.5 us of each run,
which starts from initial conditions, so it is the difference between the two runs that the toggling
causes; the settled standby current comes from the retention bench. The lost nodes are the stored nodes
on the wrong side of half their bank's rail at the end of the run. The runs took 17 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiet (uA)
     - Toggling (uA)
     - VDDP quiet (V)
     - VDDP toggling (V)
     - Nodes lost, quiet / toggling
   * - ff, 1.98 V, 85 C
     - 0.1848
     - 0.187
     - 2.96e-05
     - 0.000448 (at most 0.123)
     - 0 / 0
