Circuits
========

The cells are MOS current-mode logic at 1.2 V. A tail device sinks a fixed current, a differential pair steers
it into one of two rppd loads, and each output swings between VDD and VDD minus the tail current times the load.
Clock and data share those levels, so any output can drive any input.

mcml_latch
----------

mcml_latch is the conventional latch of the MCML latch study, section Conventional MCML Latch. While CK is high
the clock switch MCLK0 steers the tail current into the sample pair, which works as a CML buffer from D to Q.
While CK is low MCLK1 steers it into the cross-coupled hold pair, which keeps the last state.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XRLOAD0, XRLOAD1
     - VDD to Q, VDD to QB
     - rppd, w = 0.5 um, l = 3.6 um
     - loads, about 1.97 kohm at typ
   * - XMDATA0, XMDATA1
     - QB D ns, Q DB ns
     - 7.2 um / 0.13 um, 3 fingers
     - sample pair
   * - XMHOLD0, XMHOLD1
     - QB Q nh, Q QB nh
     - 8.1 um / 0.13 um, 3 fingers
     - hold pair
   * - XMCLK0, XMCLK1
     - ns CK nt, nh CKB nt
     - 8 um / 0.13 um, 4 fingers
     - clock switches
   * - XMTAIL
     - nt VBN VSS
     - 10 um / 0.25 um, 10 fingers
     - tail, about 190 uA at typ

Every device is sg13_lv_nmos with its bulk at VSS. The sizes live in cells/mcml_latch.cdl, and the generator
reads them from there.

Because the clock swings only 0.4 V, the clock pair cannot stay saturated under the data pair. It works as a
switch. The conducting side runs in triode with about 50 mV across it, and the other side must stay at least
100 mV below its threshold. The conducting switch sets the tail node, and the off switch sees the conducting
switch's VGS less 0.4 V, so a narrower switch or a narrower data pair (whose common source is the switch's
drain) eats into that margin. The sizes are chosen for toggle rate per milliwatt, as the section Toggle rate
describes, and the first latch's sizes are listed there too.

Until cml_bias exists, VBN comes from a 200 uA current source into a diode-connected copy of the tail, both in
the margin bench and in signoff's fixture. The tail current then tracks the device corner but not the load,
so the swing moves with the rppd corner. The copy's drain sits at its gate, about 0.54 V at typ, while a
cell's tail sits near 0.43 V, and at L = 0.25 um that difference costs about 5% of the current at typ and 13%
at slow (190 uA and 175 uA). cml_bias will set the current from the replica's own drain voltage instead.

mcml_latch_fbclk
----------------

mcml_latch_fbclk is the proposed latch of the MCML latch study, section
Proposed MCML Latch. It is mcml_latch with two more devices, a
cross-coupled feedback pair at the clock switches.

