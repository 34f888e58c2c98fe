${unit} divide-by-two at ${ghz} GHz, ${corner}
* Written by `axmel rate` from benches/rate_cmos.sp; `ngspice -b rate.sp` in its run folder runs it again.
${header}
${includes}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* clock, rail to rail
VCK ck 0 PULSE(0 {vdd} ${timing})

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
