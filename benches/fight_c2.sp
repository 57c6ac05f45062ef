fight_c2: C-element keeper fight (stack against the long-L keeper) and delay at a steep last input
* The deck of signoff's benches fight_c2_1 and fight_c2_2: `python3 -m absent_clock.fight --signoff --cell CELL`
* puts CELL in the Xdut line and includes signoff's header (models, mismatch sample, temperature, {vdd}) and
* the cell's extracted netlist. The pre-layout runner (python3 -m absent_clock.fight) adds the same from
* cells/CELL.sp.
*
* The cell powers up anywhere: A and B are both low for 2 ns first (Q = 0), and every figure is measured
* after that. Each fight starts from a state the keeper alone holds (A != B, X floats without it), then the
* last input ramps over 10 ns and the figure is the share of the swing that input has travelled when X
* crosses vdd/2. A figure near 1 would mean the stack needs the full input swing to win; no crossing at all
* fails the measurement, and so the run. Near the flip the net current into X is small, so X lags the static
* flip: at fs 25 C the figure lies 0.057 (X falling) and 0.040 (X rising) above a DC sweep of the same input
* (tests/test_fight.py): the figure overstates the static fight, on the safe side of the bound.
* Only the last input ramps: with both inputs ramping, the opposite half of the stack also holds X and the
* crossing is the gate's own switching threshold, not the keeper's fight.
*
*   t (ns)   A            B            state held          figure
*   0-2      0            0            Q = 0               (set-up)
*   2        0            rise         X high, keeper P
*   5-15     ramp up      1                                fight_xf_a: A at X falling
*   17       1            fall         X low, keeper N
*   20-30    ramp down    0                                fight_xr_a: A at X rising
*   32       rise         0            X high, keeper P
*   35-45    1            ramp up                          fight_xf_b: B at X falling
*   47       fall         1            X low, keeper N
*   50-60    0            ramp down                        fight_xr_b: B at X rising
*   62, 64   rise         rise (last)                      tpd_qr_b: B 50% to Q 50%, Q rising
*   66, 68   fall         fall (last)                      tpd_qf_b
*   70, 72   rise (last)  rise                             tpd_qr_a
*   74, 76   fall (last)  fall                             tpd_qf_a
* tpd_x*: the same edges from the input's 50% to X's 50% (the stack's share of the delay).
* fight_worst: the greatest of the four.
* hold_x_frac: X's distance from the rail it must leave, 0.1 ns before each fight starts, least of the
* four, as a share of vdd (the keeper alone holds X there).
*
* Q drives one inverter of the kit's inv_1 size (the lightest load the stage loop puts on a C-element);
* the pre-layout runner's --load N sets its m. Input edges: 20 ps from rail to rail.
* X is the cell's inner net (cells/async_c2_1.sp): an extracted netlist must keep that name (a label on X).

Xdut A B Q VDD VSS async_c2_1
XLP Y Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XLN Y Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 5n 0 15n {vdd} 20n {vdd} 30n 0 32n 0 32.02n {vdd} 47n {vdd} 47.02n 0
+ 62n 0 62.02n {vdd} 66n {vdd} 66.02n 0 72n 0 72.02n {vdd} 76n {vdd} 76.02n 0)
VB B 0 PWL(0 0 2n 0 2.02n {vdd} 17n {vdd} 17.02n 0 35n 0 45n {vdd} 50n {vdd} 60n 0
+ 64n 0 64.02n {vdd} 68n {vdd} 68.02n 0 70n 0 70.02n {vdd} 74n {vdd} 74.02n 0)

.tran 10p 80n

.meas tran hold_xh_a FIND v(xdut.X) AT=4.9n
.meas tran hold_xl_a FIND v(xdut.X) AT=19.9n
.meas tran hold_xh_b FIND v(xdut.X) AT=34.9n
.meas tran hold_xl_b FIND v(xdut.X) AT=49.9n
.meas tran hold_x_frac PARAM='min(min(hold_xh_a, hold_xh_b), vdd - max(hold_xl_a, hold_xl_b))/vdd'

.meas tran vin_xf_a FIND v(A) WHEN v(xdut.X)='vdd/2' FALL=1 TD=5n
.meas tran vin_xr_a FIND v(A) WHEN v(xdut.X)='vdd/2' RISE=1 TD=20n
.meas tran vin_xf_b FIND v(B) WHEN v(xdut.X)='vdd/2' FALL=1 TD=35n
.meas tran vin_xr_b FIND v(B) WHEN v(xdut.X)='vdd/2' RISE=1 TD=50n
.meas tran fight_xf_a PARAM='vin_xf_a/vdd'
.meas tran fight_xr_a PARAM='(vdd - vin_xr_a)/vdd'
.meas tran fight_xf_b PARAM='vin_xf_b/vdd'
.meas tran fight_xr_b PARAM='(vdd - vin_xr_b)/vdd'
.meas tran fight_worst PARAM='max(max(fight_xf_a, fight_xf_b), max(fight_xr_a, fight_xr_b))'

.meas tran tpd_qr_b TRIG v(B) VAL='vdd/2' RISE=1 TD=63n TARG v(Q) VAL='vdd/2' RISE=1 TD=63n
.meas tran tpd_qf_b TRIG v(B) VAL='vdd/2' FALL=1 TD=67n TARG v(Q) VAL='vdd/2' FALL=1 TD=67n
.meas tran tpd_qr_a TRIG v(A) VAL='vdd/2' RISE=1 TD=71n TARG v(Q) VAL='vdd/2' RISE=1 TD=71n
.meas tran tpd_qf_a TRIG v(A) VAL='vdd/2' FALL=1 TD=75n TARG v(Q) VAL='vdd/2' FALL=1 TD=75n
.meas tran tpd_xf_b TRIG v(B) VAL='vdd/2' RISE=1 TD=63n TARG v(xdut.X) VAL='vdd/2' FALL=1 TD=63n
.meas tran tpd_xr_b TRIG v(B) VAL='vdd/2' FALL=1 TD=67n TARG v(xdut.X) VAL='vdd/2' RISE=1 TD=67n
.meas tran tpd_xf_a TRIG v(A) VAL='vdd/2' RISE=1 TD=71n TARG v(xdut.X) VAL='vdd/2' FALL=1 TD=71n
.meas tran tpd_xr_a TRIG v(A) VAL='vdd/2' FALL=1 TD=75n TARG v(xdut.X) VAL='vdd/2' RISE=1 TD=75n

.end
