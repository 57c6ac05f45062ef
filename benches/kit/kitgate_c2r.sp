* kitgate_c2r: Q = C(A, B) with an active-low reset, of four of the kit's cells, for comparison with async_c2r_1
* kitgate_c2 with the kit's sg13g2_and2_1 on its output: m = !(n1 n2), Q = m RESET_B. RESET_B low forces Q
* low, so n2 = !((A + B) Q) is high and the hold term is cut. `make kit-char` includes the kit's schematic
* netlist (sg13g2_stdcell.spice) ahead of this file.
.subckt kitgate_c2r A B RESET_B Q VDD VSS
* the kit's port order: X or Y, inputs, VDD, VSS
Xand n1 A B VDD VSS sg13g2_nand2_1
Xhold n2 A B Q VDD VSS sg13g2_o21ai_1
Xmerge m n1 n2 VDD VSS sg13g2_nand2_1
Xout Q m RESET_B VDD VSS sg13g2_and2_1
.ends
