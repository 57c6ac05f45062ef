* source_ref.sp: an always-ready producer for the paper's coupling
* A state machine (source.txt) evaluates token k + 1 (one of NT0, NF0 low) while stage 1's DONE is high,
* and moves it into latch 0 and precharges when DONE_1 falls. It steps on every change of DONE_1 and RSTB.
aadc [done1 rstb] [dd1 drstb] adcb
ainv drstb drst dinv
abd dd1 dd1d dbuf
abr drstb drstbd dbuf
axd [dd1 dd1d] xd dxor
axr [drstb drstbd] xr dxor
aclk [xd xr] dclk dor
asrc [dd1] dclk drst [dnt0 dnf0 dqt0 dqf0] srcm
adac [dnt0 dnf0 dqt0 dqf0] [nt0 nf0 qt0 qf0] dacb
