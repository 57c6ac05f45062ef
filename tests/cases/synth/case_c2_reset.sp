* case_c2_reset: C-element, active-low reset
.subckt case_c2_reset A B RESET_B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN5 n2 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=reset
XMP5 X RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=reset
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends case_c2_reset
