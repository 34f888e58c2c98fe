cml_bias start-up, VDD ramp of ${ramp_ns} ns, ${corner}
* Written by `axmel bias startup` from benches/startup.sp; `ngspice -b startup.sp` in its run folder runs it again.
* Each copy has its own supply ramp, and its IREF ramps with it, as a reference does.
${header}
${includes}

* copies, one for each VBN load
${copies}

* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${tran_step}n ${tran_stop}n 0 ${max_step}n
wrdata ${output} ${vectors}
.endc
.end
