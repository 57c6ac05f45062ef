* sink_ref.sp: an always-ready successor of the ninth stage for the paper's coupling
* Its DONE is the inverse of stage 9's DONE: it evaluates when stage 9 has precharged and precharges when
* stage 9 has evaluated. It loads each rail of latch 9 with an N-block pulldown.
aadcs [done9] [dd9] adcb
ainvs dd9 dd10 dinv
adacs [dd10] [done10] dacb
vctrl10 ctrl10 0 {vdd}
vsnt snt 0 {vdd}
vsnf snf 0 {vdd}
vscb scb 0 0
xlt lt qt9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
