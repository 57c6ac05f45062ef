* tests/cases/circuit: XMP1's $ comment carries a key the format does not define
.subckt unknown_comment_key A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter size=2
.ends unknown_comment_key
