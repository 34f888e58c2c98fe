${cell} operating margins at ${corner}
* Written by `axmel margins` from benches/margins.sp; `ngspice -b margins.sp` in its run folder runs it again.
${header}
${includes}

* supplies and CML levels
VVDD vdd 0 ${vdd}
VVSS vss 0 0
VHI hi 0 ${vdd}
${low}

* tail bias from ${fixture}
${bias}

* one copy per state, each started in its stored state
${copies}
${initial}

* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
let last = length(time) - 1
let early = floor(last * 4 / 5)
${prints}
.endc
.end
