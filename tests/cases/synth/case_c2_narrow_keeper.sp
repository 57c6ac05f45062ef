* case_c2_narrow_keeper: asymmetric C-element, narrow keeper
.subckt case_c2_narrow_keeper A B Q VDD VSS
XMP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends case_c2_narrow_keeper
