mcml_array swing with VBN from its cml_bias, ${corner}
* Written by `axmel bias dc` from benches/dc.sp; `ngspice -b dc.sp` in its run folder runs it again.
* The array is fed only at its ports: VDD and VSS on the Metal5 straps over its taps, IREF into its cml_bias.
* Every input pair is driven by a transparent mcml_latch on the array's VBN, with a supply of its own, whose D swings
* from the array's own VRB to VDD. The clock and data step through phases in which every latch of the array holds
* each value with D equal and with D opposite, and every output is read high and low at the end of a phase.
${header}
${includes}

* supplies and reference current
VVDD vdd 0 {vdd}
VVSS vss 0 0
VREF ref 0 {vdd}
IIREF ref iref ${iref}u

* phase of data and clock, 0 or 1, steered between VRB and VDD into the drivers
VDATA phase_data 0 pwl(${data})
VCLOCK phase_clock 0 pwl(${clock})
BDATA data 0 V = v(vrb) + (v(vdd) - v(vrb)) * v(phase_data)
BDATAB datab 0 V = v(vdd) - (v(vdd) - v(vrb)) * v(phase_data)
BCLOCK clock 0 V = v(vrb) + (v(vdd) - v(vrb)) * v(phase_clock)
BCLOCKB clockb 0 V = v(vdd) - (v(vdd) - v(vrb)) * v(phase_clock)

* drivers of the array's input pairs, each an mcml_latch held transparent
VDRIVE vdrive 0 {vdd}
${drivers}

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
