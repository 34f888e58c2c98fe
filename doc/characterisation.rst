Characterisation
================

``make lib`` characterises mcml_latch, mcml_latch_split, mcml_latch_fbclk and
mcml_msff at the typ, slow and fast corners and writes one Liberty file per
corner to lib/. The files are named as the kit names its own, with the
corner, the supply and the temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - typ (tt, 1.20 V, 25 C)
     - lib/mcml_typ_1p20V_25C.lib
   * - slow (ss, 1.08 V, 125 C)
     - lib/mcml_slow_1p08V_125C.lib
   * - fast (ff, 1.32 V, -40 C)
     - lib/mcml_fast_1p32V_m40C.lib

``make lib`` draws the cells, runs ``axmel lib``, copies build/lib into lib/,
and then runs ``axmel specify``, which writes the specify block of each
cell's Verilog model from the typical Liberty. Every generated file says so
in its first line or in the markers around its block.

``axmel lib`` first runs ``signoff extract signoff/mcml.toml`` on the four
cells and cml_bias and simulates the netlists that it writes, because
signoff's arcs check simulates those same netlists again. The deck header
loads the kit's cornerMOSlv, cornerRES and cornerCAP sections of the corner,
as signoff's own header does. Each cell sits in the fixture of its [[cell]]
entry in signoff/mcml.toml, with VDD at the corner's supply and VBN from one
extracted cml_bias placed in the same deck. cml_bias drives VBN until its
replica half-circuit's output equals VRB, which an rppd divider holds at
0.68 VDD. Its VDD and its 2 uA IREF come from a supply of their own, so the
cell's VDD carries the cell's current alone. cml_bias itself has no Liberty,
because it holds no logic.

Each operating point starts with gmin stepping (ngspice's ``noopiter``
option). With cml_bias in the deck, a plain first iteration from all nodes at
0 V can report a singular matrix, which fails the run's log check even though
gmin stepping then solves it.

CI runs ``axmel lib`` after the build, and signoff's rebuilt check compares
the Liberty in build/lib with the committed lib/. ``axmel lib`` first deletes
the Liberty files and the counts that an earlier run left in its output
folder, makes every library before it writes any, and writes each under a
temporary name that it renames at the end, so a failed run leaves no Liberty
behind. A cell change that moves a figure by more than 1% (or 0.5 ps) fails
until you run ``make lib`` and commit lib/ and cells/. This includes a
change to cml_bias, which sets every tail.

Levels and thresholds
---------------------

Inputs swing from VRB to VDD, and a differential pair (D and DB, CK and CKB)
always switches together, with DB and CKB mirror images of D and CK. The
input sources are ideal ramps between VDD and 0.68 VDD, the VRB of the
[[cell]] entries, so the input swing is 0.32 VDD at every corner.
Outputs swing from VDD down by their tail current times their load. cml_bias
sets the tail so that its replica, one conducting half of mcml_latch, pulls
its output down to VRB, so the outputs swing by about VDD - VRB as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input swing
     - VRB from cml_bias
     - Tail current
   * - typ (1.20 V)
     - 384 mV
     - 0.6799 VDD
     - 195 uA
   * - slow (1.08 V)
     - 346 mV
     - 0.6800 VDD
     - 159 uA
   * - fast (1.32 V)
     - 422 mV
     - 0.6798 VDD
     - 238 uA

VRB and the tail current are those that the margin bench reads on the
schematics with cml_bias (Circuits, section Operating margins). The tail
follows VDD and the corner's load resistance, so it is lowest at slow.

No CML pin ever reaches a rail, so the Liberty thresholds (50% for delays,
20% and 80% for slews) are shares of each pin's own swing. For an input that
is the swing VDD - VRB of the fixture. For an output it is the output's own
levels, read from the waveform before the input edge and at the end of the
edge's window. A slew is the time from 20% to 80% of that swing, and the
input edges are straight ramps. This is how signoff's arcs check reads a pin
that has levels in its [[cell]] entry.

What the tables hold
--------------------

