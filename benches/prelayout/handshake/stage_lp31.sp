* stage_lp31.sp: Singh and Nowick's LP3/1 stage, no latch: precharged by its consumer's completion,
* evaluating again once its consumer is told to precharge
* Ports: IT IF input rails; CTRL NT NF DONE QT QF CB own; CN DN CNT CNF CCB the consumer's CTRL, DONE,
* precharge nodes and inverse CTRL; PT PF the producer's precharge nodes (not used here).
* QT and QF, the inverse of the nodes, are the consumer's input rails. DONE is the NAND of the nodes.
* CTRL = NAND(DN, CN): the stage precharges while its consumer is evaluated and in evaluate, and evaluates
* while its consumer is precharged or its consumer's CTRL is low. In this family the consumer's CTRL falls
* when the stage after it has evaluated, which is LP3/1's lookahead on the completion two stages on. The
* stage's own completion is not in its loop. Reset precharges the nodes through their own PMOS while the
* source holds NULL. Two relative-timing margins apply: the stage precharges before its consumer's CTRL
* falls and ends the precharge (H2's level at the CTRL rise), and the producer's rails return to NULL before
* the stage evaluates again. CB is not used by this protocol and is held low.
.param wdonep=2.24u wdonen=2.96u wcp=2.24u wcn=2.96u ndrv=2 wqop=1.12u wqon=0.74u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
xrt NT RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xrf NF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* outputs
xqpt QT NT VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnt QT NT VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xqpf QF NF VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnf QF NF VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
* completion
xdu1 DONE NT VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu2 DONE NF VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdd1 DONE NT m1 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd2 m1 NF VSS VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
* CTRL = NAND(DN, CN)
xcp1 CTRL DN VDD VDD sg13_lv_pmos w={wcp} l=0.13u ng={ndrv}
xcp2 CTRL CN VDD VDD sg13_lv_pmos w={wcp} l=0.13u ng={ndrv}
xcn1 CTRL DN m3 VSS sg13_lv_nmos w={wcn} l=0.13u ng={ndrv}
xcn2 m3 CN VSS VSS sg13_lv_nmos w={wcn} l=0.13u ng={ndrv}
rcb CB VSS 1k
.ends hs_stage
