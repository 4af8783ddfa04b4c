Benches
=======

Every bench is a plain ngspice deck run by ``signoff`` with one thread, or a command that signoff
runs. The decks for the slice and the macro (access, march, array, wakeup and retention) are
written by ``scripts/benches.py`` from their stimulus and committed with it, and a test checks
that the committed decks equal the generator's output. The strike, element strike and write decks
are written by hand. DMIN is a Python command on the element's GDS (``scripts/dmin.py``).

Inputs are driven through sky130_fd_sc_hd__buf_2 cells from PWL sources with 100 ps edges, and
every output is loaded with a sky130_fd_sc_hd__buf_1 input and 20 fF. The clock runs at 50 MHz,
and the inputs of each access change 0.5 ns after the rising edge before it. The access bench
clocks the reset and the four wake-up steps at 100 MHz and makes its first access on the sixth
edge, which cut its run from 290 to 190 ns. Every deck uses KLU.

Extracted element
-----------------

Every bench of the macro's configuration that instantiates the element simulates it as drawn and
extracted by Magic (capacitance only). The element's own configuration simulates Magic's
extraction as it is, with its 744 capacitors. In the macro's configuration the couplings under
0.5 fF between two signal nets are moved to ground on both nets (``scripts/reduce_extraction.py``,
run by ``make build``), which leaves 140 capacitors an element and every net its total
capacitance. With all 744 couplings the slice's access run at tt took 57 CPU seconds against 28 s,
and the figures moved by less than 0.2% (access 1.6635 against 1.6621 ns, smallest split 984
against 982 mV). The macro strike's excursions moved by less than 0.01 V and the whole-array
power by 0.4% (0.4149 against 0.4134 mW). Each figure comes from one ``signoff sim`` run at tt.

The slice's fifteen load columns take the wire capacitance of each wordline from the extraction
(``spice/wordline_wire.spice``, written by ``scripts/wordline_wire.py`` and checked against a new
extraction by a test), 10.0 to 11.6 fF an element, so a wordline of the slice carries 150 to
174 fF of wire from the columns left out. The access bench prints the load on the two wordlines
it reads.

Cost
----

The figures below come from single ``signoff sim`` runs at tt on the 8-core development machine,
with the extracted element as above. Device counts are the MOSFETs after flattening, the bench's
drivers and loads included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - MOSFETs
     - Time points
     - CPU at tt
     - Runs in CI
   * - strike
     - one element with its precharge and row drivers
     - 203
     - 10,009 in each of two transients
     - 20 s
     - 5
   * - element strike (element configuration)
     - the extracted element alone, wordlines low and bitlines high through the bench's buffers
     - 156
     - not recorded
     - 21 s
     - 3
   * - access
     - slice
     - about 1,020
     - 2,494
     - 28 s
     - 24 (ss and sf, -40 and 85 C, 6 mismatch samples)
   * - write
     - the slice less its sequencer and sleep header, fed straight from the supply
     - not counted
     - 1,090
     - 10 s
     - 6 (sf and fs, 3 mismatch samples)
   * - march
     - slice
     - about 1,020
     - 31,784
     - 9.0 min
     - 5
   * - array
     - macro
     - about 5,200
     - 7,567
     - 12.1 min
     - 1
   * - wakeup
     - macro
     - about 5,200
     - 3,061
     - 5.1 min
     - 5
   * - retention
     - macro in power-down, first transient only (the rail sweep is left out, see below)
     - about 5,200
     - 282 (at ff)
     - 33 s at ff
     - 16
   * - dmin
     - element GDS
     - 96
     - none
     - 1 s
     - 1
   * - sequencer
     - the sequencer in Icarus, RTL and gate netlist, alone and inside the model
     - none
     - none
     - 1 s
     - 1
   * - flow
     - the sequencer through the OpenROAD flow
     - none
     - none
     - 68 s
     - 1

The planted faults rerun their rows at every corner of the row: the write-driver fault reruns the
write bench six times, the layout fault redraws the element and reruns dmin once, and the
sequencer fault resynthesises the gate netlist and reruns the sequencer bench once.

