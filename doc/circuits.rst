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
benches/latch_op.sp and in signoff's fixture. The tail current then tracks the device corner but not the load,
so the swing moves with the rppd corner.

Operating point
---------------

benches/latch_op.sp runs one ``.op`` on four copies of the schematic: transparent and holding, each with D high
and low. It prints the swing, the tail current, the least saturation margin (VDS - VDSAT of the conducting data
device and the tail) and the least off margin of a clock switch (VTH - VGS of the device that is off, VTH as the
model gives it at that bias, so with body effect). The figures below are from its run on 2026-12-19 on the
committed schematic, at each corner's models, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mV)
     - Tail (uA)
     - VBN (mV)
     - Least saturation margin (mV)
     - Least off margin (mV)
   * - typ (tt, 1.20 V, 25 C)
     - 394
     - 200 to 201
     - 456
     - 94
     - 158
   * - slow (ss, 1.08 V, 125 C, wcs)
     - 405 to 408
     - 188 to 189
     - 482
     - 59
     - 154
   * - fast (ff, 1.32 V, -40 C, bcs)
     - 383
     - 215 to 216
     - 425
     - 102
     - 146

As a hand calculation of the swing, the kit's rppd model gives 260 ohm/sq x 3.6 um / 0.506 um plus 35 ohm um / 0.5 um
at each head, about 1.99 kohm, and 200 uA across it is 0.40 V, within 1.5% of the bench's 394 mV at typ.

Every margin meets the architecture's 50 mV and 100 mV. The bench is not yet gated in CI and has no tests of its
own, so these figures stand only for that run. The gated margin bench comes with the other latch kinds.

cml_tap
-------

cml_tap holds no device. Its ptap1 and ntap1 are wires to LVS, so its schematic is an empty subcircuit with the
ports VDD and VSS.

mcml_array
----------

mcml_array places every cell in four rows of tap, latch, latch, tap, with rows 1 and 3 mirrored. The latches of
the left column share D0, DB0, CK0 and CKB0 on Metal4 lines, those of the right column D1, DB1, CK1 and CKB1, and
each latch brings its own Q and QB out on Metal3. Metal5 straps over the tap columns join the VDD and VSS of all
rows, and a Metal4 strap in the left tap column joins the VBN rails. The shared inputs keep the number of legal
input pairs small enough that signoff's logic check can walk every state.
