cml_bias replica loop with ${load} on VBN, ${corner}
* Written by `axmel bias loop` from benches/loop.sp; `ngspice -b loop.sp` in its run folder runs it again.
* The loop is opened at the replica tail's gate (VBNR) by a series source VI and a shunt source II. Two ac runs
* give the loop gain by the double injection; the transient steps VI by ${step_mv} mV and shows VBN settle.
${header}
${includes}

* cml_bias with its replica tail's gate brought out
${opened}

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0
IIREF vdd iref ${iref}u
${bias}

* injection at the replica tail's gate
VI vbnr vbn dc 0 ac 1 pulse(0 ${step_mv}m ${step_at}n 10p 10p 1 2)
II 0 vbnr dc 0 ac 0

* load on VBN
${load_lines}

* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec ${points} ${fstart} ${fstop}
let vb = v(vbnr)
let iv = -i(vi)
wrdata ${voltage_output} real(vb) imag(vb) real(iv) imag(iv)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec ${points} ${fstart} ${fstop}
let vb = v(vbnr)
wrdata ${current_output} real(vb) imag(vb)
tran ${tran_step}n ${tran_stop}n 0 ${tran_step}n
wrdata ${step_output} v(vbn)
.endc
.end
