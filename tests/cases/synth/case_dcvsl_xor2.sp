* case_dcvsl_xor2: footed dual-rail XOR2 N-block with a shared tree and paired twins, keepers, NAND completion
.subckt case_dcvsl_xor2 A_T A_F B_T B_F CTRL Y_T Y_F DONE VDD VSS
* Precharge and foot
XMP1 X_T CTRL VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=precharge rail=T pair=XMP2
XMP2 X_F CTRL VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=precharge rail=F pair=XMP1
XMN0 foot CTRL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=foot
* Shared tree: A selects, B steers to X_T (A xor B) or X_F
XMN1 a1 A_T foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN2 a0 A_F foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN3 X_T B_F a1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN4
XMN4 X_F B_T a1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN3
XMN5 X_T B_T a0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=T pair=XMN6
XMN6 X_F B_F a0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown rail=F pair=XMN5
* Outputs and keepers
XMP5 Y_T X_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=T pair=XMP6
XMP6 Y_F X_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter rail=F pair=XMP5
XMN7 Y_T X_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=T pair=XMN8
XMN8 Y_F X_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter rail=F pair=XMN7
XMP3 X_T Y_T VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=T pair=XMP4
XMP4 X_F Y_F VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 $ role=keeper rail=F pair=XMP3
* Completion: DONE high once either precharge node has fallen
XMP7 DONE X_T VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=pullup rail=T pair=XMP8
XMP8 DONE X_F VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 $ role=pullup rail=F pair=XMP7
XMN9 DONE X_T nd VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN10 nd X_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
.ends case_dcvsl_xor2
