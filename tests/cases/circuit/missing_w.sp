* tests/cases/circuit: XMP1 has no w
.subckt missing_w A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos l=0.13u ng=1 $ role=inverter
.ends missing_w
