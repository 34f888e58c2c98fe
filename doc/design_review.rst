Design review
=============

AXMEL is a library of MOS current-mode logic cells for IHP SG13G2 at 1.2 V,
drawn as differential slices of one height, and the PRBS7 loopback test chip
that proves them in silicon. This document lists the faults found in the
four reviews of the architecture and in the reviews of the landings, with the fix each one received and the
test or run that shows it holds today.

The project so far holds the slice template, kit access, the three latch
kinds mcml_latch, mcml_latch_split and mcml_latch_fbclk, the flip-flop
mcml_msff, cml_tap, the replica bias cml_bias with its dc, startup and loop
benches, the five-row abutment array mcml_array, the routed
block mcml_block, the LEF writer, the supply current check of placed rows,
the wide-metal spacing check, the operating-margin bench and the rate
bench, and runs
``signoff run signoff/mcml.toml`` in CI. A finding whose fix lies in a part
that is not built yet is marked as such, and the part is named so that you
know where its cover will come from. These items are on the pending list,
``signoff/pending``.

Findings of the design review
-----------------------------

The findings below are those of the design review of the architecture, R1 to
R10, with the severity given there.

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 25 25 25

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - CI cannot finish within 60 minutes.
     - blocker
     - A loopback sample of about 230 MOSFETs over 75 ns costs 400 to 450
       core-seconds, so 30 samples alone take 27 to 30 minutes on 8 cores.
       The step budgets added up to 70 minutes.
     - Budgets are kept in runs and MOSFET-ns. The loopback deck starts from
       an .ic state with C-only extraction and an edge-driven step, and its
       sample count is set from a timed run. Bisections are bracketed from
       the neighbouring grid point, and CI prints the wall time of each step.
     - In part. CI runs pytest, ``axmel build block``, ``axmel lib`` and
       one full ``signoff run signoff/mcml.toml`` and prints the wall time
       of each step. The document CI time gives the measured runs.
       Characterisation counts its runs and sessions for each cell and
       corner, and brackets each later grid point's bisection from its
       neighbour. doc/characterisation.rst, section Count budget, gives
       2,454 runs against the budget's 2,500. For the loopback's budget,
       not yet: comes with prbs7_core with the loopback and clock benches.
   * - R2
     - One buffer cannot drive the 1 GHz clock.
     - blocker
     - Seventeen clock switches put about 250 fF on one clock net. Behind a
       2.19 kohm load at the slow corner that is 550 ps, longer than the half
       period, and the clock swing falls to 0.17 V.
     - The clock is driven by cml_buf_4, each driving at most eight switches,
       and a driver's RC stays under an eighth of the clock period.
     - not yet: comes with cml_buf_4 and with prbs7_core with the loopback
       and clock benches.
   * - R3
     - The deserialiser samples at the bit boundary.
     - major
     - The serialiser's select and the deserialiser's latches shared one
       clock edge, and the serial line changed 40 to 105 ps after it. One
       extra buffer on the deserialiser's clock made it capture the next bit.
     - mcml_msff divides a 2 GHz input clock into I and Q a quarter period
       apart. I clocks the generator and serialiser and Q the deserialiser,
       and one serialiser input is retimed on the opposite phase.
     - not yet: comes with prbs7_core with the loopback and clock benches.
   * - R4
     - The replica does not copy the cells' tail.
     - major
     - The replica's tail ran at 0.72 to 0.80 V while a cell's tail sits near
       0.35 to 0.5 V. At the slow corner a transparent latch then drew 138 uA
       against the replica's 162 uA and swung 0.30 V.
     - The replica is a whole conducting half-circuit, VRB is set by an
       rppd divider (near 0.68 VDD after T7), and cml2cmos compares A
       with AB.
     - The dc bench on mcml_array with its own cml_bias and inputs from
       transparent latches, whose row swing_tracking held at every corner
       in a signoff run of 2026-12-21: 1.55, 4.48 and 1.47% at typ, slow
       and fast. The
       logic check, the margin and rate benches and the characteriser take
       VBN from cml_bias. For the threshold sweep of cml2cmos, not yet: comes
       with cml2cmos.
   * - R5
     - The checker passes a dead link and a wrong-phase lane.
     - major
     - A self-synchronising check reports no error on a stream stuck at zero.
       Each lane of PRBS7 is itself PRBS7, so a lane one cycle late also
       passes.
     - The checker checks the interleaved stream two bits a cycle, flags
       seven zeros in a row and counts error events. The bench's post script
       does the same.
     - not yet: comes with the checker RTL and prbs7_loop, and the post
       script with prbs7_core.
   * - R6
     - Supply rails are unreachable, unjoined and over their current limit.
     - major
     - With the supplies only on Metal1 under full obstructions, a four-row
       core extracts two VDD nets. A 17-tail row fed from its ends carries
       1.7 mA on a 1.0 um rail, and its VSS drop cuts the far tails' current
       by 22%.
     - cml_tap stacks vias from both rails to Metal5, and Metal5 straps feed
       each tap. mcml_array has four rows, the odd ones mirrored, with the VBN
       rows joined by a Metal4 strap. axmel/rails.py checks a set of placed
       rows against the summed cell current: each rail piece, each tap stack
       and each Metal5 strap (S3). The generator does not place taps by
       current. It refuses its fixed rows if they break a limit.
     - In part. ``signoff run signoff/mcml.toml`` runs drc and lvs on the
       four-row mcml_array with its taps and straps. The mcml_array
       generator runs axmel/rails.py on its rows, and tests/test_rails.py
       tests the check and that the generator refuses a row of nine
       slices between taps. The dc bench on mcml_array, fed at its ports,
       spreads the cell currents it reads over the Metal1 rails and fails
       its run past 1 mA per um: 0.198, 0.161 and 0.240 mA/um at typ, slow
       and fast in the CI run at 0a304ac. For the check on the placed prbs7_core, not
       yet: comes with prbs7_core.
   * - R7
     - The bias loop is checked at its most stable load.
     - major
     - The dominant pole is at VBN. A loop set to 60 degrees with a row's
       230 fF keeps about 13 degrees with the 30 fF of one cell in a fixture,
       and VBN rings in the logic and arc runs.
     - cml_bias carries a VBN decoupling capacitor of at least five times the
       largest row's gate load. Superseded by S4 and T6: the loop's own
       compensation, a dominant pole on the amplifier's output and VBN
       driven from a diode, keeps the margin from one latch to 2 pF.
     - The loop bench at every corner with one latch and with 2 pF, judged
       by bias_phase_margin as the worse: 78.4, 82.7 and 76.0 degrees at
       typ, slow and fast in the CI run at 0a304ac.
   * - R8
     - Monte Carlo loads every corner's sections.
     - major
     - Taking all sections named _mismatch or _stat loads six sections of
       the MOS library. ngspice keeps the redefinitions without an error, and
       a typical run carried 124 to 130 uA where mos_tt gives 100 uA.
     - One mismatch section is taken from each library for the run's corner,
       a redefinition fails the run, and global variation is a separate run.
     - not yet: comes with the Monte Carlo runs.
   * - R9
     - The off clock switch has 25 mV of margin, not 100 mV.
     - major
     - At the slow corner with the partial replica, the off clock device saw
       a VGS of 0.393 V against a threshold of 0.418 V.
     - The architecture asked for a data pair of about 18 um. On the first
       operating-point bench that width left the ON data device 14 to 35 mV
       of saturation margin at the slow corner, so the first latch had a
       7.2 um data pair and 16 um clock switches. The sizing for toggle rate
       (section Changes to the architecture) kept the 7.2 um pair and took
       the switches to 8 um, the narrowest that keep the off margin at every
       corner. mcml_latch_split's data pair is four fifths of that, for its
       sample tail's share of the current.
     - ``axmel margins``, run by ``make test`` as a gate, on the schematic of
       every cell with a clock switch at typ, slow and fast. Its tests in
       tests/test_margins.py cover a margin just past each limit, the worst
       picked in both orders and a missing device, and compare its VDSAT and
       VTH readings with a hand calculation from the drain current.
       Unparsed ngspice output fails in tests/test_spice.py. The least margins of its run on 2026-12-20 are in
       the table below. The figures of every cell and corner are in
       doc/circuits.rst, section Operating margins.

