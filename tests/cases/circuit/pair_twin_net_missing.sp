* tests/cases/circuit: XMN1's gate A_T has no twin net A_F (XMN2's gate is B_F)
.subckt pair_twin_net_missing A_T B_F CTRL P_T P_F VDD VSS
XMN1 P_T A_T nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN2
XMN2 P_F B_F nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN1
XMN3 nf CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
XMP1 P_T CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=T pair=XMP2
XMP2 P_F CTRL VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 $ role=precharge rail=F pair=XMP1
.ends pair_twin_net_missing
