* kitgate_c2n: Q = C(A, !B_N) of four of the kit's cells, for comparison with async_c2n_1
* kitgate_c2 with the kit's sg13g2_inv_1 on B_N: b = !B_N, n1 = !(A b), n2 = !((A + b) Q), Q = !(n1 n2). `make
* kit-char` includes the kit's schematic netlist (sg13g2_stdcell.spice) ahead of this file.
.subckt kitgate_c2n A B_N Q VDD VSS
* the kit's port order: Y, inputs, VDD, VSS
Xinv b B_N VDD VSS sg13g2_inv_1
Xand n1 A b VDD VSS sg13g2_nand2_1
Xhold n2 A b Q VDD VSS sg13g2_o21ai_1
Xout Q n1 n2 VDD VSS sg13g2_nand2_1
.ends
