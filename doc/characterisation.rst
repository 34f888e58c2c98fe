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

mcml_msff's setup (108 ps at typ) is 2.6 times a latch's, because the slave
samples M, which follows D only after the master's own delay (54 to 67 ps at
typ). When D arrives later than that before CK rises, M is still moving as
the slave samples it, and Q's edge is pushed out past 10%.

The runs quoted in the rest of this section were made on 2026-12-20 before
cml_bias replaced the fixture's mirror, with 200 uA for each latch and inputs
from VDD - 0.4 V to VDD. They have not been repeated with cml_bias. A run of
the setup race at 20 ps slews showed the push-out: with D 100 ps ahead of
CK, Q fell in 104 ps against 94 ps when relaxed.

The push-out is measured where the output crosses the middle of the relaxed
run's swing, a fixed level, as a timing tool reads the pin. Near the edge it
changes slowly. For D rising at 20 ps and 1 fF at typ, QB's delay fell by
only 0.25 ps for each ps of setup, from 108.1 ps at 90 ps of setup to
103.7 ps at 110 ps, against 94.5 ps relaxed. A 1% change of the push-out
limit therefore moves the setup by about 4 ps. Runs at every 2 ps from 80
to 120 ps gave the same verdicts with a 1 ps step limit as with the
characteriser's 20 ps, and verdicts every 0.2 ps from 108 to 111 ps with
20 ps were in order (the last failing value 108.6 ps, the first passing
108.8 ps), so the step control does not move the value.

The disturbance is real. While M moves, it couples into the slave's outputs
through the off data pair, and at 110 ps of setup QB started its fall from
1.211 V instead of the relaxed 1.198 V (Q from 0.805 V instead of 0.826 V).
Measured from each run's own levels instead of the fixed middle, the
push-out reached 10% at about 99 ps, which is near the 95.5 and 97.5 ps that
a review found with a bisection of its own. The Liberty keeps the fixed
level, because a timing tool times the edge where it crosses the pin's
threshold, and a disturbed start makes that crossing later.

tests/test_setup_second.py checks the value with decks written apart from
the characteriser (tests/cases/msff_setup_second.sp). They preload Q with a
clock edge instead of an ``.ic``, hold CK at 2.5 ns in every run and move D,
judge Q, QB, M and MB with ``.meas`` at the relaxed run's middle with a 5 ps
step limit, and bisect from 60 to 160 ps in 7 steps. The test fails if its
value and the typical Liberty's differ by more than 5%. The decks bias both
latches from the extracted cml_bias and drive the inputs from 0.68 VDD to
VDD, as the characteriser does. On 2026-12-20 the test gave 107.7 ps
(D rising) and 110.8 ps (D falling), against 108.4 ps for both in the
typical Liberty.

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
worst hold is negative (-4.0 ps at typ), and a simulator without negative
timing checks reads it as zero.

Figures at typ
--------------

The table gives some figures of the committed typical Liberty, from the
``axmel lib`` run of 2026-12-20 with cml_bias that the count budget below
describes. Delays are at 40 ps and 6 fF, rising and falling Q. Constraints
are at 20 ps on both pins, the greater of D rising and falling.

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
     - 69, 88 ps
     - 42 ps
     - 6 ps
     - 87 ps
     - 12.4, 13.8 fF
     - 234 uW
   * - mcml_latch_split
     - 63, 57 ps
     - 84, 107 ps
     - 40 ps
     - -6 ps
     - 94 ps
     - 10.1, 13.9 fF
     - 238 uW
   * - mcml_latch_fbclk
     - 57, 45 ps
     - 72, 90 ps
     - 42 ps
     - 8 ps
     - 88 ps
     - 12.4, 13.8 fF
     - 234 uW
   * - mcml_msff
     - none
     - 70, 99 ps
     - 108 ps
     - 22 ps
     - 83 ps
     - 12.4, 27.3 fF
     - 468 uW

mcml_msff's low pulse is 130 ps, and D to M takes 67 and 54 ps. Its CK pin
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
delays of these tables to be a percent or two short of the wired cells.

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
  the searches), and the pass rules at their bounds.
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
  from the characteriser, as the section on setup describes.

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
``axmel lib``. The table is from the run of 2026-12-20 with cml_bias, on 8
workers, which wrote the committed Liberty. Task seconds are the wall times
of the cell's tasks, summed, which is their core time while no task waits
for a core. ``axmel lib`` runs as many tasks at a time as the CPUs it may
run on, the searches first, because they take longest.

.. list-table::
   :header-rows: 1

   * - Cell, at each corner
     - Runs
     - Simulated
     - Sessions
     - Task seconds
   * - mcml_latch
     - 188
     - 780 to 781 ns
     - 26
     - 77 to 108
   * - mcml_latch_split
     - 188
     - 780 ns
     - 26
     - 75 to 109
   * - mcml_latch_fbclk
     - 188
     - 780 to 781 ns
     - 26
     - 79 to 108
   * - mcml_msff
     - 235
     - 1,496 to 1,498 ns
     - 27
     - 223 to 271
   * - All, three corners
     - 2,397
     - 11,514 ns
     - 315
     - 1,572

With no moved bracket a latch makes 50 sweep runs (two sweeps of 25 grid
points) and 138 search runs at each corner, and mcml_msff 75 and 160. No
bracket moved in this run. Every deck also holds the extracted cml_bias, so
counted with the extracted netlists' fingers (30 to 32 MOSFETs for a latch,
64 for mcml_msff and 35 for cml_bias), the step simulates about 900,000
MOSFET-ns, of which cml_bias takes about 400,000.

The table below compares the last run with the mirror (477e0ac, alone in a
built tree with the machine otherwise idle) and the run with cml_bias. Both
were made on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Run
     - Mirror
     - cml_bias
   * - Runs
     - 2,454
     - 2,397
   * - Sessions
     - 343
     - 315
   * - Task seconds
     - 832
     - 1,572
   * - Wall time, 8 workers
     - 109 s
     - 205 s
   * - Wall time, 2 workers
     - 403 s
     - not run yet

The task seconds grew by 89% and the wall time on 8 workers by 88%, because
every deck now also simulates the extracted cml_bias, about as many devices
as a latch. The mirror run made 57 more runs in 28 more sessions, because at
fast one constraint each of mcml_latch and mcml_latch_fbclk moved a bracket.
The run on 2 workers under ``taskset -c 0,1`` has not been repeated with
cml_bias yet, so this section gives no 2-worker time for it.

Before the move, a session cost about 0.18 s to start for a latch and
0.29 s for mcml_msff, most of it reading the kit's model sections, and a
latch's race run added about 0.11 s and one of mcml_msff about 0.42 s,
measured on one idle core with ``taskset``. These costs have not been
measured with cml_bias in the deck. mcml_msff takes 745 of the 1,572 task
seconds, nearly half. The design review, section CI time, gives the whole CI
run on 8 cores and on 2 from before the move.
