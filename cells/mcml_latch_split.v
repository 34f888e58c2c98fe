// mcml_latch_split: D latch with split tails, transparent while CK is high
`timescale 1ns/1ps
module mcml_latch_split (D, DB, CK, CKB, Q, QB);
  input D, DB, CK, CKB;
  output Q, QB;

  // Same function as the conventional latch
  mcml_latch latch (.D(D), .DB(DB), .CK(CK), .CKB(CKB), .Q(Q), .QB(QB));
endmodule
