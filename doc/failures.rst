Design failures
===============

Each failure met while the macro was designed, with its cause and the fix. The figures come from
the schematic, except those of the entries on the drawn element and on the benches run with it,
which name the extracted element or its extraction. The sense amplifier, switch, strike and
16-cell retention probe figures come from block test decks run at one corner during design, which
are not part of the project. The other figures come from the project's own benches, run by
``signoff sim`` at tt or by ``signoff run`` in CI, as each entry says.

Strike swing off by up to 0.67 V
--------------------------------

The first strike bench ran with a 100 ps time-step limit. The struck-node swings came out up to
0.67 V apart between cases that are mirror images (x0 and x2), so the figures depended on the
time step rather than the circuit. The 10 ps rise of the strike current was stepped over. The
bench now limits the step to 10 ps, and 20 ps was found within 0.05 V of it.

Sense amplifier always chose one side
-------------------------------------

The first StrongARM latch drove the set-reset NAND gates straight from its outputs, and it decided
the same way even with 40 mV against it. The input capacitance of the two NAND gates depended on
the latch state, about 1 fF of imbalance on a 5 fF node. Each latch output now drives a
two-inverter buffer, whose first inverter has a low threshold so that it ignores the common-mode
dip, and the set-reset latch hangs on the buffers.

Sense amplifier offset of 14 mV
-------------------------------

With reset PMOS of 0.42/0.15 the offset sigma was 14 mV at tt, against a budget of 15 mV. The reset
devices still conduct while SAE rises, and their threshold mismatch adds to the offset, as did the
small latch NMOS. Larger reset devices, latch NMOS and input pair and a halved tail brought the
sigma to 5 mV at tt, ss and sf (30 fixed-seed samples each). The SAE load roughly trebled, and the
access time at tt rose from 1.22 to 1.60 ns.

Sequencer registers merged
--------------------------

Yosys merged the register of the array switch gate into that of the trickle segment, and the
WL_CLAMP register into that of the last segment, because each pair has the same next-state logic.
The netlist would have joined two ports of the sequencer. The registers are now kept apart, and
the SPICE writer refuses two ports on one net.

Leaking switches
----------------

An open array switch of 200 um at L = 0.15 leaks 3.2 nA/um at ff and 85 C, about 640 nA against
the 160 nA of the whole array, which holds VDDA near VDD in power-down. Every switch now has
L = 0.18, which leaks about 80 times less.

Power-down operating point out of reach
---------------------------------------

The wakeup and retention benches were written to start from the power-down operating point, with
the retained pattern given to ngspice as ``.nodeset`` on the cell nodes. For the whole macro the
operating point ran past ten minutes at tt in the retention bench run by ``signoff sim``. With gmin stepping it settled all 256 cells at their
metastable point, which drew a crowbar current and pulled VDDA to 0.55 V. Holding the low node of
every cell with ``.ic``, forcing VDDP, using KLU and returning to the default gmin did not bring it
under ten minutes. The benches now start with ``uic`` from a consistent power-down state, and the
retention limit is not measured yet.

Floating periphery rail
-----------------------

In power-down VDDP floated at about 90 mV, set only by the leakage of the open switch against
the periphery, so every periphery node had a level that no device defined. The sleep header now
has a small NMOS from VDDP to ground, gated by the trickle segment's gate, which holds VDDP at
ground while the trickle is open and turns off as it closes.

Array bench run time
--------------------

The first whole-array run by ``signoff sim`` with Sparse 1.3 took 27.7 CPU minutes at tt, against a budget of 15.
With KLU it took 13.1 minutes, and the macro benches now use KLU.

Simulations killed for memory
-----------------------------

The first whole CI run (``signoff run``) started one ngspice run for each of the eight cores. Every run of the
macro takes about 3.9 GB, and the kernel killed the wakeup and retention runs when the machine's
24 GB ran out. The test target now gives ``signoff run`` one job for each 4.8 GB of memory, at most
one for each core.

Retained cells read against the full supply
-------------------------------------------

In the second whole CI run, the wakeup bench judged the cells at PD release against half the supply. In power-down a
high node sits at VDDA, which starts at 0.4 VDD, so all 128 cells that store a one were counted
as lost although every read and the final state of all 256 cells were right. The check at release
now uses half of VDDA at that moment.

Metal 2 notch on the riser pads
-------------------------------

The first GDS of the element had 12 errors under Magic's met2.2 rule and 2 under the KLayout
deck's m2.2. On one riser a via 1 pad (0.26 um wide) and a via 2 pad (0.28 um wide) ended 5 nm
apart, which both decks read as a spacing error. The layout script now joins pads closer than
0.7 um at full pad width. Found by ``signoff run signoff/element.toml``.

Wordline coupling in the element
--------------------------------

