* tests/cases/circuit: XMN1 names itself as its twin
.subckt pair_self A_T A_F CTRL P_T P_F VDD VSS
XMN1 P_T A_T nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN1
XMN2 P_F A_F nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F
XMN3 nf CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
XMP1 P_T CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=T pair=XMP2
XMP2 P_F CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=F pair=XMP1
.ends pair_self