The run of ``axmel margins`` on 2026-12-20 on the resized schematics gave
these least margins over mcml_latch, mcml_latch_split, mcml_latch_fbclk and
mcml_msff.

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 14 14

   * - Quantity
     - Limit
     - typ
     - slow
     - fast
   * - Least off margin of a clock switch
     - 100 mV
     - 130 mV
     - 126 mV
     - 117 mV
   * - Least saturation margin
     - 50 mV
     - 108 mV
     - 76 mV
     - 114 mV
   * - Single-ended swing
     - 0.32 to 0.48 V
     - 373 to 382 mV
     - 376 to 391 mV
     - 365 to 372 mV

The swing limit is the specification's range, as quoted in the AXMEL
architecture, section Circuits at 1.2 V.

Findings of the second review, after the first cells
----------------------------------------------------

The second review judged the drawn mcml_latch, cml_tap and mcml_array, and a
sign-off run found S6. The severities are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 25 25 25

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The Metal5 supply straps are 0.22 um apart, under Mn.e.
     - major
     - cml_tap's Metal5 pins, and mcml_array's straps over them, were VSS at
       x = 0 to 1.09 um and VDD at 1.31 to 2.40 um over 60.48 um. The kit's
       deck passed them, because its Mn.e line reports no pair of wide
       lines.
     - The pins are now VSS at 0 to 1.08 um and VDD at 1.32 to 2.40 um. The
       project's own check of M1.e, M1.f, Mn.e and Mn.f stands in for the
       deck's lines, and a 'tool:' row on the pending list names the gap.
     - ``axmel check wide`` on every built cell and on mcml_block in
       ``make test`` (0 violations), and tests/test_widemetal.py with pairs at 0.23 and
       0.24 um, widths of 0.39 and 0.40 um and runs of 1.00 and 1.01 um.
       On the old straps the check found the review's two pairs in
       mcml_array (run of 2026-12-20).
   * - S2
     - VBN cannot be routed as a signal net.
     - major
     - With VBN as an ordinary net, the router left VBN pins unvisited
       (DRT-0206) and Metal2 shorts, because no Metal3 track falls inside
       the rail's via window on a mirrored row.
     - VBN and VRB are special nets, LEF pins with SHAPE ABUTMENT, joined by
       abutment and by Metal4 straps in the tap columns.
     - mcml_block (doc/block.rst): the router left 0 violations with VBN
       and VRB as special nets in both row flips, and
       ``signoff run --only routed`` passed DRC and LVS of the block
       (runs of 2026-12-20). tests/test_lef.py checks SHAPE ABUTMENT on
       the bias pins.
   * - S3
     - A shared tap's via stack collects more current than its cuts carry.
     - major
     - A tap between two spans of eight latches collected 1.76 mA through
       2 x 2 cuts a level, 0.44 mA a cut against 0.4 mA.
     - Every via level of a stack has 3 x 2 cuts, 2.4 mA at the process
       specification's 0.4 mA a via, for the 2.0 mA a tap can collect.
       axmel/rails.py checks each rail piece, each tap stack and each
       Metal5 strap of the rows a generator places. doc/template.rst
       records the unit of the kit's via limit.
     - tests/test_rails.py: a stack one cut short and a strap 1 nm too
       narrow both fail, the array generator refuses a bad row, and the
       array's currents agree with a hand calculation (0.22 mA a tap,
       0.88 mA a strap). ``signoff run`` passes drc and lvs on cml_tap and
       mcml_array with the new stacks.
   * - S4
     - The VBN load is three times the plan's figure.
     - major
     - An AC run of the committed latch schematic gave 87 fF on VBN, so
       mcml_array loads it with about 0.74 pF.
     - The loop keeps 60 degrees by its own compensation, a smaller tail
       gate, or both, judged at one cell and at mcml_array. The sizing for
       toggle rate took the tail to 10 um by 0.25 um, 27 fF on VBN in the
       same AC run on the schematic (89 fF for the old tail), so mcml_array's eight latches
       now load VBN with about 0.22 pF before wiring.
     - The loop bench with one latch on VBN (81.6 to 86.6 degrees) and with
       2 pF (76.0 to 82.7 degrees). mcml_array's VBN net, about 0.3 pF, lies
       between the two. tests/test_bias.py compares the margin with the
       overshoot of a step of the same loop.
   * - S5
     - A clock switch loads its net with twice the plan's figure.
     - moderate
     - The 16 um switch puts 24.6 fF on CK at typ. A cml_buf at the slow
       corner driving four switches takes 203 ps against 125 ps.
     - cml_buf drives at most two switches, cml_buf_4 at most eight with
       about 80 um of wire. The sizing for toggle rate took the switch to
       8 um, 12.7 fF on each clock pin of an extracted latch at typ (rate
       bench, doc/circuits.rst, section Toggle rate), which leaves these
       limits with more margin.
     - not yet: comes with cml_buf_4 and the slow-corner clock bench of
       prbs7_core.
   * - S6
     - No routed block is judged while the cells are blocks.
     - major
     - ``signoff run signoff/mcml.toml`` reports routed as N/A, because no
       cell is a row cell.
     - mcml_block, placed by axmel and routed by OpenROAD, is the
       [routed] entry of signoff/mcml.toml.
     - signoff's routed check, run by ``make test``: 7 of 7 items passed on
       2026-12-20, with uses/CELL for the five cells the block holds. Each
       cell not in it yet has a row axmel:routed:CELL on the pending list.

