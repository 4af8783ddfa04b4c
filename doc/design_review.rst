Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Every finding below was worked through a concrete case, and the plan
was changed before design started. No limit was eased. The last column names the bench or run
that covers the finding, or the later part that will. The second column gives the finding's number
in the plan's own review. Finding 12 here came from the project's netlist and has none, so from
finding 13 on the plan's number is one lower.

.. list-table::
   :header-rows: 1
   :widths: 4 4 28 8 28 28

   * - #
     - Plan #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 1
     - Address, WE and D were held only until CLK fell while the wordline stayed up about 1 ns
       longer, so a write to word 3 followed by a write to word 12 corrupted word 3, and the new
       predecode glitched a second wordline onto full-swing bitlines.
     - serious
     - Latches on A, WE and D, transparent while the buffered CLK pin is low. A self-timed WLEN
       pulse that ends a fixed delay after SAE, so every wordline is low long before the latches
       reopen.
     - march bench, inputs switching 0.5 ns after each rising edge, at every corner
   * - 2
     - 2
     - The CPU plan of about 150 minutes was low by up to a factor of 2.5 once time points were
       counted, which broke the 120-minute limit on a 2-core machine.
     - serious
     - Whole-array run cut to 32 cycles, wake-up read-back cut to one word, TMAX set, only
       measured nodes saved, long benches given their own time-out.
     - CPU table in :doc:`benches`
   * - 3
     - 3
     - Entering power-down in a transient takes milliseconds at ss and -40 C, so the release
       closed onto full rails and both wake-up rows passed without testing retention.
     - serious
     - The wakeup and retention benches start from the power-down operating point and check
       that it converged to the retained pattern.
     - wakeup bench (release_errors, VDDA and VDDP at release) and retention bench (hold_errors).
       Both start from a power-down state set by initial conditions at the settled rail, which
       each finds first as the balance of a forced rail, because ngspice did not reach the
       operating point of the whole macro
   * - 4
     - 4
     - A read on the edge that samples PD ran, then READY fell and masked Q, so the data were
       lost.
     - minor
     - Clock enable is READY and not PD, so no access is made on that edge.
     - sequencer RTL; sequencer bench, a write offered on the edge that samples PD
   * - 5
     - 5
     - Power-down entry took four edges after READY fell, so a chip that stops CLK once READY is
       low left the macro at full leakage.
     - minor
     - READY falls, WL_CLAMP rises and both switches open on the edge that samples PD.
     - sequencer RTL; sequencer bench, the clock stopped for 5 us one edge after PD
   * - 6
     - 6
     - RST_N during a write leaves the word half written, and a release near an edge could skip
       a wake-up step.
     - minor
     - Two-register synchronizer on the release. The datasheet states that a reset during an
       access may corrupt the word accessed.
     - sequencer reset test releasing RST_N in both phases of CLK; recovery and removal in the
       flow's timing
   * - 7
     - 7
     - Counting the edge that samples PD, the first read came on edge 6, about 123 ns at tt, so
       the 120 ns stretch goal missed by design.
     - minor
     - Array switch and trickle segment on the first edge, READY with the fourth step, first
       read on edge 5 (about 103 ns).
     - wakeup bench with PD released 0.5 ns after an edge
   * - 8
     - 8
     - The first periphery segment closed onto VDDP near 0 V with 2 to 5 pF on it, tens of
       milliamps in about 100 ps, which ideal bench supplies hide.
     - minor
     - The first segment is a trickle of about 3% of the switch.
     - wakeup bench fed through 1 ohm and 1 nH, printing peak supply current and droop
   * - 9
     - 9
     - The set-reset latch powers up at random, so Q showed random data from READY until the
       first read.
     - minor
     - The latch is cleared while READY is low.
     - wakeup bench, q_low_until_read
   * - 10
     - 10
     - One diode-connected PMOS drops only 0.2 to 0.3 V in subthreshold, so VDDA sat near 1.7 V
       at ff and retention saved little.
     - minor
     - A stack of diode-connected PMOS sized from the array leakage at ff and 85 C.
     - retention bench, vdda_v at every corner
   * - 11
     - 11
     - ngspice's default gmin across about 6,000 junctions adds about 4 nA against 0.1 nA of real
       leakage at ss, pulling VDDA low and the reported current up.
     - minor
     - gmin of 1e-15 in the retention and wakeup benches.
     - retention run at two gmin values (:doc:`gmin_record`)

