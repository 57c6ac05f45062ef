* case_dcvsl_fa: footed dual-rail full-adder N-blocks, sum and carry, cross-coupled keepers
.subckt case_dcvsl_fa A_T A_F B_T B_F C_T C_F CTRL S_T S_F CO_T CO_F VDD VSS
* Precharge and feet
XMP1 S_T CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=T
XMP2 S_F CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=F
XMP3 CO_T CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=T
XMP4 CO_F CTRL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ role=precharge rail=F
XMN0 fs CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
XMN20 fc CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
* Cross-coupled keepers: each precharge node held high while its twin falls
XMP5 S_T S_F VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=T
XMP6 S_F S_T VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=F
XMP7 CO_T CO_F VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=T
XMP8 CO_F CO_T VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=F
* Sum: A, then B, then C steer to S_T (A xor B xor C) or S_F
XMN1 a1 A_T fs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN2 a0 A_F fs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN3 s1 B_F a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN4 s0 B_T a1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN5 s1 B_T a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN6 s0 B_F a0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown
XMN7 S_T C_F s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN8 S_F C_T s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
XMN9 S_T C_T s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN10 S_F C_F s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
* Carry: A B + C (A + B) on each rail
XMN11 CO_T A_T c1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN12 c1 B_T fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN13 CO_T C_T c2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN14 c2 A_T fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN15 c2 B_T fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=T
XMN16 CO_F A_F c3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
XMN17 c3 B_F fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
XMN18 CO_F C_F c4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
XMN19 c4 A_F fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
XMN21 c4 B_F fc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ role=pulldown rail=F
.ends case_dcvsl_fa
