${cell} operating margins at ${corner}
* Written by `axmel margins` from benches/margins.sp; `ngspice -b margins.sp` in its run folder runs it again.
${header}
${includes}

* supplies and CML levels
VVDD vdd 0 ${vdd}
VVSS vss 0 0
VHI hi 0 ${vdd}
VLO lo 0 ${low}

* tail bias, a ${current} uA mirror of the conventional tail
IREF vdd vbn ${current}u
${mirror}

* one copy per state, each started in its stored state
${copies}
${initial}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
let last = length(time) - 1
let early = floor(last * 4 / 5)
${prints}
.endc
.end
