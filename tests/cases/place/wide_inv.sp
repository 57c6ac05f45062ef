* wide_inv: an inverter whose NMOS is wider than its row holds
.subckt wide_inv A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.965u l=0.13u ng=1 $ role=inverter
.ends wide_inv