The first drawing put 11.5 to 13.6 fF of wire on each wordline of the element against an estimate
of 3.5 fF, most of it coupling to the next wordline 0.19 um away. The wordlines are now spaced
0.9 um apart under the crossing tracks, so the element grew no taller, and carry 10.0 to 11.6 fF
each (Magic's extraction by ``signoff extract``). The rest follows from the element's width of
35.6 um. The change also moved the least loaded cell from xc3 to xc4, which the element's strike
bench now strikes.

Magic cell name from the save path
----------------------------------

Saving the element as ``build/layout/element`` from Magic named the GDS top cell
``build/layout/element``. The layout script now changes into the output folder before it saves.

Retention dwell too short at -40 C
----------------------------------

With 300 us at each step of the array rail, ss lost no cell until 0.125 V. In a probe of 16 cells a
high node took about 1.5 ms to come within 10 mV of a 0.3 V rail, and cells were lost only when the
rail was restored (a ``signoff sim`` run of the retention bench at ss and a block test deck, both on
the schematic element). Each step of the sweep now dwells 2 ms and the rail is restored for 2 ms
before the cells are read.

Transient crawl under a gmin of 1e-15
-------------------------------------

With the default gmin, 1 ms of the retention bench at tt took 6.5 s. With a gmin of 1e-15 it
advanced only about 1.3 us in 5 minutes, at steps of 1 to 10 ns. ``rshunt=1e15``, a path of 1 fA at
1 V on every node, brought 1 ms back to 7 s (``signoff sim`` runs of the retention bench at tt on
the schematic element).

Settling judged on numerical noise
----------------------------------

At tt the last two steps of the array rail in the retention bench were -64 and +40 uV, whose ratio
read as a rail that had not settled (``signoff sim`` at tt, schematic element). Steps that add up
to less than 0.5 mV now count as a flat rail.

Start kick at ff
----------------

Starting the retention bench with VDDA at its settled 1.246 V at ff lost 32 to 48 cells at the first
time point. Starting at 0.95 V lost none, so the hot corners start below their settled rail
(``signoff sim`` runs at ff, schematic element).

Clamp too small at fs
---------------------

The retention clamp was sized at ff for VDDA near 1.1 V. At fs, 85 C and 1.62 V its two diodes of
W = 0.5 um held VDDA at 0.7605 V against a limit of 0.375 V, a margin of 0.385 V under the 0.4 V of
the budget. Diodes of W = 1 um gave 0.408 V and W = 2 um gave 0.431 V at 0.312 uA, and W = 2 um was
kept. W = 16 um gave 0.661 V at fs but lifted VDDA at ff to 1.488 V, where the bench's start lost 16
nodes. These are single ``signoff sim`` runs of the retention bench on the schematic element, with
the rail stepped from 0.6 V down.

Retention sweep near the limit
------------------------------

Stepping the array rail down from 0.6 V to 0.15 V took over 10 minutes at tt and over 3.5 CPU
minutes on mismatched samples at fs (``signoff sim`` runs on the schematic element, with KLU). The
rail now steps down from its settled level, and the sweep was cut to 0.25 V under it. On the
extracted element that sweep still took over 9 CPU minutes at ff, which was KLU's noise (next
entry). With the default solver, a sweep to 0.5 V under the settled rail took 80 s at fs without
mismatch but about 6 CPU minutes on each of the first two mismatch samples there, because the cells
lost near the bottom of the sweep resolve slowly after every restore. The bench in CI therefore
stops 0.25 V under the settled rail, and its margin is a bound from below. These runs used a copy of
the bench generator with the deeper sweep, on the extracted element, and a stale netlist of the
sleep header whose clamp diodes were still 0.5 um wide, so their settled rails are not the design's.
With the clamp as designed, the same deeper sweep first lost cells 0.45 V under the settled 0.806 V
at fs without mismatch (limit 0.381 V, margin 0.425 V).

KLU noise in the power-down benches
-----------------------------------

The retention bench's third mismatch sample at fs did not finish its first transient within
signoff's 10-minute time-out in CI, and in a ``signoff sim`` run the rail sweep at ff stalled at its
start. Both ran at time steps of 2 to 15 ns over a rail that moved by millivolts a millisecond.
Saving every node of a copy of the fs deck showed the sequencer's synchronised reset and the
internal nodes of its flip-flops jumping by up to 6 mV from one time point to the next while they
were held low, which the step control took for fast signals. Tighter tolerances (vntol, abstol,
itl4) and the trapezoidal method did not help, and the default solver (Sparse 1.3) did. The matrix
of the macro in power-down has conductances from the 1e-15 S of gmin to the millisiemens of the
switches, and KLU's solution of it carried the noise. The retention bench now uses the default
solver, and its 16 runs in ``signoff sim`` took 32 to 62 CPU seconds each on the extracted element.

Later the power-down benches, by then on a forced rail, took KLU again for its speed, together with
ngspice's bypass of devices whose terminals have not moved (bench notes, Cost). A copy of the
wakeup deck at sf with KLU alone repeated this failure: it had not finished its first balance pass
after 16 CPU minutes and was stopped. With bypass as well, every one of the 21 runs of both benches
finished in 86 to 286 s, every row's figure within 0.02 ns or the printed digits of Sparse 1.3's,
but the settled rail at -40 C, which no row reads, came out 4 to 13 mV away, because KLU's solution
carries about a picoampere of noise there (bench notes, Cost). Why bypass cures the stall was not traced; the runs show that it does for the fixed
seeds that CI runs.

