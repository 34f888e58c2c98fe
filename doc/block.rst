The routed block
================

mcml_block is the test-structure row of the chip. It holds one divide-by-two
of each latch kind and mcml_msff in toggle, placed by axmel in abutted rows
between taps and routed by OpenROAD on the kit's technology LEF. It is the
[routed] entry of signoff/mcml.toml, so signoff's routed check judges every
cell it holds in DRC and LVS as routed, and checks that the block uses each
cell as it is now drawn.

.. figure:: mcml_block.png

   The routed mcml_block, rendered from build/block/mcml_block.gds by
   ``scripts/render_block.py``, which generated this picture. Metal3 is
   red, Metal4 green and Metal5 yellow. Metal1 and Metal2 are shown as
   faint outlines, and the layers below them are hidden.

You build it with ``make block`` or ``.venv/bin/axmel build block``, which
reads and checks the netlist, draws every cell and prints each step with
its time. Everything it writes goes to build/block, which it empties before
anything else. A build that fails at any step leaves no mcml_block.def or
mcml_block.gds there, only the logs, so that signoff never judges an older
block.

Netlist and pins
----------------

The netlist is flow/mcml_block.v, written for the block and not taken from
its layout. Each divider's first latch is transparent while CK is low and
takes the second latch's outputs crossed, as in the rate bench. The
supplies and the bias nets are special nets and are not ports of the
instances in the Verilog.

The build refuses the netlist, with one line that names each fault, before
it draws anything:

* an instance that leaves a signal pin of its master unconnected (missing,
  or written as ``.D()``), names a pin its master does not have, or gives
  a pin twice. The pins and their directions come from the master's CDL
  schematic, less VDD, VSS, VBN and VRB.
* a net that an input pin or an output port reads and nothing drives, and a
  net with two drivers. Block inputs count as drivers.

With LATCH1's ``.D(QB_LATCH)`` removed it stops with ``axmel: error:
flow/mcml_block.v: LATCH1 (mcml_latch) leaves D unconnected`` (the path is
given in full) and exit status 2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer and place
     - Meaning
   * - CK CKB
     - Metal3, left edge
     - differential clock at CML levels
   * - Q_LATCH QB_LATCH
     - Metal3, right edge
     - divider of two mcml_latch
   * - Q_SPLIT QB_SPLIT
     - Metal3, right edge
     - divider of two mcml_latch_split
   * - Q_FBCLK QB_FBCLK
     - Metal3, right edge
     - divider of two mcml_latch_fbclk
   * - Q_MSFF QB_MSFF, M_MSFF MB_MSFF
     - Metal3, right edge
     - mcml_msff in toggle, with the master's output as the quadrature phase
   * - VDD VSS
     - Metal5 straps, top edge
     - supplies
   * - VBN
     - Metal4 strap, top edge
     - tail bias, a pin until cml_bias feeds it
   * - VRB
     - Metal4 strap, top edge
     - the rail of the bias reference, which no cell of the block uses yet

Placement
---------

axmel/block.py places the instances in two rows of four slices each, with
cml_tap at both ends. The second row is mirrored about x (FS in DEF), so
the two rows share their VSS rail. Row 0 holds LATCH1, LATCH2, SPLIT1 and
SPLIT2, and row 1 holds FBCLK1, FBCLK2 and MSFF. The rails check of
axmel/rails.py runs on both rows: at most eight slices lie between two taps,
and the busiest Metal5 strap carries 0.88 mA at the fast corner. A margin of
4.80 um across and 5.04 um up surrounds the rows, so that every cell starts
on a 0.48 um step across and a 0.42 um step up, and its Metal3 pins stay on
the router's tracks in both row flips. The die is 52.80 x 40.32 um.

The four rails run through each row by abutment. Across the rows they are
joined over the tap columns, as in mcml_array:

* VSS and VDD by Metal5 straps over every tap, which continue the taps'
  Metal5 pins (1.08 um wide and 0.24 um apart).
