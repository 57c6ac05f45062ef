* stage_fb_clear_done.sp: full-buffer stage, P-latch, cleared while the consumer's DONE is high
* Ports as stage_fb_look.sp; CB, CNT, CNF, CCB, PT and PF are not used here.
* DONE is the NAND of the precharge nodes. CTRL rises when DONE is low, and falls when DONE and G are
* high. G is high when the latch is empty and the consumer's DONE is low. The latch sets QT through
* PMOS on NT (supply side) and CTRL from CTRL's fall until NT has precharged; the consumer clears it while
* its DONE is high. The keeper's inverter trips low, so a set that passes about 0.4 V completes.
.param wdonep=1.12u wdonen=1.48u wcp=2.24u wcn=2.96u wgp=0.84u wgn=0.42u
.param wset=2.24u wclr=0.74u wqip=0.15u wqin=0.42u wqkp=0.3u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
* completion, held high in reset
xdu1 DONE NT VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu2 DONE NF VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu3 DONE RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xdd1 DONE NT m1 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd2 m1 NF m2 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd3 m2 RSTB VSS VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
* CTRL: up on DONE low, down on DONE and G high, low in reset
xcu CTRL DONE VDD VDD sg13_lv_pmos w={wcp} l=0.13u ng=2
xcd1 CTRL DONE m3 VSS sg13_lv_nmos w={wcn} l=0.13u ng=2
xcd2 m3 G VSS VSS sg13_lv_nmos w={wcn} l=0.13u ng=2
xcr CTRL RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp CB CTRL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn CB CTRL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkc CTRL CB VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xkcn CTRL CB VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* G = NOR(QT, QF, DN)
xg1 h1 QT VDD VDD sg13_lv_pmos w={wgp} l=0.13u ng=1
xg2 h2 QF h1 VDD sg13_lv_pmos w={wgp} l=0.13u ng=1
xg3 G DN h2 VDD sg13_lv_pmos w={wgp} l=0.13u ng=1
xg5 G QT VSS VSS sg13_lv_nmos w={wgn} l=0.13u ng=1
xg6 G QF VSS VSS sg13_lv_nmos w={wgn} l=0.13u ng=1
xg7 G DN VSS VSS sg13_lv_nmos w={wgn} l=0.13u ng=1
* latch, rail T
xst0 eT NT VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xst1 QT CTRL eT VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xct QT DN VSS VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xrt QT RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipt qbT QT VDD VDD sg13_lv_pmos w={wqip} l=0.13u ng=1
xint qbT QT VSS VSS sg13_lv_nmos w={wqin} l=0.13u ng=1
xkpt QT qbT VDD VDD sg13_lv_pmos w={wqkp} l=0.13u ng=1
xknt QT qbT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* latch, rail F
xsf0 eF NF VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xsf1 QF CTRL eF VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xcf QF DN VSS VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xrf QF RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipf qbF QF VDD VDD sg13_lv_pmos w={wqip} l=0.13u ng=1
xinf qbF QF VSS VSS sg13_lv_nmos w={wqin} l=0.13u ng=1
xkpf QF qbF VDD VDD sg13_lv_pmos w={wqkp} l=0.13u ng=1
xknf QF qbF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_stage