Every table of delay, slew and internal energy is 5 x 5, over input slews of
10, 20, 40, 80 and 160 ps and loads of 1, 3, 6, 12 and 24 fF on every output.
The outputs' max_capacitance is the last load, 24 fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Storage
     - Arcs
     - Constraints on D and CK
   * - mcml_latch, _split, _fbclk
     - latch, enable CK
     - D to Q and QB, CK rising to Q and QB
     - setup_falling, hold_falling, high pulse
   * - mcml_msff
     - ff on CK, and a latch for M
     - CK rising to Q and QB, D to M and MB, CK falling to M and MB
     - setup_rising, hold_rising, high and low pulse

DB and CKB carry a capacitance and no arcs, because every arc of D or CK
moves them too.

Setup, hold and pulse width
---------------------------

Each constraint is a race of two toggles, run from the state in which the
race decides something, with the inputs before it reached by the fewest
toggles from the start. A value passes when all of these hold.

* Every output ends within 10% of the swing from the level that the two
  toggles give in their order.
* No output that switches is pushed out by more than 10% of its delay in a
  relaxed run of the same race, in which the second toggle comes 1 ns after
  the first.
* No output that should stand still crosses its logic bound: it stays above
  VDD - 0.12 V while high and under VDD - 0.28 V while low. These are the
  levels of the cells' [[cell]] entries.

The value is then the least that passes, found by bisection. The first grid
point tries both ends of -150 to 300 ps (5 to 450 ps for a pulse) and then
bisects in 8 steps, to 1.8 ps. A bracket whose ends do not hold is moved out
by its own width, at most four times. Each later point bisects 30 ps either
side of its neighbour's value in 5 steps, to 1.9 ps, and tries an end only if
the bisection never moved it. If that end does not hold, the search starts
again beyond it. signoff's arcs check disturbs a setup or hold at least
2 ps short of its value, so the bisection's resolution leaves the failing
end inside that. The constraint tables are 2 x 2 over CK and D slews of 20
and 80 ps, and a pulse width is given at a CK slew of 50 ps. A pulse width is
the worse of the two values that the pulse can store.

A constraint table has no load index, so its value must hold at every load
up to the outputs' max_capacitance (24 fF). A CML latch's output is its own
storage node, and a load on Q and QB slows the regeneration that decides a
race, so setup and pulse width grow with the load, while hold shrinks,
because a loaded output follows a late D less readily. Each setup and pulse
width is therefore searched with every output at max_capacitance, and each
hold at the lightest load (1 fF), each beside a relaxed run at the same
load. Runs of 2026-12-21 that searched every constraint at both loads and
kept the greater value, with the 8 um and with the 10.2 um clock switches,
gave every setup and pulse width its 24 fF value and every hold its 1 fF
value, at every corner. With the 8 um switches mcml_latch's setup at typ was
42 ps at 1 fF and 68 ps at 24 fF.

mcml_msff's setup (182 ps at typ) is 2.7 times a latch's, because the slave
samples M, which follows D only after the master's own delay (82 to 91 ps at
20 ps and 24 fF at typ). When D arrives later than that before CK rises, M is still
moving as the slave samples it, and Q's edge is pushed out past 10%.

The push-out is measured where the output crosses the middle of the relaxed
run's swing, a fixed level, as a timing tool reads the pin. Near the edge it
changes slowly. In a run of 2026-12-21 for D rising at 20 ps and 24 fF at
typ, QB's delay fell by only 0.14 ps for each ps of setup, from 145.4 ps at
160 ps of setup to 138.3 ps at 210 ps, against 128.7 ps relaxed. A 1% change
of the push-out limit therefore moves the setup by about 9 ps. The same runs
every 2 ps from 160 to 210 ps gave the same verdicts with a 1 ps step limit
as with the characteriser's 20 ps, so the step control does not move the
value. While M moves, it couples into the slave's outputs through the off
data pair, and at 182 ps of setup QB started its fall from 1.206 V instead
of the relaxed 1.196 V. The Liberty keeps the
fixed level, because a timing tool times the edge where it crosses the pin's
threshold, and a disturbed start makes that crossing later.

