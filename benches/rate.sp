${unit} divide-by-two at ${ghz} GHz, ${corner}
* Written by `axmel rate` from benches/rate.sp; `ngspice -b rate.sp` in its run folder runs it again.
${header}
${includes}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* tail bias from cml_bias, on a supply of its own
${bias}

* clock
VCK ck 0 PULSE({vdd-${swing}} {vdd} ${timing})
VCKB ckb 0 PULSE({vdd} {vdd-${swing}} ${timing})

* cells
${cells}

* wiring between cells
${wires}

* start in one state, as a divider has no reset
${initial}

* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${output} ${vectors}
.endc
.end
