* case_dcvsl_and2: footed dual-rail AND2 N-block, keepers on both precharge nodes, NAND completion
.subckt case_dcvsl_and2 A_T A_F B_T B_F CTRL Y_T Y_F DONE VDD VSS
* Precharge and foot
XMP1 X_T CTRL VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=precharge rail=T
XMP2 X_F CTRL VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=precharge rail=F
XMN0 foot CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
* True tree A_T B_T in series, false tree A_F + B_F
XMN1 X_T A_T nt VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T
XMN2 nt B_T foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T
XMN3 X_F A_F foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F
XMN4 X_F B_F foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F
* Outputs and keepers
XMP5 Y_T X_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=T
XMN5 Y_T X_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=T
XMP6 Y_F X_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=F
XMN6 Y_F X_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=F
XMP3 X_T Y_T VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=T
XMP4 X_F Y_F VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=F
* Completion: DONE high once either precharge node has fallen
XMP7 DONE X_T VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=pullup
XMP8 DONE X_F VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=pullup
XMN7 DONE X_T nd VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN8 nd X_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
.ends case_dcvsl_and2
