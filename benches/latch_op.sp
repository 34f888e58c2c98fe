mcml_latch operating point, both clock phases and data states
* corner models
* Typ as written. For slow use mos_ss, res_wcs, cap_wcs, vdd=1.08, .temp 125
* and for fast mos_ff, res_bcs, cap_bcs, vdd=1.32, .temp -40; rename the
* echo label to match. Run with the kit .spiceinit in the working directory
* and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/mcml_latch.cdl

.param vdd=1.2 vsw=0.40
.temp 25

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* tail bias mirror, same size as MTAIL
IREF vdd vbn 200u
XMREF vbn vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=10 m=1

* cml levels
VHI hi 0 {vdd}
VLO lo 0 {vdd-vsw}

* latch copies, one per state
* XT1 and XT0 are transparent with D high and low. XH1 and XH0 hold with D
* high and low, each storing the opposite of its D.
XT1 hi lo hi lo qt1 qbt1 vbn vdd vss mcml_latch
XT0 lo hi hi lo qt0 qbt0 vbn vdd vss mcml_latch
XH1 hi lo lo hi qh1 qbh1 vbn vdd vss mcml_latch
XH0 lo hi lo hi qh0 qbh0 vbn vdd vss mcml_latch
* The hold copies are bistable, so nodesets pick the stored state. The inner
* nodes are set too: without them the fast corner falls back to gmin
* stepping, which loses the nodesets and can flip a hold copy.
.nodeset v(qh1)={vdd-vsw} v(qbh1)={vdd} v(qh0)={vdd} v(qbh0)={vdd-vsw}
.nodeset v(qt1)={vdd} v(qbt1)={vdd-vsw} v(qt0)={vdd-vsw} v(qbt0)={vdd}
.nodeset v(vbn)=0.45
.nodeset v(xt1.ns)={vdd-0.6} v(xt1.nh)={vdd-0.6} v(xt1.nt)={vdd-0.65}
.nodeset v(xt0.ns)={vdd-0.6} v(xt0.nh)={vdd-0.6} v(xt0.nt)={vdd-0.65}
.nodeset v(xh1.ns)={vdd-0.6} v(xh1.nh)={vdd-0.6} v(xh1.nt)={vdd-0.65}
.nodeset v(xh0.ns)={vdd-0.6} v(xh0.nh)={vdd-0.6} v(xh0.nt)={vdd-0.65}

.control
set num_threads=1
op

* collect per-copy figures
let sw = vector(4)
let itail = vector(4)
let mtail = vector(4)
let moff = vector(4)
let mdata = vector(2)
let mhold = vector(2)

* transparent, D high: MDATA0 on, MCLK1 off
let sw[0] = v(qt1) - v(qbt1)
let itail[0] = @n.xt1.xmtail.nsg13_lv_nmos[ids]
let mtail[0] = v(xt1.nt) - @n.xt1.xmtail.nsg13_lv_nmos[vdss]
let moff[0] = @n.xt1.xmclk1.nsg13_lv_nmos[vth] - (v(lo) - v(xt1.nt))
let mdata[0] = v(qbt1) - v(xt1.ns) - @n.xt1.xmdata0.nsg13_lv_nmos[vdss]

* transparent, D low: MDATA1 on, MCLK1 off
let sw[1] = v(qbt0) - v(qt0)
let itail[1] = @n.xt0.xmtail.nsg13_lv_nmos[ids]
let mtail[1] = v(xt0.nt) - @n.xt0.xmtail.nsg13_lv_nmos[vdss]
let moff[1] = @n.xt0.xmclk1.nsg13_lv_nmos[vth] - (v(lo) - v(xt0.nt))
let mdata[1] = v(qt0) - v(xt0.ns) - @n.xt0.xmdata1.nsg13_lv_nmos[vdss]

* hold, Q low stored: MHOLD1 on, MCLK0 off
let sw[2] = v(qbh1) - v(qh1)
let itail[2] = @n.xh1.xmtail.nsg13_lv_nmos[ids]
let mtail[2] = v(xh1.nt) - @n.xh1.xmtail.nsg13_lv_nmos[vdss]
let moff[2] = @n.xh1.xmclk0.nsg13_lv_nmos[vth] - (v(lo) - v(xh1.nt))
let mhold[0] = v(qh1) - v(xh1.nh) - @n.xh1.xmhold1.nsg13_lv_nmos[vdss]

* hold, Q high stored: MHOLD0 on, MCLK0 off
let sw[3] = v(qh0) - v(qbh0)
let itail[3] = @n.xh0.xmtail.nsg13_lv_nmos[ids]
let mtail[3] = v(xh0.nt) - @n.xh0.xmtail.nsg13_lv_nmos[vdss]
let moff[3] = @n.xh0.xmclk0.nsg13_lv_nmos[vth] - (v(lo) - v(xh0.nt))
let mhold[1] = v(qbh0) - v(xh0.nh) - @n.xh0.xmhold0.nsg13_lv_nmos[vdss]

* reduce to worst case
let satv = vector(2)
let satv[0] = vecmin(mdata)
let satv[1] = vecmin(mtail)
let swing_min_mv = 1e3*vecmin(sw)
let swing_max_mv = 1e3*vecmax(sw)
let itail_min_ua = 1e6*vecmin(itail)
let itail_max_ua = 1e6*vecmax(itail)
let sat_data_mv = 1e3*satv[0]
let sat_tail_mv = 1e3*satv[1]
let sat_min_mv = 1e3*vecmin(satv)
let off_min_mv = 1e3*vecmin(moff)
let hold_sat_mv = 1e3*vecmin(mhold)
* load resistance, mean of the pair
let rload_ohm = (2*v(vdd) - v(qt1) - v(qbt1))/itail[0]
let vdd_v = v(vdd)
let vbn_mv = 1e3*v(vbn)

echo corner typ
print vdd_v vbn_mv rload_ohm
print swing_min_mv swing_max_mv itail_min_ua itail_max_ua
print sat_data_mv sat_tail_mv sat_min_mv off_min_mv hold_sat_mv
.endc
.end