The copy of the study has no figures, so the circuit is read from its text.
The text says that cross-coupled capacitors at the clock transistors cancel
clock feedthrough, that a series resistance is needed against spikes, and
that a purely resistive element would equalise the two sides and break the
latch. It then replaces both with "a cross-coupled feedback transistor pair
at the Clk terminals", whose W/L must be small for a high resistance, and
whose larger W/L brings spikes, instability and at the extreme a complete
failure. The study uses "cross-coupled" for the hold pair, where each gate
takes the other device's drain, and calls that pair a regenerative positive
feedback. The pair is therefore read as a second such pair placed on the
clock switches' own terminals: each feedback device lies across one clock
switch (drain on that switch's drain, source on the common tail node nt),
and its gate takes the drain of the other clock switch.

This reading fits each statement of the text. The gate-to-drain capacitance
of each device joins the two clock-switch drains ns and nh crosswise, and
its channel is the high resistance in series. The pair only adds current to
the switch that is already on, because a feedback device conducts when the
other switch's drain is high, which is when that other switch is off. At
each clock edge the pair pushes the tail current over to the new side,
which is the positive feedback. A wide pair would hold the tail current on
the old side against the clock, which is the complete failure that the
study warns of. A pair between the clock inputs and the switch drains, the
other reading that was weighed, has no feedback and no cross-coupling in
the study's sense, so it was not taken.

The feedback devices are 0.4 um by 0.3 um, a W/L of 1.3 against 62 for a
clock switch. The pair stands turned a quarter in the gap between the sample
and hold pairs, directly over the ends of the two split bars.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XRLOAD0, XRLOAD1, XMDATA0, XMDATA1, XMHOLD0, XMHOLD1, XMCLK0, XMCLK1,
       XMTAIL
     - as in mcml_latch
     - as in mcml_latch
     - as in mcml_latch
   * - XMFB0
     - ns nh nt
     - 0.4 um / 0.3 um, 1 finger
     - feedback device across MCLK0
   * - XMFB1
     - nh ns nt
     - 0.4 um / 0.3 um, 1 finger
     - feedback device across MCLK1

mcml_latch_split
----------------

mcml_latch_split follows the MCML latch study, section Other Modified
Latches, where the sample and hold circuits use two distinct tail currents.
The study says that the sample circuit needs a high current for its
transconductance while the hold circuit needs only a small one, and that
the technique costs static power and complexity.

Again the figure is missing, and one constraint of this library settles the
reading. Every output must swing by the same amount in both phases, because
the specification bounds each output's swing and its difference from
VDD - VRB by 5%. If each tail were switched on in its own phase, the hold
phase would swing by the hold current times the load, well under the sample
swing. The load current must therefore be the same in both phases, and with
two tails that are never switched off, the only such circuit that still
isolates D in hold is this one. The sample tail XMTAIL0 is steered by the
clock pair as in mcml_latch, into the sample pair while CK is high and into
the hold pair while CK is low. The hold tail XMTAIL1 feeds the hold pair's
source nh directly and is always on.

Both tails are biased from VBN and set by their device ratio, 8 um to 2 um,
so four fifths and one fifth of the current. Their sum is the conventional
tail's current, so the swing and the power equal mcml_latch's. While CK is
high the hold pair keeps its fifth of the current on the stored side, and a
new D must first overcome it with the sample pair's four fifths. The two tails are fingers
of one device row, eight to nt and two to nh, so that the ratio does not
depend on the devices' placement.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XRLOAD0, XRLOAD1, XMHOLD0, XMHOLD1, XMCLK0, XMCLK1
     - as in mcml_latch
     - as in mcml_latch
     - as in mcml_latch
   * - XMDATA0, XMDATA1
     - QB D ns, Q DB ns
     - 5.76 um / 0.13 um, 3 fingers
     - sample pair, for the sample tail's current
   * - XMTAIL0
     - nt VBN VSS
     - 8 um / 0.25 um, 8 fingers
     - sample tail, steered by the clock pair
   * - XMTAIL1
     - nh VBN VSS
     - 2 um / 0.25 um, 2 fingers
     - hold tail, always on the hold pair

mcml_msff
---------

mcml_msff is a flip-flop on the rising edge of CK, built from two
mcml_latch_fbclk in two slices. The master is transparent while CK is low,
because its clock ports take CKB and CK. The slave is transparent while CK
is high and passes the master's last state to Q at the rising edge. The
master's output is a port (M, MB), because the chip's clock divider takes
its quadrature phase from there.

.. list-table::
   :header-rows: 1

   * - Instance
     - D, DB, CK, CKB, Q, QB
     - Cell
   * - XMASTER
     - D DB CKB CK M MB
     - mcml_latch_fbclk, slice 0
   * - XSLAVE
     - M MB CK CKB Q QB
     - mcml_latch_fbclk, slice 1

The wires between the latches are on Metal3 inside the cell. CK runs on the
clock pads' own track, CKB on the track below them, and MB on a track under
the data pads. The generator reads cells/mcml_msff.cdl and refuses a
schematic whose latches are wired in another way.

Operating margins
-----------------

Because the clock and data share the 0.4 V levels, the conducting data
device and the tail must stay saturated, and the clock switch that is off must
stay well below its threshold. The specification asks for at least 50 mV of
VDS - VDSAT on the data pair and the tail, and at least 100 mV of VTH - VGS on
the off clock switch, at every corner.

``axmel margins`` checks both on the schematic of every cell with a clock
switch. For each cell and corner it runs one ngspice transient of 5 ns on four
copies of the cell (CK high and low, each with D high and low), each started
in its state, and reads the device values at the last time point, so VTH
includes the body effect. A holding copy is set to store the opposite of its
D. A plain operating point is not enough, because it can put a holding copy
in its other stable state or at the balanced point; a latch with a 6 um hold
pair and 8 um clock switches failed that way. An output that still moves by
more than 1 mV over the last fifth of the run fails. In the flip-flop both latches of every
copy are judged. VBN comes from the 200 uA mirror described above. The command
fails when a figure misses its margin, unless signoff/pending lists the cell
as ``axmel:margins:CELL``, and it fails on any ngspice error or unread value.
``make test`` runs it after the build. Every cell of cells/ whose schematic
has a CK port must be benched, so a latch whose clock switches are not named
XMCLK fails the run instead of being left out, and so does a run that plans
no bench at all. Cells without a CK port (cml_tap, and mcml_array with its
ports CK0 and CK1) are printed as not benched. mcml_array holds the same
schematics as the cells it places.

The figures below are from ``axmel margins`` on 2026-12-20, on the committed
schematics after the sizing for toggle rate. Swing and tail current are the
ranges over the four states.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Swing (mV)
     - Tail (uA)
     - Least saturation margin (mV)
     - Least off margin (mV)
   * - mcml_latch
     - typ
     - 373 to 374
     - 190 to 191
     - 111.6
     - 130.2
   * - 
     - slow
     - 376 to 380
     - 175 to 176
     - 78.0
     - 128.1
   * - 
     - fast
     - 366
     - 206
     - 117.5
     - 117.4
   * - mcml_latch_fbclk
     - typ
     - 373 to 374
     - 190 to 191
     - 111.6
     - 130.3
   * - 
     - slow
     - 376 to 380
     - 175 to 176
     - 78.0
     - 128.1
   * - 
     - fast
     - 366
     - 206
     - 117.5
     - 117.4
   * - mcml_latch_split
     - typ
     - 378 to 382
     - 193 to 194
     - 107.5
     - 139.6
   * - 
     - slow
     - 384 to 391
     - 179 to 180
     - 77.0
     - 137.4
   * - 
     - fast
     - 370 to 372
     - 209 to 210
     - 114.2
     - 127.1
   * - mcml_msff
     - typ
     - 373 to 374
     - 190 to 191
     - 111.6
     - 129.6
   * - 
     - slow
     - 376 to 380
     - 175 to 176
     - 76.3
     - 126.3
   * - 
     - fast
     - 365 to 366
     - 206
     - 117.5
     - 117.1

The least off margin is that of the off clock switch, and it is least at the
fast corner. The least saturation margin is that of the conducting data
device, or of the tail at the slow corner. Every figure meets its margin.
The feedback pair of mcml_latch_fbclk moves no figure by more than 0.1 mV,
because it carries almost no current at rest. mcml_latch_split's data pair is
four fifths of mcml_latch's, the same current density for the sample tail's
share, because with the first latch's sizes an equal data pair kept only
40.6 mV of saturation margin at the slow corner.

The bench's VDSAT and VTH readings were compared with a hand calculation
from the drain current. With the square law, VGS - VTH = 2 ID / gm. For
XMDATA0 of mcml_latch at typ, transparent with D high, ngspice gives
ID = 189.6 uA and gm = 1.740 mS, so 2 ID / gm = 0.218 V. That puts VTH at
0.477 V against the model's 0.499 V, and VDSAT at 0.218 V against 0.209 V.
For the tail the figures are 0.320 V against 0.353 V and 0.216 V against
0.196 V. tests/test_margins.py repeats this comparison with 45 mV and 15% of
tolerance, which a factor of two in either reading fails.

As a hand calculation of the swing, the kit's rppd model gives 260 ohm/sq x
3.6 um / 0.506 um plus 35 ohm um / 0.5 um at each head, about 1.99 kohm, and
190.2 uA across it is 0.379 V, within 1.6% of the bench's 373 mV at typ.

Margins at the swing of the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cml_bias will hold the swing at a share of VDD instead of the fixture's
200 uA, so the tail current follows each corner's load and VDD. The margin
of a conducting data device is roughly its VTH less the swing, and both move
the wrong way at the fast corner. ``axmel margins --swing SHARE`` is a study
run of that case. At each corner it measures the load resistor of
mcml_latch (rppd, 0.5 um by 3.6 um) with one ngspice operating point, sets
the mirror's current to SHARE x VDD over that resistance, and drives every
input between VDD and VDD - SHARE x VDD. It gates nothing, and the gate in
``make test`` keeps the 200 uA mirror until cml_bias exists.

The two study runs on 2026-12-20 gave these least figures over
mcml_latch, mcml_latch_split, mcml_latch_fbclk and mcml_msff. The load
measured 1968 ohm at typ, 2179 ohm at slow and 1779 ohm at fast.

.. list-table::
   :header-rows: 1

   * - Swing
     - Corner
     - Tail (uA)
     - Least saturation margin (mV)
     - Least off margin (mV)
   * - VDD / 3
     - typ
     - 203
     - 102.6
     - 127.4
   * -
     - slow
     - 165
     - 111.8
     - 111.6
   * -
     - fast
     - 247
     - 43.8, misses
     - 128.3
   * - 0.32 VDD
     - typ
     - 195
     - 114.8
     - 116.8
   * -
     - slow
     - 159
     - 118.9
     - 102.3
   * -
     - fast
     - 238
     - 58.4
     - 116.6

At VDD / 3 every cell misses the 50 mV saturation margin at the fast
corner (43.8 mV in mcml_latch_split, 48.6 mV in the others), on the
conducting data device. At 0.32 VDD every figure is met, with the least
saturation margin at fast (58.4 mV, mcml_latch_split) and the least off
margin at slow (102.3 mV, the slave of mcml_msff). cml_bias must therefore
set VRB near 0.68 VDD, not two thirds, and the slow corner's off margin
leaves little room for a smaller swing.

Toggle rate
-----------

An MCML cell draws its tail current at every clock, so it earns its power
only by speed. ``axmel rate`` finds the highest clock at which a
divide-by-two works, for mcml_msff in toggle (D taken from QB) and for a
divider of two latches of each kind. For comparison it runs the kit's
sg13g2_dfrbpq_1 with an sg13g2_inv_1 from Q back to D, on the netlists that
``signoff extract`` writes for them, as for the project's own cells.

Each run starts in a fixed state and lasts 16 clock periods, with clock
ramps of an eighth of the period. Over the last 8 periods Q - QB must change
sign exactly once a clock period, so 8 times, each change between half a
period and one and a half periods after the one before. Each half period
between two changes is then judged on its own: the output that went high
must reach VDD - 0.12 V and the other VDD - 0.28 V, the specification's
levels. A runt that flips the outputs back after a change therefore fails,
and a full swing that comes late in the period passes. mcml_msff is judged
on Q and on M. The kit's flip-flop is judged on Q alone, with its changes
taken at VDD / 2 and its levels at 0.9 VDD and 0.1 VDD. A bisection of 8
steps between 0.5 and 16 GHz finds the top clock to about 0.06 GHz, and
then every clock of a 0.5 GHz grid up to it must pass too, because a
divider can fail at a low clock while it passes near its top. VBN comes
from a 200 uA mirror of the conventional tail for each latch, and each net
between two cells carries 3 fF for its wiring.

The bench also reports the supply current over the judged periods and the
clock load, the charge through the CK source at each edge over the swing. A
CML clock driver settles a net within an eighth of the period only if its
load resistor R times that load C is at most T / 8, so its current, the
swing over R, is at least 8 C x 0.4 V x f. That current is counted as the
clock driver's share. For the kit's CMOS clock the driver's share is the
charge of each period, C x VDD x f.

``signoff run`` runs the bench as its bench rate on the extracted cells at
every corner. The specification's row msff_toggle (at least 4.0 GHz at
every corner) and its stretch row msff_toggle_goal (6.0 GHz) read the figure
rate.msff_toggle_ghz. The bench's cell list in signoff/mcml.toml names the
kit's two cells, so signoff extracts them too. When you run
``axmel rate --schematic``, the kit unit still reads the netlists of
``signoff extract signoff/mcml.toml sg13g2_dfrbpq_1 sg13g2_inv_1``, which the
command runs first. tests/test_rate.py checks the
bench against a second simulation: it finds the latch divider's top clock
on the schematic at typ, and a plain transient judged by its own samples
must divide at 0.9 times that clock and fail at 1.1 times it. At 2 GHz the
same plain transient's own measures of the clock charge at one edge and of
the mean supply current must lie within 5% and 2% of the bench's figures
(24.6 fF and 0.378 mA in both). The first sizes' clock load on the
extracted divider, 24.8 fF for each 16 um switch, also agrees with the
design review's separate charge measurement of 24.6 fF (S5).

