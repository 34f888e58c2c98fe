* cml_bias, replica bias: drives VBN so that a replica half-circuit's output sits at VRB
* MOS lines carry an X prefix because the kit defines sg13_lv_nmos and sg13_lv_pmos as
* subcircuits and ngspice rejects M lines that point at a subcircuit.
.subckt cml_bias IREF VBN VRB VDD VSS
*.PININFO IREF:I VBN:O VRB:O VDD:B VSS:B
* replica: one conducting half of mcml_latch, data and clock gates at VDD
XRLOAD VDD rep VSS rppd w=0.5u l=3.6u b=0
XMDATA rep VDD ns VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 m=1
XMCLK ns VDD nt VSS sg13_lv_nmos w=10.2u l=0.13u ng=6 m=1
XMTAIL nt VBN VSS VSS sg13_lv_nmos w=10u l=0.25u ng=10 m=1
* divider: VRB at 0.68 VDD, two segments over four of about equal length
XRTOP0 VDD vt VSS rppd w=0.5u l=7u b=0
XRTOP1 vt VRB VSS rppd w=0.5u l=7u b=0
XRBOT0 VRB vb0 VSS rppd w=0.5u l=7.45u b=0
XRBOT1 vb0 vb1 VSS rppd w=0.5u l=7.45u b=0
XRBOT2 vb1 vb2 VSS rppd w=0.5u l=7.45u b=0
XRBOT3 vb2 VSS VSS rppd w=0.5u l=7.45u b=0
* amplifier tail, mirrored from IREF
XMREF IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMAT na IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
* input pair: the replica's side drives o1
XMINR o1 rep na VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMINV nd VRB na VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
* mirror
XMPD nd nd VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMPO o1 nd VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
* dominant pole on o1
XMCAP VSS o1 VSS VSS sg13_lv_nmos w=10u l=4u ng=2 m=1
* VBN driver: o1 sets the current into a diode of half the tail's width
XMB VBN o1 VDD VDD sg13_lv_pmos w=20u l=0.3u ng=8 m=1
XMD VBN VBN VSS VSS sg13_lv_nmos w=5u l=0.25u ng=2 m=1
.ends cml_bias
