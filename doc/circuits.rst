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
     - 10.2 um / 0.13 um, 6 fingers
     - clock switches
   * - XMTAIL
     - nt VBN VSS
     - 10 um / 0.25 um, 10 fingers
     - tail, about 190 uA at typ

Every device is sg13_lv_nmos with its bulk at VSS. The sizes live in cells/mcml_latch.cdl, and the generator
reads them from there.

Because the clock swings only VDD - VRB (about 0.38 V), the clock pair cannot stay saturated under the data pair. It works as a
switch. The conducting side runs in triode with about 50 mV across it, and the other side must stay at least
100 mV below its threshold. The conducting switch sets the tail node, and the off switch sees the conducting
switch's VGS less the swing, so a narrower switch or a narrower data pair (whose common source is the switch's
drain) eats into that margin. The sizes are chosen for toggle rate per milliwatt, as the section Toggle rate
describes, and the first latch's sizes are listed there too.

VBN comes from cml_bias (see below), in every bench and in signoff's fixture, and the inputs swing from its VRB
to VDD. The tail current is then the swing VDD - VRB over the load resistance at every corner: 195 uA at typ,
159 uA at slow and 238 uA at fast.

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

cml_bias
--------

cml_bias sets the tail current of every cell so that each output swings by
VDD - VRB. A replica of one conducting half of mcml_latch (load, data device
and clock switch with their gates at VDD, and the tail) carries the tail
current that VBN sets. An amplifier compares the replica's output with VRB
and moves VBN until the two are equal, so the tail current is the swing over
the load resistance at every corner. An rppd divider sets VRB at 0.68 VDD.
IREF must take 2 uA from a source at VDD, and it biases only the amplifier,
so the loop has no state without current. The cell is two slices wide.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Size
     - Role
   * - XRLOAD
     - VDD to rep
     - rppd, w = 0.5 um, l = 3.6 um
     - replica load, as XRLOAD0 of mcml_latch
   * - XMDATA, XMCLK
     - rep VDD ns, ns VDD nt
     - 7.2 um / 0.13 um, 3 fingers; 10.2 um / 0.13 um, 6 fingers
     - replica data device and clock switch
   * - XMTAIL
     - nt VBN VSS
     - 10 um / 0.25 um, 10 fingers
     - replica tail
   * - XRTOP0, XRTOP1
     - VDD to VRB, in series
     - rppd, w = 0.5 um, l = 7 um each
     - divider, upper arm
   * - XRBOT0 to XRBOT3
     - VRB to VSS, in series
     - rppd, w = 0.5 um, l = 7.45 um each
     - divider, lower arm
   * - XMREF, XMAT
     - IREF IREF VSS, na IREF VSS
     - 2 um / 1 um
     - amplifier tail, 2 uA from IREF
   * - XMINR, XMINV
     - o1 rep na, nd VRB na
     - 0.5 um / 4 um
     - amplifier input pair
   * - XMPD, XMPO
     - nd nd VDD, o1 nd VDD
     - PMOS, 1 um / 2 um
     - amplifier load mirror
   * - XMCAP
     - gate o1, the rest at VSS
     - 10 um / 4 um, 2 fingers
     - compensation, about 0.47 pF
   * - XMB
     - VBN o1 VDD
     - PMOS, 20 um / 0.3 um, 8 fingers
     - VBN driver
   * - XMD
     - VBN VBN VSS
     - 5 um / 0.25 um, 2 fingers
     - diode that holds VBN

The NMOS bulks are at VSS, and the PMOS lie in the NWell band with their
bulk at VDD. The sizes live in cells/cml_bias.cdl, and the generator reads
them from there.

The ratio of VRB follows from the margin study in the section Margins at
the swing of the bias. The saturation margin of a conducting data device is
about its VTH less the swing, so the swing must stay under about 0.43 V at
the fast corner, and the off margin of the clock switch needs the swing to
stay high at the slow corner. A swing of VDD / 3 missed at fast, and 0.32
VDD held both in that study, so VRB is 0.68 VDD. The divider is made of
segments of the same rppd width, two of 7 um above VRB and four of 7.45 um
below, so the sheet resistance and the heads move the ratio only through
the small difference of the two lengths. With the
model's heads it is 0.6799, and the operating points give 0.6798 to 0.6800
over the corners.

