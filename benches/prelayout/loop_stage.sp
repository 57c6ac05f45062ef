* loop_stage.sp: one stage of the plan's pipeline loop, pre-layout (architecture section 1, Polarity and
* Loop budget): CTRL = C(!DPREV, DNEXT), a footed dual-rail DCVSL buffer N-block precharged on CTRL low,
* completion DONE = NAND of the two precharge nodes, and the P-latch's input and clock gates as load.
* loop_cel (the C-element with its inverted input DP) is written by the runner (python3 -m absent_clock.loop)
* from cells/async_c2_1.sp: "inv" = sg13g2_inv_1 on DP, then async_c2_1 (A = the inverter's output);
* "fold" = async_c2_1 with its two A devices swapped (NMOS A at VDD, PMOS A at VSS), DP on A.
* First-cut sizes, L = 0.13 um unless given:
*   precharge PMOS 0.84 um (one a node, gate CTRL); pulldowns 0.74 um (gates DT, DF); foot 1.0 um (CTRL)
*   keepers: PMOS 0.15 um / 0.78 um (L six times the minimum) a node, gate from a 0.30 / 0.15 um inverter
*   of the node; completion: the kit's sg13g2_nand2_1 (A = nt, B = nf)
*   P-latch load (its gate capacitance, no latch function): on CTRL a PMOS and an NMOS of 0.42 um a rail
*   (the clocked pair of a TSPC latch stage), on each precharge node a PMOS and an NMOS of 0.42 um (the
*   latch's input pair); each load device has drain, source and bulk on its own rail.
* The data inputs DT, DF are tied by the deck to a valid code, so the N-block evaluates as soon as CTRL
* rises (the plan's "at this point the input data is guaranteed to be ready"); the buffer's two trees are
* alike, so the code chosen does not change the loop's timing.
.subckt loop_stage DPREV DNEXT CTRL DONE DT DF VDD VSS
xc DPREV DNEXT CTRL VDD VSS loop_cel
* N-block
xpt nt CTRL VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
xpf nf CTRL VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
xnt nt DT foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xnf nf DF foot VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xft foot CTRL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* keepers
xkpt kt nt VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xknt kt nt VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkt nt kt VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1
xkpf kf nf VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xknf kf nf VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xkf nf kf VDD VDD sg13_lv_pmos w=0.15u l=0.78u ng=1
* completion
xdone DONE nt nf VDD VSS sg13g2_nand2_1
* P-latch load
xlcpt VDD CTRL VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
xlcnt VSS CTRL VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xlcpf VDD CTRL VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
xlcnf VSS CTRL VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xldpt VDD nt VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
xldnt VSS nt VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
xldpf VDD nf VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
xldnf VSS nf VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends loop_stage