* VBN by a Metal4 strap in the free column of the left taps, with a Via2
  and Via3 stack down to each row's rail.
* VRB in the same way over the right taps, because the tap's free column
  has room for one Metal4 strap only.

The straps, the stacks and the block's pins are drawn by the generated
build/block/place.tcl as special wires, so the router treats them as fixed
shapes and never routes VBN or VRB as signals (design review, S2).

Routing
-------

flow/mcml_block.tcl reads the technology LEF of the flow's ihp-sg13g2
platform and the cells' LEF from build/lef, links the netlist, sources
place.tcl, and routes the signal nets on Metal3 to Metal5 with
``global_route`` and ``detailed_route``. The Metal3 and Metal5 tracks lie
on the cells' pin grid (0.21 um plus steps of 0.42 um) and the Metal4
tracks on 0.48 um. The router runs with the fixed seed 7 and at most 64
repair iterations. flow/mcml_block.sdc sets the clocks at 6 GHz, but the
flow reads the cells' LEF and not their Liberty, so the router sees no
clock net and nothing is timed. The build fails if the router's log and its
violation report do not both show zero violations. It then sums the wire
length and counts the vias of the DEF's routed paths, in the DEF's own
distance units, and fails if the length differs from the router's total by
more than 1% (or 1 um) or the via count differs at all. Every via name that
follows a point of a path counts, so a path with two vias counts two.
OpenROAD writes each via as a path of its own, so on this block the two
ways of counting give the same 69.

The run of ``axmel build block`` on 2026-12-21, with the 10.2 um clock
switches, gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Violations after detailed_route
     - 0, after 4 iterations
   * - Wire length
     - 702 um (Metal3 423, Metal4 198, Metal5 80), 702.2 um from the DEF
   * - Vias
     - 69, the same from the DEF
   * - OpenROAD's wall time
     - 4.5 s
   * - Whole build, cells included
     - 22 s

KLayout then reads the routed DEF with the platform's stream layer map and
puts in each placed cell from build/core.gds as the build wrote it, which
gives build/block/mcml_block.gds. ``make test`` runs the project's
wide-metal spacing check (Mn.e and the others) on that file too.

Sign-off
--------

``signoff run signoff/mcml.toml --only routed`` on 2026-12-21 passed all
seven items: uses/CELL for cml_tap, mcml_latch, mcml_latch_split,
mcml_latch_fbclk and mcml_msff, the KLayout DRC of the whole block, and its
LVS against the DEF's nets over the cells' schematics. The block's timing,
antennas and density are not checked. signoff judges only the cells the
block holds, so each library cell that is not in it yet has a row
axmel:routed:CELL in signoff/pending.

The planted fault block_bias_stack_missing (tests/faults) draws the bias
stacks on the first row only, so the second row's tail gates reach no VBN
strap. ``signoff run`` plants it in a copy, rebuilds the block there, and
the routed check's lvs must fail (it reported VBN short of 4 tail gates on
2026-12-20).

The first routed run failed LVS. mcml_latch_split took its hold tail's
drains up to Metal2 through vias on the VRB rail, so its nh net was the
rail. In the cell alone that rail is no port and LVS passed. In a row, the
rail joined the nh nets of SPLIT1 and SPLIT2, and the VRB strap joined
them to the other row. The drains now climb on Metal1 past the rail, and
``axmel build`` refuses any cell whose unused bias rail touches other
Metal2 or carries a Via1 or Via2 cut (tests/test_build.py).

Growing the block
-----------------

The block grows with the library. The converters will go at its pins,
cml_bias will feed VBN and VRB, and clock buffers will drive CK and CKB,
until it holds every cell. Add the instances to flow/mcml_block.v and to
the rows in axmel/block.py. Every row must keep a tap at both ends and the
same width as the others, so that the straps meet a tap in every row.