The table gives the figures of ``signoff sim signoff/mcml.toml rate`` on
2026-12-20 at typ and slow, with the judge of half periods between output
changes, on the extracted cells. Power and GHz/mW are those of the whole
divider, two latches or one flip-flop, at typ. The VBN load is that of an
ngspice AC run of each schematic at typ, the method of the design review's
S4, and is not an extracted figure. The split latch's row comes from a
second run of the same command on that day, after its hold tail's drains
were moved off the VRB rail (see the routed block in doc/block.rst). The
rail had been part of its nh net, and without it the divider gained
0.06 GHz at typ and fast and nothing at slow. The other rows did not move
between the two runs. The third design review's AC run on
the extracted mcml_latch gave 28.8 to 31.4 fF over the corners, which was
not repeated here.

.. list-table::
   :header-rows: 1

   * - Divider
     - Top clock, typ / slow (GHz)
     - Power (uW)
     - GHz/mW
     - GHz/mW with clock driver
     - CK load per cell (fF)
     - VBN load per cell, schematic (fF)
     - Area per cell (um2)
   * - two mcml_latch
     - 5.65 / 4.92
     - 445
     - 12.7
     - 5.66
     - 12.7
     - 27.2
     - 145
   * - two mcml_latch_split
     - 4.80 / 4.19
     - 451
     - 10.6
     - 5.25
     - 12.5
     - 27.3
     - 145
   * - two mcml_latch_fbclk
     - 5.59 / 4.86
     - 446
     - 12.5
     - 5.64
     - 12.7
     - 27.2
     - 145
   * - mcml_msff
     - 5.71 / 4.98
     - 446
     - 12.8
     - 5.64
     - 25.9
     - 54.1
     - 290
   * - sg13g2_dfrbpq_1 and sg13g2_inv_1
     - 2.74 / 1.65
     - 162
     - 17.0
     - 15.7
     - 3.3 (0 to VDD)
     - none
     - 54.4

