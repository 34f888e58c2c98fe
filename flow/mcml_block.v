// mcml_block: the test-structure row, one divide-by-two of each latch kind and the flip-flop in toggle
// Written for the block, not derived from its layout. The supplies and VBN are special nets, joined by the
// flow's global connections, so they are not ports of the instances here.
`timescale 1ns/1ps
module mcml_block (CK, CKB, Q_LATCH, QB_LATCH, Q_SPLIT, QB_SPLIT, Q_FBCLK, QB_FBCLK, Q_MSFF, QB_MSFF,
                   M_MSFF, MB_MSFF);
  input CK, CKB;
  output Q_LATCH, QB_LATCH, Q_SPLIT, QB_SPLIT, Q_FBCLK, QB_FBCLK, Q_MSFF, QB_MSFF, M_MSFF, MB_MSFF;
  wire q_latch1, qb_latch1, q_split1, qb_split1, q_fbclk1, qb_fbclk1;

  // Divider of two mcml_latch: the first is transparent while CK is low
  mcml_latch LATCH1 (.D(QB_LATCH), .DB(Q_LATCH), .CK(CKB), .CKB(CK), .Q(q_latch1), .QB(qb_latch1));
  mcml_latch LATCH2 (.D(q_latch1), .DB(qb_latch1), .CK(CK), .CKB(CKB), .Q(Q_LATCH), .QB(QB_LATCH));

  // Divider of two mcml_latch_split
  mcml_latch_split SPLIT1 (.D(QB_SPLIT), .DB(Q_SPLIT), .CK(CKB), .CKB(CK), .Q(q_split1), .QB(qb_split1));
  mcml_latch_split SPLIT2 (.D(q_split1), .DB(qb_split1), .CK(CK), .CKB(CKB), .Q(Q_SPLIT), .QB(QB_SPLIT));

  // Divider of two mcml_latch_fbclk
  mcml_latch_fbclk FBCLK1 (.D(QB_FBCLK), .DB(Q_FBCLK), .CK(CKB), .CKB(CK), .Q(q_fbclk1), .QB(qb_fbclk1));
  mcml_latch_fbclk FBCLK2 (.D(q_fbclk1), .DB(qb_fbclk1), .CK(CK), .CKB(CKB), .Q(Q_FBCLK), .QB(QB_FBCLK));

  // The flip-flop in toggle, with its master's output as the quadrature phase
  mcml_msff MSFF (.D(QB_MSFF), .DB(Q_MSFF), .CK(CK), .CKB(CKB), .Q(Q_MSFF), .QB(QB_MSFF), .M(M_MSFF),
                  .MB(MB_MSFF));
endmodule
