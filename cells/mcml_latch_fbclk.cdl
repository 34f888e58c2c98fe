* mcml_latch_fbclk, MCML D latch with a cross-coupled feedback pair at the clock switches
* MOS lines carry an X prefix because the kit defines sg13_lv_nmos as a
* subcircuit and ngspice rejects M lines that point at a subcircuit.
.subckt mcml_latch_fbclk D DB CK CKB Q QB VBN VDD VSS
*.PININFO D:I DB:I CK:I CKB:I Q:O QB:O VBN:I VDD:B VSS:B
* load resistors
XRLOAD0 VDD Q VSS rppd w=0.5u l=3.6u b=0
XRLOAD1 VDD QB VSS rppd w=0.5u l=3.6u b=0
* sample pair
XMDATA0 QB D ns VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 m=1
XMDATA1 Q DB ns VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 m=1
* hold pair
XMHOLD0 QB Q nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
XMHOLD1 Q QB nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
* clock switches
XMCLK0 ns CK nt VSS sg13_lv_nmos w=10.2u l=0.13u ng=6 m=1
XMCLK1 nh CKB nt VSS sg13_lv_nmos w=10.2u l=0.13u ng=6 m=1
* feedback pair, cross-coupled across the clock switches' drains
* Its W/L is about 1/46 of a clock switch's, so it only helps the switch
* that is already on and cannot hold the tail current on its own.
XMFB0 ns nh nt VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
XMFB1 nh ns nt VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
* tail
XMTAIL nt VBN VSS VSS sg13_lv_nmos w=10u l=0.25u ng=10 m=1
.ends mcml_latch_fbclk
