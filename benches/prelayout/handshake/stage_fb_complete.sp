* stage_fb_complete.sp: full-buffer stage whose latch is in its completion: CTRL falls once the latch holds
* Ports: IT IF input latch rails; CTRL NT NF DONE QT QF CB own; CN DN CNT CNF CCB the consumer's CTRL,
* DONE, precharge nodes and inverse CTRL; PT PF the producer's precharge nodes (not used here).
* The latch stores each rail active-low on sT and sF, and QT, QF (their inverse) are the consumer's input
* rails. A rail is set through NMOS on the node's inverter (KT, full size) once the consumer is precharged
* (CNT and CNF high), and cleared through PMOS once the consumer has evaluated (CNT or CNF low) while the
* node is precharged (KT low), so that set and clear never overlap. CTRL is the inverse of X, a
* generalized C-element at the sized own loop's widths: X falls (CTRL rises, evaluate) when both nodes are
* high and the latch is empty, and rises (CTRL falls, precharge) when a node is low and the latch holds a
* rail. The precharge cannot race the set, because it starts only once the latch has stored. DONE, the NAND
* of the nodes, goes to the producer of stage 1 only. Reset empties the latch and precharges the nodes.
* CB is not used by this protocol and is held low.
.param wxn=2.89u wxp=3.5u wxsn=1.48u wxsp=1.75u wdp=5.47u wdn=4.51u ndrv=2
.param wdonep=0.84u wdonen=1.04u wsetn=1.48u wclrp=1.68u wqop=1.12u wqon=0.74u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
xrt NT RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xrf NF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* completion, to the source only
xdu1 DONE NT VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu2 DONE NF VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdd1 DONE NT m1 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd2 m1 NF VSS VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
* X falls: NT, NF high and the latch empty (sT, sF high)
xxn1 X NT xm1 VSS sg13_lv_nmos w={wxn} l=0.13u ng=1
xxn2 xm1 NF xm2 VSS sg13_lv_nmos w={wxn} l=0.13u ng=1
xxn3 xm2 sT xm3 VSS sg13_lv_nmos w={wxsn} l=0.13u ng=1
xxn4 xm3 sF VSS VSS sg13_lv_nmos w={wxsn} l=0.13u ng=1
* X rises: a node low and a rail held (sT or sF low)
xxp1 xp1 NT VDD VDD sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp2 xp1 NF VDD VDD sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp3 X sT xp1 VDD sg13_lv_pmos w={wxsp} l=0.13u ng=1
xxp4 X sF xp1 VDD sg13_lv_pmos w={wxsp} l=0.13u ng=1
xxkp X CTRL VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xxkn X CTRL VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* CTRL driver
xdp CTRL X VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng={ndrv}
xdn CTRL X VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng={ndrv}
rcb CB VSS 1k
* latch, rail T
xst0 sT KT eT1 VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xst1 eT1 CNT eT2 VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xst2 eT2 CNF VSS VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xct0 wT KT VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xct1 sT CNT wT VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xct2 sT CNF wT VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xrst sT RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqpt QT sT VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnt QT sT VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xkpt sT QT VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknt sT QT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* latch, rail F
xsf0 sF KF eF1 VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xsf1 eF1 CNT eF2 VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xsf2 eF2 CNF VSS VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xcf0 wF KF VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xcf1 sF CNT wF VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xcf2 sF CNF wF VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xrsf sF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqpf QF sF VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnf QF sF VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xkpf sF QF VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknf sF QF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_stage