The replica's stack is that of a cell. Its load, data device, clock switch
and tail have the latch's sizes and finger widths, lie in the latch's three
rows, and carry the latch's conducting current with the same gate voltages,
so the replica's tail sits at a cell's tail voltage (design review, R4).
The replica has no second data device on ns and no hold pair, which carry
almost no current in a cell either. The divider's three upper
segments lie over the NWell band, so their bulk terminal extracts at VDD
instead of VSS; LVS does not compare resistor bulks, and the operating
point is the same.

The loop keeps its phase margin by its own compensation. The dominant pole
is the amplifier's output o1, which XMCAP loads with about 0.47 pF, and
VBN is driven from the low-impedance diode XMD through XMB. The VBN load
therefore moves only the second pole, at the diode's transconductance over
the load: about 2 ns of time constant with 2 pF, well above the loop's
unity-gain frequency of 4.5 to 11 MHz. A dominant pole on VBN itself would
have needed some 10 pF of decoupling over the load range from one latch to
the 2 pF of prbs7_core (design review, R7, S4 and T6). The cells keep
their 10 um tails. The diode and XMB draw about 0.1 mA, and the cell draws
0.30 to 0.43 mA in all.

The figures below are from a ``signoff run signoff/mcml.toml`` on
2026-12-21 in a built tree with the 10.2 um clock switches, on the
extracted netlists, with the benches of signoff/mcml.toml: startup and loop
on cml_bias with one extracted mcml_latch or 2 pF on VBN, and dc on
mcml_array, whose fifth row holds one cml_bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - VDD - VRB (mV)
     - 384.2
     - 345.6
     - 422.7
   * - Least and greatest swing in mcml_array (mV)
     - 381.0, 390.1
     - 330.1, 349.6
     - 421.2, 428.9
   * - Greatest swing error against VDD - VRB (%)
     - 1.55
     - 4.48
     - 1.47
   * - Greatest Metal1 rail current (mA/um)
     - 0.197
     - 0.161
     - 0.240
   * - cml_bias supply current (mA)
     - 0.364
     - 0.302
     - 0.432
   * - VBN settled after VDD at 90% (us), worst of four
     - 0.122
     - 0.143
     - 0.140
   * - Phase margin, one latch / 2 pF (degrees)
     - 83.3 / 78.3
     - 86.5 / 82.5
     - 81.5 / 75.9
   * - Unity-gain frequency, one latch (MHz)
     - 7.7
     - 4.6
     - 10.9
   * - Loop gain at 1 kHz (dB)
     - 38.4
     - 28.7
     - 40.9

Every row of the specification that these benches bind holds at every
corner: swing_low (at least 320 mV), swing_high (at most 480 mV),
swing_tracking (at most 5%), bias_startup (at most 2 us) and
bias_phase_margin (at least 60 degrees). The worst settling comes with the
10 ns ramp. With the 10 us ramp VBN is already within 1% of its final value
when VDD passes 90%, so that case reads 0.

How the benches measure:

* dc drives each input pair of mcml_array from an extracted mcml_latch held
  transparent on the array's VBN, with a supply of its own, so that the
  inputs sit at a real cell's levels, whose low level lies about 2 mV above
  VRB. The drivers' D steps through 14 phases of 5 ns. The first two set
  every latch, and in the other twelve each latch and both latches of
  mcml_msff hold 0 and 1 with D equal and with D opposite. Every output is
  read at the end of each of these twelve phases, high and low. A reading
  above the middle of the swing is high. An output's least swing is its
  lowest high reading less its highest low reading, and its greatest swing
  the other way round, so a holding latch's weaker levels count. The off
  clock switch of a holding latch leaks part of the tail into the sample
  pair, and with D opposite that current pulls the high output down, so the
  least swing at slow is that of a latch holding against opposite D. The
  array is fed at its ports only, VDD and VSS on the Metal5 straps and 2 uA into
  IREF. Each cell's current is the sum of its load currents, VDD less each
  output over the load resistance, which a copy of the load resistor in the
  same deck gives at that corner; cml_bias's current is the rest of the
  supply. These currents are spread over each row's Metal1 rails as in
  axmel/rails.py, and the run fails when a piece carries more than the
  kit's 1 mA per um.
* startup ramps VDD and IREF together from 0 in 10 ns and in 10 us, with
  one latch and with 2 pF on VBN, and runs 3 us past the ramp. The figure
  is the time from VDD's first crossing of 90% until VBN stays within 1% of
  its last value, which must hold still within 0.2% over the last 500 ns.
