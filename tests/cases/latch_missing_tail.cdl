* mcml_latch without its tail device
.subckt mcml_latch D DB CK CKB Q QB VBN VDD VSS
*.PININFO D:I DB:I CK:I CKB:I Q:O QB:O VBN:I VDD:B VSS:B
XRLOAD0 VDD Q VSS rppd w=0.5u l=3.6u b=0
XRLOAD1 VDD QB VSS rppd w=0.5u l=3.6u b=0
XMDATA0 QB D ns VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 m=1
XMDATA1 Q DB ns VSS sg13_lv_nmos w=7.2u l=0.13u ng=3 m=1
XMHOLD0 QB Q nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
XMHOLD1 Q QB nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
XMCLK0 ns CK nt VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMCLK1 nh CKB nt VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends mcml_latch