Findings of the third review, after the sizing
----------------------------------------------

The third review read the three landings after the first cells, tried
breaks of the benches, simulated the toggle rate with decks of its own and
swept tail current and swing on the schematic. It gave no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 25 25 25

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The conventional latch cannot reach 10 GHz with the margins kept.
     - not graded
     - A schematic divider with every margin kept tops out at 6.65 GHz
       (typ) at 200 uA, 7.66 GHz at 400 uA and 8.30 GHz at 800 uA, and no
       0.3 V sizing keeps the off margin.
     - None in the cells. The locked row msff_toggle binds at 4.0 GHz at
       every corner, and msff_toggle_goal is a stretch row at 6.0 GHz.
       More speed comes from drive variants.
     - The rate bench in ``signoff run`` at every corner: 4.98 GHz at slow
       in ``signoff sim signoff/mcml.toml rate`` on 2026-12-20. The unmet
       stretch row is on the pending list. For the drive variants, not
       yet: comes with the drive variants.
   * - T2
     - The rate bench judges its outputs in windows fixed to the clock.
     - not graded
     - mcml_msff divided cleanly at 5.50 to 5.75 GHz at typ, but the bench
       stopped at 5.46 GHz. A runt of a tenth of a period after each output
       change passed, because the first half after an edge was never
       judged.
     - Q - QB must change sign once a clock period, 8 times in the last 8
       periods, and each half period between two changes is judged on its
       own levels.
     - tests/test_rate.py: the runt fails, a change 0.7 periods after the
       edge passes, and a minus that is stuck or misses either level fails,
       as does the same with plus and minus exchanged. The bench now gives
       5.71 GHz at typ for mcml_msff.
   * - T3
     - The kit's divider is simulated from its schematic netlist.
     - not graded
     - On signoff's extracted netlists the kit's divider reaches 2.70 GHz
       (typ) and 1.60 GHz (slow), against 2.86 and 1.77 GHz from the
       schematic netlist.
     - The bench's cell list names sg13g2_dfrbpq_1 and sg13g2_inv_1, so
       signoff extracts them. ``axmel rate --schematic`` runs
       ``signoff extract`` for them first.
     - tests/test_rate.py: an extraction without the kit's cells fails, and
       so does a failed ``signoff extract``. The bench gives 2.74 and
       1.65 GHz in the run above.
   * - T4
     - The margin bench passes when it benches nothing.
     - not graded
     - A latch whose switches were renamed was dropped as not benched, and
       a run with no cell benched ended with status 0.
     - Every cell with a CK port is benched or the run fails, and a run
       that plans no bench fails.
     - tests/test_margins.py: the renamed latch and folders with no
       benchable cell fail, and the library plans all four clocked cells.
   * - T5
     - The routed block is missing from the pending list.
     - not graded
     - ``signoff run --only routed`` prints N/A, so a run could reach
       SIGNOFF PASS with no block routed.
     - The project row axmel:routed:mcml_block until mcml_block replaced
       it. Now the rows axmel:routed:CELL name each library cell that the
       block does not hold yet.
     - The pending list, and signoff's routed check on mcml_block.
   * - T6
     - The bias loop is judged below the load range the plan states.
     - not graded
     - A loop with 60 degrees at 0.3 pF keeps about 28 degrees at the 2 pF
       of prbs7_core's VBN net.
     - The locked rows bias_startup and bias_phase_margin are judged with
       one latch's VBN load and with 2 pF.
     - The startup bench (at most 0.144 us, at slow) and the loop bench, both
       with one latch and with 2 pF on VBN. For prbs7_core's loop row, not
       yet: comes with prbs7_core.
   * - T7
     - The margins were measured with the fixture's mirror, not with the
       swing cml_bias will set.
     - not graded
     - At fast, a swing of VDD / 3 (about 248 uA on 1.78 kohm) leaves about
       44 mV of saturation margin on the conducting data device.
     - ``axmel margins --swing SHARE`` sets each corner's tail for a swing
       of SHARE x VDD. VRB sits near 0.68 VDD, and msff_toggle binds at
       4.0 GHz.
     - The study runs of 2026-12-20 in doc/circuits.rst, section Margins at
       the swing of the bias: at VDD / 3 every cell misses at fast (43.8 to
       48.6 mV), at 0.32 VDD all figures hold (58.4 mV and 102.3 mV least).
       With cml_bias in the fixture, ``axmel margins`` of 2026-12-20
       finds the off margin at slow short in every latch (87.1 to 99.9 mV),
       listed in signoff/pending and in the section Found while building
       cml_bias below. msff_toggle holds at 4.25 GHz at slow.
   * - T8
     - Drive variants had no CI budget.
     - not graded
     - Eight more sequential cells with Liberty at three corners add 8 to
       23 minutes to a budget that already adds up to 58.
     - The drive variants bring their own budget line, and wait if the
       60 minutes cannot hold them.
     - not yet: comes with the drive variants. The first four sequential
       cells give the yardstick: 188 to 235 runs and 67 to 213 task seconds
       for each cell and corner (doc/characterisation.rst, section Count
       budget).
   * - T9
     - The chip's 2 GHz clock net was not covered by the fan-out rule.
     - not graded
     - cmos2cml at 2.19 kohm driving the divider's two switches takes
       55.6 ps against the 62.5 ps of T/8 at 2 GHz, before any wire.
     - A cml_buf_4 sits between cmos2cml and the divider.
     - not yet: comes with cml_buf_4 and the slow-corner clock bench of
       prbs7_core.

