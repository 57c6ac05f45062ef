* tests/cases/circuit: a '+' continuation line with no statement before it
+ w=0.74u
.subckt continuation_first A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
.ends continuation_first