The MCML dividers reach about twice the kit flip-flop's top clock, at
about a third of its GHz/mW when the clock driver is counted. The kit
flip-flop's power is mostly switching, so it falls with the clock, while an
MCML divider draws the same current at any clock. At the fast corner the
dividers reach 5.22 to 6.19 GHz and the kit flip-flop 4.31 GHz. mcml_msff
meets msff_toggle at every corner, with 4.98 GHz at slow against 4.0 GHz,
and misses the stretch row msff_toggle_goal at typ and slow (6.19 GHz at
fast), which signoff/pending lists.

Against the earlier judge, which looked only at the second half of each
half period after a clock edge, the MCML top clocks rose by 0.06 to
0.25 GHz, because a full swing that ends after that window now passes. The
kit's divider fell from 2.86 to 2.74 GHz at typ and from 1.77 to 1.65 GHz
at slow, with the new judge and the extracted netlists together.

As a hand check of the VBN load, the square-law gate charge of the tail,
2/3 Cox W L with the model's 2.24 nm oxide (15.4 fF/um2), is 25.7 fF, and
its gate-source overlap (29 nm) adds 4.5 fF, so 30 fF against the AC run's
27.2 fF.

Sizing for toggle rate per milliwatt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latches are sized for the highest toggle rate per milliwatt at 200 uA
with the clock driver's share counted. The first sizes (16 um clock
switches) put about 50 fF on each clock net of a divider, which needs
0.87 mA of driver current at 5.5 GHz, more than twice the two tails'
0.39 mA. The same bench, on the extracted cells with the first sizes, gave
these figures. The first sizes' columns are from the earlier judge, with
windows fixed to the clock, and were not rerun. The columns for the sizes
of today are from the run of the section above.

