* stage_fb_arch.sp: full-buffer stage as the architecture words it
* Ports as stage_fb_look.sp; CB, CNT, CNF, CCB, PT and PF are not used here.
* One stack node X: it rises when a precharge node is low, the latch is empty and the consumer is free
* (its CTRL or DONE low), all in one PMOS series; it falls when both nodes are high. CTRL is its inverse.
* The latch sets QT through three PMOS (consumer free, CTRL, NT); the consumer clears it while its CTRL
* and DONE are high. DONE, the NAND of the nodes, is the stage's output to its neighbours.
.param ws=1.48u wsp=2.24u wdp=2.24u wdn=1.48u wset=1.12u wclr=0.74u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
xdone DONE NT NF VDD VSS sg13g2_nand2_1
* X: up through consumer free, QF low, QT low and a low node; down through NT, NF and RSTB
xu1 a1 CN VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu2 a1 DN VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu3 a2 QF a1 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu4 a3 QT a2 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu5 X NT a3 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu6 X NF a3 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xd1 X NT b1 VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xd2 b1 NF b2 VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xd3 b2 RSTB VSS VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xrx X RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xkx X CTRL VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xkxn X CTRL VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
xdp CTRL X VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=2
xdn CTRL X VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=2
rcb CB VSS 1g
* latch, rail T
xst0 cT CN VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xst1 cT DN VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xst2 eT CTRL cT VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xst3 QT NT eT VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xct0 QT CN gT VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xct1 gT DN VSS VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xrt QT RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipt qbT QT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xint qbT QT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkpt QT qbT VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknt QT qbT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* latch, rail F
xsf0 cF CN VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xsf1 cF DN VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xsf2 eF CTRL cF VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xsf3 QF NF eF VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xcf0 QF CN gF VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xcf1 gF DN VSS VSS sg13_lv_nmos w={wclr} l=0.13u ng=1
xrf QF RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipf qbF QF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xinf qbF QF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkpf QF qbF VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknf QF qbF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_stage
