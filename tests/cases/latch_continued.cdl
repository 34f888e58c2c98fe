* mcml_latch with its header continued, then a tail line that lacks its bulk node
.subckt mcml_latch D DB CK CKB
+ Q QB VBN
+ VDD VSS
XMTAIL nt VBN VSS sg13_lv_nmos w=20u l=0.5u ng=10 m=1
.ends mcml_latch
