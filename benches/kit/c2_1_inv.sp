* c2_1_inv: Q = C(A, !B_N) as async_c2_1 behind the kit's sg13g2_inv_1, for the study of async_c2n_1
* The inverter drawn as a cell of its own, where async_c2n_1 draws it inside. `make kit-char` includes the
* kit's schematic netlist and async_c2_1's extracted netlist (build/extracted) ahead of this file.
.subckt c2_1_inv A B_N Q VDD VSS
Xinv b B_N VDD VSS sg13g2_inv_1
Xc A b Q VDD VSS async_c2_1
.ends
