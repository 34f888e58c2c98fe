* mcml_msff, MCML flip-flop on the rising edge of CK, two mcml_latch_fbclk
* The master is transparent while CK is low, so its clock ports are swapped.
* Its output M MB is a port for the quadrature phase of the clock divider.
.subckt mcml_msff D DB CK CKB Q QB M MB VBN VDD VSS
*.PININFO D:I DB:I CK:I CKB:I Q:O QB:O M:O MB:O VBN:I VDD:B VSS:B
XMASTER D DB CKB CK M MB VBN VDD VSS mcml_latch_fbclk
XSLAVE M MB CK CKB Q QB VBN VDD VSS mcml_latch_fbclk
.ends mcml_msff
