* tests/cases/circuit: a .param card, which the format does not allow
.subckt unsupported_card A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.param wp=1.12u
.ends unsupported_card