Second review
-------------

A second reading of the plan and the specification raised the case below, which held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 4 28 8 28 28

   * - #
     - Plan #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - none
     - If the macro netlist tied A[2] to the decoder's A[3] input too, half the words would alias,
       yet the whole-array bench would pass, because it reads each word back at once and gives
       each cell only one value.
     - serious
     - Every cell starts with the complement of its expected value, and after the last cycle
       every cell's state is compared with the pattern and counted in the whole-array errors.
     - array bench (state_errors)

Review of the revised plan
--------------------------

After the first cut, the revised plan (corners, matching, two-node strikes, layout and model) was
read by one reviewer who had only the specification, the plan and the locked rows, beside the
first cut's own results. Each case below was checked against the plan and the plan was changed.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 4 28 8 28 28

   * - #
     - Plan #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - 12
     - The clamp was sized at ff and 85 C for VDDA near 1.1 V. The stack's drop follows the
       ratio of leakage to diode current, not the supply, so at fs, 85 C and 1.62 V VDDA falls to
       0.5 to 0.6 V, where the skewed cell's retention limit is highest. The first cut's
       retention runs stopped 40 ns in with VDDA still moving at every corner.
     - serious
     - The clamp is sized at fs, 85 C, 1.62 V and its current checked at ff, 85 C. The retention
       bench runs until VDDA has settled within 5 mV and fails if it has not.
     - retention bench at every corner, settled VDDA and its rail sweep in CI; the settled rail
       is now the balance of a forced rail (finding 22)
   * - 14
     - 13
     - Lowering VDDAR cannot find the retention limit, because the clamp and the open switch only
       source current into VDDA, which then falls by the array leakage alone, tens of
       milliseconds at ss and -40 C.
     - serious
     - A second transient drives VDDA from a bench source through a resistor, steps it down
       25 mV at a time, restores it and reads every cell.
     - retention bench with its rail sweep, retention_margin at every corner with three mismatch
       samples; met as a bound of 0.25 V at tt, ff and fs, open at -40 C, where the rail does not
       settle
   * - 15
     - 14
     - Sensing is self-timed, so the access time is clock, replica, SAE chain, latch and output.
       A model that sums wordline and bitline delays comes out about 17% low.
     - serious
     - The model's access time follows the self-timed path, and the split at SAE is a second
       output that flags a read error.
     - model bench, model_agreement (not built yet)
   * - 16
     - 15
     - A row comparing the access bench's split with an offset bench's sigma needs results of two
       benches, which signoff does not share, and a 30-sample offset bench is 30 runs a corner.
     - serious
     - An own row on the access bench alone: the smallest split at SAE at least 90 mV, six times
       the 15 mV sigma of the budget.
     - access bench, sense_split row at ss and sf with mismatch
   * - 17
     - 16
     - The plan's own table summed to about 215 CPU minutes with the faults, over 100 minutes on
       a 2-core machine.
     - serious
     - KLU in every bench, the access bench's wake-up clocked at 100 MHz, retention runs under
       2 minutes, each bench's time recorded.
     - CPU table in :doc:`benches` and the CI wall time
   * - 18
     - 17
     - The slice's fifteen load columns kept 52.5 fF of estimated wordline wire after the element
       was drawn, so the far column's wordline was lighter than in the array.
     - minor
     - The load columns take their wordline capacitance from the extracted element, and the
       access bench prints it.
     - access bench
   * - 19
     - 18
     - A reset test that looks only after two edges of RST_N low passes a sequencer with a
       synchronous reset, which leaves READY and the switch gates unknown at power-on with the
       clock stopped.
     - minor
     - RST_N falls with the clock stopped, and every output must be known and at its reset value
       within a few nanoseconds, with the release tried at both clock phases.
     - sequencer reset test
   * - 20
     - 19
     - Once extracted, the eight cells differ in their crossing-wire tracks, and the strike bench
       strikes only one of them.
     - minor
     - The element's strike bench strikes the cell with the least extracted storage-node
       capacitance, chosen from the extraction, with a test that keeps the choice true.
     - element configuration, strike row
   * - 21
     - 20
     - A strike on the two nodes of one group upsets the cell in one of its two states: with X0
       low, raising X0 and lowering X1 together turns on the NMOS of X3 and the PMOS of X2, and
       all four nodes follow. The reference article (Basic Memory Elements Using DICE Cells for
       Fault-Tolerant 28 nm CMOS RAM, Section 2) treats a pair within one group as safe.
     - serious
     - The pair is the off PMOS of one node and the off NMOS of the other, in different wells, so
       the layout places them at opposite ends of the group, and the DMIN measurement reports
       their distance. A make target records the smallest upsetting charge of every node pair.
     - DMIN measurement (ingroup_um) and the two-node strike table in :doc:`strike_pairs`

