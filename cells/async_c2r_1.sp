* async_c2r_1: C-element with an active-low reset, Q = C(A, B) while RESET_B is high
* RESET_B low cuts the NMOS stack at its foot (XMN6) and pulls the inner node X high (XMP6), so Q falls and
* X holds it low whatever A and B do; the keeper then agrees with the reset. With RESET_B high XMN6 is one
* more device in series: the NMOS stack is three high, so X falls (Q rises) later than in async_c2_1.
.subckt async_c2r_1 A B RESET_B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN6 n2 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=reset
XMP6 X RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=reset
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends async_c2r_1
