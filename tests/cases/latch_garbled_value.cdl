* mcml_latch with its header continued, then a tail width that is no number
.subckt mcml_latch D DB CK CKB Q QB
+ VBN VDD VSS
XMTAIL nt VBN VSS VSS sg13_lv_nmos w=abc l=0.5u ng=10 m=1
.ends mcml_latch
