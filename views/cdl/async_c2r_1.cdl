* Generated from cells/async_c2r_1.sp by `python3 -m absent_clock.views.cdl async_c2r_1 --cells cells --out build/cdl`; do not edit.
************************************************************************
* Library Name: absent_clock
* Cell Name:    async_c2r_1
* View Name:    schematic
************************************************************************

.SUBCKT async_c2r_1 A B RESET_B Q VDD VSS
*.PININFO A:I B:I RESET_B:I Q:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 X B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X B n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n2 RESET_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 X RESET_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Q X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Q X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 X Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=780.00n ng=1
MN4 X Q VSS VSS sg13_lv_nmos m=1 w=150.00n l=780.00n ng=1
.ENDS
