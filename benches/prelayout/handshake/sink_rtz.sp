* sink_rtz.sp: an always-ready consumer of latch 8 for a protocol whose latch returns to NULL
* Its CTRL is high, it evaluates as soon as the latch holds a valid code (its nodes SNT, SNF fall and its
* DONE rises), and it loads each rail with an N-block pulldown.
aadcs [qt8 qf8] [dq8t dq8f] adcb
aors [dq8t dq8f] dsd dor
ainvt dq8t dsnt dinv
ainvf dq8f dsnf dinv
adacs [dsd dsnt dsnf] [done9 snt snf] dacb
vctrl9 ctrl9 0 {vdd}
vscb scb 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
