load resistance at ${corner}
* Written by `axmel margins --swing` from benches/margins_load.sp; `ngspice -b load.sp` in its run folder runs it again.
${header}

* the resistor between the CML levels, over VSS
VVDD vdd 0 ${vdd}
VVSS vss 0 0
VSWING vdd out ${swing}
${resistor}

.control
set num_threads=1
op
print ${current} > ${output}
.endc
.end
