Slice template
==============

Every AXMEL cell is a whole number of slices of one fixed height, so that cells abut left to right and rows stack
with every other row mirrored about the x axis. The numbers below live in ``axmel/template.py``, and every generator
takes them from there. When you change one, change it in both places and give the reason here.

Outline and rails
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Slice height
     - 15.12 um, four sg13g2 rows of 3.78 um, 36 Metal1 pitches of 0.42 um
   * - Slice width
     - 9.60 um, 20 pitches of 0.48 um; cml_tap is a quarter slice, 2.40 um
   * - Origin and outline
     - lower-left corner at (0, 0), outline on prBoundary (189/4)
   * - VSS rail
     - Metal1, y = 0 to 1.0 um, full width
   * - VDD rail
     - Metal1, y = 14.12 to 15.12 um, full width
   * - VBN rail (tail bias)
     - Metal2, y = 1.40 to 1.90 um, full width
   * - VRB rail (replica bias)
     - Metal2, y = 2.30 to 2.80 um, full width

The four rails run through a row by abutment. A cell that does not use VBN or VRB still draws the rail, as plain
metal without a label, so the rail is not one of its ports.

The slice was first planned at 7.68 um. The first conventional latch did not fit it, because its tail (20 um in
ten fingers of L = 0.5 um) alone was 9.1 um wide, beside two 16 um clock switches. The first latch fixed the width,
so the slice is now 9.60 um. The latches were later resized for toggle rate per milliwatt (doc/circuits.rst,
section Toggle rate) and keep that width, because their pair row (four pairs of three fingers and the gap for
mcml_latch_fbclk's feedback pair) fills it. doc/design_review.rst lists both changes with their cover.

Wells, implants and ties
------------------------

The substrate tie is a ptap1 PCell under the VSS rail (y = 0.12 to 0.88 um), 0.12 um in from each side. Its pSD
runs to both sides and down to the outline, where it merges with the neighbour's, because two pSD regions must be
0.31 um apart or joined (pSD.b).

NWell lies only in the band y = 11.0 to 15.12 um, from side to side, with an ntap1 under the VDD rail. A slice
without PMOS draws no NWell, but its N+ active at or above y = 10.68 um keeps 0.32 um from both sides, so that a
neighbour's NWell stays clear of it (NW.d, 0.31 um). Every other inner shape keeps 0.12 um from the sides, which
leaves half of each spacing rule on either side of a junction.

Pins and obstructions
---------------------

Signal pins are on Metal3, on the track grid y = 0.21 + k x 0.42 um, between y = 3.4 and 10.6 um, 0.26 um wide
and at least 0.48 um long in x. Supply pins are the Metal1 rails, and VBN is the Metal2 rail where a cell uses it.

The LEF obstructs Metal1 and Metal2 over the whole cell but its pins, and Metal3 over the cell's own wires.
Metal4 and above stay free for routing, apart from cml_tap's via stacks.

Taps and supply current
-----------------------

cml_tap stacks vias from both Metal1 rails up to Metal5. The VSS stack sits on the left (x = 0.12 to 0.82 um)
and the VDD stack on the right (x = 1.58 to 2.28 um). Each has 3 x 2 cuts on every via level and a plate on
Metal1 to Metal4 that reaches 1.15 um in from the outline, past the 1.0 um rail, to hold the third row of cuts.
The first row of cuts keeps 0.11 um from the outline, so the cuts of a mirrored row stay 0.22 um away (Vn.b).
The plates reach the outline, where they merge with those of the mirrored row.

Its Metal5 pins are VSS at x = 0 to 1.08 um and VDD at x = 1.32 to 2.40 um, so a column of taps carries one
vertical Metal5 strap for each supply. The two straps are wider than 0.39 um and run side by side, so they keep
the 0.24 um of rule Mn.e. The free column between the stacks (x = 1.07 to 1.33 um) carries a Metal4 strap that
joins the VBN rails of several rows, 0.25 um from each plate.

Every row begins and ends with a tap, and at most eight slices lie between two taps. Between two taps, each
cell's supply current is split between them by where the cell lies, as in a uniform wire. The slice count alone
is not enough, because a clock driver draws four times a latch's tail. ``axmel/rails.py`` takes each cell's
fast-corner current (0.22 mA for mcml_latch) and checks three limits.

.. list-table::
   :header-rows: 1

   * - Item
     - Kit limit
     - Carries at most
   * - Piece of a 1.0 um Metal1 rail
     - 1 mA/um
     - 1.0 mA
   * - Tap stack, 6 cuts a level
     - 0.4 mA a cut
     - 2.4 mA
   * - Metal5 strap, 1.08 um
     - 2 mA/um
     - 2.16 mA

The limits are those of the SG13G2 process specification, section Maximum Current Densities, for 11 years at
105 C. The kit's tech LEF gives the cut limit as ``DCCURRENTDENSITY AVERAGE 0.4`` on Via1 to Via4, which LEF
reads as mA/um2 on a cut layer (0.014 mA for a 0.19 um cut). The specification states 0.4 mA a via, and the
project uses that unit. A tap collects at most its two rail pieces, 2.0 mA, which needs five cuts a level. A
strap is taken as fed from one end, so it carries the sum of the taps under it in every row.

The checks run when a generator places rows. Today that is mcml_array, whose generator refuses its fixed rows if
any limit is broken. The generator does not choose where taps go. In mcml_array a rail piece carries 0.22 mA,
each tap collects 0.22 mA, and each strap 0.88 mA.

Wide-metal spacing
------------------

The kit's KLayout deck reports no pair of wide lines that face each other under M1.e, M1.f, Mn.e or Mn.f,
although the rules are in the kit's rule table. ``axmel check wide FILE ...`` applies these four rules to every
metal from Metal1 to Metal5, with the values of the kit's rule table, and ``make test`` runs it on every cell in
build/gds.

.. list-table::
   :header-rows: 1

   * - Rule
     - Space
     - One line wider than
     - Parallel run over
   * - M1.e
     - 0.22 um
     - 0.3 um
     - 1.0 um
   * - M1.f, Mn.f
     - 0.60 um
     - 10 um
     - 10 um
   * - Mn.e (Metal2 to Metal5)
     - 0.24 um
     - 0.39 um
     - 1.0 um
