* sink_ref.sp: an always-ready successor of the tenth stage for the paper's coupling
* Its DONE is the inverse of stage 10's DONE: it evaluates when stage 10 has precharged and precharges when
* stage 10 has evaluated. It loads each rail of latch 10 with an N-block pulldown.
aadcs [done10] [dd10] adcb
ainvs dd10 dd11 dinv
adacs [dd11] [done11] dacb
vctrl11 ctrl11 0 {vdd}
vsnt snt 0 {vdd}
vsnf snf 0 {vdd}
vscb scb 0 0
xlt lt qt10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
