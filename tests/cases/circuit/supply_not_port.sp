* tests/cases/circuit: VSS, the nmos bulk, is not a port
.subckt supply_not_port A Y VDD
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends supply_not_port
