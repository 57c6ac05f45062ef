* tests/cases/place: three inverters on their own inputs and outputs, a forced diffusion break in each row.
* PMOS row: XMP1 VDD-Y1, XMP2 VDD-Y2, XMP3 VDD-Y3, a star on VDD. VDD has degree 3 and Y1, Y2, Y3 degree 1:
* four odd nets, so the fewest trails are 4 / 2 = 2 (e.g. Y1-VDD-Y2, then VDD-Y3) and the row needs
* 2 - 1 = 1 break. The NMOS row is the same star on VSS: 2 trails, 1 break.
.subckt inv3 A1 A2 A3 Y1 Y2 Y3 VDD VSS
XMP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
XMP3 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=inverter
XMN3 Y3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter
.ends inv3
