* Port headers only, for the deck and port tests
.SUBCKT mcml_latch VDD VSS D DB
+ CK CKB Q QB VBN w=1
.ENDS
.subckt sg13g2_dfrbpq_1 CLK D RESET_B Q VDD VSS
.ends
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
