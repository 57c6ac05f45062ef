* tests/cases/circuit: a good circuit, a weak-feedback C-element Q = C(A, B) with test sizes (not the
* library's async_c2 sizing). It uses a '+' continuation line that carries the $ comment, full-line
* comments, sizes in u and n, ng=2 and an explicit m.
.subckt good_c2 A B Q VDD VSS
* series stack from VDD to X and from X to VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=740n
+ l=130n ng=1 $ role=stack
* output inverter X -> Q, two fingers
XMN3 Q X VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=inverter
XMP3 Q X VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1 $ role=inverter
* long-L keeper Q -> X
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.52u ng=1 $ role=keeper
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.52u ng=1 $ role=keeper
.ends good_c2
