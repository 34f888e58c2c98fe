${cell} ${title} at ${corner}
* Written by `axmel lib` from benches/characterise.sp; `ngspice -b session.sp` in its run folder runs it again.
* Each transient below is one run, its sources and loads set by alter, its waves written to run<k>.txt.
${header}
${includes}

* supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* tail bias from cml_bias, on a supply of its own
${bias}

* inputs
${inputs}

* cell and loads
${instance}
${loads}

* stored state at the operating point
${initial}

.option seed=1 ${options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