The same review found these faults in the project's benches and checks,
outside the findings above. Each new test was seen to fail under the
review's break, applied to the code and then undone.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Fix
     - Covered by
   * - The rate judge's check of the minus output was never tested.
     - Tests with a minus that is stuck or misses a level.
     - tests/test_rate.py fails with the minus level test made a no-op
       and with the minus output ignored.
   * - The strap limit was tested only with equal columns.
     - A test with the heavier column on either side.
     - tests/test_rails.py fails when only the first column is checked.
   * - ``axmel check wide`` was tested only with the failing file last.
     - A test with the failing file first.
     - tests/test_widemetal.py fails when the last file decides the
       status.
   * - The VBN load of doc/circuits.rst is a schematic figure.
     - The table says so.
     - doc/circuits.rst, section Toggle rate.
   * - The README said that gdsfactory is installed with --no-deps.
     - Only ihp-gdsfactory is, which the README now says.
     - The Makefile's venv target.

Found by the routed block
-------------------------

The first routed run of mcml_block failed LVS on a fault that no earlier
check could see. The project grades it major, because every row with two
split latches would have shorted their hold tails.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Fix
     - Covered by
   * - mcml_latch_split's hold tail drains climbed to Metal2 through vias
       on the VRB rail, so the rail was part of its nh net. The cell's own
       LVS passed, because the rail is no port, and mcml_array has one
       split latch a row. In mcml_block the rail joined SPLIT1/nh and
       SPLIT2/nh, and the VRB strap joined them across rows.
     - The drains climb on Metal1 past the rail and change to Metal2 above
       it. ``axmel build`` refuses a one-row cell whose unused bias rail
       touches other Metal2 or carries a Via1 or Via2 cut.
     - signoff's routed check on mcml_block, and tests/test_build.py: a
       line touching the rail and a cut on it fail, a line 5 nm clear
       passes, and every built cell keeps its unused rails plain. With the
       old drains put back, the build refused mcml_latch_split.

Found by characterisation
-------------------------

