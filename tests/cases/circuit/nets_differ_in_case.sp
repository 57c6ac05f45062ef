* tests/cases/circuit: XMP1's drain y and XMN1's drain Y are one net to ngspice
.subckt nets_differ_in_case A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends nets_differ_in_case
