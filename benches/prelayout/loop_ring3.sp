* loop_ring3.sp: three stages of loop_stage.sp closed in a ring, stage i: CTRL_i = C(!DONE_{i-1},
* DONE_{i+1}), indices mod 3; no environment. The shortest ring the plan's protocol keeps alive; the
* short run of tests/test_loop.py. The runner fills the same .include lines as in loop_fifo8.sp.
.include kit.inc
.include corner.inc
.include cells.inc
.include stage.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

xs1 done3 done2 ctrl1 done1 vdd vss vdd vss loop_stage
xs2 done1 done3 ctrl2 done2 vdd vss vdd vss loop_stage
xs3 done2 done1 ctrl3 done3 vdd vss vdd vss loop_stage

.include start.inc
.include measure.inc
.end
