Settled array rail by balance and free rail
===========================================

The retention bench finds the settled array rail (VDDA) of the power-down state by a balance. A bench
source forces the rail in a staircase, and the settled rail is where the current it delivers crosses
zero. The free-rail start, which the bench used before the balance and keeps as an option, leaves the
rail to the clamp from a hand estimate for 8 ms (1.5 s below 0 C), samples it at 60, 80 and 100% of the
run and extrapolates the samples as an exponential approach. Both were run by ``signoff sim`` on the
retention bench without its sweep, without mismatch, on the schematic blocks with the extracted element,
by ``make balance-record`` (``scripts/balance_record.py``, which writes this file). The current is that
of the array and clamp (VDDAR) at the settled rail. The difference is the balance less the free rail's
extrapolated value, or less its last sample where the three samples were not an approach.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance VDDA (V)
     - Balance current (uA)
     - Free VDDA (V)
     - Free current (uA)
     - Free rail still to settle (mV)
     - Difference (mV)
     - Within 5 mV
   * - tt
     - 1.3046
     - 0.000637
     - 1.3039
     - 0.00064
     - 0.041
     - +0.7
     - agree
   * - ss
     - 0.8907
     - 8.1e-06
     - 0.9177
     - not settled
     - not an approach
     - -27.0
     - free rail not settled
   * - ff
     - 1.2470
     - 0.177
     - 1.2472
     - 0.177
     - 0.003
     - -0.2
     - agree
   * - sf
     - 0.8933
     - 4.46e-06
     - 0.8691
     - not settled
     - not an approach
     - +24.2
     - free rail not settled
   * - fs
     - 0.8069
     - 0.311
     - 0.8063
     - 0.312
     - 0.0036
     - +0.6
     - agree

The method check is the agreement at tt, ff and fs, where the free rail settles, and 3 of 3 corners
agree within 5 mV. At ss and sf the free rail had not settled within 5 mV at the end of its run, which
is why the bench uses the balance. The 10 runs took 9.7 CPU minutes.