Review of the landed design
---------------------------

The design as signed off in CI, its run folders and runs on copies of its decks were read once
more. Each case below was checked against the benches, and the fix is in the design or the benches
named. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 4 28 8 28 28

   * - #
     - Plan #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - 21
     - At ss and sf (-40 C) the free-rail retention transient read 0.8228, 0.8227 and 0.8286 V at
       0.9, 1.2 and 1.5 s. A few picoamperes through a clamp of tens of gigaohms give a time
       constant of hundreds of milliseconds, and the error of each step wanders by millivolts, so
       the retention margin was not measured at two corners.
     - serious
     - The settled rail is the balance of a forced rail: a bench source forces VDDA in a staircase
       of levels, the current it delivers is read at each, and the rail is where that current
       crosses zero. The method is checked against the free-rail transient at tt, ff and fs.
     - retention bench at every corner with its mismatch samples; :doc:`balance_record`
   * - 23
     - 22
     - At sf, -40 C the whole macro on a forced rail drew 17 pA at 1.0 V and balanced near 0.81 V,
       while sixteen times one column with the header drew 4.5 pA and balanced at 0.908 V.
     - serious
     - Nothing else draws from VDDA. The solver's shunt of 1e15 ohm on every node and gmin draw
       most of the rail's current at -40 C, the mismatch draws of the macro's clamp and columns
       differ from the column deck's, and an idle bench source drew 0.5 pA. The shares are
       tabulated at every corner, the idle source now sits behind 1e18 ohm, and the shunt is kept
       because it lifts the draw above the transient's scatter, which understates the margin.
     - design failures (solver current on the array rail, idle stepping source, picoampere
       scatter); retention bench
   * - 24
     - 23
     - At ff and 85 C the whole macro draws 1.76 uA in power-down, of which 1.58 uA is the open
       periphery switch held at full drain voltage by the device that grounds VDDP, so retention
       saves far less than the array's 0.18 uA suggests.
     - serious
     - The split of the current by block showed that 1.62 uA was the output stages of the sense
       amplifiers and 0.095 uA the read tree's READY gate, PMOS at L = 0.15 um off across the whole
       supply, and 0.050 uA the periphery switch. Those PMOS are now at L = 0.18 um and the main
       periphery segments at L = 0.25 um, with VDDP still held at ground; a floating VDDP rose only to
       0.11 V and saved 5 nA. Own rows on the whole macro's standby current with RET = 11 and 01.
     - retention bench, rows standby_current, standby_current_one_bank and standby_one_bank_ratio at
       ff; :doc:`periphery_rail`; :doc:`standby_record` at every corner
   * - 25
     - 24
     - The macro's strike bench struck xc3, while the element's configuration struck xc4, the cell
       with the least extracted storage-node capacitance.
     - minor
     - Both strike benches strike xc4, and one test checks both against the extraction.
     - strike benches; the node capacitance test
   * - 26
     - 25
     - The retention limit was known only as a bound, 0.25 V under the settled rail, so the
       datasheet gave no retention limit.
     - minor
     - A make target sweeps from the settled rail to the first loss at every corner, in the
       pattern and its complement.
     - :doc:`retention_limit`, in the datasheet


