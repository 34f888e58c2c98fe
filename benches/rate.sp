${unit} divide-by-two at ${ghz} GHz, ${corner}
* Written by `axmel rate` from benches/rate.sp; `ngspice -b rate.sp` in its run folder runs it again.
${header}
${includes}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* tail bias, fed apart from the cells' own supply
VREF ref 0 {vdd}
IREF ref vbn ${current}u
${mirror}

* clock
VCK ck 0 PULSE({vdd-${swing}} {vdd} ${timing})
VCKB ckb 0 PULSE({vdd} {vdd-${swing}} ${timing})

* cells
${cells}

* wiring between cells
${wires}

* start in one state, as a divider has no reset
${initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${output} ${vectors}
.endc
.end
