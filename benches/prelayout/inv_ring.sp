* inv_ring.sp: 11 sg13g2_inv_1 of the kit's transistor netlist in a ring, each loaded by the next one only
* (fan-out 1). One level's delay is the ring's period over 22 (every inverter switches twice a period): the
* floor of a gate level in the loop budget (a C-element stack, a NAND or a footed N-block with a fan-out of
* one or more is no faster than an inverter driving one inverter).
* The runner (python3 -m absent_clock.loop) writes kit.inc, corner.inc and measure.inc (.tran and the rises
* of n1, ev_n1_r_K).
.include kit.inc
.include corner.inc

vvdd vdd 0 {vdd}
vvss vss 0 0
x1 n2 n1 vdd vss sg13g2_inv_1
x2 n3 n2 vdd vss sg13g2_inv_1
x3 n4 n3 vdd vss sg13g2_inv_1
x4 n5 n4 vdd vss sg13g2_inv_1
x5 n6 n5 vdd vss sg13g2_inv_1
x6 n7 n6 vdd vss sg13g2_inv_1
x7 n8 n7 vdd vss sg13g2_inv_1
x8 n9 n8 vdd vss sg13g2_inv_1
x9 n10 n9 vdd vss sg13g2_inv_1
x10 n11 n10 vdd vss sg13g2_inv_1
x11 n1 n11 vdd vss sg13g2_inv_1
.ic v(n1)=0 v(n2)={vdd}

.include measure.inc
.end
