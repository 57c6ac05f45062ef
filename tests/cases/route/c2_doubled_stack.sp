* tests/cases/route: a C-element stack doubled (two fingers a device, as the kit's nand2_2 and nor2_2) with
* async_c2_1's output inverter and no keeper (the keeper plays no part in the channel). The fingers of a
* doubled stack put p1, n1 and X at several junctions each, so more nets cross one place of the channel than
* the template's rows leave tracks for (async_c2_2's circuit comment: the doubled stack needs a third track).
.subckt c2_doubled_stack A B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.ends c2_doubled_stack
