* tests/cases/circuit: XMP1 uses a model other than sg13_lv_nmos/sg13_lv_pmos
.subckt unknown_model A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends unknown_model
