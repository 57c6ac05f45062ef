* tests/cases/circuit: XMN1's bulk is VDD
.subckt nmos_bulk_not_vss A Y VDD VSS
XMN1 Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends nmos_bulk_not_vss