A run of the macro takes about 3.9 GB in ngspice (3.93 GB in the array run at tt), so
``make test`` runs one bench at a time for each 4.8 GB of memory, and at most one for each core.
On the 8-core, 24 GB development machine that is five at a time. There the whole CI run
(``bash .ci/run`` in a fresh clone with an empty HOME) took 1,748 s, of which ``signoff run``
spent 1,677 s on the macro's benches. Summed from the run folders, those benches took about
112 minutes of run time (access 15.5, array 13.4, march 43.0, retention 10.6 with one run at fs
stopped by signoff's 10-minute time-out, strike 1.5, wakeup 27.0, write 1.3), to which the
timed-out run adds up to 10, the planted faults about 2 and the element's configuration under 2,
so the sign-off runs stay near 125 CPU minutes.

Power-down start
----------------

The power-down operating point of the whole macro was out of reach in ngspice 45. With the
retained pattern held by ``.ic`` or ``.nodeset`` on the cell nodes it ran for more than ten minutes,
and without them every cell settled at its metastable point, which pulled VDDA to 0.55 V. The
wakeup and retention benches therefore start with ``uic`` from a power-down state. VDDP starts at
ground, which is its real power-down level because the sleep header's discharge device holds it
there, and every cell starts with its pattern.

The retention bench starts the array rail and every high cell node at a hand estimate of the
settled rail for the corner's temperature: 0.556 VDD less 0.15 V from 50 C up, 0.722 VDD from 0 C
and 0.62 VDD below. The hot corners start below their settled level, because a start at that level
lost cells in the first time step at ff. After 8 ms the rail is sampled three times, 1.6 ms apart,
and extrapolated as an exponential. The array and clamp current is read there, and the bench fails
the current unless the rail is within 5 mV of its final value and every cell holds its pattern.
The wakeup bench still starts VDDA and the high nodes at 0.4 VDD, below the retention level, which
makes the recovery harder, not easier.

The data-retention limit is found in a second transient from the same start, in which a bench
source drives VDDA through 10 ohm (1 Tohm in the first transient) down from the settled rail in
25 mV steps to 0.25 V under it. Each step dwells 0.5 ms, the rail is restored for 0.25 ms, and all
256 cells are read after each restore. The limit is the lowest rail held before the first loss,
and a sweep that loses nothing bounds the margin from below at 0.25 V. This sweep took 70 CPU
seconds at tt but over 9 minutes at ff and over 6 minutes on the third mismatch sample at fs, so
it runs only where the deck parameter ``sweep`` is 1, as in ``make retention-sweep``, and CI
judges the retention current alone. In ``signoff sim`` runs with the sweep on the extracted
element, tt and the first mismatch sample at fs held every cell down to 0.25 V under their settled
rails of 1.249 and 0.701 V. At ss and sf (-40 C) the array and clamp current is about 1 pA and
the rail still drifts about 1.2 mV/ms after 8 ms, so it never settles within 5 mV and no margin is
measured there. The 2 ms dwell that -40 C needs is noted in the design failures. In CI the third
mismatch sample at fs did not finish even the first transient within signoff's 10-minute
time-out, so the cause of that crawl is still open.

Sequencer
---------

The sequencer bench is one command, ``scripts/sequencer_bench.py``, which compiles two Icarus
testbenches with the kit's functional cell models (``FUNCTIONAL``, one unit of delay a cell) and
runs each on the RTL and on the gate netlist that Yosys writes (``build/sequencer/sequencer.v``).
It prints ``unknown_outputs`` from the reset test and ``failures`` from the bench around the model,
each summed over both views, with a line for every miss. It exits with 1, and prints no figure
for that testbench, when Icarus fails to compile or run it, when it does not finish within 120 s,
or when its count disagrees with the lines it printed.

The bench around the model (``benches/sequencer_bench.sv``) instantiates the real-number macro
model ``model/pegrise.sv`` with its budget parameters, clocks it at 50 MHz, changes the inputs
8 ns after each rising edge and checks the switch gates inside the model's sequencer, READY, Q,
the internal clock and the words read back. Its cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Checked
   * - wake-up
     - each of the four edges after PD falls closes the array switch and the trickle segment,
       then one segment each, READY rises with the fourth, a write offered on the fourth edge
       is not made, and the first read is made on the fifth
   * - power-down
     - the edge that samples PD opens every switch, drops READY and raises WL_CLAMP, and a write
       offered on that edge is not made
   * - PD during the wake-up
     - PD after one, two or three steps returns the macro to power-down on the next edge
   * - clock stopped
     - the clock stops for 5 us one edge after PD, VDDP falls under half of VDD, VDDA stays between
       the retention limit and VDD, and every word reads back after the next wake-up
   * - RST_N in every state
     - RST_N falls in power-down, at each wake-up step, when ready and 1 ns into a write. Within
       3 ns READY is low, WL_CLAMP high, every switch open and Q low, no access is made while it
       is low, and after its release the two synchronizer edges and the four steps follow. The
       words not being written read back.

The reset test (``benches/sequencer_reset.sv``) runs the sequencer alone at 100 MHz in two cases,
with the clock stopped low or high at power-on. RST_N starts unknown and falls at 2 ns with the
clock stopped, and every output must be known and at its reset value 3 ns later, so a
synchronous reset fails. Note that the clock gate's latch is closed while CLK is high, so with
the clock stopped high CLKI is judged only after CLK falls. RST_N is then released in the middle
of the high phase in one case and of the low phase in the other, READY must rise on the sixth
edge after the release and not before, and every output must stay known from the first check to
the end. Each case then reaches the ready state, stops the clock at the other level, asserts
RST_N again with the same checks (with the clock high CLKI must stay high until CLK falls and
stay low on the next edge), and releases it at the other phase. ``unknown_outputs`` counts every
output found unknown, or known but away from its reset value, at each check.

Both figures were 0 in a ``signoff sim`` run at tt, on both views, with the model and its budget
parameters. The two testbenches take about 1 CPU second in all (0.8 s user and 0.1 s system).

Sequencer flow
--------------

``scripts/sequencer_flow.py`` takes the gate netlist through the OpenROAD flow (ORFS in
``$FLOW_HOME``) on sky130hd, with ``flow/config.mk`` and ``flow/sequencer.sdc``, in
``build/flow``. The synthesised netlist ties the synchronizer's first D input to a constant,
which OpenROAD makes an unroutable power net, so the script first puts a conb_1 tie cell in its
place with Yosys. The flow repairs and times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners together, with 0.1 ns setup and hold margins. The clock is 10 ns, the
fastest clock of the benches, and the SDC sets 5% derates, early and late, on cells and nets.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - PD, RST_N input delay
     - 3.0 ns max, 0.5 ns min, driven by sky130_fd_sc_hd__buf_2
   * - READY, ARR_B, PER_B0 to PER_B3, WL_CLAMP output delay
     - 3.0 ns max, 0 min
   * - output load
     - 22 fF (a buf_1 input and 20 fF)
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - CLKI
     - a generated clock of CLK on its port
   * - RST_N
     - false path, because its assertion is asynchronous and its release passes the synchronizer

The other clock gates are on the flow's don't-use list, so the resizer keeps the
sky130_fd_sc_hd__dlclkp_1 of the RTL, and so are the lpflow cells, as in synthesis. The script
fails unless the final netlist still holds that clock gate under its name and holds no lpflow
cell. After routing and RCX extraction the flow's final report gives the worst setup and hold
slack at each corner, recovery and removal of the synchronized reset and the clock gate's checks
included. The script prints the worst of each over both corners and, as ``violations``, the
detailed router's DRC count plus the nets that still break the antenna rule. The figures below
come from one ``signoff sim`` run of the flow bench, whose routing gave no violation.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 4.236 ns
     - 5.936 ns
   * - worst hold slack
     - 0.204 ns
     - 0.132 ns (removal at the PER_B0 register)

The run took 58 s user and 10 s system on one thread (67 s wall, 0.6 GB peak). The die is 50 by
50 um and holds 34 cells after clock tree and repair, tap and filler cells aside. The flow's
``make lvs`` is not run.

Records outside CI
------------------

These make targets record figures that CI does not judge:

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Cost
   * - ``make strike-pairs``
     - the smallest charge that upsets a cell when two of its nodes are struck together, every
       pair in both states, at tt on the extracted element (:doc:`strike_pairs`)
     - 6.2 min, seven ngspice runs of twelve elements each
   * - ``make crossings``
     - each block's shortest bench at four crossings of process, temperature and supply
       (:doc:`crossings`), the retention bench with its first transient only
     - 6.5 CPU minutes for 16 runs
   * - ``make gmin-record``
     - the retention bench's first transient at tt and ff at gmin 1e-15 and 1e-12
     - one run at tt with gmin 1e-12 ran past 9 minutes, so its table is not written yet
   * - ``make retention-sweep``
     - the retention bench with its rail sweep at tt, ff and fs
     - 1 to over 10 CPU minutes a corner

At the four crossings every strike, access and write figure held its row's limit (no upset, access
at most 2.42 ns, smallest split 688 mV, flip at most 0.165 of the wordline pulse, no write error).
At the two crossings at -40 C the retention bench's array rail did not settle within 5 mV in 8 ms,
as at ss and sf, so no retention current was read there. This case is listed among the open items.
