Retention current against gmin
==============================

The retention bench's first transient with the free rail was run on the extracted element at two
values of ngspice's gmin, with the rest of the bench unchanged, by ``make gmin-record``
(``scripts/gmin_record.py``, which writes this file). The current is that of the array and clamp
(VDDAR), and the periphery current is that of VDD through the open periphery switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - gmin (S)
     - Array and clamp current (uA)
     - VDDA (V)
     - VDDA still to settle (mV)
     - Periphery current (uA)
   * - tt
     - 1e-15
     - 0.0006425
     - 1.3035
     - 0.0669
     - 0.006999
   * - tt
     - 1e-12
     - 0.002315
     - 1.1554
     - 0.186
     - 0.007314
   * - ff
     - 1e-15
     - 0.1766
     - 1.2472
     - 0.003
     - 1.578
   * - ff
     - 1e-12
     - 0.1782
     - 1.2457
     - 0.003
     - 1.578