Sweep start lost cells
----------------------

A sweep run whose only change was a longer second transient lost 210 storage nodes at ff, and one
with a longer first transient 228 at tt, at their first time point with the rail at its settled
level, while the same start with the shorter runs lost none. The transient's print step of 1 us
made the first time step 0.1 us, long enough for the solver to settle cells of an inconsistent
``uic`` start into either state. Both transients now use a print step of 1 ns, so the first step
is 0.1 ns and the nodes leave their start as the circuit moves them. These were ``signoff sim``
runs on the extracted element with the stale clamp netlist of the entry above.

Array rail at -40 C
-------------------

At ss and sf a few picoamperes of leakage charge the array rail through the clamp with a time
constant of 100 to 200 ms, so VDDA still drifted 1.2 mV/ms after the 8 ms first transient, and it
was still moving by 6 to 25 mV in 50 ms after 250 ms. The first transient at -40 C now lasts 1.5 s,
but the rail's three samples at 0.9, 1.2 and 1.5 s still moved by 1 to 6 mV, with a reversal, on
every ss and sf run (``signoff sim retention`` with mismatch). The steps of the static rail are long
there, and the charge error that each step allows (reltol of the rail's 17 pC) is about a
millivolt. Samples at 0.9, 1.2 and 1.5 s of a 1.6 s run wobbled by 2 mV as well, so it is not the
last time point. An abstol of 1e-15 A left the wander at up to 9 mV. A time-step limit of a tenth
(3.75 ms) brought it to 0.3 mV but cost 2 CPU minutes for the first transient alone, still a
reversal larger than the bench takes for noise. A reltol of 1e-4, or a trtol of 1, stopped the run
at its first step with a time step too small on the sequencer's nodes. The runs with abstol, reltol,
trtol and the tenth step limit used the stale clamp netlist. The retention and wakeup benches now
find the settled rail as the balance of a forced rail instead (Benches, Power-down start), which
needs no long transient.

Cell probes lost in the extracted element
-----------------------------------------

The first run of the whole-array bench on the extracted element stopped at its first ``.ic`` line.
The extracted element is one flat subcircuit whose storage nets are named ``xc3_x0`` and so on,
and ``signoff`` renames a probe such as ``xe.xc3.x0`` only where the element is instantiated in
the deck itself, not below the macro's levels. The benches of the macro now name the cell nodes
in the flat form (``xdut.xarr.xcol0.xe0.xc3_x0``).

Extracted element twice as slow
-------------------------------

With all 744 capacitors of Magic's extraction in each element, the slice's access run at tt took
57 CPU seconds against 28 s on the schematic, at the same number of time points, because the
couplings fill in the matrix. Grounding the couplings under 0.5 fF in the macro's benches brought
the run back to 28 s with the figures within 0.2%.

Model access 6.5% over the slice
--------------------------------

The model bench's first column deck drove SAE through the kit's buf_2, about a third of the drive
of the timing block's 6/3 um inverter on that line. The slow edge put the sense latch 0.1 ns late
(0.562 against 0.460 ns), and the model's access came out 1.770 ns against the slice's 1.662 ns at
tt. WLEN, PRE_B and SAE are now driven by kit buffers of about the timing block's strength (buf_4
and buf_6), which brought the error to 0.29%. Both figures come from ``signoff sim`` runs of the
model bench at tt.

Model split half the slice's
----------------------------

The first fit took the bitline's rate from its first 50 to 150 mV of fall and started it at the
wordline's half-supply point. The bitline still accelerates there, because the wordline is rising,
so the model's split at SAE came out 445 mV against the slice's 982 mV at tt. The rate is now fitted
as a straight line between 200 and 800 mV of fall, with the line's start as a lag after the
wordline, which gave 945 mV in the same ``signoff sim`` run at tt.

Sequencer flow stopped at global routing
----------------------------------------

The first run of the sequencer through the OpenROAD flow, on the gate netlist as Yosys writes it,
stopped at global routing with DRT-0305. The synchronizer's first register has its D input tied
to ``1'h1``, which OpenROAD read as a net of type POWER that the router cannot route. The flow
script now replaces the constant with a sky130_fd_sc_hd__conb_1 tie cell before the flow. A
``set_dont_touch`` on the clock gate, tried so that the resizer would keep it, stopped clock tree
synthesis with ODB-0370 because the tree could not connect the gate's clock pin. The other clock
gates are now on the flow's don't-use list instead.

Access bench stuck in its operating point
-----------------------------------------

