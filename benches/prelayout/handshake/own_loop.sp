* own_loop.sp: one stage oscillating on its own completion, merged generalized C-element
* The runner (python3 -m absent_clock.handshake) writes kit.inc, corner.inc and measure.inc, and may
* override the .param values below (sizes and wiring).
* The N-block, keepers and latch loads are those of loop_stage.sp. The C-element's inner node X falls
* through series NMOS on both precharge nodes and rises through parallel PMOS on them, and CTRL is driven by
* an inverter. The first cut has the stack at twice async_c2_1's and the driver at sg13g2_inv_2's widths.
* DONE, the NAND of the precharge nodes, is kept as the stage's output and loaded like the loop bench's
* DONE (two C-element inputs).
* Wiring: cwin on each node inside the stage (X, its stack node, the precharge nodes, the keeper outputs
* and the foot), cwout on CTRL and DONE, which run to the neighbours.
* The data code is a deck parameter: code=1 evaluates NT, code=0 evaluates NF.
.param wxn=1.48u wxp=2.24u wdp=2.24u wdn=1.48u ndrv=2 wpre=0.84u wfoot=1.0u wpd=0.74u cwin=0 cwout=0
.include kit.inc
.include corner.inc

vvdd vdd 0 {vdd}
vvss vss 0 0
vdt dt 0 {vdd*code}
vdf df 0 {vdd*(1-code)}

* generalized C-element: X low when both precharge nodes are high, high when either is low
xxn1 x nt xm vss sg13_lv_nmos w={wxn} l=0.13u ng=1
xxn2 xm nf vss vss sg13_lv_nmos w={wxn} l=0.13u ng=1
xxp1 x nt vdd vdd sg13_lv_pmos w={wxp} l=0.13u ng=1
xxp2 x nf vdd vdd sg13_lv_pmos w={wxp} l=0.13u ng=1
xxkp x ctrl vdd vdd sg13_lv_pmos w=0.15u l=0.78u ng=1
xxkn x ctrl vss vss sg13_lv_nmos w=0.15u l=0.78u ng=1
* CTRL driver
xdp ctrl x vdd vdd sg13_lv_pmos w={wdp} l=0.13u ng={ndrv}
xdn ctrl x vss vss sg13_lv_nmos w={wdn} l=0.13u ng={ndrv}

* N-block: footed dual-rail buffer, precharged while CTRL is low
xpt nt ctrl vdd vdd sg13_lv_pmos w={wpre} l=0.13u ng=1
xpf nf ctrl vdd vdd sg13_lv_pmos w={wpre} l=0.13u ng=1
xnt nt dt foot vss sg13_lv_nmos w={wpd} l=0.13u ng=1
xnf nf df foot vss sg13_lv_nmos w={wpd} l=0.13u ng=1
xft foot ctrl vss vss sg13_lv_nmos w={wfoot} l=0.13u ng=1
xkpt kt nt vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xknt kt nt vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkt nt kt vdd vdd sg13_lv_pmos w=0.15u l=0.78u ng=1
xkpf kf nf vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xknf kf nf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xkf nf kf vdd vdd sg13_lv_pmos w=0.15u l=0.78u ng=1

* completion output and its load
xdone done nt nf vdd vss sg13g2_nand2_1
xdl1 vss done vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
xdl2 vdd done vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1

* P-latch load: a clocked pair a rail on CTRL, an input pair on each precharge node
xlcpt vdd ctrl vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xlcnt vss ctrl vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xlcpf vdd ctrl vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xlcnf vss ctrl vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xldpt vdd nt vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xldnt vss nt vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xldpf vdd nf vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xldnf vss nf vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* wiring
cwx x vss {cwin}
cwxm xm vss {cwin}
cwnt nt vss {cwin}
cwnf nf vss {cwin}
cwkt kt vss {cwin}
cwkf kf vss {cwin}
cwfoot foot vss {cwin}
cwctrl ctrl vss {cwout}
cwdone done vss {cwout}

.ic v(ctrl)=0 v(x)={vdd}
.include measure.inc
.end
