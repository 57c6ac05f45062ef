* stage_ref.sp: the paper's coupling with the producer's completion merged into the C-element
* Ports as stage_fb_look.sp; PT PF are the producer's precharge nodes, DN the consumer's DONE. CB, CN,
* CNT, CNF and CCB are not used here.
* CTRL_i = C(!DONE_{i-1}, DONE_{i+1}): the stack node X falls when both producer nodes are high and the
* consumer's DONE is high, and rises when a producer node is low and the consumer's DONE is low. The
* latch holds a code (no NULL): it takes the evaluated rail at CTRL's fall through PMOS on the node
* (supply side) and CTRL, and each rail, once high, pulls the other low through a weak NMOS. Reset
* forces CTRL low and the latch to the code F.
.param ws=1.48u wsp=2.24u wdp=2.24u wdn=1.48u wset=2.24u wx=0.3u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
xdone DONE NT NF VDD VSS sg13g2_nand2_1
* X: down through PT, PF, DN and RSTB; up through (PT or PF low) and DN low
xd1 X PT b1 VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xd2 b1 PF b2 VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xd3 b2 DN b3 VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xd4 b3 RSTB VSS VSS sg13_lv_nmos w={ws} l=0.13u ng=1
xu1 a1 DN VDD VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu2 X PT a1 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xu3 X PF a1 VDD sg13_lv_pmos w={wsp} l=0.13u ng=1
xrx X RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xkx X CTRL VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xkxn X CTRL VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
xdp CTRL X VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng=2
xdn CTRL X VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng=2
rcb CB VSS 1g
* latch, rail T: set by NT and CTRL low; pulled low by QF; reset low
xst0 eT NT VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xst1 QT CTRL eT VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xxt QT QF VSS VSS sg13_lv_nmos w={wx} l=0.13u ng=1
xrt QT RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xipt qbT QT VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xint qbT QT VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xkpt QT qbT VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknt QT qbT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* latch, rail F: set by NF and CTRL low; pulled low by QT; reset high
xsf0 eF NF VDD VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xsf1 QF CTRL eF VDD sg13_lv_pmos w={wset} l=0.13u ng=1
xxf QF QT VSS VSS sg13_lv_nmos w={wx} l=0.13u ng=1
xrf QF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xipf qbF QF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xinf qbF QF VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xkpf QF qbF VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknf QF qbF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_stage