With the planted row-driver fault (wordline PMOS at 2 um), two of the 24 access runs of a CI run
(sf at 85 C sample 1 and sf at -40 C sample 5) took 29 minutes each, so the faults took 79 of the
run's 166 CPU minutes, and in the next CI run sf at -40 C sample 5 passed signoff's 30-minute
limit, which failed the fault and CI. The slow reads near a zero split were first taken as the
cause. A rerun of that sample under ``signoff sim`` showed otherwise: its log stopped at "Transient
op started" after dynamic gmin, true gmin and source stepping had all failed. The same deck run
to 20, 70, 115, 135, 150, 175 and 190 ns without signoff's ngspice settings (no ``ngbehavior=hsa``)
found its operating point by dynamic gmin stepping and finished in 34 to 51 s, reads included,
and with signoff's settings and the default solver instead of KLU it finished in 53 s with a
smallest split of 8.9 mV. Without KLU, three of the twelve runs at tt still fell back to the
transient start, so the solver was not the whole cause. The operating point of the powered slice,
with its bistable cells, latches and flip-flops, is the fragile part.

The access bench now powers the slice up from 0 V in 2 ns with RST_N low, so its operating point
is the unpowered circuit, and keeps KLU. In ``signoff sim access`` at tt, ss and sf with the row's
temperatures and six mismatch samples no run fell back to the transient start, and the figures
were unchanged (2.542 ns and 424.3 mV worst at ss, as before). The six runs of the patched copy
at sf and -40 C took 41 s of wall time together, with splits of 6.5 to 22.2 mV, which fails the
sense-split row as planted.

CI over the CPU budget
----------------------

The CI run on c6c19d4 was green but took 195 CPU minutes against the budget's 170, where the run on
a8b3f76, on the same machine and with the same benches but for 20 CPU seconds
of the model bench, had taken 161. Each bench's summed run time was 10 to 33% longer. A budget
met with 5% to spare did not survive the machine's own spread. The row-driver fault, a sixth of
the summed run time, is dropped from the fault list, and the march and wakeup benches step at up
to 1 ns instead of 200 ps, with the figures at tt unchanged (the bench notes give both runs).

Sense offset biased at ss
-------------------------

The first offset bench read Q 1.8 ns after SAE rose. At ss and -40 C a latch with about 10 mV
across its inputs had not resolved by then, so each slow decision counted as a 0 and pushed the
threshold up. Its 90 runs gave a mean of 9.80 mV at ss and 5.45 mV at sf against -0.27 mV at tt,
and a ``signoff sim`` run at ss without mismatch gave 11.0 mV. With Q read 5.8 ns after SAE the same
run gave 0.55 mV, and 13.8 ns gave 0.55 mV again, so the bench now reads Q 5.8 ns after SAE. In a read the
split at SAE is at least 424 mV (access bench), where the latch resolves within its budget.

Solver current on the array rail at -40 C
-----------------------------------------

