* kitgate_c2: a C-element of three of the kit's cells, Q = AB + Q(A + B), for comparison with async_c2_*
* n1 = !(AB), n2 = !((A + B) Q), Q = !(n1 n2). The kit has no C-element or majority cell. The characteriser
* runs it on the kit's schematic netlist (sg13g2_stdcell.spice), which `make kit-char` includes ahead of this
* file: the kit's estimated diffusion areas and no wiring between the three cells.
.subckt kitgate_c2 A B Q VDD VSS
* the kit's port order: Y, inputs, VDD, VSS
Xand n1 A B VDD VSS sg13g2_nand2_1
Xhold n2 A B Q VDD VSS sg13g2_o21ai_1
Xout Q n1 n2 VDD VSS sg13g2_nand2_1
.ends
