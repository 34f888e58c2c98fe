* mcml_latch with a resized tail, for the rate bench's bias mirror
.subckt mcml_latch D DB CK CKB Q QB VBN VDD VSS
XMCLK0 ns CK nt VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMTAIL nt VBN VSS VSS sg13_lv_nmos w=24u l=0.6u ng=12 m=1
.ends mcml_latch
