* tests/cases/circuit: XMP1 is written as an M element, not an X instance of the kit's model
.subckt not_x_instance A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends not_x_instance