.. list-table::
   :header-rows: 1

   * - Divider
     - First sizes, typ / slow (GHz)
     - GHz/mW
     - with clock driver
     - Now, typ / slow (GHz)
     - GHz/mW
     - with clock driver
   * - two mcml_latch
     - 5.46 / 4.80
     - 11.6
     - 3.62
     - 5.65 / 4.92
     - 12.7
     - 5.66
   * - two mcml_latch_split
     - 4.68 / 4.13
     - 9.9
     - 3.44
     - 4.80 / 4.19
     - 10.6
     - 5.25
   * - two mcml_latch_fbclk
     - 5.46 / 4.80
     - 11.6
     - 3.63
     - 5.59 / 4.86
     - 12.5
     - 5.64
   * - mcml_msff
     - 5.53 / 4.86
     - 11.7
     - 3.61
     - 5.71 / 4.98
     - 12.8
     - 5.64

``scripts/latch_sweep.py`` searched the sizes. It writes a copy of
cells/mcml_latch.cdl for each of 90 candidates (clock switches of 6, 8, 10,
12 and 16 um, data pairs of 4.5, 5.4 and 7.2 um, hold pairs of 4.5, 6 and
8.1 um, and tails of 20 um by 0.5 um or 10 um by 0.25 um), runs the margin
bench at every corner and the rate bench's latch divider on the schematic
at typ and slow, and sorts them by GHz/mW with the clock driver. Its run on
2026-12-20 with the judge of half periods between output changes (9 minutes
on 8 cores) gave these leading candidates, with the margins least over the
three corners.

