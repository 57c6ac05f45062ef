* tests/cases/circuit: two devices are named XMN1
.subckt duplicate_device A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMN1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends duplicate_device
