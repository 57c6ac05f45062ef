* tests/cases/place: one inverter, two fingers, so every placement can be counted by hand.
* The model has 2 gate columns. Both fingers in one column (they share gate A): 2 x 2 orientations = 4.
* Each in its own column: 2 orders x 2 x 2 orientations = 8. In all 12 placements; with all 12 excluded the
* model is infeasible.
.subckt inv A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.ends inv
