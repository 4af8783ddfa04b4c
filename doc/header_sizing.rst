Sleep header bank sizing
========================

Each retention bank's rail (VDDA0, VDDA1) is fed from VDDAR by a main switch (gate ARR_B), a trickle
segment (gate TRICKLE_B) and a clamp of two diode-connected PMOS behind a series switch (gate CLAMP_B0
or CLAMP_B1). In power-down ARR_B and TRICKLE_B are at VDD, and a retained bank's rail settles where its
clamp supplies the bank's leakage. An off bank's clamp is cut, so its rail floats down to where the
leakage of its open switch, trickle and cut series switch meets the bank's own. Both banks have the
sizes below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set at
     - Reason
   * - MA0, MA1 (main switch)
     - 140 um, L 0.25 um, nf 28
     - ff, 85 C (leakage); ss, -40 C (resistance)
     - leaks 0.0568 nA open against 8.09 nA for 100 um at L 0.18 um, with no more resistance at ss
   * - MT0, MT1 (trickle)
     - 16 um, L 0.25 um, nf 4
     - ss, -40 C (charge); ff, 85 C (peak)
     - the widest option run; its first-edge peak stays small, and it leaves the rail highest when the main switch closes, which lowers the second edge's peak
   * - MS0, MS1 (series switch)
     - 1 um, L 0.25 um, nf 1
     - ff, 85 C (leakage when cut)
     - leaks 0.00311 nA cut against 52.3 nA at L 0.15 um
   * - MC01, MC02, MC11, MC12 (clamp diodes)
     - 1 um, L 0.15 um, nf 1
     - fs, 85 C, 1.62 V (lowest retained rail)
     - half the first design's 2 um, because each clamp carries half the array's leakage

The figures were made by ``make header-sizing`` (``scripts/header_sizing.py``, which writes this file),
whose decks are run by ``signoff sim`` with the kit's corner models. The options are kit devices alone,
written as xschem netlists the header. A device's leakage is read with its gate and source at VDD and
its drain at ground, and its resistance with its gate at ground and 10 mV across it. Every other figure
comes from the schematic header as netlisted, with each bank loaded by the extracted element (wordlines
at ground, bitlines at VDD). A bank's load is one element of each stored column of the checkerboard (the
two alternating data columns, eight elements each, and the parity column) beside a current-controlled
source that draws the current of the rest of that column kind. Without mismatch the copies are
identical, so the source stands for them exactly.

Power-down
----------

Both rails are forced to one level, swept from VDD to ground in steps of 0.5% of VDD (DC, gmin 1e-15 S,
rshunt 1e15 ohm), with bank 0 retained (CLAMP_B0 at ground, its pattern given as .nodeset) and bank 1
off (CLAMP_B1 at VDD). A bank's settled rail is the level at which the current that the forcing source
delivers into it changes sign, interpolated between the two levels around it. The bank's current is that
of its elements at that level, which its switch, trickle and clamp supply from VDDAR. The series
switch's drop is VDDAR less its drain at the retained bank's settled rail (bench header_banks).

.. list-table::
   :header-rows: 1

   * - Corner
     - Retained rail (V)
     - Retained bank (nA)
     - Series switch drop (mV)
     - Off rail (V)
     - Off bank (nA)
     - Off against retained (%)
   * - tt
     - 1.341
     - 0.354
     - 0.0022
     - 0.028
     - 0.000478
     - 0.14
   * - ss
     - 0.947
     - 0.00401
     - 3.1e-05
     - 0.012
     - 6.09e-05
     - 1.5
   * - ff
     - 1.274
     - 94.4
     - 0.5
     - 0.049
     - 0.0664
     - 0.07
   * - sf
     - 0.864
     - 0.00396
     - 3.1e-05
     - 0.026
     - 5.56e-05
     - 1.4
   * - fs
     - 0.864
     - 173
     - 1.2
     - 0.014
     - 0.102
     - 0.059

At ff and 85 C an off bank draws 0.0664 nA against 94.4 nA for a retained bank, 0.07% of it, where the
aim is under 40%. At fs, 85 C and 1.62 V the retained rail settles at 0.864 V, 0.49 V above the first
design's retention limit of 0.375 V there, with 1.2 mV across the series switch.

The bitline level in power-down follows the periphery rail, which is held at ground today, so the same
sweep was run with the bitlines at ground (bench header_banks_bitlines_low).

.. list-table::
   :header-rows: 1

   * - Corner
     - Retained rail (V)
     - Retained bank (nA)
     - Off rail (V)
     - Off bank (nA)
     - Off against retained (%)
   * - ff
     - 1.271
     - 96.1
     - 0.002
     - 0.069
     - 0.072
   * - fs
     - 0.864
     - 173
     - 0.010
     - 0.102
     - 0.059

Main switch
-----------

Longer channels and a stack were each widened to about the resistance at ss of 100 um at L 0.18 um, the
first design's switch of 200 um halved for a bank (bench header_devices, kit device models). The drop is
that of a write at ff, the first design's 45 mV across its 200 um switch scaled by the resistance, with
each bank carrying half the first design's current. The option with the least gate area whose leakage is
negligible against a retained bank was chosen.

