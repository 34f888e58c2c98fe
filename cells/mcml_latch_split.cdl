* mcml_latch_split, MCML D latch with separate sample and hold tails
* MOS lines carry an X prefix because the kit defines sg13_lv_nmos as a
* subcircuit and ngspice rejects M lines that point at a subcircuit.
.subckt mcml_latch_split D DB CK CKB Q QB VBN VDD VSS
*.PININFO D:I DB:I CK:I CKB:I Q:O QB:O VBN:I VDD:B VSS:B
* load resistors
XRLOAD0 VDD Q VSS rppd w=0.5u l=3.6u b=0
XRLOAD1 VDD QB VSS rppd w=0.5u l=3.6u b=0
* sample pair
* Four fifths of mcml_latch's 7.2 um, the same current density at the
* sample tail's 160 uA, which keeps the ON device saturated at slow.
XMDATA0 QB D ns VSS sg13_lv_nmos w=5.76u l=0.13u ng=3 m=1
XMDATA1 Q DB ns VSS sg13_lv_nmos w=5.76u l=0.13u ng=3 m=1
* hold pair
XMHOLD0 QB Q nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
XMHOLD1 Q QB nh VSS sg13_lv_nmos w=8.1u l=0.13u ng=3 m=1
* clock switches, steering the sample tail
XMCLK0 ns CK nt VSS sg13_lv_nmos w=10.2u l=0.13u ng=6 m=1
XMCLK1 nh CKB nt VSS sg13_lv_nmos w=10.2u l=0.13u ng=6 m=1
* sample tail, steered by the clock, and hold tail, always on the hold pair
* The two tails are fingers of one row in a 4:1 ratio, so together they
* draw the conventional latch's current and the swing is the same in both
* phases.
XMTAIL0 nt VBN VSS VSS sg13_lv_nmos w=8u l=0.25u ng=8 m=1
XMTAIL1 nh VBN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=2 m=1
.ends mcml_latch_split