* loop opens the loop at the replica tail's gate. It renames the gate net
  of the devices on nt in a copy of the netlist, and puts a 0 V source in
  series and a current source in shunt at that point. Two ac runs give the
  loop gain T = K / (1 + Zo Yi) of a driver of gain K and impedance Zo into
  a node of admittance Yi, so the load of the break is kept. The margin is
  the least 180 degrees plus the phase where |T| crosses 1, and the loop
  must start as negative feedback with a gain above 1. A 1 mV step of the
  series source then shows VBN settle.

Each kind of figure was compared once with a second simulation or a hand
calculation:

* Phase margin against a step. tests/test_bias.py cuts XMCAP to
  0.5 um by 0.5 um in a copy of the schematic, so that the loop rings at
  typ. The ac runs then give 54.5 degrees with one latch and 31.6 degrees
  with 2 pF, for which a two-pole loop overshoots by 13.7% and 39.5%. The
  1 mV step of the same loop overshoots by 12.8% and 41.2%. The test allows
  4 points. On the committed schematic at typ the 10 to 90% rise of the
  step with one latch, 42.9 ns, agrees with 0.35 over the unity-gain
  frequency (45.2 ns), as a loop with this margin should, and the test
  allows 30%.
* Settling against a hand estimate. At power-up XMCAP holds o1 low, XMB
  drives VBN high, and the amplifier pulls o1 up to its working level with
  at most its 2 uA. An ngspice ac run of XMCAP at 0.63 V gives 0.47 pF, so
  o1 needs 0.47 pF x 0.63 V / 2 uA = 0.15 us at typ, against the bench's
  0.122 us after VDD at 90% (VDD reaches 90% 9 ns into the ramp). VBN's own
  node, the diode's 1/gm of about 1 kohm with 2 pF, settles in about 2 ns
  and does not set the figure.
* Swing against VRB and the load. At slow the load resistor reads
  2179 ohm and VDD - VRB 345.6 mV, so a cell must carry 158.6 uA. The margin
  bench's tail current at slow is 158 to 159 uA, so I R is 344 to 346 mV,
  and the dc bench reads 330.1 to 349.6 mV, the least of it on a latch
  holding against opposite D. For the ratio, the
  kit's 260 ohm a square and 35 ohm um at each head give segments of
  3780 and 4014 ohm, so VRB = 4 x 4014 / (2 x 3780 + 4 x 4014) VDD =
  0.6799 VDD, as the operating points give.

Operating margins
-----------------

Because the clock and data share the same levels, the conducting data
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
copy are judged. One cml_bias from its schematic sets VBN, and every input
is low at that cml_bias's VRB and high at VDD. The command
fails when a figure misses its margin, unless signoff/pending lists the cell
as ``axmel:margins:CELL``, and it fails on any ngspice error or unread value.
``make test`` runs it after the build. Every cell of cells/ whose schematic
has a CK port must be benched, so a latch whose clock switches are not named
XMCLK fails the run instead of being left out, and so does a run that plans
no bench at all. Cells without a CK port (cml_tap, and mcml_array with its
ports CK0 and CK1) are printed as not benched. mcml_array holds the same
schematics as the cells it places.

The figures below are from ``axmel margins`` on 2026-12-21, on the committed
schematics with 10.2 um clock switches, with VBN from cml_bias. Swing and
tail current are the ranges over the four states. VRB was 0.6799 VDD at
typ, 0.6800 at slow and 0.6798 at fast.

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
     - 382 to 383
     - 195 to 196
     - 103.7
     - 126.1
   * - 
     - slow
     - 331 to 341
     - 158 to 159
     - 113.6
     - 106.5
   * - 
     - fast
     - 422 to 423
     - 237 to 238
     - 66.9
     - 133.8
   * - mcml_latch_fbclk
     - typ
     - 382 to 383
     - 195 to 196
     - 103.7
     - 126.1
   * - 
     - slow
     - 331 to 341
     - 158 to 159
     - 113.7
     - 106.5
   * - 
     - fast
     - 422 to 423
     - 237 to 238
     - 66.9
     - 133.8
   * - mcml_latch_split
     - typ
     - 386 to 390
     - 198 to 199
     - 100.2
     - 133.4
   * - 
     - slow
     - 339 to 350
     - 161 to 162
     - 110.1
     - 113.5
   * - 
     - fast
     - 427 to 429
     - 240 to 241
     - 63.3
     - 141.6
   * - mcml_msff
     - typ
     - 382 to 383
     - 195 to 196
     - 103.5
     - 125.1
   * - 
     - slow
     - 331 to 342
     - 158 to 159
     - 110.1
     - 102.7
   * - 
     - fast
     - 422 to 423
     - 238
     - 66.6
     - 133.5

