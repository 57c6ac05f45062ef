* sink_rtz.sp: an always-ready consumer of latch 8 for a protocol whose latch returns to NULL
* Its CTRL is high, it evaluates as soon as the latch holds a valid code (its nodes SNT, SNF fall and its
* DONE rises), and it loads each rail with an N-block pulldown. It takes a rail as high once the rail has
* passed 0.9 vdd and as low again once it has fallen below vdd/2 (hysteresis): a consumer that evaluated at
* vdd/2 would clear the latch 21 ps later, before its output has settled and sooner than any stage evaluates.
.model hys hyst(in_low={0.695*vdd} in_high={0.705*vdd} hyst={0.2*vdd} out_lower_limit=0 out_upper_limit={vdd}
+ input_domain=0.001 fraction=TRUE)
ahyt qt8 hqt8 hys
ahyf qf8 hqf8 hys
aadcs [hqt8 hqf8] [dq8t dq8f] adcb
aors [dq8t dq8f] dsd dor
ainvt dq8t dsnt dinv
ainvf dq8f dsnf dinv
adacs [dsd dsnt dsnf] [done9 snt snf] dacb
vctrl9 ctrl9 0 {vdd}
vscb scb 0 0
xlt lt qt8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xlf lf qf8 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
