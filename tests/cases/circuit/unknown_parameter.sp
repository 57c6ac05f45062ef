* tests/cases/circuit: XMP1 carries a parameter the generator does not draw (as=)
.subckt unknown_parameter A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=1p $ role=inverter
.ends unknown_parameter
