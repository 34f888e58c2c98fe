// cml_bias: replica bias, no logic; IREF, VBN and VRB are analog
`timescale 1ns/1ps
module cml_bias (IREF, VBN, VRB);
  input IREF;
  output VBN, VRB;
endmodule