The first characterisation runs failed signoff's arcs check in two places.
The project grades both minor, because each is a definition that the
characteriser and the check must share, and neither moved a delay. The third
planted fault then showed a race between builds, which the project grades
major, because it fails CI at random.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Fix
     - Covered by
   * - Hold was the least time after CK at which Q moved no more than a
       tenth of its swing beyond a relaxed run. That gave 17.9 ps for
       mcml_latch at typ, and the arcs check found the cell undisturbed at
       9.2 ps, because it counts a steady output as disturbed only once it
       crosses its logic bound (VDD - 0.12 V high, VDD - 0.28 V low).
     - A steady output must not cross its logic bound, the levels of the
       cell's [[cell]] entry. mcml_latch's hold became 8.2 ps.
     - signoff's arcs check, hold and setup items of all four cells at
       every corner, and tests/test_characterise.py at a bound's two sides.
   * - mcml_msff's supply current settles with a time constant of about
       1.5 ns after a clock edge. With 1.4 ns windows the internal energy
       of Q from CK was -0.41 fJ at typ, where the arcs check's 2 ns runs
       gave +0.06 fJ, and it failed at typ and slow. Windows of 2 ns after
       the edge moved the failure to fast (-0.16 fJ against 0.00 fJ).
     - A measured edge comes 2 ns after the edge before it and its window
       ends 2 ns after its own ramp, and a measured clock edge of the
       flip-flop follows the clock's other edge. doc/characterisation.rst,
       section Capacitance, leakage and energy, gives the window's effect.
     - signoff's arcs check, energy items of all four cells at every
       corner, and tests/test_characterise.py: each energy table against
       half the added load times VDD squared.
   * - signoff's faults check builds its three patched copies at once. The
       kit's PCell library writes each preprocessed module to the temp
       folder under a fixed name and deletes it after loading, so one build
       deleted another's file. CI at 1d3e933 failed the build of
       fbclk_uncrossed with "No such file or directory:
       '/tmp/rfpmos_code_pre.py'".
     - axmel loads the PCell library with a temp folder of its own.
     - tests/test_kit.py, which fails with the old loader, and the faults
       check in CI.
   * - Constraints were found at 1 fF only. At 24 fF mcml_latch needs 68 ps
       of setup at typ, not the stated 42 ps.
     - Each is searched at 1 and 24 fF, the greater kept.
     - tests/test_constraint_load.py, every corner, three loads.

Findings of the fourth review, the datapath cells and the clock trees
---------------------------------------------------------------------

The fourth review judged the plan's datapath cells, its fan-out table for
the clock trees and its two-core CI budget, by hand calculation and
schematic runs at the slow corner. It graded U6 and U7 minor and gave the
others no severity. None of these cells is drawn yet, so most covers are
still to come, and their rows are on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 16 8 25 25 25

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - The fix of T9 put a 48 fF input behind a 200 uA driver.
     - not graded
     - cmos2cml's output (2.19 kohm at slow, about 8 fF of its own) into
       cml_buf_4's 48 fF input gives about 123 ps against the 62.5 ps of
       T/8 at 2 GHz.
     - The buffers form a drive family (cml_buf, cml_buf_2, cml_buf_4),
       each stage drives one stage of the next drive, and cmos2cml's CML
       output stage is a 400 uA cell that drives the divider's clock pins.
     - The locked cell list now holds cml_buf_2, and its rows are on the
       pending list. For the buffers' bench, not yet: comes with cml_buf,
       cml_buf_2, cml_buf_4 and cml_mux2. For the clock bench, not yet:
       comes with prbs7_core.
   * - U2
     - The deserialiser samples near the start of its bit.
     - not graded
     - At slow on the schematic the deserialiser's clock crosses 104 ps
       after the serial data changes, not 250 ps, which leaves 33 to 59 ps
       on the early side where the window bench asks 100 ps.
     - The Q tree carries the I tree's stages and loads, with dummy loads,
       and one more cml_mux2 with its data inputs tied opposite.
     - not yet: comes with prbs7_core, its clock bench and its window
       bench.
   * - U3
     - The fan-out table gave every driver a buffer's output node.
     - not graded
     - The typical Liberty's mcml_latch transition rises 2.76 ps/fF from
       about 84 ps at no load, so its own node is about 30 fF, and a
       divider's output with a cml_buf_2 comes to about 152 ps against
       125 ps at 1 GHz.
     - Each cell's own output capacitance is read from its Liberty. A latch
       or flip-flop output feeds one cml_buf beside its own data fan-out,
       and never a 2 GHz clock net.
     - The committed Liberty of the four sequential cells gives each
       output's transition against load today. For the clock bench on
       prbs7_core's extracted nets, not yet: comes with prbs7_core.
   * - U4
     - One cml_buf_2 cannot drive two cml_buf_4.
     - not graded
     - Two cml_buf_4 inputs take 96.8 fF of the 98 fF that a cml_buf_2 may
       carry at 1 GHz, and a slow-corner run gives 177 to 191 ps.
     - Each stage drives one stage of the next drive. The table counts the
       heavier pin of each pair, the measured buffer input and a wire
       allowance, and a cml_buf_4 may feed a second cml_buf_4.
     - not yet: comes with the buffers' bench and the clock bench of
       prbs7_core.
   * - U5
     - The two-core CI plan did not close.
     - not graded
     - The steps summed to 71 minutes on two cores, and at least 64 after
       running several table points in one session.
     - The window bench runs on a slice and bisects each edge, the
       loopback deck uses the step its edges need, and the issue that would
       push CI past 60 minutes first buys the time back.
     - Each issue's CI time on 8 cores and under ``taskset -c 0,1``, in
       the document CI time. Not closed yet: the plan is still a minute
       over on two cores. A cell's constraint searches now share their
       sessions, and characterisation on 2 cores took 403 s instead of
       653 s, 38% less (a run at 477e0ac on 2026-12-20).
   * - U6
     - cml_demux2 cannot be benched as a divide-by-two.
     - minor
     - Both latches share D. With D = Q1B latch 1 settles at zero
       difference, and with D = Q1 it only holds.
     - The rate bench drives D at twice the clock rate with a pattern that
       toggles both outputs.
     - not yet: comes with cml_demux2 and the rate bench's cml_demux2 unit.
   * - U7
     - The Liberty's range stops short of the plan's loads.
     - minor
     - max_capacitance is 24 fF and the transition index stops at 160 ps,
       while a divider's output carries about 35 fF and clock edges reach
       about 204 ps at slow.
     - Each drive's load index and max_capacitance reach the largest load
       that the fan-out table gives it, and the transition index reaches
       about 200 ps.
     - not yet: the four sequential cells still stop at 24 fF and 160 ps,
       which the pending row axmel:liberty:index_range names. It comes with
       cml_buf, cml_buf_2, cml_buf_4 and cml_mux2, which extend them.