The least off margin is that of the off clock switch of a holding latch,
and the least of all is 102.7 mV in the slave of mcml_msff at slow. The
swing VDD - VRB is 346 mV there, and the conducting switch's overdrive at
159 uA takes most of it, so a wider switch, whose overdrive is smaller,
keeps more. With the 8 um switches of the toggle-rate sizing every cell
missed 100 mV at slow (87.1 mV in that slave). A holding copy at slow
swings only 331 mV, because its off clock switch leaks part of the tail
into the sample pair. The least saturation margin is that of the
conducting data device at fast, or of the tail at slow, and every one is
met. The feedback pair of mcml_latch_fbclk moves no figure by more than
0.1 mV, because it carries almost no current at rest. mcml_latch_split's
data pair is four fifths of mcml_latch's, the same current density for the
sample tail's share, because with the first latch's sizes an equal data
pair kept only 40.6 mV of saturation margin at the slow corner.

The bench's VDSAT and VTH readings were compared with a hand calculation
from the drain current, with the 200 uA mirror that biased the bench before
cml_bias. With the square law, VGS - VTH = 2 ID / gm. For
XMDATA0 of mcml_latch at typ, transparent with D high, ngspice gives
ID = 189.6 uA and gm = 1.740 mS, so 2 ID / gm = 0.218 V. That puts VTH at
0.477 V against the model's 0.499 V, and VDSAT at 0.218 V against 0.209 V.
For the tail the figures are 0.320 V against 0.353 V and 0.216 V against
0.196 V. tests/test_margins.py repeats this comparison with 45 mV and 15% of
tolerance, which a factor of two in either reading fails.

As a hand calculation of the swing, the kit's rppd model gives 260 ohm/sq x
3.6 um / 0.506 um plus 35 ohm um / 0.5 um at each head, about 1.99 kohm, and
195.5 uA across it is 0.389 V, within 1.6% of the bench's 381 to 383 mV at
typ.

Margins at the swing of the bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``axmel margins --swing SHARE`` is the study run that chose VRB before
cml_bias existed. At each corner it measures the load resistor of
mcml_latch (rppd, 0.5 um by 3.6 um) with one ngspice operating point, sets
a mirror's reference current to SHARE x VDD over that resistance, and
drives every input between VDD and VDD - SHARE x VDD. It gates nothing.

The mirror's diode runs at VDS = VGS, about 0.55 V, while a cell's tail
sits near 0.33 to 0.43 V, so the cells carry less than the reference: at
slow and 0.32 VDD, 143 uA against 158.6 uA, a swing of about 300 mV. The
study's margins therefore belong to that lower current. With cml_bias the
cells carry the full 159 uA, which is why the clock switches are wider than
the study's 8 um (section Operating margins above).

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
margin at slow (102.3 mV, the slave of mcml_msff). VRB was therefore set
near 0.68 VDD, not two thirds. The tail currents in the table are
the references, not the cells' currents.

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
divider can fail at a low clock while it passes near its top. One
cml_bias sets VBN for the cells of each unit, the clock swings between
0.68 VDD and VDD, and each net between two cells carries 3 fF for its
wiring.

The bench also reports the supply current over the judged periods and the
clock load, the charge through the CK source at each edge over the swing. A
CML clock driver settles a net within an eighth of the period only if its
load resistor R times that load C is at most T / 8, so its current, the
swing over R, is at least 8 C x (VDD - VRB) x f. That current is counted as the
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
(30.8 fF and 0.387 mA in both with the 10.2 um clock switches, in a run of
2026-12-21). The first sizes' clock load on the
extracted divider, 24.8 fF for each 16 um switch, also agrees with the
design review's separate charge measurement of 24.6 fF (S5).

