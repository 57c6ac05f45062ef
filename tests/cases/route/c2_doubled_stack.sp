* c2_doubled_stack: a C-element stack at two fingers a device, no keeper
.subckt c2_doubled_stack A B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.ends c2_doubled_stack