Found by the review of the latest landings
------------------------------------------

A review of the landings of mcml_block, characterisation and the sizing
planted 44 single breaks in the new code, re-simulated arcs with decks of
its own and tried the commands as a new user. Its findings are below with
the project's grade. Each new test was seen to fail under the break it
names, applied to a copy of the code and then undone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 31 31

   * - Fault
     - Severity
     - Fix
     - Covered by
   * - The characteriser's measurement chain had no unit test: 14 of 17
       breaks (input capacitance at the heaviest load, load energy in fF,
       leakage scaled by 1e6, the first pulse width or pin capacitance
       instead of the greatest, the settle limit on the input swing, the
       push-out ``>`` made ``>=``, a constraint grid point dropped, failed
       tasks not stopping the run, rise and fall swapped, the constraint
       table transposed, a missing LEF giving area 0, the flop's hold race
       from the wrong Q, the slow corner dropped) left the tests green.
     - major
     - Tests of read_sweep, sweep_task, constraint_task, the races,
       build_cell, areas and main on two trimmed runs and on made-up
       waveforms, with no ngspice.
     - tests/test_characterise.py: each of the 14 breaks fails at least one
       test.
   * - The Liberty writer's thresholds, load unit, template variables,
       digits and top group, and specify's index bounds, were untested.
       specify gave QB and MB a non-inverting ``+:`` and took $setuphold
       from the first table entry only.
     - major
     - Tests of each. Edge paths take ``+:`` or ``-:`` from the output's
       function and the data arc's sense, and $setuphold and $width take
       the greatest entry of their tables.
     - tests/test_liberty.py and tests/test_specify.py, which fail under
       each break. The committed models changed with them (mcml_msff's
       setup 119.5 ps, hold 33.5 ps).
   * - A block instance with an input left open built, routed and passed.
       def_wiring counted one via a path, and DEF units other than 1000 and
       a Via1 were never tested.
     - major
     - The block refuses an open, empty, unknown or doubled pin, and a net
       that is read and not driven or has two drivers, before it draws.
       Every via name of a path counts.
     - tests/test_block.py: eleven broken copies of flow/mcml_block.v and
       five DEF cases (units 2000, two vias, a Via1, two garbled paths).
       With LATCH1's ``.D`` removed, ``axmel build block`` exits 2 with one
       line and leaves build/block empty.
   * - A failed ``axmel build block``, ``axmel specify`` or ``axmel lib``
       left older or half outputs, and scripts/test.sh went on after a
       failed step, so signoff could judge an old file.
     - major
     - The block's folder is emptied first and a failed build deletes its
       DEF and GDS. specify and lib make everything before they write and
       rename temporary files into place, and lib deletes older Liberty
       first. scripts/test.sh stops after a failed build or
       characterisation.
     - tests/test_block.py (a failure at each of six steps), test_specify.py
       (a garbled second cell writes nothing) and test_characterise.py (a
       failed task leaves no Liberty).
   * - The rate judge's upper spacing limit and the margins exactly at 50
       and 100 mV were untested, and ``axmel lib -j 0`` took every CPU.
     - minor
     - Tests at both sides of each limit. ``-j 0`` is refused.
     - tests/test_rate.py, tests/test_margins.py and
       tests/test_characterise.py. Turning the judge's ``<`` into ``<=``
       is still caught by no test, because no sampled waveform lands
       exactly on 0.5 or 1.5 periods.
   * - mcml_msff's setup disagreed with a second simulation: 110.2 and
       106.6 ps in the Liberty against 95.5 and 97.5 ps.
     - minor
     - The cause is the push-out definition. The Liberty measures it at the
       fixed middle of the relaxed swing, where M's movement through the
       slave delays QB. Measured from each run's own levels it gives about
       99 ps. The Liberty keeps the fixed level (doc/characterisation.rst,
       section Setup, hold and pulse width).
     - tests/test_setup_second.py: decks written apart from the
       characteriser give 107.7 and 110.0 ps, within 5% of the Liberty.
   * - ``axmel sim``, ``mc``, ``chip`` and ``sheet`` ended in argparse's
       "invalid choice", and the pending list named none of them.
     - minor
     - ``axmel sim CELL`` runs the cell's benches through ``signoff sim``.
       The others say that they are not built yet, with their pending row,
       and exit 2.
     - tests/test_sim.py, and the rows axmel:command:mc, chip and sheet.
   * - The README's set-up, the PATH, the registry and run times, and a
       stale line of doc/block.rst. Nothing told a user why report_power
       gives a negative internal power, or that every figure comes from
       capacitance-only extraction.
     - minor
     - The README and doc/block.rst are rewritten where they were wrong,
       and doc/characterisation.rst, section Reading the figures, explains
       both.
     - Reading the documents.

Found while moving the benches onto one ngspice layer
-----------------------------------------------------

The benches' shared parts moved into axmel/spice.py, and its new tests
were each seen to fail under a break of the code they test, applied to a
copy and then undone. Three faults of the old code turned up.

