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
cells and simulates the netlists that it writes, because signoff's arcs check
simulates those same netlists again. The deck header loads the kit's
cornerMOSlv, cornerRES and cornerCAP sections of the corner, as signoff's own
header does. Each cell sits in the fixture of its [[cell]] entry in
signoff/mcml.toml: VDD at the corner's supply, and VBN from a mirror of the
tail that carries 200 uA for each latch. The mirror's reference current has a
source of its own, so the cell's VDD carries the cell's current alone.

CI runs ``axmel lib`` after the build, and signoff's rebuilt check compares
the Liberty in build/lib with the committed lib/. ``axmel lib`` first deletes
the Liberty files and the counts that an earlier run left in its output
folder, makes every library before it writes any, and writes each under a
temporary name that it renames at the end, so a failed run leaves no Liberty
behind. A cell change that moves a
figure by more than 1% (or 0.5 ps) fails until you run ``make lib`` and
commit lib/ and cells/.

Levels and thresholds
---------------------

Inputs swing from VDD - 0.4 V to VDD, and a differential pair (D and DB, CK
and CKB) always switches together, with DB and CKB mirror images of D and CK.
Outputs swing from VDD down by their tail current times their load.

No CML pin ever reaches a rail, so the Liberty thresholds (50% for delays,
20% and 80% for slews) are shares of each pin's own swing. For an input that
is the 0.4 V swing of the fixture. For an output it is the output's own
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
2 ps short of its value, and for these cells 4 to 9 ps short (a tenth of the
longest delay at the lightest load), so the bisection's resolution leaves
the failing end inside that. The constraint tables are 2 x 2 over CK and D slews of 20
and 80 ps, and a pulse width is given at a CK slew of 50 ps. A pulse width is
the worse of the two values that the pulse can store.

mcml_msff's setup (110 ps at typ) is 2.6 times a latch's, because the slave
samples M, which follows D only after the master's own delay (53 to 67 ps at
typ). When D arrives later than that before CK rises, M is still moving as
the slave samples it, and Q's edge is pushed out past 10%. A run of the
setup race at 20 ps slews showed it: with D 100 ps ahead of CK, Q fell in
104 ps against 94 ps when relaxed.

The push-out is measured where the output crosses the middle of the relaxed
run's swing, a fixed level, as a timing tool reads the pin. Near the edge it
changes slowly. For D rising at 20 ps and 1 fF at typ, QB's delay falls by
only 0.25 ps for each ps of setup, from 108.1 ps at 90 ps of setup to
103.7 ps at 110 ps, against 94.5 ps relaxed. A 1% change of the push-out
limit therefore moves the setup by about 4 ps. Runs of 2026-12-20 at every
2 ps from 80 to 120 ps gave the same verdicts with a 1 ps step limit as
with the characteriser's 20 ps, and verdicts every 0.2 ps from 108 to
111 ps with 20 ps were in order (the last failing value 108.6 ps, the first
passing 108.8 ps), so the step control does not move the value.

The disturbance is real. While M moves, it couples into the slave's outputs
through the off data pair, and at 110 ps of setup QB starts its fall from
1.211 V instead of the relaxed 1.198 V (Q from 0.805 V instead of 0.826 V).
Measured from each run's own levels instead of the fixed middle, the
push-out reaches 10% at about 99 ps, which is near the 95.5 and 97.5 ps that
a review found with a bisection of its own. The Liberty keeps the fixed
level, because a timing tool times the edge where it crosses the pin's
threshold, and a disturbed start makes that crossing later.

tests/test_setup_second.py checks the value with decks written apart from
the characteriser (tests/cases/msff_setup_second.sp). They preload Q with a
clock edge instead of an ``.ic``, hold CK at 2.5 ns in every run and move D,
judge Q, QB, M and MB with ``.meas`` at the relaxed run's middle with a 5 ps
step limit, and bisect from 60 to 160 ps in 7 steps. It gave 107.7 ps (D
rising) and 110.0 ps (D falling) on 2026-12-20, against 110.2 and 106.6 ps in
the typical Liberty, and fails if the two differ by more than 5%.

Capacitance, leakage and energy
-------------------------------

An input's capacitance is the charge that its source delivers for an edge,
beyond its standing current, over the 0.4 V swing. It is the greatest of all
edges of that pin at 40 ps and 1 fF, in every state the sweeps pass through.

An MCML cell draws its tail current in every state, so leakage is large:
about 229 uW for a latch at typ. Each leakage_power group is the static power
from VDD at the end of a settled vector of one state, and cell_leakage_power
is the mean of the states. A latch has six states and mcml_msff eight.

Internal energy is what VDD delivers around an output edge beyond its
current after the edge, less half C V^2 of the load on each output that
switches, shared among those outputs. Tools add half C V^2 for each output
edge, so the sum is what the cell draws. A CML edge draws hardly anything
beyond the tail current, so the tables are close to minus half C V^2 and
fall with load. A measured edge comes 2 ns after the edge before it, and its
window runs until 2 ns after its own ramp. The supply current of mcml_msff
settles with a time constant of about 1.5 ns after a clock edge, so the
figure depends on that window. A run of 2026-12-20 that followed one CK
edge of mcml_msff at typ for 10 ns gave 0.83 fJ within 1.4 ns of the edge,
1.21 fJ within 2 ns and 1.84 fJ within 8 ns. These are a few fJ
beside a static draw of 457 uW, that is 457 fJ each nanosecond. A flip-flop's
measured clock edge follows the clock's other edge, as it does while a clock
runs. The input pins carry no internal_power group, so a power report counts
no energy for an input edge that moves no output.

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
worst hold is negative (-2.2 ps at typ), and a simulator without negative
timing checks reads it as zero.

