* sink_rtz.sp: an always-ready consumer of latch 10 for a protocol whose latch returns to NULL
* Its CTRL is high, it evaluates as soon as the latch holds a valid code (its nodes SNT, SNF fall and its
* DONE rises), and it loads each rail with an N-block pulldown. It takes a rail as high once the rail has
* passed 0.9 vdd and as low again only once the rail has fallen below 0.1 vdd (hysteresis), so that its DONE
* stays high until the latch reads NULL, as a stage's DONE stays high until the stage precharges.
.model hys hyst(in_low={0.495*vdd} in_high={0.505*vdd} hyst={0.395*vdd} out_lower_limit=0 out_upper_limit={vdd}
+ input_domain=0.001 fraction=TRUE)
ahyt qt10 hqt10 hys
ahyf qf10 hqf10 hys
aadcs [hqt10 hqf10] [dq10t dq10f] adcb
aors [dq10t dq10f] dsd dor
ainvt dq10t dsnt dinv
ainvf dq10f dsnf dinv
adacs [dsd dsnt dsnf] [done11 snt snf] dacb
vctrl11 ctrl11 0 {vdd}
vscb scb 0 0
xlt lt qt10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf10 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
