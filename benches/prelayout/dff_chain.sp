* dff_chain.sp: the clocked baseline of architecture section 7a, pre-layout, from the kit's transistor
* netlist (sg13g2_stdcell.spice): 8 sg13g2_dfrbp_1 in a shift chain, clock through one sg13g2_buf_4, data
* in through sg13g2_buf_1, the chain's end loaded by a ninth sg13g2_dfrbp_1 (its D pin only).
* The runner (python3 -m absent_clock.loop dff) writes into the run folder, next to this deck:
*   kit.inc       the kit's model library for the corner and the .include of sg13g2_stdcell.spice
*                 (absolute paths under $PDK_ROOT/ihp-sg13g2)
*   corner.inc    .temp and .param vdd of the corner
*   stimulus.inc  .param per (the clock period), the fixed-seed data pattern as the PWL source vdin,
*                 .param tstop and one .meas per bit at the chain's end (q8_J = v(q8) just before the
*                 clock edge J+8, bit J entered before edge J)
* A period works when every q8_J is on the side of vdd/2 of its bit.
.include kit.inc
.include corner.inc
.include stimulus.inc

.param tclk0=1n tedge=20p
vvdd vdd 0 {vdd}
vvss vss 0 0
* reset held low until 0.5 ns, released before the first clock edge (at tclk0)
vrst rst_b 0 pwl(0 0 0.5n 0 0.52n {vdd})
* clock: rising edges (50 %) at tclk0 + (J-1)*per + tedge/2, J = 1, 2, ...
vclk clk_in 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {per/2-tedge} {per})
xclkbuf clk clk_in vdd vss sg13g2_buf_4
xdinbuf d1 din vdd vss sg13g2_buf_1

x1 q1 q1_n clk d1 rst_b vdd vss sg13g2_dfrbp_1
x2 q2 q2_n clk q1 rst_b vdd vss sg13g2_dfrbp_1
x3 q3 q3_n clk q2 rst_b vdd vss sg13g2_dfrbp_1
x4 q4 q4_n clk q3 rst_b vdd vss sg13g2_dfrbp_1
x5 q5 q5_n clk q4 rst_b vdd vss sg13g2_dfrbp_1
x6 q6 q6_n clk q5 rst_b vdd vss sg13g2_dfrbp_1
x7 q7 q7_n clk q6 rst_b vdd vss sg13g2_dfrbp_1
x8 q8 q8_n clk q7 rst_b vdd vss sg13g2_dfrbp_1
* load on the chain's end: a ninth flop, its Q unused
x9 q9 q9_n clk q8 rst_b vdd vss sg13g2_dfrbp_1

.tran 1p {tstop} 0 5p
.end
