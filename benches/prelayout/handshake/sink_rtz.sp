* sink_rtz.sp: an always-ready consumer of latch 9 for a protocol whose latch returns to NULL
* Its CTRL is high, it evaluates as soon as the latch holds a valid code (its nodes SNT, SNF fall and its
* DONE rises), and it loads each rail with an N-block pulldown. It takes a rail as high once the rail has
* passed 0.9 vdd and as low again only once the rail has fallen below 0.1 vdd (hysteresis), so that its DONE
* stays high until the latch reads NULL, as a stage's DONE stays high until the stage precharges.
.model hys hyst(in_low={0.495*vdd} in_high={0.505*vdd} hyst={0.395*vdd} out_lower_limit=0 out_upper_limit={vdd}
+ input_domain=0.001 fraction=TRUE)
ahyt qt9 hqt9 hys
ahyf qf9 hqf9 hys
aadcs [hqt9 hqf9] [dq9t dq9f] adcb
aors [dq9t dq9f] dsd dor
ainvt dq9t dsnt dinv
ainvf dq9f dsnf dinv
adacs [dsd dsnt dsnf] [done10 snt snf] dacb
vctrl10 ctrl10 0 {vdd}
vscb scb 0 0
xlt lt qt9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf9 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
