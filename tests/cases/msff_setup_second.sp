mcml_msff setup race at typ, written for tests/test_setup_second.py apart from axmel's characteriser
* The test fills the braces. CK rises at 0.5 ns to load Q = 0, falls at 1.0 ns and rises again at 2.5 ns,
* the edge that the race is about. D moves once, {setup_ns} ns before that edge.

.lib "{models}/cornerMOSlv.lib" mos_tt
.lib "{models}/cornerRES.lib" res_typ
.lib "{models}/cornerCAP.lib" cap_typ
.temp 25
.include "{netlist}"
.include "{bias_netlist}"

* supplies
vvdd vdd 0 1.2
vvss vss 0 0

* tail bias from cml_bias on a supply of its own, as in the fixture of signoff/mcml.toml
vbias vbias 0 1.2
iiref vbias iref 2u
xbias iref vbn vrb vbias vss cml_bias

* CML inputs from 0.68 VDD to VDD, {low} to 1.2 V; 20 ps from 20 to 80%, so 33.33 ps from level to level
.param ramp=33.333p
.param dat={d_at_ns}n
vd d 0 pwl(0 {d_from} 'dat-ramp/2' {d_from} 'dat+ramp/2' {d_to})
vdb db 0 pwl(0 {d_to} 'dat-ramp/2' {d_to} 'dat+ramp/2' {d_from})
vck ck 0 pwl(0 {low} '0.5n-ramp/2' {low} '0.5n+ramp/2' 1.2 '1n-ramp/2' 1.2 '1n+ramp/2' {low} '2.5n-ramp/2' {low} '2.5n+ramp/2' 1.2)
vckb ckb 0 pwl(0 1.2 '0.5n-ramp/2' 1.2 '0.5n+ramp/2' {low} '1n-ramp/2' {low} '1n+ramp/2' 1.2 '2.5n-ramp/2' 1.2 '2.5n+ramp/2' {low})

* cell and the Liberty's max_capacitance on every output
x1 d db ck ckb q qb m mb vbn vdd vss mcml_msff
cq q 0 {load_ff}f
cqb qb 0 {load_ff}f
cm m 0 {load_ff}f
cmb mb 0 {load_ff}f

.tran 1p 3.2n 0 5p
.meas tran tck when v(ck)={input_middle} rise=2
.meas tran tdata when v(d)={input_middle} cross=1
.meas tran tq when v(q)={middle} {q_edge}=last
.meas tran tqb when v(qb)={middle} {qb_edge}=last
.meas tran tm when v(m)={middle} {m_edge}=last
.meas tran tmb when v(mb)={middle} {mb_edge}=last
.meas tran qend find v(q) at=3.19n
.meas tran qbend find v(qb) at=3.19n
.meas tran mend find v(m) at=3.19n
.meas tran mbend find v(mb) at=3.19n
* operating point from gmin stepping, as a plain first iteration from 0 V can find cml_bias singular
.option noopiter
.control
set num_threads=1
run
.endc
.end