The table gives the figures of the rate bench in a ``signoff run
signoff/mcml.toml`` on 2026-12-21 in a built tree with the 10.2 um clock
switches, at typ and slow, on the extracted cells with VBN from cml_bias
and the clock between 0.68 VDD and VDD. Power and GHz/mW are those of the
whole divider, two latches or one flip-flop, at typ. The VBN load is that
of an ngspice AC run of each schematic at typ with the 8 um switches, the
method of the design review's S4, and is not an extracted figure; the tail
it measures is unchanged. The third design review's AC run on the
extracted mcml_latch gave 28.8 to 31.4 fF over the corners, which was not
repeated here.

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
     - 5.77 / 4.25
     - 456
     - 12.6
     - 5.01
     - 16.3
     - 27.2
     - 145
   * - two mcml_latch_split
     - 4.80 / 3.89
     - 461
     - 10.4
     - 4.65
     - 16.1
     - 27.3
     - 145
   * - two mcml_latch_fbclk
     - 5.71 / 4.19
     - 456
     - 12.5
     - 4.99
     - 16.3
     - 27.2
     - 145
   * - mcml_msff
     - 5.89 / 4.25
     - 456
     - 12.9
     - 5.00
     - 33.2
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
dividers reach 5.46 to 6.80 GHz and the kit flip-flop 4.31 GHz. mcml_msff
meets msff_toggle at every corner, with 4.25 GHz at slow against 4.0 GHz,
and misses the stretch row msff_toggle_goal at every corner (6.80 GHz at
fast, 5.89 GHz at typ), which signoff/pending lists. The dividers are
slowest at slow, where cml_bias sets 159 uA and the clock swings 346 mV.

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
of today, with 10.2 um clock switches and VBN from cml_bias, are from the
run of the section above.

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
     - 5.77 / 4.25
     - 12.6
     - 5.01
   * - two mcml_latch_split
     - 4.68 / 4.13
     - 9.9
     - 3.44
     - 4.80 / 3.89
     - 10.4
     - 4.65
   * - two mcml_latch_fbclk
     - 5.46 / 4.80
     - 11.6
     - 3.63
     - 5.71 / 4.19
     - 12.5
     - 4.99
   * - mcml_msff
     - 5.53 / 4.86
     - 11.7
     - 3.61
     - 5.89 / 4.25
     - 12.9
     - 5.00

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
each corner's tail current, so the sweep chose 8 um clock switches, a
7.2 um data pair and an 8.1 um hold pair, with 78 mV and 117 mV. The data
pair is wide on purpose: its lower VGS lifts the clock switches' drain,
which holds the off margin with narrow switches.

cml_bias then gave the cells the full 159 uA at slow that the sweep's
mirror had not, and the 8 um switches kept only 87 to 100 mV of off
margin there. The leaking off switch of a latch that holds against
opposite D also pulled its high output down, and with the dc bench's real
drivers the array's swing at slow missed VDD - VRB by 5.13%. The clock
switches are therefore 10.2 um, six fingers of 1.7 um in the clock row's
height, and cml_bias's replica switch follows them. On the schematics
10 um kept 100.7 mV in the slave of mcml_msff and 4.59% of swing error,
and 12 um 110.2 mV and 4.32%. The switch takes an even number of fingers,
so that both ends of its row are sources as the generators wire them, and
10 um does not split into six fingers on the 1 nm grid, so it is 10.2 um.
The width costs clock load: a latch's CK pin grew from 13.8 to 17.6 fF in
the typical Liberty, and the dividers' GHz/mW with the clock driver fell
from about 5.7 to 5.0. The top clocks did not fall.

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
VSS junction, and cml_bias in a fifth row, which feeds VBN to every row.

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
   * - 4
     - cml_bias over both
     -

The cells of the left column share D0, DB0, CK0 and CKB0 on Metal4 lines,
those of the right column D1, DB1, CK1 and CKB1, and each cell brings its own
outputs out on Metal3. The flip-flop's D pins lie in the left column and its
CK pins in the right one, so it takes D0 and CK1. Metal5 straps over the tap
columns join the VDD and VSS of all rows, a Metal4 strap in the left tap
column joins the VBN rails, and one in the right tap column the VRB rails.
cml_bias's IREF is the array's pin IREF, and VBN and VRB are pins too, so
that a bench can read them. In rows that draw the NWell band from side to
side, as cml_bias's does, the array draws each tap's nBuLay down to the
nBuLay that the kit's deck generates under the band, because the two
otherwise leave a neck of 0.94 um (NBL.a). The shared inputs keep the number of legal input
pairs at four, small enough that signoff's logic check can walk every state.
