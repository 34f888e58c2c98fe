* mcml_array, abutment array: every latch kind, the flip-flop and cml_bias between taps
* Cells are numbered along each row, bottom row first. Rows 1 and 3 are
* mirrored. Row 0 holds mcml_latch and mcml_latch_split, row 1
* mcml_latch_fbclk and mcml_latch, row 2 mcml_msff over both columns, row 3
* mcml_latch_split and mcml_latch_fbclk, row 4 cml_bias. Cells of the left
* column share D0 DB0 CK0 CKB0, those of the right column D1 DB1 CK1 CKB1.
* The flip-flop takes D0 DB0 and CK1 CKB1, because its D pins lie in the left
* column and its CK pins in the right one. cml_bias drives VBN for every row
* and gives VRB from the current into IREF. The taps hold no device, so they
* do not appear here.
.subckt mcml_array D0 DB0 CK0 CKB0 D1 DB1 CK1 CKB1
+ Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 M4 MB4 Q5 QB5 Q6 QB6 IREF VBN VRB VDD VSS
*.PININFO D0:I DB0:I CK0:I CKB0:I D1:I DB1:I CK1:I CKB1:I
*.PININFO Q0:O QB0:O Q1:O QB1:O Q2:O QB2:O Q3:O QB3:O
*.PININFO Q4:O QB4:O M4:O MB4:O Q5:O QB5:O Q6:O QB6:O
*.PININFO IREF:I VBN:O VRB:O VDD:B VSS:B
XL0 D0 DB0 CK0 CKB0 Q0 QB0 VBN VDD VSS mcml_latch
XL1 D1 DB1 CK1 CKB1 Q1 QB1 VBN VDD VSS mcml_latch_split
XL2 D0 DB0 CK0 CKB0 Q2 QB2 VBN VDD VSS mcml_latch_fbclk
XL3 D1 DB1 CK1 CKB1 Q3 QB3 VBN VDD VSS mcml_latch
XF4 D0 DB0 CK1 CKB1 Q4 QB4 M4 MB4 VBN VDD VSS mcml_msff
XL5 D0 DB0 CK0 CKB0 Q5 QB5 VBN VDD VSS mcml_latch_split
XL6 D1 DB1 CK1 CKB1 Q6 QB6 VBN VDD VSS mcml_latch_fbclk
XB7 IREF VBN VRB VDD VSS cml_bias
.ends mcml_array
