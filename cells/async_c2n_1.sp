* async_c2n_1: C-element with one inverted input, Q = C(A, !B_N) (the paper's basic cell)
* B_N drives an input inverter of the kit's inv_1 size, so that B_N loads its driver as A does (both see
* the gates of a 1.12u PMOS and a 0.74u NMOS). A static stack cannot take B_N directly: its NMOS half
* would need a PMOS in the pull-down, or its PMOS half an NMOS in the pull-up, each passing a level one
* threshold short of the rail (doc/circuits.md, section 1).
.subckt async_c2n_1 A B_N Q VDD VSS
XMP5 B B_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN5 B B_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends async_c2n_1
