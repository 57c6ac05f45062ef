* narrow_inv: an inverter of minimum-width fingers (0.15u), each contact on widened Activ
.subckt narrow_inv A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ role=inverter
.ends narrow_inv
