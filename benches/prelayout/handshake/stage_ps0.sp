* stage_ps0.sp: Williams' PS0 stage, no latch: precharged while its consumer holds an evaluated token
* Ports: IT IF input rails; CTRL NT NF DONE QT QF CB own; CN DN CNT CNF CCB the consumer's CTRL, DONE,
* precharge nodes and inverse CTRL; PT PF the producer's precharge nodes (not used here).
* QT and QF, the inverse of the nodes, are the consumer's input rails. DONE is the NAND of the nodes, held
* high in reset. CTRL is the inverse of the consumer's DONE: the stage evaluates while its consumer is
* precharged and precharges while its consumer is evaluated. The stage's own completion is not in its loop.
* One relative-timing margin applies: the producer's rails return to NULL before the stage evaluates again.
* CB is not used by this protocol and is held low.
.param wdonep=2.24u wdonen=2.96u wdp=2.24u wdn=1.48u ndrv=1 wqop=1.12u wqon=0.74u
.subckt hs_stage IT IF CTRL NT NF DONE QT QF CB CN DN CNT CNF CCB PT PF RST RSTB VDD VSS
xnb IT IF CTRL NT NF KT KF VDD VSS hs_nblock
* outputs
xqpt QT NT VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnt QT NT VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xqpf QF NF VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnf QF NF VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
* completion, held high in reset
xdu1 DONE NT VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu2 DONE NF VDD VDD sg13_lv_pmos w={wdonep} l=0.13u ng=1
xdu3 DONE RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xdd1 DONE NT m1 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd2 m1 NF m2 VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
xdd3 m2 RSTB VSS VSS sg13_lv_nmos w={wdonen} l=0.13u ng=1
* CTRL: the inverse of the consumer's DONE
xcp CTRL DN VDD VDD sg13_lv_pmos w={wdp} l=0.13u ng={ndrv}
xcn CTRL DN VSS VSS sg13_lv_nmos w={wdn} l=0.13u ng={ndrv}
rcb CB VSS 1k
.ends hs_stage
