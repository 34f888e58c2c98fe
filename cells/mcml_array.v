// mcml_array: four rows of two latches between taps
`timescale 1ns/1ps
module mcml_array (
  D0, DB0, CK0, CKB0, D1, DB1, CK1, CKB1,
  Q0, QB0, Q1, QB1, Q2, QB2, Q3, QB3, Q4, QB4, Q5, QB5, Q6, QB6, Q7, QB7
);
  input D0, DB0, CK0, CKB0, D1, DB1, CK1, CKB1;
  output Q0, QB0, Q1, QB1, Q2, QB2, Q3, QB3, Q4, QB4, Q5, QB5, Q6, QB6, Q7, QB7;

  // Left column
  mcml_latch l0 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q0), .QB(QB0));
  mcml_latch l2 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q2), .QB(QB2));
  mcml_latch l4 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q4), .QB(QB4));
  mcml_latch l6 (.D(D0), .DB(DB0), .CK(CK0), .CKB(CKB0), .Q(Q6), .QB(QB6));

  // Right column
  mcml_latch l1 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q1), .QB(QB1));
  mcml_latch l3 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q3), .QB(QB3));
  mcml_latch l5 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q5), .QB(QB5));
  mcml_latch l7 (.D(D1), .DB(DB1), .CK(CK1), .CKB(CKB1), .Q(Q7), .QB(QB7));
endmodule
