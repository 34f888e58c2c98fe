mcml_array swing with VBN from its cml_bias, ${corner}
* Written by `axmel bias dc` from benches/dc.sp; `ngspice -b dc.sp` in its run folder runs it again.
* The array is fed only at its ports: VDD and VSS on the Metal5 straps over its taps, IREF into its cml_bias.
* Every input swings from the array's own VRB to VDD. The clock and data step through six phases, so that every
* output of every latch and of the flip-flop is read high and low at the end of a phase.
${header}
${includes}

* supplies and reference current
VVDD vdd 0 {vdd}
VVSS vss 0 0
VREF ref 0 {vdd}
IIREF ref iref ${iref}u

* phase of each input, 0 or 1, steered between VRB and VDD
VDATA data 0 pwl(${data})
VCLOCK clock 0 pwl(${clock})
BD d 0 V = v(vrb) + (v(vdd) - v(vrb)) * v(data)
BDB db 0 V = v(vdd) - (v(vdd) - v(vrb)) * v(data)
BCK ck 0 V = v(vrb) + (v(vdd) - v(vrb)) * v(clock)
BCKB ckb 0 V = v(vdd) - (v(vdd) - v(vrb)) * v(clock)

* the array
${array}

* one load resistor of the cells, on a supply of its own, for its value at this corner
VRTOP rtop 0 {vdd}
XRTEST rtop rtest vss ${load_resistor}
VRTEST rtest 0 {vdd - ${test_drop}}

* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${tran_step}n ${tran_stop}n 0 ${tran_step}n
let supply = -i(vvdd)
let rtest_current = -i(vrtop)
wrdata ${output} ${vectors}
.endc
.end