.. list-table::
   :header-rows: 1

   * - Clock switch, data pair, hold pair, tail (um)
     - Saturation / off margin (mV)
     - Top clock typ (GHz)
     - GHz/mW
     - with clock driver
   * - 6, 4.5, 4.5, 10 x 0.25
     - 28 / 67, misses both
     - 8.31
     - 19.1
     - 7.68
   * - 6, 5.4, 6, 10 x 0.25
     - 46 / 84, misses both
     - 7.52
     - 17.2
     - 7.38
   * - 8, 5.4, 6, 10 x 0.25
     - 62 / 101
     - 7.71
     - 17.4
     - 6.38
   * - 8, 7.2, 6, 10 x 0.25
     - 62 / 103
     - 7.40
     - 16.7
     - 6.34
   * - 8, 7.2, 8.1, 10 x 0.25 (chosen)
     - 78 / 117
     - 6.49
     - 14.6
     - 6.00
   * - 10, 5.4, 6, 10 x 0.25
     - 73 / 112
     - 7.77
     - 17.5
     - 5.60
   * - 16, 7.2, 8.1, 20 x 0.5 (first sizes)
     - 59 / 146
     - 6.68
     - 14.2
     - 3.91

The clock driver's share settles the clock switches. A switch loads its
clock pin with about 1.6 fF per um, and the top clock hardly depends on the
switch's width, so the narrowest switch that keeps the off margin wins.
Every 6 um candidate keeps less than 100 mV of off margin, and 8 um is the
narrowest width that keeps it. The review's sweep favoured 36 um switches
for their top clock. At about 1.6 fF per um, two of them put some 115 fF on
a divider's clock net, and at the review's 9.06 GHz the driver would need
8 x 115 fF x 0.4 V x 9.06 GHz = 3.3 mA, which leaves about 2 GHz/mW.

