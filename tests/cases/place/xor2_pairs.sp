* xor2_pairs: a dual-rail XOR2 shared tree and its precharge, the twins named with pair=
.subckt xor2_pairs A_T A_F B_T B_F CTRL X_T X_F VDD VSS
XMP1 X_T CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=T pair=XMP2
XMP2 X_F CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=F pair=XMP1
XMN1 a1 A_T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN2 a0 A_F VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN3 X_T B_F a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN4
XMN4 X_F B_T a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN3
XMN5 X_T B_T a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN6
XMN6 X_F B_F a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN5
.ends xor2_pairs
