* inv: one inverter of two fingers, whose column orders can be counted by hand
* The model has 2 gate columns. Both fingers in one column (they share gate A): 1 order. Each in its own
* column: 2 orders. A refused placement excludes its column order whatever the flips, so with all 3
* excluded the model is infeasible.
.subckt inv A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.ends inv
