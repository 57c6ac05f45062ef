* stage_fb_nodes.sp: full-buffer stage, active-low latch, cleared by the consumer's nodes
* Ports: IT IF input latch rails; CTRL NT NF DONE QT QF CB own; CN DN CNT CNF CCB the consumer's CTRL,
* DONE, precharge nodes and inverse CTRL; PT PF and CN, CCB are not used here.
* As stage_fb_look.sp, but the latch is cleared while one of the consumer's precharge nodes is low, and G
* is high when the latch is empty and the consumer's DONE is low (it holds no evaluated token).
.param wdonep=1.12u wdonen=1.48u wcp=2.24u wcn=2.96u wgp=0.84u wgn=0.42u wcbp=1.12u wcbn=0.74u
.param wsetn=0.74u wclrp=0.42u wqop=1.12u wqon=0.74u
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
* CB: inverse CTRL, the latch's capture clock and the gate of CTRL's keeper
xbp CB CTRL VDD VDD sg13_lv_pmos w={wcbp} l=0.13u ng=1
xbn CB CTRL VSS VSS sg13_lv_nmos w={wcbn} l=0.13u ng=1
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
xst0 sT CB eT VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xst1 eT KT VSS VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xct1 sT CNT VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xct2 sT CNF VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xrt sT RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqpt QT sT VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnt QT sT VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xkpt sT QT VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknt sT QT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
* latch, rail F
xsf0 sF CB eF VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xsf1 eF KF VSS VSS sg13_lv_nmos w={wsetn} l=0.13u ng=1
xcf1 sF CNT VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xcf2 sF CNF VDD VDD sg13_lv_pmos w={wclrp} l=0.13u ng=1
xrf sF RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xqpf QF sF VDD VDD sg13_lv_pmos w={wqop} l=0.13u ng=1
xqnf QF sF VSS VSS sg13_lv_nmos w={wqon} l=0.13u ng=1
xkpf sF QF VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xknf sF QF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_stage