.. list-table::
   :header-rows: 1

   * - Option
     - Gate area (um2)
     - Leakage, ff, 85 C (nA)
     - Resistance, ss, -40 C (ohm)
     - Resistance, ff, 85 C (ohm)
     - Write drop, ff (mV)
   * - 100 um, L 0.18 um, nf 20
     - 18
     - 8.09
     - 54.2
     - 38.6
     - 45
   * - 140 um, L 0.25 um, nf 28 (chosen)
     - 35
     - 0.0568
     - 51.8
     - 35.5
     - 41.4
   * - 180 um, L 0.35 um, nf 36
     - 63
     - 0.0116
     - 53
     - 36.5
     - 42.6
   * - 240 um, L 0.5 um, nf 48
     - 120
     - 0.0293
     - 53.1
     - 36.9
     - 43.1
   * - 200 um, L 0.18 um, nf 40, 2 in series
     - 72
     - 1.97
     - 54.2
     - 38.6
     - 45

Series switch and trickle
-------------------------

Leakage when open and resistance when closed of the options (bench header_devices, kit device models).

.. list-table::
   :header-rows: 1

   * - Option
     - Leakage, ff, 85 C (nA)
     - Resistance, ss, -40 C (ohm)
   * - series, 1 um, L 0.15 um, nf 1
     - 52.3
     - 5.32e+03
   * - series, 1 um, L 0.25 um, nf 1 (chosen)
     - 0.00311
     - 7.71e+03
   * - series, 1 um, L 0.5 um, nf 1
     - 0.00212
     - 1.29e+04
   * - trickle, 3 um, L 0.18 um, nf 1
     - 1.23
     - 1.88e+03
   * - trickle, 4 um, L 0.25 um, nf 1
     - 0.00312
     - 1.82e+03
   * - trickle, 6 um, L 0.25 um, nf 1
     - 0.00385
     - 1.19e+03
   * - trickle, 8 um, L 0.25 um, nf 2
     - 0.00386
     - 909
   * - trickle, 12 um, L 0.25 um, nf 2
     - 0.00424
     - 595
   * - trickle, 16 um, L 0.25 um, nf 4 (chosen)
     - 0.00765
     - 454

Wake-up
-------

A bank that was off comes back from ground. Its trickle closes on the first edge (1 ns) and its main
switch one 20 ns period later, with VDDAR fed through 1 ohm and 1 nH and both banks off (RET = 00),
which is the worst case for the peak (bench header_wake, schematic header). The charge time runs from
the trickle's gate edge until the slower rail stays within 5% of VDD. The peaks are those of the feed
while only the trickles are closed and after the main switches close. The periphery is left out of this
run, so the wake-up's first edge is bounded by adding the periphery trickle's 8 mA of the first design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge time (ns)
     - Rail at the main switch's edge (V)
     - Trickle peak, both banks (mA)
     - Main switch peak, both banks (mA)
     - First edge with the periphery trickle (mA)
   * - tt
     - 12.2
     - 1.796
     - 3.48
     - 7.6
     - 11.5
   * - ss
     - 20.1
     - 1.489
     - 1.96
     - 7.34
     - 9.96
   * - ff
     - 5.86
     - 1.976
     - 5.14
     - 8.93
     - 13.1

Each trickle option alone was run on one bank from ground, with no main switch (bench header_trickles,
kit device with the extracted element). The cells of a bank that powers up from ground pass through
their metastable point together, because the copies are identical, and draw current while they do, which
holds the rail under VDD at ss.

.. list-table::
   :header-rows: 1

   * - Option
     - Rail at the main switch's edge, ss (V)
     - Charge time, ss (ns)
     - Peak, ff (mA)
   * - 3 um, L 0.18 um, nf 1
     - 1.371
     - over 40
     - 0.641
   * - 4 um, L 0.25 um, nf 1
     - 1.416
     - over 40
     - 0.62
   * - 6 um, L 0.25 um, nf 1
     - 1.406
     - over 40
     - 0.922
   * - 8 um, L 0.25 um, nf 2
     - 1.468
     - over 40
     - 1.22
   * - 12 um, L 0.25 um, nf 2
     - 1.473
     - over 40
     - 1.83
   * - 16 um, L 0.25 um, nf 4 (chosen)
     - 1.493
     - over 40
     - 2.4

Periphery segment
-----------------

One 200 um segment of the periphery switch, open with VDD across it and closed at ss (bench
header_devices, kit device models). The width for the same resistance scales the segment by its
resistance against L 0.18 um, so it is an estimate.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Leakage, ff, 85 C (nA)
     - Resistance, ss, -40 C (ohm)
     - Width for the L 0.18 um resistance (um)
   * - 0.18
     - 16.2
     - 27.1
     - 200
   * - 0.25
     - 0.0811
     - 36.3
     - 268
   * - 0.35
     - 0.0129
     - 47.7
     - 352
   * - 0.5
     - 0.0244
     - 63.7
     - 470

The runs took 5.2 CPU minutes.