tests/test_setup_second.py checks the value with decks written apart from
the characteriser (tests/cases/msff_setup_second.sp). They load every output
with the Liberty's max_capacitance, preload Q with a clock edge instead of
an ``.ic``, hold CK at 2.5 ns in every run and move D, judge Q, QB, M and MB
with ``.meas`` at the relaxed run's middle with a 5 ps step limit, and bisect
from 80 to 280 ps in 7 steps. The test fails if its value and the typical
Liberty's differ by more than 5%. The decks bias both latches from the
extracted cml_bias and drive the inputs from 0.68 VDD to VDD, as the
characteriser does. On 2026-12-21 the test gave 181.6 ps (D rising) and
184.7 ps (D falling), against 182.2 and 178.7 ps in the typical Liberty.

tests/test_constraint_load.py races every setup, hold and pulse width of the
committed Liberty at the first slew pair of its table, at every corner, with
every output at 1 fF, 6 fF and max_capacitance, and fails if one does not
pass, so a constraint whose worst load moves fails it. It also races each
setup and pulse width 30% short of its value at max_capacitance, where it is
found, and fails if that passes.

Capacitance, leakage and energy
-------------------------------

An input's capacitance is the charge that its source delivers for an edge,
beyond its standing current, over the corner's swing VDD - VRB (384 mV at
typ). It is the greatest of all edges of that pin at 40 ps and 1 fF, in every
state the sweeps pass through.

An MCML cell draws its tail current in every state, so leakage is large:
about 234 uW for a latch at typ. Each leakage_power group is the static power
from VDD at the end of a settled vector of one state, and cell_leakage_power
is the mean of the states. A latch has six states and mcml_msff eight.
cml_bias draws from its own supply, so its current is in no cell's leakage.

Internal energy is what VDD delivers around an output edge beyond its
current after the edge, less half C V^2 of the load on each output that
switches, shared among those outputs. Tools add half C V^2 for each output
edge, so the sum is what the cell draws. A CML edge draws hardly anything
beyond the tail current, so the tables are close to minus half C V^2 and
fall with load. A measured edge comes 2 ns after the edge before it, and its
window runs until 2 ns after its own ramp. The figure depends on that window,
because the supply current of mcml_msff settles slowly after a clock edge. A
run of 2026-12-20 on the mirror bias, before the move to cml_bias, found a
time constant of about 1.5 ns. It followed one CK edge of mcml_msff at typ
for 10 ns and gave 0.83 fJ within 1.4 ns of the edge, 1.21 fJ within 2 ns
and 1.84 fJ within 8 ns. These are a few fJ beside mcml_msff's static draw,
468 uW at typ in the regenerated Liberty, that is 468 fJ each nanosecond.
A flip-flop's measured clock edge follows the clock's other edge, as it does
while a clock runs. The input pins carry no internal_power group, so a power
report counts no energy for an input edge that moves no output.

VBN is a bias port, not a Liberty pin, as signoff/mcml.toml's bias setting
treats it. A router sees it only in the LEF, and mcml_block routes it as a
special net.

Verilog timing
--------------

``axmel specify`` writes one path delay for each arc from the cell_rise and
cell_fall tables of the typical Liberty at their middle entry (40 ps and
6 fF), a ``$setuphold`` whose setup and hold are the greatest of every entry
of the rise and fall constraint tables, and a ``$width`` for each pulse, the
greatest of its table. A model has one check per pin and edge, so the worst
value is the one that no slew of the table undercuts. An edge path takes its
polarity from the Liberty: ``+:`` where the output's function is the stored
state (Q, M) and ``-:`` where it is the inverted state (QB, MB). It builds
every block before it writes any model, and writes each model under a
temporary name that it renames into place. The
models need Icarus Verilog's ``-gspecify`` to use them. mcml_latch_split's
worst hold is negative (-0.6 ps at typ), and a simulator without negative
timing checks reads it as zero.

Figures at typ
--------------

The table gives some figures of the committed typical Liberty, from the
``axmel lib`` run of 2026-12-21 that the count budget below describes.
Delays are at 40 ps and 6 fF, rising and falling Q. Constraints are at 20 ps
on both pins, the greater of D rising and falling.

