* loop_fifo8.sp: the plan's 8-stage FIFO loop, pre-layout (architecture sections 1 and 7a), stages of
* loop_stage.sp. Stage i: CTRL_i = C(!DONE_{i-1}, DONE_{i+1}).
* Environments that never limit: the source is an always-ready predecessor, DONE_0 = DONE_1 at once (an
* ideal behavioural source); the sink is an always-ready successor, DONE_9 = !DONE_8 at once.
* The runner (python3 -m absent_clock.loop) writes, in place of each .include below:
*   kit.inc      the kit's MOS model library for the corner and sg13g2_stdcell.spice (absolute paths)
*   corner.inc   .temp and .param vdd of the corner
*   cells.inc    async_c2_1 from cells/async_c2_1.sp and loop_cel (variant inv or fold)
*   stage.inc    loop_stage.sp
*   start.inc    the defined start: .ic on every CTRL and C-element stack node (odd stages evaluate)
*   measure.inc  .tran and one .meas per threshold crossing counted (name ev_NODE_r|f_K)
.include kit.inc
.include corner.inc
.include cells.inc
.include stage.inc

vvdd vdd 0 {vdd}
vvss vss 0 0
bsrc done0 0 v = v(done1)
bsnk done9 0 v = {vdd} - v(done8)

xs1 done0 done2 ctrl1 done1 vdd vss vdd vss loop_stage
xs2 done1 done3 ctrl2 done2 vdd vss vdd vss loop_stage
xs3 done2 done4 ctrl3 done3 vdd vss vdd vss loop_stage
xs4 done3 done5 ctrl4 done4 vdd vss vdd vss loop_stage
xs5 done4 done6 ctrl5 done5 vdd vss vdd vss loop_stage
xs6 done5 done7 ctrl6 done6 vdd vss vdd vss loop_stage
xs7 done6 done8 ctrl7 done7 vdd vss vdd vss loop_stage
xs8 done7 done9 ctrl8 done8 vdd vss vdd vss loop_stage

.include start.inc
.include measure.inc
.end
