* tests/cases/circuit: XMP1's ng is not a whole number
.subckt ng_not_integer A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1.5 $ role=inverter
.ends ng_not_integer
