// mcml_array: every latch kind, the flip-flop and cml_bias between taps
`timescale 1ns/1ps
module mcml_array (
  D0, DB0, CK0, CKB0, D1, DB1, CK1, CKB1,
  Q0, QB0, Q1, QB1, Q2, QB2, Q3, QB3, Q4, QB4, M4, MB4, Q5, QB5, Q6, QB6,
  IREF, VBN, VRB
);
  input D0, DB0, CK0, CKB0, D1, DB1, CK1, CKB1;
  output Q0, QB0, Q1, QB1, Q2, QB2, Q3, QB3, Q4, QB4, M4, MB4, Q5, QB5, Q6, QB6;

  // Bias from cml_bias, which has no logic: IREF is unused and VBN and VRB are left undriven
  input IREF;
  output VBN, VRB;

  // Left column
  mcml_latch l0 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q0), .QB(QB0));
  mcml_latch_fbclk l2 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q2), .QB(QB2));
  mcml_latch_split l5 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q5), .QB(QB5));

  // Right column
  mcml_latch_split l1 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q1), .QB(QB1));
  mcml_latch l3 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q3), .QB(QB3));
  mcml_latch_fbclk l6 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q6), .QB(QB6));

  // Both columns
  mcml_msff f4 (.D(D0), .DB(DB0), .CK(CK1), .CKB(CKB1), .Q(Q4), .QB(QB4), .M(M4), .MB(MB4));
endmodule
