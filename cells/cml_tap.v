// cml_tap: substrate and well ties, no logic
`timescale 1ns/1ps
module cml_tap ();
endmodule