.. list-table::
   :header-rows: 1

   * - Cell
     - D to Q
     - CK to Q
     - Setup
     - Hold
     - High pulse
     - C of D, CK
     - Leakage
   * - mcml_latch
     - 57, 44 ps
     - 72, 92 ps
     - 68 ps
     - 10 ps
     - 116 ps
     - 12.4, 17.6 fF
     - 234 uW
   * - mcml_latch_split
     - 63, 57 ps
     - 86, 113 ps
     - 77 ps
     - -1 ps
     - 132 ps
     - 10.1, 17.7 fF
     - 238 uW
   * - mcml_latch_fbclk
     - 57, 45 ps
     - 74, 95 ps
     - 66 ps
     - 14 ps
     - 118 ps
     - 12.4, 17.6 fF
     - 234 uW
   * - mcml_msff
     - none
     - 72, 104 ps
     - 182 ps
     - 28 ps
     - 118 ps
     - 12.4, 34.9 fF
     - 468 uW

mcml_msff's low pulse is 174 ps, and D to M takes 66 and 53 ps. Its CK pin
drives both latches' clock switches, so it carries twice a latch's.

Reading the figures
-------------------

The internal power is negative. An MCML cell draws its tail current in every
state and moves it from one side to the other when it switches, so its
supply current does not rise at an edge. Tools add half C V^2 of the load
for each output edge and take the internal energy from the tables, so the
tables hold what the cell draws beyond its standing current less that half
C V^2, which is close to minus half C V^2. A power report of these cells
then gives a negative internal power beside a positive switching power of
about the same size, and their sum is near zero. The cells' power is their
leakage, VDD times the tail current.

Every figure comes from signoff's capacitance-only extraction, the netlist
that signoff's own arcs check simulates. Before the move to cml_bias, a
review ran the rate bench with ``parasitics = "rc"`` instead. The extracted
dividers' top clocks fell by 0.7 to 1.6% at typ and slow (mcml_msff from
5.71 to 5.65 GHz at typ and from 4.98 to 4.92 GHz at slow), the VBN, D and
CK loads stayed within 0.5%, and the runs took 30 to 47% longer. Expect the
delays of these tables to be a percent or two short of cells extracted with
the resistance of their own wiring, as those dividers were.

In a chain of cells the two halves of a pair are not the mirrored straight
ramps that the tables are made with: a CML output falls by its tail current
faster than it rises through its load, so the pair's crossing, where the
next cell switches, lags the midpoint of its falling pin. A path of cells
can therefore take longer than the sum of its tables' delays, most on
falling edges, so check a critical path of cells in a transient run.

How it is checked
-----------------

signoff's liberty check reads the three files with OpenSTA and Yosys and
compares their pins, area, conditions, senses and arcs with the other views,
and the specify blocks with the typical tables. Its arcs check simulates
each table again at one grid point and at any sharp bend, each setup, hold
and pulse width at its stated value and 30% short of it, and capacitance,
three leakage states and each output pin's rise plus fall energy within a
factor of 1.35. For mcml_latch_split and mcml_latch_fbclk the arcs check
notes that its operating point loses some hold states, so it compares their
leakage in fewer states.

The arcs check races a constraint with 1 fF on every output only. A setup
found at 24 fF is longer than the cell needs at 1 fF, and the check finds
most of the three latches' setups too much, because the cell works 30%
short of them at 1 fF. signoff/pending lists the latches' setup items with a
``tool:`` reason, and tests/test_constraint_load.py stands in for them at
24 fF.

tests/test_characterise.py holds the project's own checks of the figures:

* Each cell's leakage at each corner lies between 0.8 and 1.05 times VDD
  times the tail current for each latch. The tail current is worked out by
  hand as VDD - VRB over the load resistor, from the kit's rppd sheet
  resistance at the corner.
* Each internal energy table falls from the lightest to the heaviest load by
  half the added load times VDD squared, within 5%. The regenerated tables
  agree within 0.6%.
* The deck: cml_bias is extracted in the same call as the cells, and each
  session includes its netlist beside the cell's, places it once on its own
  supply with 2 uA into IREF, and drives the inputs from 0.68 VDD to VDD. A
  cml_bias without an extracted netlist stops the run with an error.