Narrower data and hold pairs raise the top clock, because the output node
sets the speed, but they lower both margins. The candidate with a 5.4 um
data pair and a 6 um hold pair leads by 6% and keeps only 0.8 mV of off
margin. The cells keep at least a tenth over each margin (55 mV and
110 mV), because the bench judges the schematic and cml_bias will move
each corner's tail current, so the chosen sizes are 8 um clock switches, a
7.2 um data pair and an 8.1 um hold pair, with 78 mV and 117 mV. The data
pair is wide on purpose: its lower VGS lifts the clock switches' drain,
which holds the off margin with narrow switches.

The tail is 10 um by 0.25 um, in ten fingers of 1 um so that the split
latch's two tails stay fingers of one row. Against the first 20 um by
0.5 um tail it loads VBN with 27 fF instead of 89 fF (design review S4)
and takes a quarter of the gate area. The smaller area makes its threshold
mismatch, and so the mismatch of the tail current between cells, about
twice as large, which the swing_tracking row will measure once cml_bias
exists. With the fixture's mirror the short channel costs 5% of the tail
current at typ and 13% at slow, as described above. That lower current
is also part of why the short tail keeps more saturation margin in the
sweep. The least swing is 365 mV (fast) and 376 mV at slow, against the
specification's 320 mV. The review's 9.58 um by 0.13 um tail was not
swept.

The output nets set the speed. In the extraction of mcml_latch, Q carries
4.5 fF and QB 4.8 fF of wiring, and the extracted divider tops out at
5.65 GHz against 6.49 GHz on the schematic with its 3 fF of wiring on each
net.

cml_tap
-------

cml_tap holds no device. Its ptap1 and ntap1 are wires to LVS, so its schematic is an empty subcircuit with the
ports VDD and VSS.

mcml_array
----------

mcml_array places every sequential cell in four rows between taps, with rows 1
and 3 mirrored, so that each kind meets the others and itself across a VDD or
VSS junction.

.. list-table::
   :header-rows: 1

   * - Row
     - Left slice
     - Right slice
   * - 0
     - mcml_latch (Q0)
     - mcml_latch_split (Q1)
   * - 1, mirrored
     - mcml_latch_fbclk (Q2)
     - mcml_latch (Q3)
   * - 2
     - mcml_msff over both (Q4, M4)
     -
   * - 3, mirrored
     - mcml_latch_split (Q5)
     - mcml_latch_fbclk (Q6)

The cells of the left column share D0, DB0, CK0 and CKB0 on Metal4 lines,
those of the right column D1, DB1, CK1 and CKB1, and each cell brings its own
outputs out on Metal3. The flip-flop's D pins lie in the left column and its
CK pins in the right one, so it takes D0 and CK1. Metal5 straps over the tap
columns join the VDD and VSS of all rows, and a Metal4 strap in the left tap
column joins the VBN rails. The shared inputs keep the number of legal input
pairs at four, small enough that signoff's logic check can walk every state.