Review of the parity word
-------------------------

The specification's later work was added to the plan (a parity bit on every word, two retention
banks and the macro's standby current) and read by a reviewer who saw the specification and the
revised plan. The cases below name the parity word, the retention banks or the standby current,
each with the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 4 28 8 28 28

   * - #
     - Plan #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - 26
     - PERR from a tree of the kit's xor2_1 cells takes five levels of 0.5 to 0.6 ns at ss, -40 C
       and 1.60 V (the kit's Liberty), which puts CLK to PERR near 5.5 ns against 5 ns. The kit's
       XOR cells also use high-threshold PMOS, outside the specification's devices, and the
       sequencer is the only logic the specification allows on standard cells.
     - serious
     - Both trees are built from one transistor-level leaf, xor2, a transmission-gate XOR with
       input inverters in nfet_01v8 and pfet_01v8. The read tree is on VDDP and its result passes
       a READY gate on VDD, as Q does.
     - access bench, row parity_time at ss and sf, both temperatures, six mismatch samples each
   * - 28
     - 27
     - Every new case at every corner would add about 30 CPU minutes to a CI run that had spent 100
       to 147 of its 170.
     - serious
     - The two-node strike with PERR is a short bench of one column with the timing block, its row
       drivers and the read tree, not a macro run. PERR is judged on the runs that the access and
       whole-array benches make anyway. The wake-up with one bank off runs in CI at ss (its time)
       and ff (its peak current) only, every corner in a make target, and the standby rows are read
       by the retention bench at ff with RET as a parameter. The CPU time of every bench is kept in
       the bench notes.
     - bench notes (Cost); :doc:`wakeup_one_bank`; the clean-clone CI run
   * - 29
     - 28
     - The write tree's four XOR levels lengthen the setup time of D, while the pin table gave D
       the setup time of A. A user who met A's setup would store the previous word's parity bit,
       and the next read of that word would raise PERR.
     - minor
     - The slice writes its full column through the write tree, so the setup and hold record
       measures D through it, and D has its own setup time in the datasheet.
     - :doc:`setup_hold`; the datasheet's timing table
   * - 30
     - 29
     - A read tree on VDD would sit in power-down with every input low and leak about 45 nA at ff
       and 85 C, a tenth of the standby bound.
     - minor
     - The read tree is on VDDP, which the periphery switch turns off in power-down, and PERR
       passes the READY gate on VDD, which holds it low.
     - wakeup bench (PERR at the first read after release); the standby rows, where the read
       tree's VDD draws 1.4 nA at ff and 85 C (:doc:`periphery_rail`)
   * - 31
     - 30
     - An off bank fed by an open 100 um switch at L = 0.18 um with the whole supply across it was
       put at 0.25 uA at ff and 85 C against 0.09 uA for a retained bank, so switching a bank off
       would have raised the standby current.
     - serious
     - The bank switches are 140 um at L = 0.25 um, the trickle segments 16 um at L = 0.25 um and
       the series switch that cuts each clamp 1 um at L = 0.25 um. An off bank draws 0.066 nA at ff
       and 85 C against 94.4 nA for a retained one. The 100 um switch at L = 0.18 um leaks 8 nA
       there, not 0.25 uA; the 0.25 uA was scaled from a current that was mostly the output stages
       (finding 23 of the plan).
     - :doc:`header_sizing`; retention bench, row standby_one_bank_ratio
   * - 32
     - none
     - The datasheet gave D[15:0] the parity path's negative hold, but data columns latch D at the
       edge, so D changed before it wrote wrong data.
     - serious
     - The datasheet says D must be held after the edge.
     - none; not measured
