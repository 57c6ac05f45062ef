* consumer.sp: a ninth stage of the candidate's own circuit, the consumer of latch 8
* Latch 8 is judged against it as every other latch is against its stage. The sink reads latch 9. The
* stage has a supply of its own, so that the supply energy the runner reports is that of stages 1 to 8.
vvdd9 vdd9 0 {vdd}
xs9 qt8 qf8 ctrl9 nt9 nf9 done9 qt9 qf9 cb9 ctrl10 done10 snt snf scb nt8 nf8 rst rstb vdd9 vss hs_stage
