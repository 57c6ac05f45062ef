* sink_rtz_stall.sp: a consumer of latch 8 that never takes a token, for the capacity run
* Its CTRL is high, its nodes stay precharged and its DONE stays low.
vctrl9 ctrl9 0 {vdd}
vdone9 done9 0 0
vsnt snt 0 {vdd}
vsnf snf 0 {vdd}
vscb scb 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
