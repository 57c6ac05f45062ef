* inv_w300nm: an inverter of 0.30u fingers, for the contact landing of a narrow finger
.subckt inv_w300nm A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 $ role=inverter
XMN1 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 $ role=inverter
.ends inv_w300nm
