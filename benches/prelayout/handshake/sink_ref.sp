* sink_ref.sp: an always-ready successor for the paper's coupling
* Its DONE is the inverse of stage 8's DONE: it evaluates when stage 8 has precharged and precharges when
* stage 8 has evaluated. It loads each rail of latch 8 with an N-block pulldown.
aadcs [done8] [dd8] adcb
ainvs dd8 dd9 dinv
adacs [dd9] [done9] dacb
vctrl9 ctrl9 0 {vdd}
vsnt snt 0 {vdd}
vsnf snf 0 {vdd}
vscb scb 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