Figures at typ
--------------

The table gives some figures of the committed typical Liberty, from the
``axmel lib`` run of 2026-12-20 that the count budget below describes. Delays are at 40 ps and 6 fF, rising and falling Q. Constraints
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
     - 70, 89 ps
     - 42 ps
     - 8 ps
     - 88 ps
     - 12.1, 13.7 fF
     - 229 uW
   * - mcml_latch_split
     - 63, 56 ps
     - 84, 108 ps
     - 40 ps
     - -4 ps
     - 99 ps
     - 9.9, 13.8 fF
     - 232 uW
   * - mcml_latch_fbclk
     - 57, 44 ps
     - 72, 91 ps
     - 42 ps
     - 12 ps
     - 90 ps
     - 12.1, 13.7 fF
     - 229 uW
   * - mcml_msff
     - none
     - 71, 100 ps
     - 110 ps
     - 22 ps
     - 83 ps
     - 12.1, 27.1 fF
     - 458 uW

mcml_msff's low pulse is 134 ps, and D to M takes 67 and 53 ps. Its CK pin drives both latches' clock
switches, so it carries twice a latch's.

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
that signoff's own arcs check simulates. A review ran the rate bench with
``parasitics = "rc"`` instead: the extracted dividers' top clocks fell by 0.7
to 1.6% at typ and slow (mcml_msff from 5.71 to 5.65 GHz at typ and from
4.98 to 4.92 GHz at slow), the VBN, D and CK loads stayed within 0.5%, and
the runs took 30 to 47% longer. Expect the delays of these tables to be a
percent or two short of the wired cells.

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

* Each cell's leakage at each corner lies between 0.8 and 1.05 times VDD x
  200 uA for each latch. At slow it is 0.88 times, because the mirror's tail
  current is low there.
* Each internal energy table falls from the lightest to the heaviest load by
  half the added load times VDD squared, within 5%. The committed tables
  agree within 0.5%.
* The measurements themselves, in tests/test_spice.py: a crossing just
  inside and just outside a waveform's range, the greatest of unequal values
  in both orders, and a garbled, cut, short or missing ngspice output. In
  tests/test_characterise.py: a pulse shorter than its ramps, the bisection
  and its moved brackets with the answers it gave before it shared sessions,
  the searches side by side (each gets its own waves back, in both orders of
  the searches), and the pass rules at their bounds.
* The measurement chain, with no ngspice: two trimmed runs of mcml_latch's
  data sweep (tests/cases/characterise_sweep_light.txt and _heavy.txt) read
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
``axmel lib``. The table is from the run at 477e0ac on 2026-12-20, on 8
workers with the machine otherwise idle, which wrote Liberty equal to the
committed files. Task seconds are the wall times of the cell's tasks,
summed, which is their core time while no task waits for a core. ``axmel
lib`` runs as many tasks at a time as the CPUs it may run on, the searches
first, because they take longest.

.. list-table::
   :header-rows: 1

   * - Cell, at each corner
     - Runs
     - Simulated
     - Sessions
     - Task seconds
   * - mcml_latch
     - 188 to 213
     - 780 to 828 ns
     - 26 to 40
     - 43 to 52
   * - mcml_latch_split
     - 188
     - 780 ns
     - 26
     - 42 to 45
   * - mcml_latch_fbclk
     - 188 to 220
     - 780 to 846 ns
     - 26 to 40
     - 44 to 52
   * - mcml_msff
     - 235
     - 1,497 ns
     - 27
     - 136 to 146
   * - All, three corners
     - 2,454
     - 11,628 ns
     - 343
     - 832

With no moved bracket a latch makes 50 sweep runs (two sweeps of 25 grid
points) and 138 search runs at each corner, and mcml_msff 75 and 160. At
fast, one constraint each of mcml_latch and mcml_latch_fbclk moved a bracket,
which adds sessions to that cell's searches. Counted with the extracted
netlists' fingers (30 to 32 MOSFETs for a latch, 64 for mcml_msff), the step
simulates about 510,000 MOSFET-ns.

A session costs about 0.18 s to start for a latch and 0.29 s for mcml_msff,
most of it reading the kit's model sections. A latch's race run adds about
0.11 s, and one of mcml_msff about 0.42 s, measured on one idle core with
``taskset``. The table below compares the step before the searches shared
their sessions (b137895) and after (477e0ac), each run alone in a built tree
with the machine otherwise idle, on 8 workers and on 2 under ``taskset -c
0,1``. All four runs wrote the same Liberty.

.. list-table::
   :header-rows: 1

   * - Run
     - Sessions
     - Task seconds
     - Wall time
   * - Before, 8 workers
     - 1,607
     - 1,123
     - 155 s
   * - After, 8 workers
     - 343
     - 832
     - 109 s
   * - Before, 2 workers
     - 1,607
     - 1,274
     - 653 s
   * - After, 2 workers
     - 343
     - 788
     - 403 s

mcml_msff now takes more than half of the task seconds, and its race runs,
not the session starts, take most of that. doc/design_review.rst, section
CI time, gives the whole run on 8 cores and on 2.
