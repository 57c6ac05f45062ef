* tests/cases/circuit: a good dual-rail XOR2 in shared-tree DCVSL (6 n-devices) with test sizes. The upper
* tree devices, precharge, keepers, output inverters and completion pull-ups are declared twins and map onto
* each other under the rail swap; XMN2 is written with drain and source the other way round from XMN1.
.subckt good_xor2_pairs A_T A_F B_T B_F CTRL Y_T Y_F DONE VDD VSS
XMN1 P_T B_F n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN2
XMN2 n1 B_T P_F VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN1
XMN3 P_T B_T n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN4
XMN4 P_F B_F n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN3
XMN5 n1 A_T nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN6 n2 A_F nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN7 nf CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
XMP1 P_T CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=T pair=XMP2
XMP2 P_F CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=F pair=XMP1
XMP3 P_T Y_T VDD VDD sg13_lv_pmos w=0.15u l=0.52u ng=1 $ role=keeper rail=T pair=XMP4
XMP4 P_F Y_F VDD VDD sg13_lv_pmos w=0.15u l=0.52u ng=1 $ role=keeper rail=F pair=XMP3
XMN8 Y_T P_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=T pair=XMN9
XMN9 Y_F P_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=F pair=XMN8
XMP5 Y_T P_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=T pair=XMP6
XMP6 Y_F P_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=F pair=XMP5
* completion DONE = NAND(P_T, P_F): the parallel pull-ups are twins, the series pull-downs are not
XMP7 DONE P_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=pullup rail=T pair=XMP8
XMP8 DONE P_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=pullup rail=F pair=XMP7
XMN10 DONE P_T d1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN11 d1 P_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
.ends good_xor2_pairs
