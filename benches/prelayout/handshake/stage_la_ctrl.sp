* stage_la_ctrl.sp: lookahead stage, no latch: evaluates again once its consumer's CTRL has fallen
* Ports: IT IF input rails; CTRL NT NF DONE QT QF CB own; CN DN CNT CNF CCB the consumer's CTRL, DONE,
* precharge nodes and inverse CTRL; PT PF the producer's precharge nodes (not used here).
* QT and QF, the inverse of the nodes, are the consumer's input rails; DONE, the NAND of the nodes, goes to
* the producer of stage 1 only. CTRL is the inverse of X, a generalized C-element at the sized own loop's
* widths. X falls (CTRL rises, evaluate) when both nodes are high and the consumer is precharged or its
* CTRL is low (CCB high): the lookahead, after Singh and Nowick, which lets the stage evaluate its next
* token while the consumer precharges. X rises (CTRL falls, precharge) when a node is low, a consumer node
* is low and the consumer's CTRL is high: the consumer has evaluated this token. Reset precharges the
* nodes through their own PMOS while the source holds NULL. Two relative-timing margins apply: the
* producer's rails return to NULL before the stage evaluates again, and the stage's CTRL falls before its
* consumer's CTRL does.
.param wxn=2.89u wxp=3.5u wxcn=1.04u wxcp=1.68u wdp=5.47u wdn=4.51u ndrv=2 wcbp=1.12u wcbn=0.74u
.param wdonep=0.84u wdonen=1.04u wqop=1.12u wqon=0.74u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
xrt NT RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xrf NF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* outputs
xqpt QT NT VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnt QT NT VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xqpf QF NF VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnf QF NF VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
* completion, to the source only
xdu1 DONE NT VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu2 DONE NF VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdd1 DONE NT m1 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd2 m1 NF VSS VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
* X falls: NT, NF high, then the consumer precharged (CNT, CNF high) or its CTRL low (CCB high)
xxn1 X NT xm1 VSS sg13_lv_nmos w={wxn} l=0.13u ng=1
xxn2 xm1 NF xm2 VSS sg13_lv_nmos w={wxn} l=0.13u ng=1
xxn3 xm2 CNT xm3 VSS sg13_lv_nmos w={wxcn} l=0.13u ng=1
xxn4 xm3 CNF VSS VSS sg13_lv_nmos w={wxcn} l=0.13u ng=1
xxn5 xm2 CCB VSS VSS sg13_lv_nmos w={wxn} l=0.13u ng=1
* X rises: the consumer's CTRL high (CCB low), a node low, a consumer node low
xxp1 xp1 CCB VDD VDD sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp2 xp2 NT xp1 VDD sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp3 xp2 NF xp1 VDD sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp4 X CNT xp2 VDD sg13_lv_pmos w={wxcp} l=0.13u ng=1
xxp5 X CNF xp2 VDD sg13_lv_pmos w={wxcp} l=0.13u ng=1
xxkp X CTRL VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xxkn X CTRL VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* CTRL driver and CB, the inverse of CTRL, read by the producer
xdp CTRL X VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng={ndrv}
xdn CTRL X VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng={ndrv}
xbp CB CTRL VDD VDD sg13_lv_pmos w={wcbp} l=0.13u ng=1
xbn CB CTRL VSS VSS sg13_lv_nmos w={wcbn} l=0.13u ng=1
.ends hs_stage
