* fifo8.sp: 8-stage FIFO of one handshake candidate, pre-layout
* The runner (python3 -m absent_clock.handshake) writes each part: kit (the kit's models and cells),
* corner (.temp, vdd, the mismatch seed), nblock and stage (the candidate's circuits, with their inner
* wiring), wires (wiring on the nets between stages), source and sink (the environment), consumer (a ninth
* and a tenth stage of the candidate's circuit, which consume latch 8, or none in the capacity run), start
* (reset and power-up states) and measure. The source reads its state table from source.txt. The sink comes
* before the stages and the ninth and tenth stages after them, so that a mismatch seed draws the same values
* for stages 1 to 8 with and without them.
.include kit.inc
.include corner.inc
.include nblock.inc
.include stage.inc

vvdd vdd 0 {vdd}
vvss vss 0 0

* digital models of the environment, thresholds at vdd/2, 20 ps edges
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.model dbuf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dxor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model dor d_or(rise_delay=1e-12 fall_delay=1e-12)
.model srcm d_state(clk_delay=1e-12 reset_delay=1e-12 state_file="source.txt" reset_state=0)

.include source.inc
.include sink.inc

* stage i: IT IF CTRL NT NF DONE QT QF CB, then the consumer's CTRL DONE NT NF CB, then the producer's NT NF
xs1 qt0 qf0 ctrl1 nt1 nf1 done1 qt1 qf1 cb1 ctrl2 done2 nt2 nf2 cb2 nt0 nf0 rst rstb vdd vss hs_stage
xs2 qt1 qf1 ctrl2 nt2 nf2 done2 qt2 qf2 cb2 ctrl3 done3 nt3 nf3 cb3 nt1 nf1 rst rstb vdd vss hs_stage
xs3 qt2 qf2 ctrl3 nt3 nf3 done3 qt3 qf3 cb3 ctrl4 done4 nt4 nf4 cb4 nt2 nf2 rst rstb vdd vss hs_stage
xs4 qt3 qf3 ctrl4 nt4 nf4 done4 qt4 qf4 cb4 ctrl5 done5 nt5 nf5 cb5 nt3 nf3 rst rstb vdd vss hs_stage
xs5 qt4 qf4 ctrl5 nt5 nf5 done5 qt5 qf5 cb5 ctrl6 done6 nt6 nf6 cb6 nt4 nf4 rst rstb vdd vss hs_stage
xs6 qt5 qf5 ctrl6 nt6 nf6 done6 qt6 qf6 cb6 ctrl7 done7 nt7 nf7 cb7 nt5 nf5 rst rstb vdd vss hs_stage
xs7 qt6 qf6 ctrl7 nt7 nf7 done7 qt7 qf7 cb7 ctrl8 done8 nt8 nf8 cb8 nt6 nf6 rst rstb vdd vss hs_stage
xs8 qt7 qf7 ctrl8 nt8 nf8 done8 qt8 qf8 cb8 ctrl9 done9 nt9 nf9 cb9 nt7 nf7 rst rstb vdd vss hs_stage
.include consumer.inc
.include wires.inc

.include start.inc
.include measure.inc
.end