.. list-table::
   :header-rows: 1
   :widths: 30 8 31 31

   * - Fault
     - Severity
     - Fix
     - Covered by
   * - The margin bench read a run that wrote no output as empty
       readings, and the rate bench and the characteriser failed on it
       only when they came to read the file.
     - minor
     - The runner fails a run that writes no output, and says so.
     - tests/test_spice.py: a fake ngspice that exits 0 and writes
       nothing, and one that leaves an earlier run's output.
   * - A corner given twice in the limits file was taken, the last one
       winning.
     - minor
     - read_corners refuses it.
     - tests/test_spice.py: the case of typ given twice.
   * - A difference that touches zero at one sample and turns back counts
       as two changes of sense at the same moment in the rate judge.
     - not graded
     - None. The judge then fails the run on its spacing, which is the safe
       side, and a sampled difference of exactly zero has not been seen.
     - Listed here. No test holds the case.

Found while building cml_bias
-----------------------------

cml_bias and its three benches replaced the fixture's mirror in every
bench. These faults turned up on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 8 31 31

   * - Fault
     - Severity
     - Fix
     - Covered by
   * - The off margin of the clock switch misses 100 mV at slow in every
       latch (mcml_latch 91.0, mcml_latch_fbclk 91.1, mcml_latch_split 99.9
       and mcml_msff's slave 87.1 mV). The T7 study had found 102.3 mV at
       0.32 VDD, but its mirror's diode ran at VDS = VGS and gave the cells
       143 uA where it was set to 158.6 uA, so its margins belong to a
       swing of about 300 mV. A holding latch at slow also swings only
       329 mV on the schematic, because the off switch leaks.
     - major
     - The clock switches are 10.2 um in every latch and in cml_bias's
       replica. The least off margin at slow is 102.7 mV, in mcml_msff's
       slave.
     - ``axmel margins`` in ``make test``, and the dc bench, whose least
       swing at slow comes from a latch holding against opposite D.
   * - The dc bench took an output's swing as its highest less its lowest
       reading, so a transparent latch's full low level hid the weaker low
       level of the same output while it held.
     - minor
     - An output's least swing is its lowest high reading less its highest
       low reading.
     - tests/test_bias.py, the case of a weaker low level in hold. The
       least swing at slow fell from 341.5 to 334.5 mV with the fix.
   * - With cml_bias in a deck, ngspice's first plain iteration of the
       operating point can find the matrix singular. It goes on to a
       solution, but logs the error, and the benches' log check fails the
       run.
     - minor
     - Every deck with cml_bias starts its operating point from gmin
       stepping (``.option noopiter``). The log check stays as it is.
     - Every bench run, and the runs of signoff's own checks, which passed
       with cml_bias in the fixture.
   * - The kit's DRC deck generates nBuLay under an NWell band that runs
       from side to side, and a tap's own nBuLay at the end of such a row
       leaves a neck of 0.94 um (NBL.a).
     - minor
     - mcml_array draws the tap's nBuLay down to the generated layer in
       rows that hold a cell with the band. Any PMOS cell next to cml_tap
       meets the same rule, so the converters and mcml_block must do the
       same or cml_tap must take it over.
     - drc on mcml_array in ``signoff run``.
   * - A [[goal]] cannot read a bench's figure: signoff reported that the
       run measured no figure dc.rail_ma_per_um.
     - not graded
     - The dc bench fails its own run when a rail piece carries more than
       1 mA per um, after printing its figures.
     - tests/test_bias.py, a rail just past the limit.
   * - mcml_msff's top clock fell from 5.71 to 5.28 GHz at typ with VBN from
       cml_bias, more than the latches', and its master is the first to
       miss. VBN moved by no more than 3 mV in the failing run.
     - not graded
     - None. The cause was not traced. With the 10.2 um clock switches
       mcml_msff divides up to 5.89 GHz at typ and 4.25 GHz at slow.
     - The rate bench in ``signoff run``, which prints the figure.
   * - scripts/latch_sweep.py biased each candidate with a mirror copied
       from the candidate's tail, which the rate bench no longer takes.
     - minor
     - The sweep writes a cml_bias whose replica has the candidate's
       sizes.
     - tests/test_latch_sweep.py, the candidate's replica. The sweep
       itself was not run again.
   * - A latch holding against opposite D leaks through its off clock
       switch; with real CML drivers swing_tracking missed at slow (5.13%).
     - minor
     - Switches widened to 10.2 um, replica too; dc inputs from latches.
     - The dc bench's phases, tests/test_bias.py.

Cases from a review of the architecture's text
----------------------------------------------

A review of the architecture's text raised three cases.
Case 2 held for the architecture and is fixed for the template and the array.
Cases 1 and 3 concern the chip, which is not built yet, so their rules are
given in the section Rules for the chip below. That review gave no
severity.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 22 20 10 22

   * - Case
     - Finding
     - Severity
     - Failing case
     - Fix
     - Status
     - Covered by
   * - 1
     - The two deserialised lanes are valid together for only 250 ps, and no
       bench uses the checker's clock.
     - not graded
     - Latch 0 shows its bit from 250 to 1000 ps and latch 1 the next bit
       from 750 to 1500 ps, so both are right together for 250 ps. A checker
       clock 150 ps later than the data captures after latch 0 has reopened,
       while the post script, which ignores that clock, still passes.
     - The rule Lanes to the checker, in the section Rules for the chip.
     - not built yet
     - not yet: comes with prbs7_core with the loopback and clock benches,
       and with the checker RTL and prbs7_loop.
   * - 2
     - The tap rule counts slices, so clock drivers overload the Metal1
       supply rails.
     - not graded
     - Four two-slice cml_buf_4 of 0.8 mA each between two taps meet a rule
       of eight slices, yet draw 3.2 mA, so 1.6 mA enters at each end of a
       rail allowed 1 mA.
     - A row begins and ends with a tap, and no piece of a 1.0 um rail may
       carry more than 1 mA of the summed fast-corner current of the cells
       between its taps. A generator that places rows checks them and
       refuses a row that breaks the rule. It does not move taps itself.
     - fixed for the template and mcml_array, not built yet for prbs7_core
     - axmel/rails.py splits each cell's fast-corner current (0.22 mA for
       mcml_latch) between the two taps by position and refuses a row that
       breaks the rule. The mcml_array generator runs it on every row, and
       tests/test_rails.py includes this case, which must fail. For the
       check on the placed prbs7_core, not yet: comes with prbs7_core.
   * - 3
     - A dead clock path reads as an error-free link.
     - not graded
     - If any stage of the checker's clock path is dead on silicon, no edge
       reaches the checker after reset. Its error count stays at zero, as
       for a perfect link, and the flag for seven zeros needs the same clock.
     - The rule Proof of a running clock, in the section Rules for the
       chip.
     - not built yet
     - not yet: comes with the checker RTL and prbs7_loop.