At sf, -40 C, mismatch sample 1, the whole macro in power-down on a forced array rail balanced near
0.81 V, while sixteen times one column with the sleep header (the model bench's power-down deck)
balanced near 0.91 V. A copy of the retention bench with the rail forced through 1 ohm (seven levels
of 100 us from 1.00 to 0.76 V, TMAX 2 us, the bench's options) and a zero-volt source on the
header's output and on each column's VDDA was run by ``signoff sim`` at sf and ss on the extracted
element. The forcing source's current was the columns' draw less the header's output, so nothing
else carries current on VDDA. At 1.0 V (sf, sample 1) the sixteen columns drew 11.4 pA,
0.63 to 0.93 pA each, the header delivered 0.9 pA, and the rail balanced at 0.815 V. An earlier run
of the same staircase had read -17.1 pA at 1.0 V. This copy read -10.4 pA there, and the two agree
within 0.5 pA near the balance.

Most of the current is the bench's ``rshunt=1e15``, 1e-15 S from every node to ground, internal
device nodes included. A lone pfet_01v8 with every terminal at 1 V (a test deck outside the project)
drew 6 fA through it, so each PMOS of the cells puts five internal nodes at VDDA, and the array has
about 6,000 nodes near VDDA drawing about 6 pA per volt. Without rshunt the staircase read 4.8 pA
for the columns at 1.0 V and balanced at 0.871 V, and ``rshunt=1e17`` gave the same within 1 mV. In
the column deck rshunt added 0.38 pA a column at 1.0 V. Without mismatch the macro balanced at
0.856 V with rshunt and 0.934 V without, against 0.857 and 0.933 V for sixteen columns and the
header in the column deck with the same options, so nothing else draws from VDDA. With mismatch the
two decks hold different draws. At sf, sample 1, the column deck (run by ``signoff sim`` as a
command bench) balanced at 0.928 V. The macro's clamp delivered 6.1 pA at 0.84 V against the deck's
10.8 pA, and its columns drew 0.22 to 0.52 pA each at 1.0 V against the deck's 0.21 pA. The deck's
clamp against the macro's columns balances at 0.908 V, and the macro's clamp against sixteen of the
deck's column at 0.895 V, so both draws lower the macro's balance.

gmin is the second term. It sits across every junction, and a cell's reverse-biased junctions draw
about 6 fA at 1 V with gmin at 1e-15 S. In the column deck without mismatch at sf, a column drew
0.167 pA at 1.0 V with gmin at 1e-15, 0.075 pA at 1e-16 and 0.070 pA at 1e-17, and the balance rose
from 0.933 V to 0.982 V at both lower values. In the macro at sf, sample 1, without rshunt and with
400 us at each level, gmin at 1e-16 raised the balance from 0.869 to 0.891 V.

The floating bitlines and the clamp's middle node add little. Both start at 0 V under ``uic``. The
bitlines stayed between 0.2 and 41 mV against about 30 mV in DC, and the column deck's column drew
0.220 pA in a staircase against 0.209 pA in DC (sf, sample 1, without rshunt). The clamp node
overshoots and is still falling after 100 us at 1.0 V, where the clamp carries about 1 pA, but near
the balance it settles within 40 us. An abstol of 1e-15 moved no level of the column's staircase by
more than 0.01 pA.

The table gives the share of each term in the array's current at the rail where the bench's options
(gmin 1e-15, rshunt 1e15) balance it, from sixteen times the column deck without mismatch in DC on
the extracted element. The gmin share is extrapolated to zero gmin from 1e-15 and 1e-16 S.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance, bench options (V)
     - Without rshunt (V)
     - Without rshunt, gmin 1e-16 (V)
     - Array current there (pA)
     - rshunt share (%)
     - gmin share (%)
   * - tt, 27 C
     - 1.3035
     - 1.3047
     - 1.3050
     - 643
     - 1.2
     - 0.3
   * - ss, -40 C
     - 0.901
     - 0.988
     - 1.040
     - 7.0
     - 79
     - 20
   * - ff, 85 C
     - 1.2472
     - 1.2472
     - 1.2472
     - 176,600
     - 0.004
     - 0.001
   * - sf, -40 C
     - 0.857
     - 0.933
     - 0.982
     - 7.5
     - 70
     - 18
   * - fs, 85 C
     - 0.8064
     - 0.8064
     - 0.8064
     - 312,200
     - 0.002
     - 0.0004

At tt the table's 643 pA at 1.3035 V agrees with the retention bench's 0.642 nA at 1.3036 V in the
gmin record. At 27 and 85 C the solver's current is under 2% of the retention current and moves the
rail by about 1 mV, so the retention current row at ff stands. At ss and sf it is nearly all of the
current on the array rail, and the rail reads 0.12 to 0.14 V low, which understates the retention
margin there.

A forced rail needs neither term, and its balance is quick to read. The runs below are copies of the
bench on a forced rail without rshunt, with gmin at 1e-16, KLU and TMAX 2 us, and with the clamp
node started 20 to 30 mV above the midpoint of VDD and the first level. Each took 3.9 GB, and
loading the macro with its first 10 us took 28 CPU seconds with the default solver.

.. list-table::
   :header-rows: 1

   * - Corner
     - Levels (V)
     - Dwell a level (us)
     - Balance (V)
     - CPU (s)
   * - sf, sample 1
     - 0.92, 0.90, 0.88
     - 50
     - 0.8900
     - 30
   * - sf, sample 1
     - 0.92, 0.90, 0.88
     - 400
     - 0.8909
     - 60
   * - ss, sample 1
     - 1.05, 1.03, 1.01
     - 150
     - 1.0296
     - 34
   * - ss, sample 1
     - 1.05, 1.03, 1.01
     - 250
     - 1.0274
     - 40
   * - ss, sample 1
     - 1.06, 1.04, 1.02, 1.00
     - 400
     - 1.0300
     - 56

After a step of 20 to 40 mV the columns settle within 20 us, and the clamp node is the slowest node.
At sf the clamp carries about 3 pA at the balance and its node settles within 40 us, but at ss it
carries about 0.6 pA and still moved after 150 us. With 50 us a level the ss readings from
1.06 to 1.00 V were all of one sign and gave no balance. At gmin 1e-15, on levels of 0.90, 0.87 and
0.84 V at sf, the default solver read 0.8682 V in 36 s and KLU 0.8685 V in 25 s, against 0.8688 V
with 400 us a level, so KLU does not carry the noise here that it does in the free-rail transient.
The seven-level staircase, whose levels are 40 mV apart and start 0.1 V above the balance, read
0.871 and 0.886 V at the two gmin values, 2 mV over and 5 mV under the readings with 400 us a level.
The levels must bracket the balance. The DC operating point of the whole macro was not tried again.

Idle stepping source on the array rail
--------------------------------------

The bench source that steps the array rail for the retention limit was left out of the first
transient through 1 Tohm, while its own level sat at the sweep's default of 0.5 V. With the rail
near 1.0 V it drew 0.5 pA from VDDA, as much as the array's own draw at -40 C. Saving every node of
a copy of the retention deck at ss, held at 1.0 V for 4 ms (a ``signoff sim`` run on the extracted
element), showed it. An idle bench source now sits behind 1e18 ohm, which draws under 1 fA.

Picoampere scatter of the forced rail's current
-----------------------------------------------

On a forced array rail the current delivered by the bench source should sit still within a level,
but at -40 C it did not. In the copy of the retention deck above, held at 0.95 V at sf, the current
jittered between -5.4 and +5.0 pA for about 0.3 ms after each breakpoint of the source, while the
time steps grew from nanoseconds back to the 100 us limit, and then settled within 0.3 pA at
3.6 to 3.9 pA. The last time point of the run read -0.4 pA. In the staircase, where the levels are
12.5 mV apart, the settled currents still scattered by about 2 pA from level to level, against a
draw of the array and clamp of 1 to 8 pA. A time-step limit of 2 us (the default solver and KLU) and
of 10 us gave no steadier readings at ss, and at 10 us the array seemed to give current back. An
abstol of 1e-14 nearly doubled the time points at one level and left the same readings, and at
1e-14 and 1e-15 a whole balance pass ran past 5 CPU minutes. With the shunt of 1e17 ohm in place of 1e15 (previous entry's
findings) the array's draw at sf fell below the scatter, and the crossing came out at 1.084 V
against 0.933 V in the DC column deck. The benches keep the shunt of 1e15 ohm, read each level at 70
and 90% of its 1 ms, run the transient on past the last read, and take the balance from a straight
line through the four levels about the crossing. The settled rail at ss and sf is therefore low by
the shunt's 0.12 to 0.14 V and carries about 30 mV of scatter. Both understate the retention margin,
which still passes there. These were ``signoff sim`` runs of copies of the retention deck without
mismatch, on the extracted element.

KLU on the balance passes
-------------------------

The wakeup bench first ran its balance passes with KLU, as it ran the wake-up. The first pass at tt
was still running after 7 CPU minutes, at nanosecond steps, as the free-rail transient had once
been with KLU (KLU noise in the power-down benches, above). ngspice fixes the solver when it reads
the deck, so a ``reset`` in the control section cannot change it between the passes and the
wake-up. The wakeup deck now uses the default solver throughout, and at tt the whole run took 332
CPU seconds, balance included, against 339 s for the wake-up alone with KLU. The wake-up figures
did not change (101.336 ns, no data errors).

Array rail check of the sequencer bench
---------------------------------------

Once the model's rail time constants were fitted, the sequencer bench failed its clock-stopped
case twice (RTL and gate views), with VDDA at 1.798 V 5 us into power-down against a check that it
had fallen 0.1 V under VDD. The check had been written for the time constant typed from the budget
(2 us). The fitted fall to the clamp level takes 1.39 ms at tt, and the circuit itself was still at
1.806 V 10 us after the switch opened (model bench, rails and clamp decks). The case now checks
that VDDA lies between the retention limit and VDD, as the bench notes describe it.


Wake-up start lifted by the switch gates
----------------------------------------

Started from the settled rail, the wakeup bench read VDDA 0.25 V above it at the release at tt
(1.557 against 1.305 V) and 0.39 V above it at ff (1.632 against 1.247 V). Under ``uic`` the supply
node behind the bench's 1 ohm and 1 nH and the sequencer's switch gates started at ground, so the
array switch conducted for about a nanosecond while the gates charged, and VDDA followed VDD
(a copy of the wakeup deck at tt, printing VDDA, VDD and ARR_B over the first 70 ns). The gates of
the switches and WL_CLAMP now start at VDD, where the sequencer holds them in power-down, and the
supply nodes at VDD. At tt VDDA then read 1.329 V at the release, 24 mV over its start, from the
supply's own first time point.

Read tree of 3 ns
-----------------

The first xor2 had inverters of 0.84/0.42 um and transmission gates of 1.26/0.84 um. Through the
five levels of the read tree, with the wire each level carries at the drawn bit pitch (4 to 35 fF),
a rising input took 3.0 ns to reach PERR at ss, -40 C and 1.62 V, and the level joining the two
halves took 0.86 ns alone (a block test deck of the read tree and write tree driven by a kit buffer,
not part of the project). CLK to PERR would have come near 5.5 ns. The rising edge passes the
rebuffer's PMOS and the gate's PMOS in series into that wire, so the leaf was widened about three
times, with the rebuffer twice the input inverter. A smaller input inverter (1.0/0.5 um) made it
slower, at 2.0 ns, because it then drove the rebuffer too slowly. The chosen leaf takes 1.57 ns
rising and 1.30 ns falling through the tree and the READY gate at ss, -40 C, and 0.79 ns at tt.

Control-language traps in the hand-written decks
------------------------------------------------

Three slips of ngspice's control language were met while the macro decks were rewritten as control
loops, each found by the decks' own tests on made-up waveforms or by a voided run. In a ``let``
line, ``>`` and ``<`` redirect output, so ``let high = sample > half`` wrote a file named ``half``
and counted every high read as wrong. The loops now compare with ``gt``, ``lt`` and ``ne`` in
``let`` lines and keep ``<`` and ``>`` for ``if`` and ``while``. A name with braces such as
``q{$&bit}_early`` is substituted in ``set`` lines and measure names but not in an ``if`` line, so
the first wakeup run read every early sample as absent and signoff voided it. Those names are now
plain (``early_q$&bit``). ``compose band_lowest values 50 0 -273`` was read as 50 and -273, the
difference of 0 and 273, so the free-rail start took the 27 C band at -40 C. The value is now
written ``(-273)``.

A measure of an average past the end of a run that stopped early still returns the average up to
its end, so a cut-short array run would have printed a power figure. The march and array decks
compare the last time point with the stop time and print failing values when it is short, and every
``meas`` is preceded by a failing value, since a failed measure keeps its old one.

Model read testbench passed a wrong parity
------------------------------------------

The first read testbench of the model flipped the parity bit of a word with an odd number of ones
(0x1234). A model that took PERR from the data bits alone still raised PERR on it and passed. The
flipped word is now even (0x1230) and an odd word (0x0007) is read among the correct ones, so a
model that writes no parity bit, writes odd parity or leaves the parity bit out of PERR fails.
The model bench's first run on the parity circuit stopped at once, because its own list of cells
lacked xor2 and ready_gate. Both are now listed.

Write-driver fault patch out of date
------------------------------------

The planted fault ``write_driver_crossed`` is a patch of the column's netlist. When the sense
amplifier gained its latch output for the read tree, the column's sense amplifier line changed
under the patch's context, and in the clean-clone CI run on d812cf0 the patch no longer applied, so
signoff's faults check failed (4 of 5 faults). The patch's context line now carries the ``q_l``
port, and every patch in ``tests/faults/`` was applied with ``patch --dry-run`` to the tree after
the fix.

CPU budget passed with the parity column
----------------------------------------

The same CI run on d812cf0 took 214 CPU minutes (12,704 s user and 122 s system, 51 minutes of
wall time on 8 cores), against the plan's cap of 170, with every row met. Summed from the run
folders, the march's five runs took 62.6 minutes (about 750 s each, against about 300 s in the last
run before the parity column), the wakeup's 58.1, the retention's 35.9, the access bench's 27.1 and
the array's 17.1. The slice had grown most: it held both whole trees, 31 xor2 gates whose
transistors add about 1,700 equations to the 5,500 of the slice without them, though 22 of those
gates only hold a 0 there. In ngspice runs of one access deck at tt (sample 1, 85 C), the transient
took 53 s with both trees, 44 s without the read tree, 41 s without the write tree and 37 s without
either. A profile of the wakeup deck at tt showed the wake-up transient at 430 s of its 590, and
164 s of that in the 70 ns before PD was released, where the startup from the power-down state and
each clock edge cost about 100 time points.

The slice now holds each tree as its path from the full column, every level with its wire, and the
side inputs tied low (Benches, Parity). The access run stops one cycle after its last read, and the
wakeup deck releases PD after edge 1, once the reset synchronizer has let go, instead of after edge
3. Two further cuts were tried and not taken: KLU in the wakeup deck ran the wake-up transient in
300 s against 430 s with the same figures, but held each balance pass to 277 s against 40 s, and
ngspice fixes the solver when it reads the deck, so a control-section ``option klu`` before
``reset`` left the sparse solver in place. The CPU of the whole CI after these cuts is in the bench
notes (Cost).

Those cuts were judged on single runs at tt made at different hours, and the CI run on 22465df
took 253 CPU minutes, more than the 214 before them. The sums were then put down to runs slowing
each other by sharing memory, which later runs side by side did not bear out: three retention runs
together took what one took alone, and eight access runs as much as two. The same march deck took
542 s of wall time in the morning and more than 746 CPU seconds in the afternoon, so a saving of
less than about a third cannot be read from two runs made at different hours on this machine, and
the saving once credited to the tree paths in the march (800 against 543 s) is not established. A
600 ns part of the march run beside the deck of 6761ae1, the last before the parity column, put the
tree paths' share at about a third of the slice's cost per iteration, with the time points
unchanged. The retention deck's sweep was then cut to the levels about the row's bar, the array
deck given the march's 1 ns step limit and the wakeup run shortened by one edge; the CI run on
447dc09 took 233 CPU minutes, still over the budget, which stands in the pending list with the
figures of that run (bench notes, Cost). The remaining cost is the work of the locked rows' runs:
in that run the march's five runs took 69 minutes, the wakeup's five 55, the retention's sixteen 47,
the access bench's 24 runs 26 and the array's single run 20. The CI run on 40f68da, with the same
decks two hours later, took 269 CPU minutes.

The cost per run was then read from ngspice's own accounting instead of from single runs at
different hours: device evaluation took half to four fifths of each transient, and Sparse 1.3's
factorisation a quarter of the macro's. ngspice's bypass of devices whose terminals have not moved
(in every macro deck) and KLU (now also in the power-down decks, where bypass keeps its balance
passes at about 40 s instead of the 277 s above) cut the pairs run side by side at tt by 13 to 51%,
and the balance's first pass no longer reloads the deck. The CI run on 9be3798 took 110 CPU minutes
and 25 minutes of wall time, and the run on 55d1755 with the same decks an hour later 148, both
within the budget, and the item left the pending list. The bench notes
(Cost) give the figures these options moved, and an estimate of about 190 CPU minutes for the same
decks at the slowest hour of the machine seen, which a later cut would have to cover.

Wake-up fallback figures under the bound
----------------------------------------

Two branches of the wakeup bench printed a wake-up time that no run had measured: the checks set
179.5 ns when the first read after the release was wrong, and the deck printed 179.5 ns when the
balance found no retention level. Both are under the 200 ns row, so a macro that never woke would
have met wakeup_time. Each branch now prints 1000 ns, and the deck's no-level branch also prints
1000 for the data errors, the peak supply current and the cells left between the rails. A test on
made-up waveforms drives each branch (a wrong first read, bank 0 off, no retention level). Every
other deck was read for the same pattern. Their failure branches already print figures that fail
their rows (1000 for times, currents and power, -1 for margins, 16 PERR false alarms, a write
fraction of 100), and the retention deck's new standby figures add the failed balance's 1000 uA.

RET read at the start of a run
------------------------------

The first cut of the bank-aware checks took the banks kept from RET's first time point. In the
wakeup run at tt with RET = 11 this read 0 V, because the bench's buffer output starts at ground
under uic and rises in the first picoseconds, so bank 0 counted as off and the wake-up printed
1000 ns with every read correct. The checks now read RET at the end of the run.

Comparison as a redirection in the control language
---------------------------------------------------

The bank-aware checks first counted cells with ``let n = n + (v < limit)``. In ngspice's control
language ``<`` and ``>`` outside an ``if`` are redirections, so the count stayed 0 and a cell at
0.6 V against half of a 1.3 V rail passed the release check of its test. The counts use ``lt`` and
``gt``, as the decks' other comparisons do, and the balance's reload test too.

Standby current laid on the wrong device
----------------------------------------

The standby current of the first design, 1.76 uA at ff and 85 C, was put down to the open
periphery switch across the whole supply, and the two-bank plan was to let VDDP float or lengthen
the switch's main segments. A zero-volt source in the VDD feed of each block on VDD (the periphery
rail record) showed otherwise: in the retention bench's balance at ff with RET = 11, the array's
VDD took 1.62 uA, the read tree's 0.095 uA, the sleep header's 0.050 uA and the sequencer's
0.004 uA. The array's share is the output stage of the seventeen sense amplifiers, and the read
tree's is its READY gate. Each drives its pin low in power-down through an inverter whose PMOS,
2 um at L = 0.15 um, is off with the whole of VDD across it and leaks about 47 nA/um there. A
floating VDDP rose only to 0.11 V and cut the header's share from 50 to 45 nA, and longer main
segments cut it to under 2 nA, neither touching the rest. The two output PMOS are now 2.4 um at
L = 0.18 um, which leaks about 0.08 nA/um at ff and 85 C (sleep header record) and keeps the drive
of 2 um at L = 0.15 um. The periphery rail record gives the runs of the four periphery options.

