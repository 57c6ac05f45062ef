* sink_ref_stall.sp: a successor of stage 8 for the paper's coupling that never evaluates, for the capacity run
* It stands in for the ninth stage: its DONE stays low, its CTRL high and its nodes precharged.
vdone9 done9 0 0
vctrl9 ctrl9 0 {vdd}
vnt9 nt9 0 {vdd}
vnf9 nf9 0 {vdd}
vcb9 cb9 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
