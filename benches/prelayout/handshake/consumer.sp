* consumer.sp: a ninth and a tenth stage of the candidate's own circuit, after latch 8
* Latch 8 is judged against the ninth stage as every other latch is against its stage. The tenth stage is
* the ninth's consumer, so that the ninth stage precharges and evaluates again as a stage of the FIFO does
* where its control looks at the stage after its consumer (PS0 and LP3/1 take a stage's precharge from its
* consumer's completion). The sink reads latch 10. Both stages have a supply of their own, so that the
* supply energy the runner reports is that of stages 1 to 8.
vvdd9 vdd9 0 {vdd}
xs9 qt8 qf8 ctrl9 nt9 nf9 done9 qt9 qf9 cb9 ctrl10 done10 nt10 nf10 cb10 nt8 nf8 rst rstb vdd9 vss hs_stage
xs10 qt9 qf9 ctrl10 nt10 nf10 done10 qt10 qf10 cb10 ctrl11 done11 snt snf scb nt9 nf9 rst rstb vdd9 vss hs_stage