Changes to the architecture
---------------------------

The AXMEL architecture, section Slice template, fixes the slice at 7.68 um
(16 pitches of 0.48 um) and lets the first latch layout confirm it. That
width did not hold, and the change below is an architecture change.

Failing case
   The devices of the first mcml_latch did not fit in 7.68 um. They were a tail of
   20 um by 0.5 um in 10 fingers, clock switches of 16 um in 8 fingers, a
   data pair of 7.2 um in 3 fingers, a hold pair of 8.1 um in 3 fingers, and
   two rppd loads of 0.5 um by 3.6 um.

Fix
   The slice is 9.60 um wide, 20 pitches of 0.48 um, and cml_tap stays a
   quarter slice at 2.40 um. The width is set once in axmel/template.py, and
   the generators take it from there.

Covered by
   ``signoff run signoff/mcml.toml`` runs drc, lvs and lef on mcml_latch and
   mcml_array, and tests/test_build.py checks that the latch fits one slice.

The tap rule of the same section has changed from a count of slices to a
rail current, as case 2 of the review of the architecture's text describes
above.

The AXMEL architecture, section Circuits at 1.2 V, reports the review's
sweep, which favoured narrow pairs with clock switches of up to 36 um and
a short tail. The latches were sized with the clock driver's share
counted, and that changes the answer. This is an architecture change too,
because the clock load per switch sets how many switches a clock buffer
drives (section Clocking and drive).

Failing case
   With the first sizes (16 um clock switches, 20 um by 0.5 um tail) a
   divider of two extracted mcml_latch tops out at 5.46 GHz at typ, and
   its clock net of 49.5 fF needs 0.87 mA of driver current, more than
   twice the tails' current. That is 11.6 GHz/mW, and 3.62 GHz/mW with the
   driver counted. With 36 um switches the driver's share would be larger
   still.

Fix
   8 um clock switches in 4 fingers, a 7.2 um data pair and an 8.1 um hold
   pair in 3 fingers each, and a 10 um by 0.25 um tail in 10 fingers,
   chosen by scripts/latch_sweep.py as the best candidate that keeps a
   tenth over both margins. The divider then gave 5.40 GHz, 12.1 GHz/mW
   and 5.55 GHz/mW with the driver, and gives 5.65 GHz, 12.7 GHz/mW and
   5.66 GHz/mW with the judge of T2. A clock pin carries 12.7 fF instead of
   about 25 fF, and VBN 27 fF per latch instead of 89 fF. The slice stays
   9.60 um wide and the pins keep their places.

Covered by
   The rate bench in ``signoff run signoff/mcml.toml`` on the extracted
   cells at every corner, ``axmel margins`` at every corner, and the
   sweep's run of 2026-12-20. doc/circuits.rst, section Toggle rate, gives
   the figures and the trade-offs.

The AXMEL architecture, section Slice template, says that mcml_array
places every cell in four rows. It now has a fifth row that holds cml_bias
between taps, and its own pins IREF and VRB, while VBN turns from an input
into an output. This is an architecture change, because the dc bench and
the VBN-cut fault take the array as the chip's bias network in small.

Failing case
   With four rows and a VBN pin, the dc bench could only feed the array's
   VBN from a source outside it, so the array's rows were never biased by a
   cml_bias through their own Metal4 strap, and a cut in that strap would
   not show in any swing.

Fix
   Row 4 holds cml_bias, a Metal4 strap in the right tap column joins the
   rows' VRB rails as the left one joins VBN, and IREF comes up as a pin.
   The array's logic check feeds only IREF.

Covered by
   drc, lvs, pex and lef on mcml_array in ``signoff run``, the dc bench,
   and the fault vbn_rail_cut, which leaves out the via from the VBN strap
   to row 0 and must fail swing_low.

Rules for the chip
------------------

The chip parts must carry these two rules from the review of the
architecture's text.

Lanes to the checker (case 1)
   prbs7_core holds both deserialised lanes in latches loaded from one Q
   edge, so that the pair is valid together for a full cycle, and the path
   from the core to the checker has setup and hold constraints at all
   three corners. The loopback post script samples the lanes at the checker's
   capture edge.

Proof of a running clock (case 3)
   The checker counts the words it has checked and makes that count
   readable beside the error count. A chip passes only when the word count
   has advanced by the expected amount and the error count is zero.
