* tests/cases/circuit: XMP1 has three terminals (its source is left out)
.subckt wrong_terminal_count A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends wrong_terminal_count
