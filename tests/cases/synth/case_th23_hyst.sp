* case_th23_hyst: TH23 threshold gate with hysteresis
.subckt case_th23_hyst A B C Q VDD VSS
* Set on two of three inputs (*Asynchronous Processors*, 8.4 "Threshold gates")
XMN1 X A m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN2 m1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN3 X C m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN4 m2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
XMN5 m2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown
* Reset on all three low
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=pullup
XMP2 p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=pullup
XMP3 X C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=pullup
* Drive and hold the output
XMP6 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN6 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP7 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN7 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends case_th23_hyst
