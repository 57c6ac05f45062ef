* sink_ref_stall.sp: a successor for the paper's coupling that never evaluates, for the capacity run
vdone9 done9 0 0
vctrl9 ctrl9 0 {vdd}
vsnt snt 0 {vdd}
vsnf snf 0 {vdd}
vscb scb 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
