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
     - 16 um / 0.13 um, 8 fingers
     - clock switches
   * - XMTAIL
     - nt VBN VSS
     - 20 um / 0.5 um, 10 fingers
     - tail, about 200 uA at typ

Every device is sg13_lv_nmos with its bulk at VSS. The sizes live in cells/mcml_latch.cdl, and the generator
reads them from there.

Because the clock swings only 0.4 V, the clock pair cannot stay saturated under the data pair. It works as a
switch. The conducting side runs in triode with about 50 mV across it, and the other side must stay at least
100 mV below its threshold. The wide clock switches keep the common source of the data pair high, which holds
that margin. The data pair is narrower than the architecture's 18 um, because at 18 um the conducting data
device's VGS is so low that it falls out of saturation at the slow corner (14 to 35 mV of margin against 50 mV).
With 7.2 um its VGS rises enough to keep 59 mV.

Until cml_bias exists, VBN comes from a 200 uA current source into a diode-connected copy of the tail, both in
the margin bench and in signoff's fixture. The tail current then tracks the device corner but not the load,
so the swing moves with the rppd corner.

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

The feedback devices are 0.4 um by 0.3 um, a W/L of 1.3 against 123 for a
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

Both tails are biased from VBN and set by their device ratio, 16 um to 4 um,
so 160 uA and 40 uA at the typical corner. Their sum is the conventional
tail's 200 uA, so the swing and the power equal mcml_latch's. While CK is
high the hold pair keeps its 40 uA on the stored side, and a new D must
first overcome it with the sample pair's 160 uA. The two tails are fingers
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
     - 5.7 um / 0.13 um, 3 fingers
     - sample pair, for the sample tail's current
   * - XMTAIL0
     - nt VBN VSS
     - 16 um / 0.5 um, 8 fingers
     - sample tail, steered by the clock pair
   * - XMTAIL1
     - nh VBN VSS
     - 4 um / 0.5 um, 2 fingers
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
switch. For each cell and corner it runs one ngspice operating point on four
copies of the cell (CK high and low, each with D high and low) and reads the
device values at that bias, so VTH includes the body effect. A holding copy is
set to store the opposite of its D. In the flip-flop both latches of every
copy are judged. VBN comes from the 200 uA mirror described above. The command
fails when a figure misses its margin, unless signoff/pending lists the cell
as ``axmel:margins:CELL``, and it fails on any ngspice error or unread value.
``make test`` runs it after the build. mcml_array is not benched separately,
because it holds the same schematics.

The figures below are from ``axmel margins`` on 2026-12-20, on the committed
schematics. Swing and tail current are the ranges over the four states.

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
     - 394
     - 200 to 201
     - 94.3
     - 157.7
   * - 
     - slow
     - 405 to 408
     - 188 to 189
     - 59.2
     - 154.0
   * - 
     - fast
     - 383
     - 215 to 216
     - 102.4
     - 145.6
   * - mcml_latch_fbclk
     - typ
     - 394
     - 200 to 201
     - 94.3
     - 157.7
   * - 
     - slow
     - 405 to 408
     - 188 to 189
     - 59.2
     - 154.0
   * - 
     - fast
     - 383
     - 215 to 216
     - 102.4
     - 145.6
   * - mcml_latch_split
     - typ
     - 396 to 399
     - 202 to 203
     - 93.2
     - 160.4
   * - 
     - slow
     - 409 to 415
     - 190 to 191
     - 57.9
     - 156.5
   * - 
     - fast
     - 386 to 387
     - 217 to 218
     - 101.3
     - 148.6
   * - mcml_msff
     - typ
     - 393 to 394
     - 200 to 201
     - 94.3
     - 157.1
   * - 
     - slow
     - 405 to 408
     - 188 to 189
     - 59.2
     - 151.8
   * - 
     - fast
     - 382 to 383
     - 215 to 216
     - 102.4
     - 145.3

The least saturation margin is always that of the conducting data device, and
the least off margin that of the off clock switch under the hold pair. Every
figure meets its margin. The feedback pair of mcml_latch_fbclk moves no figure
by more than 0.1 mV, because it carries almost no current at rest.
mcml_latch_split first had mcml_latch's 7.2 um data pair and kept only
40.6 mV of saturation margin at the slow corner, because its data device
carries only the sample tail's 160 uA. Its data pair is now 5.7 um, the
same current density as in mcml_latch, which gives 57.9 mV.

The bench's VDSAT and VTH readings were compared with a hand calculation
from the drain current. With the square law, VGS - VTH = 2 ID / gm. For
XMDATA0 of mcml_latch at typ, transparent with D high, ngspice gives
ID = 199.7 uA and gm = 1.794 mS, so 2 ID / gm = 0.223 V. That puts VTH at
0.478 V against the model's 0.498 V, and VDSAT at 0.223 V against 0.213 V.
For the tail the figures are 0.255 V against 0.288 V and 0.202 V against
0.186 V. tests/test_margins.py repeats this comparison with 45 mV and 15% of
tolerance, which a factor of two in either reading fails.

As a hand calculation of the swing, the kit's rppd model gives 260 ohm/sq x
3.6 um / 0.506 um plus 35 ohm um / 0.5 um at each head, about 1.99 kohm, and
200 uA across it is 0.40 V, within 1.5% of the bench's 394 mV at typ.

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
