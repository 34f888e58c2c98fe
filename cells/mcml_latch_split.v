// mcml_latch_split: D latch with split tails, transparent while CK is high
`timescale 1ns/1ps
module mcml_latch_split (D, DB, CK, CKB, Q, QB);
  input D, DB, CK, CKB;
  output Q, QB;
  reg state;

  always @(*)
    if (CK && !CKB)
      state = D;

  assign Q = state;
  assign QB = !state;
endmodule
