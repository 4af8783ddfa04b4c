Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Every finding below was worked through a concrete case, and the plan
was changed before design started. No limit was eased. The last column names the bench or run
that covers the finding, or the later part that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Address, WE and D were held only until CLK fell while the wordline stayed up about 1 ns
       longer, so a write to word 3 followed by a write to word 12 corrupted word 3, and the new
       predecode glitched a second wordline onto full-swing bitlines.
     - serious
     - Latches on A, WE and D, transparent while the buffered CLK pin is low. A self-timed WLEN
       pulse that ends a fixed delay after SAE, so every wordline is low long before the latches
       reopen.
     - march bench, inputs switching 0.5 ns after each rising edge, at every corner
   * - 2
     - The CPU plan of about 150 minutes was low by up to a factor of 2.5 once time points were
       counted, which broke the 120-minute limit on a 2-core machine.
     - serious
     - Whole-array run cut to 32 cycles, wake-up read-back cut to one word, TMAX set, only
       measured nodes saved, long benches given their own time-out.
     - CPU table in :doc:`benches`
   * - 3
     - Entering power-down in a transient takes milliseconds at ss and -40 C, so the release
       closed onto full rails and both wake-up rows passed without testing retention.
     - serious
     - The wakeup and retention benches start from the power-down operating point and check
       that it converged to the retained pattern.
     - wakeup bench (release_errors, VDDA and VDDP at release) and retention bench (hold_errors).
       Both start from a power-down state set by initial conditions, because ngspice did not reach
       the operating point of the whole macro (open item retention_operating_point)
   * - 4
     - A read on the edge that samples PD ran, then READY fell and masked Q, so the data were
       lost.
     - minor
     - Clock enable is READY and not PD, so no access is made on that edge.
     - sequencer RTL; sequencer bench case (not built yet)
   * - 5
     - Power-down entry took four edges after READY fell, so a chip that stops CLK once READY is
       low left the macro at full leakage.
     - minor
     - READY falls, WL_CLAMP rises and both switches open on the edge that samples PD.
     - sequencer RTL; sequencer bench case stopping the clock one edge after PD (not built yet)
   * - 6
     - RST_N during a write leaves the word half written, and a release near an edge could skip
       a wake-up step.
     - minor
     - Two-register synchronizer on the release. The datasheet states that a reset during an
       access may corrupt the word accessed.
     - sequencer reset test at both phases of CLK and the flow's recovery and removal checks
       (not built yet)
   * - 7
     - Counting the edge that samples PD, the first read came on edge 6, about 123 ns at tt, so
       the 120 ns stretch goal missed by design.
     - minor
     - Array switch and trickle segment on the first edge, READY with the fourth step, first
       read on edge 5 (about 103 ns).
     - wakeup bench with PD released 0.5 ns after an edge
   * - 8
     - The first periphery segment closed onto VDDP near 0 V with 2 to 5 pF on it, tens of
       milliamps in about 100 ps, which ideal bench supplies hide.
     - minor
     - The first segment is a trickle of about 3% of the switch.
     - wakeup bench fed through 1 ohm and 1 nH, printing peak supply current and droop
   * - 9
     - The set-reset latch powers up at random, so Q showed random data from READY until the
       first read.
     - minor
     - The latch is cleared while READY is low.
     - wakeup bench, q_low_until_read
   * - 10
     - One diode-connected PMOS drops only 0.2 to 0.3 V in subthreshold, so VDDA sat near 1.7 V
       at ff and retention saved little.
     - minor
     - A stack of diode-connected PMOS sized from the array leakage at ff and 85 C.
     - retention bench, vdda_v at every corner
   * - 11
     - ngspice's default gmin across about 6,000 junctions adds about 4 nA against 0.1 nA of real
       leakage at ss, pulling VDDA low and the reported current up.
     - minor
     - gmin of 1e-15 in the retention and wakeup benches.
     - retention run at two gmin values (open item gmin_record)

Second review
-------------

A second reading of the plan and the specification raised the case below, which held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - If the macro netlist tied A[2] to the decoder's A[3] input too, half the words would alias,
       yet the whole-array bench would pass, because it reads each word back at once and gives
       each cell only one value.
     - serious
     - Every cell starts with the complement of its expected value, and after the last cycle
       every cell's state is compared with the pattern and counted in the whole-array errors.
     - array bench (state_errors)
