// mcml_msff: flip-flop on the rising edge of CK, with the master's output on M
`timescale 1ns/1ps
module mcml_msff (D, DB, CK, CKB, Q, QB, M, MB);
  input D, DB, CK, CKB;
  output Q, QB, M, MB;

  mcml_latch_fbclk master (.D(D), .DB(DB), .CK(CKB), .CKB(CK), .Q(M), .QB(MB));
  mcml_latch_fbclk slave (.D(M), .DB(MB), .CK(CK), .CKB(CKB), .Q(Q), .QB(QB));
endmodule
