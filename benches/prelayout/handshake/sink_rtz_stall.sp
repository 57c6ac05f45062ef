* sink_rtz_stall.sp: a consumer of latch 8 that never takes a token, for the capacity run
* It stands in for the ninth stage: its CTRL is high, its nodes stay precharged and its DONE stays low.
vctrl9 ctrl9 0 {vdd}
vdone9 done9 0 0
vnt9 nt9 0 {vdd}
vnf9 nf9 0 {vdd}
vcb9 cb9 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
