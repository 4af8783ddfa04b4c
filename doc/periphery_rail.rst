Periphery rail in power-down
============================

Written by ``make periphery-rail`` (``scripts/periphery_rail.py``) from schematic runs of the macro with
the extracted element: the retention deck's balance at ff, 1.98 V and 85 C with RET = 11, and the wakeup
deck at ss and ff, with the sleep header's periphery part changed as each row says. Standby is the VDD
and VDDAR current at the balance, and the VDD current is split among the blocks on VDD by a zero-volt
source in each one's supply. A periphery net is listed as mid-rail when it sits between 20% and 80% of
the supply at the balance; the nets read are xdut.vddp, xdut.pre_b, xdut.we_i, xdut.sae, xdut.lat,
xdut.lat_b, xdut.wlen, xdut.wl0, xdut.wl8, xdut.d16, xdut.q_l0, xdut.xarr.xcol0.bl, xdut.xarr.xcol0.blb,
q0 and perr. Every wake-up starts with VDDP at ground, its worst case. The runs took 39 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Periphery rail
     - Standby, ff (uA)
     - VDD current, ff (uA)
     - VDD current of the sequencer / sleep header / read tree / array, ff (uA)
     - VDDP, ff (V)
     - Mid-rail nets, ff
     - Wake-up, ss (ns)
     - Peak supply, ff (mA)
     - Data errors
   * - VDDP held at ground by its discharge device, main segments 200 um at L = 0.18 um
     - 0.27
     - 0.07867
     - 0.00391 / 0.0501 / 0.00137 / 0.0233
     - 0.000315
     - none
     - 102.5
     - 5.563
     - 0
   * - VDDP left floating (no discharge device), main segments 200 um at L = 0.18 um
     - 0.2618
     - 0.07339
     - 0.00391 / 0.0448 / 0.00137 / 0.0233
     - 0.11
     - none
     - 102.5
     - 5.621
     - 0
   * - VDDP held at ground, main segments 270 um at L = 0.25 um
     - 0.2218
     - 0.0305
     - 0.00391 / 0.00196 / 0.00137 / 0.0233
     - 3.15e-05
     - none
     - 102.5
     - 5.519
     - 0
   * - VDDP floating and main segments 270 um at L = 0.25 um
     - 0.2213
     - 0.03049
     - 0.00391 / 0.00194 / 0.00137 / 0.0233
     - 0.00662
     - none
     - 102.5
     - 5.61
     - 0

The design takes the row VDDP held at ground, main segments 270 um at L = 0.25 um. Against the first row
it cut the sleep header's VDD current from 50.1 to 1.96 nA and the standby current from 0.27 to 0.222
uA, moved the wake-up by 0.03 ns and its peak current by 0.044 mA, and keeps VDDP at one defined level.
A floating VDDP rose only to 0.11 V, where the periphery's own leakage meets the switch's, and saved 5.3
nA, because the switch's drain voltage hardly fell.
