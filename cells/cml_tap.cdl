* cml_tap, substrate and well ties with supply via stacks
* The ties are wires to LVS, so the cell holds no device.
.subckt cml_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends cml_tap
