* nblock.sp: footed dual-rail DCVSL buffer N-block, keepers holding high and low
* Precharged while CTRL is low. A rail's node falls when CTRL is high and its input rail is high. An input
* may return to NULL while the stage still evaluates, so each node's keeper holds low as well as high.
* KT and KF are the keeper inverters' outputs, the inverse of the nodes.
.param wpre=0.84u wpd=0.74u wfoot=1.0u wkp=0.3u wkn=0.15u lkeep=0.78u
.subckt hs_nblock IT IF CTRL NT NF KT KF VDD VSS
* precharge
xpt NT CTRL VDD VDD sg13_lv_pmos w={wpre} l=0.13u ng=1
xpf NF CTRL VDD VDD sg13_lv_pmos w={wpre} l=0.13u ng=1
* pulldowns and foot
xnt NT IT foot VSS sg13_lv_nmos w={wpd} l=0.13u ng=1
xnf NF IF foot VSS sg13_lv_nmos w={wpd} l=0.13u ng=1
xft foot CTRL VSS VSS sg13_lv_nmos w={wfoot} l=0.13u ng=1
* keepers
xkpt KT NT VDD VDD sg13_lv_pmos w={wkp} l=0.13u ng=1
xknt KT NT VSS VSS sg13_lv_nmos w={wkn} l=0.13u ng=1
xkht NT KT VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xklt NT KT VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
xkpf KF NF VDD VDD sg13_lv_pmos w={wkp} l=0.13u ng=1
xknf KF NF VSS VSS sg13_lv_nmos w={wkn} l=0.13u ng=1
xkhf NF KF VDD VDD sg13_lv_pmos w=0.15u l={lkeep} ng=1
xklf NF KF VSS VSS sg13_lv_nmos w=0.15u l={lkeep} ng=1
.ends hs_nblock
