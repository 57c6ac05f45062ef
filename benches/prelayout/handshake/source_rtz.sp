* source_rtz.sp: an always-ready producer of latch 0 for a protocol whose latch returns to NULL
* A state machine (source.txt) presents token k until stage 1's DONE is high, then NULL until stage 1's
* CTRL or DONE is low, then token k + 1. It steps on every change of CTRL_1, DONE_1 and RSTB.
aadc [ctrl1 done1 rstb] [dc1 dd1 drstb] adcb
ainv drstb drst dinv
abc dc1 dc1d dbuf
abd dd1 dd1d dbuf
abr drstb drstbd dbuf
axc [dc1 dc1d] xc dxor
axd [dd1 dd1d] xd dxor
axr [drstb drstbd] xr dxor
aclk [xc xd xr] dclk dor
asrc [dc1 dd1] dclk drst [dqt0 dqf0] srcm
adac [dqt0 dqf0] [qt0 qf0] dacb
* the producer's precharge nodes, used by no stage of this family
vnt0 nt0 0 {vdd}
vnf0 nf0 0 {vdd}
