* tests/cases/circuit: XMP1's bulk is VSS
.subckt pmos_bulk_not_vdd A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VSS sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends pmos_bulk_not_vdd