Balance line missing the crossing at ss
---------------------------------------

With the two-bank sleep header the wakeup deck at ss and -40 C found no retention level: the
fine pass read 2.09 pA at 0.9625 V and -0.23 pA at 0.95 V, the last two of its levels, and the
straight line through its last four levels crossed zero 0.0025 V under the last one, outside the
pass. The rail's current bends sharply just over the crossing at -40 C, where the cells' leakage
rises steeply. Where the line crosses zero away from the two levels about the crossing, the
balance now reads the crossing between those two levels, and a test on a made-up current that
bends in the same way finds it within 5 mV. The line is kept wherever it lands on that pair,
because it averages the solver's picoampere scatter from level to level.

Clamp cut lost in the retention bench
-------------------------------------

With a bank off, the retention bench releases RST_N and clocks the macro awake and back into
power-down, so that the sequencer takes RET; the balance then runs with the clock stopped. In a
copy of the deck at sf and -40 C (RET = 01) the sequencer cut bank 1's clamp on the fourth edge, as
its bench expects, but CLAMP_B1 fell back to 0 5.5 us into the transient (156 us without bypass),
with RST_N, PD and CLK steady, so bank 1 was fed by its clamp and the second balance pass read
5.9 mA through the forced rail. The same stimulus on the sequencer's gate netlist alone held
CLAMP_B1 for 10 ms. The cause is not found. The bench now reads both clamp cuts at the balance and
prints a standby current of 1000 uA when they do not follow RET, with a test on made-up waveforms.
In the runs at ff and 85 C, where the standby rows are judged, the cut held. The standby record
leaves the RET = 01 figure of a corner unread where the cut was lost.

Powered-up cells between the rails at ss
----------------------------------------

In the wake-up with bank 1 off at ss and -40 C (``make wakeup-one-bank``), 34 cells of bank 1 were
still between the rails at the first read: in words 11 and 15 of every column, X0 sat near the rail
and X2 at 0.67 V (word 11) or 0.53 V (word 15). With X0 high and X2 between the rails, the two
other nodes are driven by one on PMOS and one on NMOS each, while X0 and X1 float, and at -40 C
the subthreshold current that would move the floating nodes is picoamperes, so the state outlasts
the 100 ns to the first read. Every other cell of the bank powered up to one state. At tt, ff, sf
and fs no cell was left between the rails. The same deck without bypass gave the same 34 cells,
so the state is the circuit's and not the solver's. Copies of the deck at ss with other trickle
segments gave 17 cells at 32 um, and at 8 um the balance found no retention level, so no wake-up
was run. The row stands in the open items at ss. Each cell left so is a word of the bank that was
off, which holds no data until it is written.