* The measurements themselves, in tests/test_spice.py: a crossing just
  inside and just outside a waveform's range, the greatest of unequal values
  in both orders, and a garbled, cut, short or missing ngspice output. In
  tests/test_characterise.py: a pulse shorter than its ramps, the bisection
  and its moved brackets with the answers it gave before it shared sessions,
  the searches side by side (each gets its own waves back, in both orders of
  the searches), the load each kind of constraint is searched at, and the
  pass rules at their bounds.
* The measurement chain, with no ngspice: two trimmed runs of mcml_latch's
  data sweep (tests/cases/characterise_sweep_light.txt and _heavy.txt),
  recorded on the mirror bias with 0.4 V inputs before the move and read
  by read_sweep, the input capacitance taken at the lightest load, the load
  energy in pF, the grid of each constraint, the race levels of each
  constraint, leakage in nW, the greatest pin capacitance and pulse width,
  the setup and hold tables indexed CK by D, rise and fall kept apart, the
  area from the committed LEF, and ``main`` with every corner by default, a
  failed task that stops the run and leaves no Liberty, and no workers
  refused.
* tests/test_liberty.py: the writer's thresholds, units and template
  variables, six significant digits, and the top group.
* tests/test_setup_second.py: mcml_msff's setup against decks written apart
  from the characteriser, and tests/test_constraint_load.py: every
  constraint at three loads, as the section on setup describes.

Count budget
------------

Each task runs in a folder of its own under build/lib/work, one ngspice
process at a time with one thread. A sweep is one task and one session: its
25 grid points are 25 transients of one deck, each with its sources and
loads set by ``alter``. The constraint searches of a cell at a corner (six
for a latch, eight for mcml_msff) are one task and run side by side. Each
session holds the next runs of every search that has not finished, so the
searches share the start of each session, and each search still sees its
own verdicts in its own order. A run's deck does not depend on the runs that
share its session, so this gives the same runs and the same figures as a
session for each step of each search. The Liberty files written both ways
at all three corners were equal byte for byte.

The counts are fixed: a search has a fixed number of steps, and each run has
a fixed length. Only a neighbour's bracket that misses adds runs.
build/lib/characterisation.txt gives the counts and times of each run of
``axmel lib``. The table is from the run of 2026-12-21 on 8 workers, which
wrote the committed Liberty. Task seconds are the wall times of the cell's
tasks, summed, which is their core time while no task waits for a core.
``axmel lib`` runs as many tasks at a time as the CPUs it may run on, the
searches first, because they take longest.

.. list-table::
   :header-rows: 1

   * - Cell, at each corner
     - Runs
     - Simulated
     - Sessions
     - Task seconds
   * - mcml_latch
     - 326
     - 1,116 to 1,118 ns
     - 26
     - 203 to 264
   * - mcml_latch_split
     - 326
     - 1,117 to 1,119 ns
     - 26
     - 201 to 270
   * - mcml_latch_fbclk
     - 326
     - 1,116 to 1,119 ns
     - 26
     - 204 to 269
   * - mcml_msff
     - 395
     - 2,068 to 2,074 ns
     - 27
     - 563 to 711
   * - All, three corners
     - 4,119
     - 16,271 ns
     - 315
     - 4,090

With no moved bracket a latch makes 50 sweep runs (two sweeps of 25 grid
points) and 276 search runs at each corner, and mcml_msff 75 and 320,
because every search runs at two loads. No bracket moved in this run. Every
deck also holds the extracted cml_bias, so counted with the extracted
netlists' fingers (30 to 32 MOSFETs for a latch, 64 for mcml_msff and 35 for
cml_bias), the step simulates about 1,280,000 MOSFET-ns, of which cml_bias
takes about 570,000. The run took 617 s on 8 workers. It has not been run on
2 workers.

Most of a search's time is its runs. On 2026-12-21, on one idle core with
``taskset`` and with the 8 um clock switches, a session of mcml_latch's
searches with 12 race runs took 10.3 s and the same deck cut to its first
run 1.1 s, so a session costs about 0.2 s to start and a latch's race run
about 0.8 s. For mcml_msff a session of 16 runs took 26.3 s, about 1.6 s a
run. mcml_msff takes 1,918 of the 4,090 task seconds,
nearly half. The document CI time gives CI's step times.
