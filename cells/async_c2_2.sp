* async_c2_2: C-element, 2x drive
.subckt async_c2_2 A B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends async_c2_2
