Two-node strikes
================

The table gives the smallest charge on each node that upsets a DICE cell when two of its
nodes are struck together, each pulled toward the other rail by a double-exponential current
(10 ps rise, 200 ps fall), while the cell holds at 1.8 V and 27 C with its wordline low and
its bitlines high. The charge was found by bisection to 5 fC between 0 and
320 fC. State 1 holds X0 = X2 = 1. A pair of same-valued nodes lies in different
groups of the element, and the pairs X0 with X1 and X2 with X3 lie within one group.

The figures come from ``make strike-pairs`` on the extracted element, which runs ``scripts/strike_pairs.py``
and writes this table.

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
