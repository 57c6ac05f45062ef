* async_c2_1: Muller C-element Q = C(A, B), weak feedback, long-L keeper.
* Stack: PMOS A, B in series from VDD to X; NMOS B, A in series from X to VSS (X = !Q once A and B agree),
* at the widest single finger the row takes (the kit's nand2_1 and nor2_1 stacks). Output inverter X -> Q
* at the kit's inv_1 size. Keeper: a weak inverter Q -> X, W minimum and L six times the minimum, that holds
* X while A != B and loses every fight with the stack. Sizes and the runs behind them: docs/circuits.md,
* section 1.
.subckt async_c2_1 A B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1 $ role=keeper
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper
.ends async_c2_1
