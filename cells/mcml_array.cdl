* mcml_array, abutment array: four rows of two latches between taps
* Latches are numbered along each row, bottom row first. Rows 1 and 3 are
* mirrored. The latches of the left column (0 2 4 6) share D0 DB0 CK0 CKB0,
* those of the right column (1 3 5 7) share D1 DB1 CK1 CKB1. The taps hold
* no device, so they do not appear here.
.subckt mcml_array D0 DB0 CK0 CKB0 D1 DB1 CK1 CKB1
+ Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 Q4 QB4 Q5 QB5 Q6 QB6 Q7 QB7 VBN VDD VSS
*.PININFO D0:I DB0:I CK0:I CKB0:I D1:I DB1:I CK1:I CKB1:I
*.PININFO Q0:O QB0:O Q1:O QB1:O Q2:O QB2:O Q3:O QB3:O
*.PININFO Q4:O QB4:O Q5:O QB5:O Q6:O QB6:O Q7:O QB7:O
*.PININFO VBN:I VDD:B VSS:B
XL0 D0 DB0 CK0 CKB0 Q0 QB0 VBN VDD VSS mcml_latch
XL1 D1 DB1 CK1 CKB1 Q1 QB1 VBN VDD VSS mcml_latch
XL2 D0 DB0 CK0 CKB0 Q2 QB2 VBN VDD VSS mcml_latch
XL3 D1 DB1 CK1 CKB1 Q3 QB3 VBN VDD VSS mcml_latch
XL4 D0 DB0 CK0 CKB0 Q4 QB4 VBN VDD VSS mcml_latch
XL5 D1 DB1 CK1 CKB1 Q5 QB5 VBN VDD VSS mcml_latch
XL6 D0 DB0 CK0 CKB0 Q6 QB6 VBN VDD VSS mcml_latch
XL7 D1 DB1 CK1 CKB1 Q7 QB7 VBN VDD VSS mcml_latch
.ends mcml_array
