* Generated from cells/async_c2_2.sp by `python3 -m absent_clock.views.cdl async_c2_2 --cells cells --out build/cdl`; do not edit.
************************************************************************
* Library Name: absent_clock
* Cell Name:    async_c2_2
* View Name:    schematic
************************************************************************

.SUBCKT async_c2_2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP2 X B p1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN2 X B n1 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP3 Q X VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN3 Q X VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP4 X Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=780.00n ng=1
MN4 X Q VSS VSS sg13_lv_nmos m=1 w=150.00n l=780.00n ng=1
.ENDS
