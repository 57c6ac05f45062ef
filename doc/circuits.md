# The stage study

The circuits of absent-clock, the choices behind their sizes, and the runs that give each figure.
Plan: the project's architecture, sections 1 and 7a; the stage of *Dynamic CMOS cells for asynchronous
micropipelines* (CCECE'97), "Basic cell structure" and "Micropipeline integration".

## 1. The C-elements: async_c2_1, async_c2_2, async_c2n_1 and async_c2r_1

Circuits: cells/async_c2_1.sp and cells/async_c2_2.sp (pins `A B Q VDD VSS`); functions and statetables in
cells/cells.toml. Bench: benches/fight_c2.sp. The pre-layout runner `python3 -m absent_clock.fight` adds the
kit's MOS models of the corner, `.temp`, `.param vdd=1.2` and the circuit to the deck; after extraction,
signoff runs the same deck through `python3 -m absent_clock.fight --signoff` on its own header and the
extracted netlist (the spec rows fight_* and hold_*). The figures below are pre-layout, at 1.2 V, except
the extracted table under "After extraction".

### The circuit

The weak-feedback C-element. A series stack drives the inner node X: PMOS A then B from VDD to X, NMOS B then
A from X to VSS, so X is pulled only when A and B agree (X = !A when A = B). An inverter turns X into Q. A
weak inverter from Q back to X, the keeper, holds X while A and B disagree; without it X floats. The keeper
must lose every fight: when the last input arrives, the stack has to pull X through the keeper's full
on-current, since the keeper lets go only after Q has switched.

### Sizes

| device | role | async_c2_1 | async_c2_2 | why |
|---|---|---|---|---|
| XMN1, XMN2 (A, B) | stack | 0.74u / 0.13u, ng=1 | 1.48u / 0.13u, ng=2 | async_c2_1: the widest NMOS finger the row takes (0.74u), minimum L; the kit's nand2_1 stack. async_c2_2: two such fingers, as the kit's nand2_2 |
| XMP1, XMP2 (A, B) | stack | 1.12u / 0.13u, ng=1 | 2.24u / 0.13u, ng=2 | the widest PMOS finger (1.12u); the kit's nor2_1 stack, doubled in async_c2_2 as nor2_2. The series PMOS pair is the weak side: X rises (Q falls) slower than it falls |
| XMP3, XMN3 | inverter | 1.12u, 0.74u / 0.13u, ng=1 | 2.24u, 1.48u / 0.13u, ng=2 | the kit's inv_1 and inv_2 |
| XMP4, XMN4 | keeper | 0.15u / 0.78u, ng=1 | the same | minimum W; L six times the minimum (below) |

In async_c2_1 each input drives one NMOS and one PMOS of the stack, the gate width of one inv_1 input, so
at the kit's lightest load (one inv_1 on Q, the bench's load) the cell works at an electrical effort of 1.
That is the size for speed in the stage loop, where every C-element input is another gate's load: a
two-finger PMOS stack would speed the Q fall but add 60% to each input's gate width ((0.74 + 2.24) / (0.74 +
1.12)), which slows the completion gate that drives the input. The output inverter is the kit's inv_1, the
drive that CTRL gets from the cell.

async_c2_2 doubles every device but the keeper, as the kit's nand2_2 and nor2_2 double every device. Each
input therefore loads its driver twice as much as async_c2_1's does ((1.48 + 2.24) / (0.74 + 1.12) = 2).
Q rise / fall at tt 25 C with N inv_1-sized inverters on Q (`--load N`; runs below):

| load on Q | async_c2_1 (ps) | async_c2_2 (ps) | async_c2_2 against async_c2_1 (ps) | inverter-only 2x, the earlier async_c2_2 (ps) |
|---|---|---|---|---|
| 1 inv_1 | 76.4 / 103.8 | 57.9 / 74.8 | -18.5 / -29.0 | 80.2 / 115.4 |
| 4 inv_1 | 103.0 / 130.4 | 71.6 / 89.0 | -31.4 / -41.4 | 95.9 / 133.5 |
| 8 inv_1 | 137.0 / 161.1 | 88.6 / 104.1 | -48.4 / -57.0 | 114.1 / 152.7 |

async_c2_2 is faster than async_c2_1 on both edges at every load run. The last column is the earlier
async_c2_2, which kept async_c2_1's stack and doubled only its inverter, as the kit's and2_2 doubles only
and2_1's output stage. That cell was slower than async_c2_1 at one load, because the unchanged series PMOS
pair had to charge twice the inverter's gate. It was drawn while the synthesiser could not route the
doubled stack. The grid router wires the doubled stack on Metal1 alone, from the stored placement. Its
area is 18.144 um2 (4.80 x 3.78 um) against 12.701 um2 for async_c2_1 (`signoff run
signoff/absent_clock.toml`, figures `async_c2_2.area_um2`, `async_c2_1.area_um2`). The channel router drew
the same placements at 5.28 um and 3.84 um, and the inverter-only 2x at 16.33 um2.

Runs of the loads:

    for n in 1 4 8; do
      python3 -m absent_clock.fight --load $n --corners tt:25 --jobs 3 --out build/fight/c1-load
      python3 -m absent_clock.fight --cell async_c2_2 --load $n --corners tt:25 --jobs 3 --out build/fight/c2-load
    done

The inverter-only column comes from the same runner on that earlier circuit (the project's history holds
it). Both cells keep the same keeper (tables below).

### The keeper fight

The bench first sets the state (both inputs low for 2 ns: the cell powers up anywhere), then holds each
state that only the keeper holds (A != B) for 3 ns, and ramps the last input over 10 ns, slow against X's
time constant, so the crossing is the DC balance of stack against keeper. The figure is the share of its
swing the last input has travelled when X crosses vdd/2: `fight_xf` for X falling (the NMOS stack against
the keeper's PMOS, inputs rising), `fight_xr` for X rising (the PMOS stack against the keeper's NMOS, inputs
falling), each with A and with B as the last input. Only the last input ramps: with both inputs ramping the
other half of the stack holds X too, and the crossing is the gate's switching threshold, not the keeper's
fight. The delays take the last input's 50% (steep, 20 ps edges) to Q's 50%, and beside them the same bench
on a copy of the circuit with the keeper cut (the runner writes it into its run folder; the product has no
such switch).

`python3 -m absent_clock.fight` (async_c2_1):

| corner | T (C) | fight xf A / B | fight xr A / B | worst | hold | tpd Q rise / fall (ps) | keeper cut (ps) | keeper cost (ps) | tpd X fall / rise (ps) | keeper cut (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0.505 / 0.503 | 0.579 / 0.603 | 0.603 | 0.999 | 76.4 / 103.8 | 67.1 / 82.5 | +9.3 / +21.3 | 34.7 / 50.5 | 35.9 / 47.1 |
| sf | 25 | 0.535 / 0.533 | 0.539 / 0.558 | 0.558 | 0.999 | 77.5 / 96.7 | 69.0 / 78.0 | +8.5 / +18.7 | 38.5 / 43.4 | 39.7 / 41.6 |
| fs | 25 | 0.475 / 0.473 | 0.620 / 0.646 | 0.646 | 0.999 | 76.2 / 110.9 | 65.8 / 86.7 | +10.4 / +24.2 | 31.9 / 57.9 | 32.9 / 52.7 |
| sf | 125 | 0.476 / 0.478 | 0.462 / 0.478 | 0.478 | 0.999 | 82.3 / 96.8 | 72.3 / 79.3 | +10.0 / +17.5 | 42.1 / 43.5 | 42.6 / 42.0 |
| fs | 125 | 0.412 / 0.415 | 0.541 / 0.563 | 0.563 | 0.998 | 81.7 / 108.4 | 70.3 / 87.7 | +11.4 / +20.7 | 34.7 / 57.6 | 35.6 / 53.6 |

| corner | T (C) | one stack device N / P (uA) | stack N / P (uA) | keeper N / P (uA) | keeper over stack, X falling / rising |
|---|---|---|---|---|---|
| tt | 25 | 253.3 / 193.6 | 139.8 / 96.7 | 22.30 / 6.65 | 0.048 / 0.231 |
| sf | 25 | 227.4 / 218.8 | 128.1 / 109.6 | 20.06 / 7.12 | 0.056 / 0.183 |
| fs | 25 | 278.1 / 174.7 | 151.2 / 86.9 | 24.35 / 6.18 | 0.041 / 0.280 |
| sf | 125 | 205.6 / 210.2 | 115.9 / 106.5 | 15.11 / 5.53 | 0.048 / 0.142 |
| fs | 125 | 248.0 / 167.5 | 135.2 / 84.5 | 17.74 / 4.78 | 0.035 / 0.210 |

(Second table: a DC deck of the cell's own devices, gates at the rails, into X held at vdd/2.)

`python3 -m absent_clock.fight --cell async_c2_2 --jobs 4 --out build/fight/c2-stack2` (async_c2_2):

| corner | T (C) | fight xf A / B | fight xr A / B | worst | hold | tpd Q rise / fall (ps) | keeper cut (ps) | keeper cost (ps) | tpd X fall / rise (ps) | keeper cut (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0.475 / 0.473 | 0.518 / 0.526 | 0.526 | 0.999 | 57.9 / 74.8 | 54.3 / 67.6 | +3.6 / +7.2 | 30.2 / 40.9 | 32.1 / 41.5 |
| sf | 25 | 0.505 / 0.503 | 0.481 / 0.488 | 0.505 | 0.999 | 59.4 / 70.3 | 56.5 / 63.3 | +2.9 / +7.0 | 33.1 / 35.7 | 35.0 / 36.6 |
| fs | 25 | 0.445 / 0.444 | 0.555 / 0.565 | 0.565 | 0.999 | 57.0 / 79.3 | 53.0 / 71.2 | +4.0 / +8.1 | 27.6 / 45.9 | 29.5 / 46.2 |
| sf | 125 | 0.446 / 0.449 | 0.407 / 0.414 | 0.449 | 0.998 | 62.7 / 70.7 | 59.0 / 63.8 | +3.7 / +6.9 | 36.1 / 36.1 | 37.7 / 37.0 |
| fs | 125 | 0.382 / 0.386 | 0.482 / 0.492 | 0.492 | 0.998 | 60.9 / 79.0 | 56.2 / 71.5 | +4.7 / +7.5 | 30.2 / 46.8 | 31.7 / 47.1 |

Its doubled stack carries twice async_c2_1's current against the same keeper (279.5 / 193.4 uA at tt in
the runner's DC table, keeper over stack 0.024 / 0.115), so every fight is easier than async_c2_1's: the
worst is 0.565 at fs 25 C against 0.646.

The hard fight is X rising: the series PMOS pair against the keeper's NMOS, worst at fs (fast NMOS keeper,
slow PMOS stack), where the keeper carries 28% of the stack's current and the last input must travel 0.646
of its swing (0.565 in async_c2_2). X falling is easy at every corner (the keeper's PMOS carries 3.5 to
5.6% of the NMOS stack's).
Before each fight the keeper held X within 0.2% of its rail (hold 0.998 to 0.999); the long hold against
leakage at fs 125 C is the hold bench's, not this one's.

**Bound.** The runner (every corner) and tests/test_fight.py (tt) hold every fight figure at most 0.7
(`FIGHT_MAX` in absent_clock/fight.py): the stack must win before the last 30% of the input's swing, the
tail of a slow input edge, at every corner.
The worst pre-layout figures are 0.646 for async_c2_1 and 0.565 for async_c2_2 (both fs 25 C), 0.054 and
0.135 inside. Extraction adds capacitance, and capacitance moves the bench's crossing a little: the earlier
inverter-only async_c2_2, with twice the inverter's gate on X and drain on Q, moved it by 0.009 to 0.017
against async_c2_1.

The figure is not a static switching point. Near the flip the net current into X is small, so with the
10 ns ramp X lags the static flip: at fs 25 C async_c2_1's fight_xf_a is 0.475 against 0.418 from a DC sweep
of the same input from the held state, and fight_xr_a 0.620 against 0.580 (the runs of
tests/test_fight.py::test_fight_against_a_dc_sweep, which holds the lag between 0 and 0.08). The bench
therefore overstates the fight, on the safe side of the bound.

**After extraction.** `signoff run signoff/absent_clock.toml` (spec rows fight_c2_1_skew, fight_c2_1_mismatch,
hold_c2_1_skew, hold_c2_1_mismatch and the same for async_c2_2, async_c2n_1 and async_c2r_1): the bench on the netlist that Magic
extracts, at sf and fs, 25 C and 125 C, and in 30 mismatch samples (the kit's mismatch models, signoff's
fixed seeds) at typ_1p20V_25C.

| cell | worst fight at sf, fs (corner) | range | worst fight in 30 samples at typ | range | least hold |
|---|---|---|---|---|---|
| async_c2_1 | 0.645 (fs 25 C) | 0.476 to 0.645 | 0.615 | 0.589 to 0.615 | 0.9988 (fs 125 C) |
| async_c2_2 | 0.567 (fs 25 C) | 0.450 to 0.567 | 0.538 | 0.522 to 0.538 | 0.9979 (fs 125 C) |
| async_c2n_1 | 0.618 (fs 25 C) | 0.554 to 0.618 | 0.594 | 0.568 to 0.594 | 0.9988 (fs 125 C) |
| async_c2r_1 | 0.648 (fs 25 C) | 0.488 to 0.648 | 0.617 | 0.590 to 0.617 | 0.9988 (fs 125 C) |

The cells are the grid router's. Extraction moved the worst fight by less than 0.003 (0.645, 0.567, 0.618 and
0.648 against 0.646, 0.565, 0.620 and 0.649 before layout):
the cells' wiring is short. Mismatch at typ spreads the worst fight over about 0.02, and no sample comes
within 0.08 of the bound. The least hold is over both the skewed corners and the samples.

**Keeper length.** L = 0.78u (six times the minimum) was chosen from the same runner on copies of the
circuit with the keeper's L changed:

| keeper L | worst fight (corner) | tpd Q rise / fall at tt (ps) | command |
|---|---|---|---|
| 0.52u (4x) | 0.698 (fs 25 C) | 73.7 / 104.8 | `sed 's/l=0.78u/l=0.52u/' cells/async_c2_1.sp > build/variants/L052/async_c2_1.sp`; `python3 -m absent_clock.fight --circuit build/variants/L052/async_c2_1.sp --out build/fight/variant-L052` |
| 0.78u (6x) | 0.646 (fs 25 C) | 76.4 / 103.8 | `python3 -m absent_clock.fight` |
| 1.04u (8x) | 0.615 (fs 25 C) | 79.3 / 105.1 | as 0.52u with 1.04u and L104 |

A longer keeper carries less current but puts more gate and Miller capacitance on Q and X, so the Q-fall
delay hardly moves while the Q rise slows by about 3 ps a step; 4x leaves the fs fight 0.002 inside the
bound, 8x buys 0.03 of fight for another 3 ps. Equal L for the keeper's two devices keeps them in one
poly column.

**Delay cost.** At tt the keeper costs +9.3 ps on Q rise and +21.3 ps on Q fall (76.4 / 103.8 ps against
67.1 / 82.5 ps without it). Most of the Q-fall cost is not in X's first half (X's 50% moves only from 47.1 to
50.5 ps): the keeper's NMOS stays on until Q has fallen, and pulls against X's upper half, where the PMOS
pair's current shrinks as X nears VDD; the inverter, waiting for X to rise further, falls late.
For the loop budget (section 2): at one inv_1 load the C-element's two gate levels take 76 ps (Q rise) and
104 ps (Q fall) at tt, far more than the 20 to 30 ps a level of the plan's first count (architecture
section 1, "Loop budget").

**Hand calculation: the stack's current against the keeper's.** At the end of an input edge (inputs at the
rails) with X at vdd/2, the DC deck's operating point (second table). Two equal devices in series, both on,
carry about half the current of one alone at the same voltage (each takes about half the drain-source
voltage, and the upper one also loses some gate drive to its source). From the one-device currents at tt:
NMOS pair 253.3 / 2 = 127 uA against 139.8 uA simulated (hand 9% low); PMOS pair 193.6 / 2 = 96.8 uA against
96.7 uA. So at the fight point the PMOS stack beats the keeper's NMOS by 96.7 / 22.3 = 4.3 times at tt
(3.6 at fs). The same hand method fails for the keeper: scaling the stack device's current by W/L gives
253.3 x (0.15 / 0.74) x (0.13 / 0.78) = 8.6 uA, 2.6 times under the simulated 22.3 uA, because the
minimum-length device is velocity-saturated and the 0.78u one far less. A long-L keeper is stronger than its
W/L says, so its margin is read from the simulation, never from W/L.

The bench probes X as v(xdut.X): after extraction that net must keep its name (a label on X in the layout).

### async_c2n_1: the inverted input

The paper's basic cell takes one input inverted: Q = C(A, !B_N) (cells/async_c2n_1.sp, pins
`A B_N Q VDD VSS`). The inversion can sit in the stack or in front of it. In a static stack it cannot sit in
the stack: X must fall when A is high and B_N low, which needs a PMOS in the NMOS pull-down (or an NMOS in
the PMOS pull-up), passing a level one threshold short of the rail. So B_N drives an input inverter, and the
choice left is where to draw it: inside the cell, or as the kit's sg13g2_inv_1 in front of async_c2_1.

async_c2n_1 draws it inside, at the kit's inv_1 sizes (1.12u and 0.74u), so that B_N loads its driver as A
does. The inverter adds one poly column, 3.84 um against async_c2_1's 3.36 um. The table compares the cell
with async_c2_1 behind the kit's inverter (c2_1_inv, benches/kit/c2_1_inv.sp: the kit's schematic inverter
and async_c2_1's extracted netlist, the area from both LEFs) and with kitgate_c2n (the kit's inverter ahead
of kitgate_c2, section 1's kit-gate C-element). The figures are at typ_1p20V_25C, an input slew of 96.6 ps
and a load of 5 fF, the worst arc of each output edge. Runs: `make char` (views/lib) and `make kit-char`
(benches/kit/lib).

| circuit | area (um2) | delay, Q rise / fall (ps) | energy, Q rise / fall (fJ) | leakage (pW) | B_N capacitance (fF) |
|---|---|---|---|---|---|
| async_c2n_1 | 14.52 | 144.1 / 163.7 | 16.67 / 13.85 | 266.3 | 3.16 |
| async_c2_1 and sg13g2_inv_1 | 18.14 | 141.2 / 160.8 | 16.85 / 13.82 | 268.4 | 3.75 |
| kitgate_c2n | 29.03 | 168.3 / 233.7 | 24.40 / 18.09 | 355.5 | 3.75 |
| async_c2_1 (B not inverted) | 12.70 | 117.9 / 142.1 | 8.11 / 13.81 | 208.3 | 2.96 (B) |

The worst arcs are B_N to Q, each through the inverter. Drawing the inverter inside saves 3.63 um2 (20%)
against the kit's inverter as a cell of its own, which brings its own rails, well ties and cell margins. It
costs 2.9 ps on each Q edge (2.0% and 1.8%). Note that c2_1_inv has no wiring between its inverter and
async_c2_1, where async_c2n_1's inner net B is extracted. At slow_1p08V_125C the delays are 212.8 / 240.4 ps
against 208.8 / 236.4 ps. Energy and leakage agree within 2%.

Keeper fight before layout, B_N driven by the inverse of the bench's B (`python3 -m absent_clock.fight --cell
async_c2n_1`): worst 0.620 at fs 25 C, the same X-rising fight as async_c2_1's, hold 0.998 or more. After
extraction the worst is 0.618 (the table under "The keeper fight").

### async_c2r_1: the reset

Q = C(A, B) while RESET_B is high (cells/async_c2r_1.sp, pins `A B RESET_B Q VDD VSS`). RESET_B low must
force Q low whatever A and B do. Two devices on the inner node do it. XMN6 cuts the NMOS stack at its foot,
so A = B = 1 cannot pull X down, and XMP6 pulls X up, so Q falls through the output inverter. The keeper then
agrees with the reset (Q low turns its PMOS on). Forcing Q alone, with an NMOS on Q, would fight the output
inverter's PMOS while X is low, and would leave X to be flipped through the keeper.

The foot makes the NMOS stack three high, so X falls (Q rises) later than in async_c2_1. The stack keeps
async_c2_1's widths, because a wider stack would load A and B more. The worst Q rise is 147.0 ps against
117.9 ps, and Q fall is 152.6 ps against 142.1 ps (typ, 96.6 ps, 5 fF). The area is 14.515 um2 (3.84 x
3.78 um) against kitgate_c2r's 32.66 um2 (kitgate_c2 with the kit's sg13g2_and2_1 on its output, benches/kit/
kitgate_c2r.sp), whose worst delays are 196.6 / 253.6 ps.

The Liberty carries RESET_B in the statetable, its arcs to Q (a fall from each state that holds Q high, and
the rise that the release gives with A and B both high), and the check a flow needs on the release. Where
RESET_B rises while A or B falls with the other input high, their order sets Q: a release first lets Q rise
and then hold, and the data edge first leaves Q low. The characteriser finds these races in the statetable
and writes a recovery and a removal check of RESET_B against each falling data input. Recovery is the least
time from the release to the data edge at which Q's delay from the release grows by at most 10%. Removal is
the least time from the data edge to the release at which Q moves by at most 10% of vdd. Each is a
bisection of 8 steps over -300 to 900 ps (4.7 ps a step), with 50 ps edges and a 1 fF load, and each limit
is rounded towards the side where the order holds.

| corner | recovery, A / B (ps) | removal, A / B (ps) | kitgate_c2r recovery / removal, A (ps) |
|---|---|---|---|
| typ_1p20V_25C | 112.5 / 117.2 | -84.4 / -84.4 | 32.8 / 9.4 |
| slow_1p08V_125C | 164.1 / 164.1 | -121.9 / -121.9 | 56.2 / 9.4 |

A negative removal lets the release come that much before the data edge. Q is left undefined only by a
data edge 84.4 to 112.5 ps after the release (A, at typ). signoff's arcs check simulates each check again at the
stated value and 30% short of it (`signoff run`).

Keeper fight before layout, RESET_B held high (`python3 -m absent_clock.fight --cell async_c2r_1`): worst
0.649 at fs 25 C, hold 0.998 or more. The reset devices are in the circuit, off. After extraction the worst
is 0.650 (the table under "The keeper fight"), the closest of the four C-elements to the bound 0.7. Its
X-rising fight is async_c2_1's, with the reset PMOS's drain added to X.

## 2. The loop budget

Second review of the plan, case 4: "By the plan's own figures the 18-level loop cannot meet the locked
throughput floor" (architecture, section 1 "Loop budget", section 7a). **The case holds.** Pre-layout, the
plan's loop moves one token every 1078 ps at tt and 1676 ps at ss, against a DFF-chain period of 327 ps and
530 ps: 0.30 and 0.32 of the floor. A loop of 18 gate levels each as fast as an inverter driving one inverter
would still take 475 ps and 752 ps (0.69 and 0.70 of the floor).

All figures in this section come from one run of `python3 -m absent_clock.loop`, which reads its corners from
signoff/absent_clock.limits.toml, the project's copy of the lock's corner table (the same bytes as the lock's
file; its two corners). It writes build/loop/report.txt and exits 1 because the "fold" variant gives no token
period (below). Every run is one ngspice-45 process with one thread, in its own folder. The runner lets up to
4 run at once (`WORKERS` in absent_clock/loop.py) and has no option for it; the run behind these figures set
it to 3, `python3 -c "import sys, absent_clock.loop as loop; loop.WORKERS = 3; sys.exit(loop.main([]))"`,
which changes no deck. The run was made twice (the second with `loop.main(['--build', 'build/loop2'])`, about
6 minutes each), and both reports give every figure of this section unchanged from the earlier run that named
the lock's file with `--limits`; only the run folders' numbers and the deck paths in the "fold" lines differ.

### The clocked baseline: benches/prelayout/dff_chain.sp

The bench chains 8 sg13g2_dfrbp_1 from the kit's transistor netlist. One sg13g2_buf_4 drives the clock
(20 ps source edges) and sg13g2_buf_1 drives the data in. A ninth flop's D pin loads the chain's end. The
pattern is 16 bits from `random.Random(1)`. Each bit enters at mid-cycle and is read at the chain's end (Q8)
just before clock edge J+8. A period works when every bit is on its side of vdd/2. The search is a 12-step
bisection between 100 ps and 1000 ps, at a largest time step of 10 ps. The two last periods were then run
again at a 2 ps step.

| corner | shortest working | longest failing | at a 2 ps step | the plan (measured outside the project) |
|---|---|---|---|---|
| tt 1.20 V 25 C | 326.76 ps | 326.54 ps | both work | 325.8 ps |
| ss 1.08 V 125 C | 529.57 ps | 529.35 ps | both work | 528.7 ps |

The plan's figures stand to within 1 ps (0.3% and 0.2%). The bisection resolves 0.22 ps, but the time step
moves the boundary by more than that: at a 2 ps step the longest "failing" period also works. The boundary
is therefore known to about 1 ps, not 0.2 ps. The ratios below use the 10 ps figures.

### The loop: benches/prelayout/loop_stage.sp, loop_fifo8.sp

The loop bench follows the plan's section 1 "Polarity": CTRL_i = C(!DONE_{i-1}, DONE_{i+1}).
- The C-element is async_c2_1 from cells/async_c2_1.sp, read at run time.
- The N-block is a footed dual-rail DCVSL buffer with a 0.84 um precharge PMOS on each node, 0.74 um
  pulldowns on D_T and D_F, and a 1.0 um foot.
- Each precharge node has a long-L keeper (PMOS 0.15/0.78 um) gated by a 0.30/0.15 um inverter of the node.
- Completion is DONE = the kit's sg13g2_nand2_1 of the two precharge nodes.
- The P-latch appears only as its gate load: a 0.42 um PMOS and a 0.42 um NMOS per rail on CTRL (a TSPC
  stage's clocked pair) and the same pair on each precharge node (the latch's input pair).

The data inputs are tied to one valid code, so a stage evaluates as soon as CTRL rises. This is the plan's
"the input data is guaranteed to be ready"; the buffer's two trees are alike, so the code does not matter.
This bench therefore times the handshake only. It exercises neither the data path nor the capture race.

The environments never limit. The source is an ideal behavioural copy DONE_0 = DONE_1 (an always-ready
predecessor) and the sink is DONE_9 = !DONE_8 (an always-ready successor); both respond with no delay. The
run starts from `.ic` on every CTRL and C-element stack node, with stages 1, 3, 5 and 7 evaluating. The token
period is the mean of CTRL-rise intervals 6 to 15 of each stage. The runner reports the longest over the 8
stages and fails when one stage's intervals differ by more than 1%. The sizes are a first cut and were not
tuned.

Two ways of taking the inverted input were run:
- "inv": an sg13g2_inv_1 on DONE_{i-1}, then async_c2_1. This is 18 levels, as the plan counts them.
- "fold": async_c2_1 with its two A devices swapped (the NMOS A device at VDD, the PMOS A device at VSS).
  This is 16 levels.

| figure | tt 1.20 V 25 C | ss 1.08 V 125 C |
|---|---|---|
| token period, "inv" (all 8 stages agree to 0.01 ps) | 1078.26 ps | 1676.31 ps |
| second reading: the 18 level delays of one token through stages 4 and 5, summed | 1078.28 ps | 1676.32 ps |
| the same 18 levels, each C-element level timed from its last-arriving input | 997.04 ps | 1556.12 ps |
| mean level (the line above / 18) | 55.4 ps | 86.5 ps |
| the plan's hand figure: 18 levels at 20 to 30 ps | 360 to 540 ps (the plan writes 400 to 600) | |
| FO1 level: a ring of 11 sg13g2_inv_1, period / 22 (benches/prelayout/inv_ring.sp) | 26.38 ps | 41.77 ps |
| 18 levels at the FO1 delay / 16 levels | 474.90 / 422.13 ps | 751.83 / 668.29 ps |
| **DFF period / token period ("inv")** | **0.303** | **0.316** |
| DFF period / (18 FO1 levels) / (16 FO1 levels) | 0.688 / 0.774 | 0.704 / 0.792 |
| token period, "fold" | none: deadlock | none: deadlock |

The two sums are not independent readings. Summed around one token, the level delays telescope to that
token's DONE_4-to-DONE_4 interval. What the second reading adds is the split by level, and the check that
the same token's interval equals the 8-stage mean. The split comes from the same run, with 50% crossings of
DONE, CTRL, the inverter output (an), the stack node (x) and the falling precharge node (nt):

| level | tt (ps) | loop input later than the C-element's other input by (ps) | ss (ps) | later by (ps) |
|---|---|---|---|---|
| DONE_4 up -> an_5 down (inverter) | 31.76 | | 50.76 | |
| an_5 down -> x_5 up (stack) | 66.49 | +16.6 | 101.26 | +26.0 |
| x_5 up -> CTRL_5 down (output) | 68.46 | | 104.90 | |
| CTRL_5 down -> nt_5 up (precharge) | 61.62 | | 95.30 | |
| nt_5 up -> DONE_5 down (NAND) | 62.90 | | 99.30 | |
| DONE_5 down -> x_4 up | 81.28 | -12.3 | 124.50 | -19.9 |
| x_4 up -> CTRL_4 down | 68.55 | | 105.00 | |
| CTRL_4 down -> nt_4 up | 61.62 | | 95.40 | |
| nt_4 up -> DONE_4 down | 61.42 | | 96.90 | |
| DONE_4 down -> an_5 up | 39.39 | | 63.50 | |
| an_5 up -> x_5 down | 44.16 | +71.9 | 70.40 | +105.2 |
| x_5 down -> CTRL_5 up | 54.78 | | 84.80 | |
| CTRL_5 up -> nt_5 down (evaluate, foot and pulldown) | 56.74 | | 90.00 | |
| nt_5 down -> DONE_5 up | 47.23 | | 74.40 | |
| DONE_5 up -> x_4 down | 113.12 | -69.0 | 170.60 | -100.3 |
| x_4 down -> CTRL_4 up | 54.78 | | 84.80 | |
| CTRL_4 up -> nt_4 down | 56.76 | | 90.10 | |
| nt_4 down -> DONE_4 up | 47.22 | | 74.40 | |

In two of the four C-element levels, CTRL_4 falling and CTRL_4 rising, the other input came last:
!DONE_3 (an_4) arrived 12.3 ps and 69.0 ps after the loop's DONE_5 at tt. So the 8-stage FIFO is not limited
by the two-stage loop alone. Those levels' own delays sum to 997 ps, and the other 81 ps (120 ps at ss) are
waits on the loop through stages 3 and 4. Every level costs two to three FO1 delays, because each node drives
several gates:
- CTRL drives two precharge PMOS, the foot and the latch's clocked pair, from async_c2_1's inv_1-sized
  output.
- DONE drives two C-element inputs.
- Each precharge node drives the NAND, the keeper inverter and the latch's input pair.

**Why the floor is out of reach for this loop, at any sizing.** The floor asks for a token period of at
most 326.8 ps at tt. Over 18 levels that is 18.2 ps a level, and over 16 levels 20.4 ps a level. Both are
below the FO1 inverter delay of the kit measured here (26.4 ps). The argument that follows is from the
logical-effort model, not from a run. Around a closed loop the gates' sizes cancel, so the product of the
electrical efforts is at least 1 (branching only adds). Every gate of the loop (stack, NAND, footed N-block)
has a logical effort and a parasitic delay no smaller than an inverter's. The mean level delay is therefore
at least the FO1 inverter's, and wires and side loads only add. The same holds at ss (29.4 ps a level asked,
41.8 ps measured). At the FO1 delay, 326.8 ps allows about 12 levels. Meeting the floor needs a token cycle
of about 12 inverter-equivalent levels: a different protocol or structure, not a sizing of this loop. The
pre-layout first cut reaches 0.30 of the floor, and extraction will lower it. These numbers allow at most
about 0.69 (tt) and 0.70 (ss) with 18 levels, or 0.77 and 0.79 with 16.

**The folded input does not work.** With the A devices swapped, the C-element of stage 1 never switches.
The diagnosis run holds the state for 8 ns, and no CTRL crosses vdd/2 at either corner. Stage 1's stack
node, which must rise (A = DONE_0 high, B = DONE_2 low), stays at 0.097 V at tt and 0.076 V at ss. The NMOS
A device passes at most a threshold below VDD to the PMOS B device's source, so the pull-up is weak and does
not win against the keeper's NMOS. Folding without an extra level needs the inverted signal from the
previous stage, for instance a DONE_N output (the plan names that option). Such a gate was not drawn or run.
The budget sum less its two inverter levels is 1007.13 ps at tt and 1562.06 ps at ss (an estimate, not a
run): still 0.32 and 0.34 of the floor.

Not covered by this bench: wires and extraction; the latch's function and its capture race (load only);
data-dependent evaluation; mismatch; and sizes other than the first cut. tests/test_loop.py tests the period
and budget arithmetic on hand-made event lists, the deck assembly, and one tt run of a 3-stage ring of the
same stage (loop_ring3.sp, about 10 s).

## 3. Draining the FIFO

Second review of the plan, case 1: "The FIFO never delivers its last four tokens once the source stops"
(architecture, section 1 "Polarity"; section 7). **The case holds**, from every reset state tried and with
both unit and random delays. Once the source stops, the plan's 8-stage FIFO holds its last four tokens. The
CTRLs settle at 1,0,1,0,1,0,1,0. Tokens T, T-1, T-2 and T-3 sit evaluated in stages 1, 3, 5 and 7, and the
FIFO output shows T-4.

### The model: tb/plan_drain.v

tb/plan_drain.v is an Icarus Verilog model (`iverilog -g2012`) of the FIFO exactly as section 1 states it:
- Stage i has CTRL_i = C(!DONE_{i-1}, DONE_{i+1}).
- On CTRL high, the dual-rail N-block evaluates its input latch and DONE rises.
- On CTRL low, it precharges and DONE falls. The evaluated rails reach the P-latch output at the fall of
  CTRL and are held until the next fall.
- The source is the plan's stage with an always-ready predecessor, for N tokens. For token k, DONE_0 rises
  once DONE_1 is high; then Q_0 becomes token k and DONE_0 falls once DONE_1 is low. After token N the source
  stops with DONE_0 low.
- The sink is a plan stage with an always-ready successor. A token is delivered when the sink evaluates Q_8.

Tokens carry the bits of a fixed 32-bit pattern and a tag that records which token they are; the tag is for
the report only. The model assumes that a latch output settles before its stage's DONE falls. It stops on
$fatal in four cases:
- a stage's input changes while its CTRL is high;
- a wire is X;
- a latch holds both rails;
- the model is still switching at the report, which comes after 100000 time units.

The plan leaves the reset state to the circuits study. Every latch resets to the valid code F (reset
content, tag R), and a block reset into evaluate holds its input's code. Three reset states were run:
- "odd": stages 1, 3, 5, 7 and the sink evaluate, and the source idles with DONE_0 low. This is what the
  plan's text suggests ("an idle pipeline alternates evaluate and precharge stage by stage") with the
  reference paper's initial condition (*Dynamic CMOS cells for asynchronous micropipelines*, "Micropipeline
  integration": the first cell evaluates, the second precharges).
- "even": the other parity. The source (already evaluating token 1) and stages 2, 4, 6, 8 evaluate.
- "zero": every C-element at 0 (all stages precharge), which is what async_c2r_1's RESET_B gives.

### Runs

`tb/run_plan_drain.sh` (Icarus Verilog 13.0) runs each reset state with unit delays and with random delays
of 1 to 4 units (xorshift seeds 1, 2 and 3), with N = 12:

| reset | delays | tokens sent | real tokens delivered | reset-content tokens delivered first | final CTRL 1..8 | evaluated in stages 1, 3, 5, 7 | FIFO output (latch 8) |
|---|---|---|---|---|---|---|---|
| odd | unit; random 1, 2, 3 | 12 | 1 to 8, in order, bits as sent | 4 | 10101010 | 12, 11, 10, 9 | 8 |
| even | unit; random 1, 2, 3 | 12 | 1 to 8, in order, bits as sent | 4 | 10101010 | 12, 11, 10, 9 | 8 |
| zero | unit; random 1, 2, 3 | 12 | 1 to 8, in order, bits as sent | 9 | 10101010 | 12, 11, 10, 9 | 8 |

The limit is four tokens. `tb/run_plan_drain.sh -- +reset=odd +n=4` delivers none of the 4 tokens sent, and
`+n=5` delivers token 1 only. `+n=0` and `+n=3` deliver none.

The second reading, by hand from the plan's rule, agrees with the runs:
- A latch output changes only at the fall of its stage's CTRL. CTRL_i falls only when DONE_{i-1} is high,
  that is, when stage i-1 evaluates its next token.
- Once the source stops, stage 1 stays in evaluate with T, and stage 2 precharges with T-1 in its latch.
- Stage 3 evaluates T-1 and then waits for stage 2 to evaluate again. That never happens, because stage 2
  needs DONE_1 low.
- The same step repeats down the pipe, so every odd stage ends holding one token in evaluate: four tokens
  in eight stages.

Two more findings:
- From the "odd" and "even" reset states the sink sees 12 deliveries for the 12 tokens sent: 4 of reset
  content, then tokens 1 to 8. A test that counts deliveries would pass this FIFO. The test of the first
  design review (finding DR3, "the FIFO delivers exactly the tokens sent") must compare token identity and
  refuse reset content.
- The plan's only reset cell (async_c2r_1) gives the "zero" state. From it, 9 tokens of reset content come
  out before token 1.

### The rule a built FIFO must meet

This section states the rule only; choosing a protocol is the circuits study's step (the case suggests a
token that advances without a later input event, for example NULL between tokens). Once the source stops,
every token sent reaches the sink in order, with no later input event, and no token of reset content comes
out. The row: from the defined reset state, send N tokens for N from 1 up to past the FIFO's capacity (at
least 1, 4, 5 and 12), stop the source, and require exactly those N tokens, by identity and value, at the
output.

tests/test_plan_drain.py records what the plan's protocol does: 8 of the 12 tokens delivered, from each
reset state. That is a record of the plan, not a pass of a FIFO. The file also tests the four-token limit
(N = 4 and 5) and one random-delay run (seed 3). It checks that a garbled report, a missing iverilog and an
unknown reset state each fail with absent_clock.errors.FlowError.

## 4. The handshake

The FIFO stage keeps the paper's parts: a footed dual-rail DCVSL N-block whose precharge nodes give
completion, a latch, and the stage's own control signal CTRL. This section chooses what CTRL listens to.
Each candidate is simulated as a whole 8-stage FIFO before layout, beside the DFF chain in the same run.

**The chosen protocol is la_ctrl**, a lookahead stage without a latch on the sized own loop (below, "The
protocol chosen again"). It delivers every token exactly in every run of its H6 to H8 pass, at 0.425 of
the DFF chain's rate at typ and 0.436 at slow: it is far from the floor. The first study chose fb_look, at
0.652 and 0.668 of the DFF chain's rate at tt and ss. **fb_look is withdrawn.** Under conditions H6 to H8
of the plan it corrupts or loses tokens at 8 of the 16 corners without wiring, in 8 of 50 mismatch samples
at slow_1p08V_125C, and with 1 fF of wiring on its keeper outputs and storage nodes at typ. fb_look's
circuit and figures stay in this section as the record of what failed.

The circuits are in benches/prelayout/handshake/, and the runner is `python3 -m absent_clock.handshake`.

### The runner

Each candidate is an 8-stage FIFO (fifo8.sp) between an ideal source and a ninth and a tenth stage of the
candidate's own circuit (consumer.sp), whose last latch an ideal sink reads. The source and sink are XSPICE
state machines that draw nothing from VDD. The ninth and tenth stages have a supply of their own, so the
supply energy is that of stages 1 to 8. Three runs are made for each corner:

| run | tokens | consumer of latch 8 | what it gives |
|---|---|---|---|
| stream | 24, codes from `random.Random(1)` | the ninth stage, then the tenth, its sink always ready | token period, identity and order, H1 and H4 at every latch, H8 at every capture, drain, margins, level split, energy |
| short | 3 | the same | drain of a few tokens, the forward latency of the empty FIFO |
| stall | 24 | a sink that never takes a token, in place of the ninth stage | capacity: the tokens the source could hand in |

Latch 8 is judged against the ninth stage as every other latch is against its stage, and every margin is
taken over the eight stage pairs from 1 and 2 to 8 and 9. The ninth and tenth stages belong to the
environment and are not judged. The tenth stage is there for protocols whose control looks at the stage
after the consumer (PS0 and LP3/1 take a stage's precharge from its consumer's completion): with the sink
on latch 9, the ninth stage precharged sooner than any stage of the FIFO does, and stage 8's precharge
window closed before it opened. The sink takes a rail of latch 10 as high once it has passed 0.9 vdd, and
as low again only once it has fallen below 0.1 vdd (an XSPICE hysteresis block). Its DONE therefore stays
high until the latch reads NULL, as a stage's DONE stays high until the stage precharges. In the deck the
sink comes before stage 1 and the ninth and tenth stages after stage 8. A mismatch seed therefore draws the
same values for stages 1 to 8 as in a deck without them, and the seed-7 and sf 1.2 V 125 C runs of fb_look
fail at the same captures of stages 3 and 4 as with the ninth stage alone, to 0.1 ps.

The runner's first sink read latch 8 itself and dropped its DONE as soon as the rail was back below
vdd/2. fb_clear_done, whose consumer clears while its DONE is high, failed at latch 8 on that account
alone. With the ninth stage it passes at both lock corners (below), and fb_clear_ctrl fails H4 at latches 2
to 8 alike, so its failure at latch 8 is its own. fb_look moves a token every 504.0 ps at tt with the
ninth stage, against 499.2 ps with the first sink, which responded at once where a stage waits on its
own latch and precharge.

Every run starts in reset with the latches powered up at (1, 1) in stages 3, 6 and 9 and at a valid code
in the others (`.ic`). Events are compared only after the release at 520 ps. The token period is the mean
interval between output tokens 6 and 18. A second reading, the mean interval of stage 4's CTRL rises over
the same span, must agree within 5%. The supply energy is integrated over the same span, and the runner
checks its integral of the whole run against ngspice's own `.meas integ` (within 1%).

These options set where the FIFO runs:

| option | values | what it runs |
|---|---|---|
| `--corners` | `lock` (the default), `h6`, or names such as `sf_1p20V_125C` and `ff_1p32V_m40C` | `h6`: the lock's two corners, then every process corner (tt, ss, ff, sf, fs) at 1.08 V 125 C, 1.20 V 125 C and 1.32 V -40 C, 16 corners in all |
| `--loads` | `bare` (the default), `h7`, or named nets such as `kt+kf=2f` | `h7`: 2 fF to VSS on every net inside a stage and 5 fF on every net between stages; a named load puts its capacitance on those nets inside every stage; the net `storage` stands for the candidate's keeper outputs and latch storage nodes (KT and KF, and sT and sF where it has a latch) |
| `--mismatch` | `CORNER:COUNT` | stream runs with the kit's mismatch models at the corner, seeds 1 to COUNT |
| `--pass h6h8` | | the full H6 to H8 pass: `h6` corners, `bare` and `h7`, 50 mismatch samples at slow_1p08V_125C, and `storage=1f` and `storage=2f` at typ (the loads of design review case HS3) |
| `--pass screen` | | the screen: the lock's corners and tt, sf and fs at 1.20 V 125 C, bare; 5 mismatch samples at slow_1p08V_125C; `storage=1f` and `storage=2f` at typ |
| `--only` | candidate and lever names, comma-separated | the named candidates only; a name of no candidate is refused |

A run with wiring or mismatch leaves out the stall run, and a mismatch sample runs the stream only. The
DFF chain runs at every corner in the same invocation, with the bench and bisection of section 2. A
mismatch sample takes the corner's `mos_*_mismatch` section of the kit and fixes its draws with
`.options seed=N` in the deck. `set rndseed` in the .spiceinit does not fix these draws (two runs of one
seed differ), so absent_clock.spice no longer writes it.

### What a run is checked for

A run passes only if every check below passes. The runner exits with 1 when any run of any candidate or
lever fails, or when the DFF chain's shortest working period fails at the 2 ps step.

| check | a run fails when |
|---|---|
| H5 | a latch of stages 1 to 8 does not hold its reset state after the release (NULL, or F for the paper's coupling) |
| H1 identity | a stage evaluates a token out of order, twice or with the wrong code, or the sink takes one so; in every run kind |
| H3 | fewer tokens reach the output than were sent (stream and short runs) |
| capacity | with the sink stopped, the FIFO takes a count of tokens other than its protocol holds (9 for fb_look: one in each N-block and one in the last latch) |
| H1 and H4 at every latch | both rails are high, a code changes to the other without NULL, NULL turns valid while the consumer holds an evaluated token, or a token leaves before a precharge node of its consumer fell. Latch 0 is judged from its level at the release, and latch 8 with the ninth stage as its consumer |
| H2 | at a CTRL rise the lower precharge node is not above vdd - \|Vtp\|, where the completion PMOS turns on |
| H8 | at the close of a capture window the storage node is not past the switching point of the inverter it drives, or the latch output does not then reach 0.9 vdd before the node goes back past that point |
| margins | a relative-timing margin is negative, or an action was never done in its window, whether the window closed or not |
| period, energy | the two readings of the period differ by more than 5%, or the two supply charges by more than 1% |
| quiet | CTRL still switches in the last 5% of the run (the run is too short, or the FIFO never settles) |

Every capture window is counted, lost ones included. Its rail is the precharge node that was low when
CTRL fell. The first runner counted only windows whose node was still low when CB rose, so at sf 125 C a
lost capture read as a margin of +16.5 ps (design review HS4). H8 judges the regeneration at the latch
output, not at the storage node. fb_look's long-L keeper brings the node to its rail only after the
consumer has cleared a good capture. In the tests' tt stream run (fb_look_stream_typ) the 192 captures
close with the node at 0.19 to 0.32 V, and before the clear the node gets down to 0.15 to 0.25 V, never
within 10% of vdd. |Vtp| and the switching point are measured by DC runs at each corner (|Vtp| by constant
current at 0.1 uA x W/L; the switching point where the output equals the input). At typ they are 383 mV
and 606 mV.

tests/test_handshake.py runs each check on fb_look's tt stream run, with a fault written into a copy of
it for each check, on one stage of two failing runs (the seed-7 sample and sf 1.2 V 125 C), and on
hand-made cases just past each limit. The test session makes the three runs from the committed decks
(tests/cases/handshake/README.md), and no waveform is committed.

### fb_look under H6 to H8

All figures of this part come from one run, `python3 -m absent_clock.handshake --only fb_look --pass h6h8
--workers 5`, made at commit 8d4bcc8 with the first sink on latch 8. It was not repeated with the ninth
stage; the lock-corner run below gives fb_look's figures with it. It made 422 ngspice runs (134 FIFO runs, the DFF chain's bisection at 16 corners, and the DC
runs) in 64 min 47 s of wall time and 19,300 CPU-seconds of ngspice. 40 of the 134 FIFO runs fail. The
runner was fixed after this run: a capture window's close is now the first after CTRL fell, so a window
that closed before it opened fails. Judging every run's waveforms again with the fix changes no verdict.

| where | result |
|---|---|
| the lock's two corners, bare and with H7's wiring | pass |
| every process corner at 1.32 V -40 C, bare and with H7's wiring | pass |
| 125 C, bare | fail at tt, ff, sf and fs, at 1.08 V and at 1.20 V; ss passes |
| 125 C, with H7's wiring | fail at ff, at 1.08 V and at 1.20 V; tt, ss, sf and fs pass |
| 50 mismatch samples at slow_1p08V_125C | 8 fail: seeds 4, 7, 11, 25, 29, 38, 45 and 50 |
| typ, 1 fF on KT, KF, sT and sF / 2 fF on KT and KF | fail: 19 and 20 of 24 tokens delivered |

Each failing case of the design review (HS1 to HS3) fails in this run:
- At 1.2 V 125 C, tt delivers 21 of 24 tokens with token 3 corrupted, sf delivers 17 with token 4
  corrupted, and fs delivers 21 with token 4 corrupted.
- Seeds 7 and 11 corrupt token 4 (22 and 20 of 24 delivered). Seed 38 lets CTRL rise with a precharge
  node at 0.120 V (H2). Seeds 4, 25 and 29 deliver every token, but one latch each hangs until it is
  cleared (H8).
- Both loads at typ lose captures.

fb_look depends on the delay of the keeper inverter that closes its set window, from both sides: the
capture margin and the set-before-clear margin. Any corner or load that moves that inverter against the
set breaks it. tt, sf and fs at 125 C pass with H7's wiring and fail without it. The wiring slows the
keeper inverter as well as the set, and these runs do not separate the two.

Over the runs that pass, the least margins are capture 18.6 ps (ff_1p32V_m40C), set before clear 28.5 ps
(fs_1p32V_m40C), clear 58.4 ps (fs_1p32V_m40C) and set after clear 81.0 ps (ff_1p32V_m40C), all without
wiring. fb_look has no study period. The study reports the slowest period over the H6 corners at 1.2 V and
the lock's corners, and ff and sf at 1.2 V 125 C deliver too few tokens for one.

In the table, DFF / period is against the DFF chain at the same corner in the same run. With wiring, the
DFF period itself is the target. The runner's report names each failure.

| corner | load | seed | delivered | period (ps) | DFF / period | capture (ps) | set before clear (ps) | clear (ps) | set after clear (ps) | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | bare |  | 24 | 499.2 | 0.655 | 33.0 | 49.8 | 86.9 | 130.8 | pass |
| typ_1p20V_25C | h7 |  | 24 | 707.2 | 0.462 | 45.8 | 81.3 | 122.9 | 160.3 | pass |
| slow_1p08V_125C | bare |  | 24 | 789.2 | 0.671 | 48.4 | 90.6 | 134.1 | 198.3 | pass |
| slow_1p08V_125C | h7 |  | 24 | 1122.9 | 0.472 | 67.5 | 137.3 | 195.9 | 248.2 | pass |
| tt_1p08V_125C | bare |  | 19 | 881.6 | 0.470 | -905.0 | 87.7 | 114.0 | -165.7 | FAIL H1, H3, H8, capacity, margin, period |
| tt_1p08V_125C | h7 |  | 24 | 895.8 | 0.463 | 35.1 | 127.7 | 173.4 | 183.3 | pass |
| tt_1p20V_125C | bare |  | 21 | 590.5 | 0.564 | -829.9 | 64.5 | 91.4 | -42.7 | FAIL H1, H3, H8, capacity, margin, period |
| tt_1p20V_125C | h7 |  | 24 | 711.7 | 0.468 | 28.0 | 93.3 | 149.4 | 145.6 | pass |
| tt_1p32V_m40C | bare |  | 24 | 399.4 | 0.651 | 29.5 | 35.0 | 65.0 | 110.4 | pass |
| tt_1p32V_m40C | h7 |  | 24 | 565.4 | 0.460 | 41.4 | 60.5 | 94.5 | 132.5 | pass |
| ss_1p20V_125C | bare |  | 24 | 614.6 | 0.671 | 37.0 | 65.9 | 113.7 | 153.1 | pass |
| ss_1p20V_125C | h7 |  | 24 | 872.7 | 0.473 | 53.6 | 99.6 | 164.9 | 190.3 | pass |
| ss_1p32V_m40C | bare |  | 24 | 469.1 | 0.664 | 39.1 | 32.7 | 69.7 | 141.6 | pass |
| ss_1p32V_m40C | h7 |  | 24 | 670.9 | 0.464 | 57.4 | 61.8 | 105.8 | 169.9 | pass |
| ff_1p08V_125C | bare |  | 10 | none |  | -inf | -inf | 88.6 | -285.9 | FAIL H1, H2, H3, H8, capacity, margin, period |
| ff_1p08V_125C | h7 |  | 20 | 945.4 | 0.348 | -1372.8 | 105.7 | 120.8 | 127.9 | FAIL H1, H3, H8, margin, period |
| ff_1p20V_125C | bare |  | 9 | none |  | -inf | -inf | -669.8 | -1570.8 | FAIL H1, H2, H3, H4, H8, capacity, margin, period |
| ff_1p20V_125C | h7 |  | 20 | 722.2 | 0.376 | -1317.3 | -961.8 | 93.4 | -185.4 | FAIL H1, H3, H8, margin, period |
| ff_1p32V_m40C | bare |  | 24 | 336.2 | 0.637 | 18.6 | 39.1 | 61.2 | 81.0 | pass |
| ff_1p32V_m40C | h7 |  | 24 | 465.1 | 0.460 | 26.9 | 59.3 | 84.9 | 100.3 | pass |
| sf_1p08V_125C | bare |  | 17 | none |  | -1219.3 | -inf | 84.0 | -944.4 | FAIL H1, H2, H3, H4, H8, capacity, margin, period |
| sf_1p08V_125C | h7 |  | 24 | 877.9 | 0.472 | 40.6 | 139.6 | 171.2 | 176.2 | pass |
| sf_1p20V_125C | bare |  | 17 | none |  | -inf | -inf | -557.5 | -278.5 | FAIL H1, H2, H3, H4, H8, capacity, margin, period |
| sf_1p20V_125C | h7 |  | 24 | 691.6 | 0.481 | 35.3 | 97.5 | 142.0 | 141.0 | pass |
| sf_1p32V_m40C | bare |  | 24 | 387.3 | 0.667 | 30.4 | 40.8 | 69.8 | 98.6 | pass |
| sf_1p32V_m40C | h7 |  | 24 | 546.2 | 0.473 | 43.3 | 63.9 | 96.4 | 121.3 | pass |
| fs_1p08V_125C | bare |  | 23 | 718.4 | 0.580 | -1.3 | 76.4 | 119.5 | 157.6 | FAIL H1, H3, H4, H8, margin |
| fs_1p08V_125C | h7 |  | 24 | 921.7 | 0.452 | 28.6 | 116.3 | 177.0 | 192.1 | pass |
| fs_1p20V_125C | bare |  | 21 | 598.1 | 0.560 | -646.1 | 59.2 | 97.5 | -240.1 | FAIL H1, H3, H8, capacity, margin, period |
| fs_1p20V_125C | h7 |  | 24 | 735.6 | 0.455 | 21.1 | 89.1 | 148.7 | 153.8 | pass |
| fs_1p32V_m40C | bare |  | 24 | 411.8 | 0.632 | 28.8 | 28.5 | 58.4 | 121.9 | pass |
| fs_1p32V_m40C | h7 |  | 24 | 581.7 | 0.448 | 41.4 | 55.7 | 90.4 | 147.0 | pass |
| slow_1p08V_125C | bare | 1 | 24 | 795.4 | 0.666 | 31.8 | 56.3 | 133.5 | 192.5 | pass |
| slow_1p08V_125C | bare | 2 | 24 | 804.2 | 0.659 | 42.4 | 42.7 | 121.8 | 190.5 | pass |
| slow_1p08V_125C | bare | 3 | 24 | 823.9 | 0.643 | 28.9 | 52.7 | 128.5 | 191.4 | pass |
| slow_1p08V_125C | bare | 4 | 24 | 806.9 | 0.656 | 28.0 | 78.7 | 141.1 | 187.5 | FAIL H8 |
| slow_1p08V_125C | bare | 5 | 24 | 786.3 | 0.673 | 40.1 | 60.1 | 118.1 | 194.5 | pass |
| slow_1p08V_125C | bare | 6 | 24 | 805.4 | 0.658 | 32.3 | 74.9 | 113.5 | 191.0 | pass |
| slow_1p08V_125C | bare | 7 | 22 | 909.0 | 0.583 | -4.6 | 52.9 | 124.6 | -220.4 | FAIL H1, H3, H8, margin |
| slow_1p08V_125C | bare | 8 | 24 | 794.2 | 0.667 | 38.7 | 63.9 | 115.2 | 203.0 | pass |
| slow_1p08V_125C | bare | 9 | 24 | 806.3 | 0.657 | 39.8 | 40.7 | 134.4 | 189.0 | pass |
| slow_1p08V_125C | bare | 10 | 24 | 809.2 | 0.654 | 36.9 | 63.3 | 123.7 | 191.5 | pass |
| slow_1p08V_125C | bare | 11 | 20 | 1021.8 | 0.518 | -1553.8 | -inf | 138.4 | -298.1 | FAIL H1, H3, H8, margin, period |
| slow_1p08V_125C | bare | 12 | 24 | 799.2 | 0.663 | 40.1 | 47.3 | 126.6 | 193.4 | pass |
| slow_1p08V_125C | bare | 13 | 24 | 838.9 | 0.631 | 34.4 | 69.0 | 133.5 | 190.5 | pass |
| slow_1p08V_125C | bare | 14 | 24 | 809.5 | 0.654 | 34.8 | 50.0 | 125.2 | 190.0 | pass |
| slow_1p08V_125C | bare | 15 | 24 | 817.5 | 0.648 | 39.8 | 71.3 | 131.8 | 193.2 | pass |
| slow_1p08V_125C | bare | 16 | 24 | 807.6 | 0.656 | 41.4 | 74.7 | 122.0 | 194.1 | pass |
| slow_1p08V_125C | bare | 17 | 24 | 800.1 | 0.662 | 46.4 | 53.3 | 128.4 | 191.9 | pass |
| slow_1p08V_125C | bare | 18 | 24 | 815.1 | 0.650 | 34.5 | 53.7 | 128.5 | 192.2 | pass |
| slow_1p08V_125C | bare | 19 | 24 | 801.7 | 0.661 | 43.3 | 54.0 | 121.2 | 189.5 | pass |
| slow_1p08V_125C | bare | 20 | 24 | 810.9 | 0.653 | 32.1 | 81.5 | 132.8 | 189.6 | pass |
| slow_1p08V_125C | bare | 21 | 24 | 790.4 | 0.670 | 40.5 | 51.4 | 127.6 | 201.2 | pass |
| slow_1p08V_125C | bare | 22 | 24 | 793.8 | 0.667 | 43.1 | 73.7 | 125.9 | 195.9 | pass |
| slow_1p08V_125C | bare | 23 | 24 | 826.6 | 0.641 | 30.7 | 57.6 | 118.3 | 197.8 | pass |
| slow_1p08V_125C | bare | 24 | 24 | 780.2 | 0.679 | 49.6 | 44.2 | 114.1 | 201.3 | pass |
| slow_1p08V_125C | bare | 25 | 24 | 825.9 | 0.641 | 25.3 | 62.9 | 127.6 | 189.9 | FAIL H8 |
| slow_1p08V_125C | bare | 26 | 24 | 821.5 | 0.645 | 39.8 | 75.3 | 134.0 | 191.2 | pass |
| slow_1p08V_125C | bare | 27 | 24 | 815.2 | 0.650 | 40.9 | 74.6 | 132.1 | 189.9 | pass |
| slow_1p08V_125C | bare | 28 | 24 | 805.8 | 0.657 | 26.8 | 56.2 | 126.2 | 187.7 | pass |
| slow_1p08V_125C | bare | 29 | 24 | 832.8 | 0.636 | 27.5 | 43.1 | 119.6 | 189.9 | FAIL H8 |
| slow_1p08V_125C | bare | 30 | 24 | 803.2 | 0.659 | 38.8 | 58.5 | 136.7 | 188.0 | pass |
| slow_1p08V_125C | bare | 31 | 24 | 805.7 | 0.657 | 38.1 | 58.3 | 123.0 | 191.0 | pass |
| slow_1p08V_125C | bare | 32 | 24 | 812.3 | 0.652 | 38.7 | 66.0 | 124.4 | 199.4 | pass |
| slow_1p08V_125C | bare | 33 | 24 | 808.5 | 0.655 | 43.5 | 65.5 | 124.7 | 193.8 | pass |
| slow_1p08V_125C | bare | 34 | 24 | 787.4 | 0.673 | 43.0 | 65.8 | 131.7 | 188.7 | pass |
| slow_1p08V_125C | bare | 35 | 24 | 794.0 | 0.667 | 41.1 | 66.8 | 122.7 | 190.1 | pass |
| slow_1p08V_125C | bare | 36 | 24 | 820.8 | 0.645 | 35.0 | 54.2 | 131.8 | 195.7 | pass |
| slow_1p08V_125C | bare | 37 | 24 | 847.8 | 0.625 | 34.8 | 63.4 | 123.7 | 192.8 | pass |
| slow_1p08V_125C | bare | 38 | 23 | 880.5 | 0.601 | 14.9 | 58.9 | 126.2 | -163.9 | FAIL H1, H2, H3, H8, margin |
| slow_1p08V_125C | bare | 39 | 24 | 810.9 | 0.653 | 37.0 | 64.6 | 130.6 | 188.2 | pass |
| slow_1p08V_125C | bare | 40 | 24 | 800.2 | 0.662 | 41.5 | 72.6 | 134.4 | 193.2 | pass |
| slow_1p08V_125C | bare | 41 | 24 | 822.0 | 0.644 | 34.4 | 64.5 | 118.4 | 206.2 | pass |
| slow_1p08V_125C | bare | 42 | 24 | 815.6 | 0.649 | 39.0 | 58.6 | 124.0 | 188.3 | pass |
| slow_1p08V_125C | bare | 43 | 24 | 813.5 | 0.651 | 36.5 | 54.8 | 127.4 | 196.6 | pass |
| slow_1p08V_125C | bare | 44 | 24 | 830.9 | 0.637 | 30.6 | 70.2 | 133.8 | 190.2 | pass |
| slow_1p08V_125C | bare | 45 | 23 | 848.0 | 0.624 | 17.6 | 68.3 | 139.9 | 192.7 | FAIL H1, H3, H4, H8 |
| slow_1p08V_125C | bare | 46 | 24 | 843.3 | 0.628 | 39.3 | 66.5 | 118.1 | 192.3 | pass |
| slow_1p08V_125C | bare | 47 | 24 | 842.4 | 0.629 | 32.2 | 61.0 | 121.2 | 187.9 | pass |
| slow_1p08V_125C | bare | 48 | 24 | 793.3 | 0.668 | 30.6 | 63.6 | 128.3 | 183.1 | pass |
| slow_1p08V_125C | bare | 49 | 24 | 842.6 | 0.628 | 23.4 | 63.3 | 135.4 | 186.7 | pass |
| slow_1p08V_125C | bare | 50 | 19 | 1054.2 | 0.502 | -inf | -7.6 | 78.2 | -268.5 | FAIL H1, H3, H4, H8, margin |
| typ_1p20V_25C | kt+kf+st+sf=1f |  | 19 | 653.9 | 0.500 | -937.9 | -inf | 51.0 | 122.9 | FAIL H1, H3, H8, margin, period |
| typ_1p20V_25C | kt+kf=2f |  | 20 | 669.2 | 0.488 | -979.9 | 30.1 | 65.7 | 122.9 | FAIL H1, H3, H8, margin, period |

### The protocol chosen again

Five candidates were added beside fb_look, each changing what sets the latch and what closes its window,
or doing without the latch. Their circuits are in benches/prelayout/handshake/. la_ctrl and fb_complete are
built on the sized own loop (the stack and CTRL driver widths above, precharge PMOS 2.56 um); ps0, lp31 and
fb_set_inv have no stack of their own completion.

| candidate | circuit | what sets and closes | precharge and evaluate |
|---|---|---|---|
| ps0 | stage_ps0.sp | no latch: the nodes' inverters (1.12 / 0.74 um) drive the consumer | Williams' PS0, the yardstick: CTRL is the inverse of the consumer's DONE; the stage's own completion is not in its loop |
| la_ctrl | stage_la_ctrl.sp | no latch, as ps0 | X falls (CTRL rises) when both nodes are high and the consumer is precharged or its CTRL is low; X rises (CTRL falls) when a node is low, a consumer node is low and the consumer's CTRL is high |
| lp31 | stage_lp31.sp | no latch, as ps0 | Singh and Nowick's LP3/1 (*High-throughput asynchronous pipelines for fine-grain dynamic datapaths*, section 4): CTRL = NAND(the consumer's DONE, the consumer's CTRL), so a stage evaluates again once the stage after its consumer has evaluated |
| fb_complete | stage_fb_complete.sp | the latch in the completion: a rail is set by the node's full-size inverter once the consumer is precharged, and cleared once the consumer has evaluated while the node is precharged | X falls when both nodes are high and the latch is empty; X rises when a node is low and the latch holds a rail, so the precharge cannot race the set |
| fb_set_inv | fb_look's circuit | fb_look's latch, set and closed by a full-size inverter of the node (1.12 / 0.74 um) instead of the keeper inverter | as fb_look, precharge PMOS 2.56 um |

Both lookahead candidates and ps0 hold a token in every other stage (capacity 4); fb_complete holds one in
every latch (8).

The screen ran every candidate where fb_look failed, `python3 -m absent_clock.handshake --only
ps0,la_ctrl,lp31,fb_complete,fb_set_inv --pass screen --workers 4`: the lock's corners and tt, sf and fs at
1.20 V 125 C without wiring, 5 mismatch samples at slow_1p08V_125C, and 1 fF and 2 fF on the storage nets
at typ. It made 245 ngspice runs in 1 h 33 min 46 s of wall time (shared with the full passes below on 8
cores) and 13,785 CPU-seconds. The DFF chain takes 326.8, 529.6, 333.1, 332.5 and 334.7 ps at typ, slow,
tt, sf and fs 1.20 V 125 C in the same run.

| candidate | runs that fail | typ (ps) | DFF / period | slow (ps) | DFF / period | tt 1.20 V 125 C (ps) | result |
|---|---|---|---|---|---|---|---|
| ps0 | 4 of 24 | 530.0 | 0.617 | 843.9 | 0.628 | 550.2 | fails at slow: null before evaluate -655.5 ps at stage 9, and in 3 of 5 mismatch samples (seeds 2 and 3 break H1 and H4) |
| la_ctrl | 0 of 24 | 768.9 | 0.425 | 1215.7 | 0.436 | 786.0 | passes |
| lp31 | 19 of 24 | | | | | | fails everywhere: 1 of 24 tokens delivered |
| fb_complete | 0 of 24 | 777.8 | 0.420 | 1219.8 | 0.434 | 794.3 | passes |
| fb_set_inv | 19 of 19 | | | | | | fails everywhere: no token delivered, every capture lost |

Why each failing candidate fails:
- ps0. A stage's CTRL follows its consumer's DONE. The tenth stage, fed by the always-ready sink, precharges
  so soon that its DONE pulse is short, and the ninth stage's CTRL rises again while latch 8 still holds the
  token it evaluated. At slow the ninth stage did not precharge in that pulse, so no token repeats, but the
  window is negative; in mismatch seeds 2 and 3 a token repeats. In trial runs at typ with the ninth stage
  alone and the first CTRL driver (the sized own loop's 5.47 / 4.51 um), the DONE pulse did not reach vdd/2
  at all, and no token passed stage 8. The runs above used a 2.24 / 1.48 um driver, a 2.24 / 2.96 um DONE and
  1.68 um precharge PMOS.
- lp31. The same race, tighter: a stage precharges only while its consumer's DONE and CTRL are both high,
  and at the FIFO's end the consumer's CTRL falls 27 ps after its DONE rises (typ). Stage 8 never
  precharges and stage 9 evaluates its token again and again. Smaller CTRL gates and wider DONE gates did
  not open the window in trial runs at typ.
- fb_set_inv. The full-size inverter closes the window about as fast as the set pulls the storage node
  down: at typ the node is at 0.70 to 0.97 V when the window closes, against a switching point of 0.606 V.

la_ctrl against ps0. The yardstick's period is 0.69 of la_ctrl's at typ (530.0 against 768.9 ps; the probe
outside the project gave 469.1 ps for its own PS0), and it fails at slow. la_ctrl
pays for the lookahead's safety in its level split at typ: its consumer's evaluation reaches X through a
three-deep PMOS stack (X 163.5 ps), and X then waits for the consumer's CTRL to fall (195.1 ps). ps0
does without its own completion, and that is where it breaks. No latch is needed: la_ctrl precharges only
once its consumer has evaluated, so its nodes' inverters hold the token as a latch would.

The fastest survivors, la_ctrl and then fb_complete, had the full pass. la_ctrl's is below. fb_complete's
was stopped for time after 30 of its 84 corner runs (`python3 -m absent_clock.handshake --only fb_complete
--corners h6 --loads bare,h7 --workers 4`, no report written): 29 passed, and the short run at
slow_1p08V_125C with H7's wiring failed H5 (latch 1 holds (1, 0) after the release). Its 50 mismatch
samples were not run.

#### la_ctrl under H6 to H8

All figures of this part come from one run, `python3 -m absent_clock.handshake --only la_ctrl --pass h6h8
--workers 8` (134 FIFO runs, 422 ngspice runs with the DFF chain's bisection and the DC runs, in 1 h 14 min 57 s of wall time, shared with the screen's last runs, and 21,887 CPU-seconds. Every one of the 134 FIFO runs passes: every token delivered exactly, drained, capacity 4, every margin positive).

| corner | DFF chain (ps) | bare (ps) | DFF / period | H7's wiring (ps) | DFF / period |
|---|---|---|---|---|---|
| typ_1p20V_25C | 326.8 | 768.9 | 0.425 | 981.5 | 0.333 |
| slow_1p08V_125C | 529.6 | 1215.7 | 0.436 | 1560.6 | 0.339 |
| tt_1p08V_125C | 414.4 | 971.5 | 0.427 | 1241.1 | 0.334 |
| tt_1p20V_125C | 333.1 | 786.0 | 0.424 | 1002.5 | 0.332 |
| tt_1p32V_m40C | 260.2 | 618.7 | 0.421 | 788.0 | 0.330 |
| ss_1p20V_125C | 412.7 | 955.3 | 0.432 | 1225.8 | 0.337 |
| ss_1p32V_m40C | 311.6 | 729.6 | 0.427 | 932.3 | 0.334 |
| ff_1p08V_125C | 328.7 | 793.1 | 0.414 | 1004.0 | 0.327 |
| ff_1p20V_125C | 271.4 | 658.7 | 0.412 | 831.5 | 0.326 |
| ff_1p32V_m40C | 214.0 | 521.1 | 0.411 | 659.8 | 0.324 |
| sf_1p08V_125C | 414.6 | 978.8 | 0.424 | 1248.4 | 0.332 |
| sf_1p20V_125C | 332.5 | 788.7 | 0.422 | 1004.0 | 0.331 |
| sf_1p32V_m40C | 258.4 | 618.8 | 0.418 | 786.8 | 0.328 |
| fs_1p08V_125C | 416.4 | 973.6 | 0.428 | 1245.9 | 0.334 |
| fs_1p20V_125C | 334.7 | 789.8 | 0.424 | 1009.3 | 0.332 |
| fs_1p32V_m40C | 260.4 | 617.8 | 0.421 | 788.3 | 0.330 |

The period the study reports, the slowest over the H6 corners at 1.2 V and the lock's corners, is 1215.7 ps
at slow_1p08V_125C (0.436 of the DFF chain's rate). The 50 mismatch samples at slow_1p08V_125C take 1204.2
to 1230.8 ps, and 1 fF and 2 fF on KT and KF at typ 768.8 and 768.6 ps.

| margin | least, over the corners | where | least over the 50 samples at slow_1p08V_125C |
|---|---|---|---|
| null before evaluate | 150.1 ps | ff_1p32V_m40C, bare; then sf, tt and fs at 1.32 V -40 C (176.1 to 178.3) | 324.5 ps (seed 25) |
| precharge order | 91.4 ps | ff_1p32V_m40C, bare; then ff_1p20V_125C (103.1) and fs_1p32V_m40C (106.7) | 174.1 ps (seed 34) |
| precharge level at the CTRL rise (H2) | 1.055 V against vdd - abs(Vtp) = 0.744 V | fs_1p08V_125C with H7's wiring | 1.071 V (seed 11) |

Both margins are least at ff_1p32V_m40C, where every gate is fastest, and grow at slow corners. These corners
(ff_1p32V_m40C and ff_1p20V_125C for the windows, fs_1p08V_125C wired for the precharge level) with 10 seeds at
the worst become the extracted margin rows when the FIFO is drawn (design review TR4).

Forward latency of the empty FIFO, from the source's first valid rail to latch 8, read by `latency()` from the
short runs of the same run: 1158.4 ps at typ and 1864.7 ps at slow without wiring, 1682.7 and 2715.3 ps with
H7's wiring, against eight DFF periods of 2614.4 and 4236.8 ps. The token period at typ, 768.9 ps (981.5 ps
wired), against the DFF chain clocked at its slow-corner period, 529.6 ps: 0.689 of its rate (0.540 wired).
Supply energy per token of the 8 stages: 1202.5 fJ at typ and 931.1 fJ at slow (1589.1 and 1241.6 fJ wired).

Its timeline at typ, from the level split of stage 4 in the stream run (each level from the event before
it): CTRL_i rises; the node of the token's rail falls 102.5 ps later (the evaluation waits for the
producer's rail); the node's inverter drives the rail to stage i+1 (41.6 ps); stage i+1 evaluates (108.3
ps); X_i rises through the consumer's node (163.5 ps); CTRL_i falls (53.0 ps) and the node precharges
(50.9 ps); X_i falls once CTRL_i+1 has fallen (195.1 ps); CTRL_i rises (37.5 ps). The neighbour loop is
eight levels: evaluate, output, consumer evaluate, X, CTRL, consumer's X, consumer's CTRL, X.

The floor is missed by far. Each attempt and its figure at typ and slow, without wiring, against the DFF
periods of 326.8 and 529.6 ps: fb_look 504.0 / 789.4 ps (withdrawn), ps0 530.0 / 843.9 (fails at slow),
la_ctrl 768.9 / 1215.7, fb_complete 777.8 / 1219.8. The own loop alone takes 300.2 / 476.9 ps; la_ctrl's
neighbour conditions more than double it.

### The target and the stage's own loop

The floor needs the extracted FIFO at no more than the DFF period. A run with H7's wiring is held to the
DFF period itself. A run without wiring is held to the DFF period over 1 + p, where p is the extraction
penalty: a drawn cell's extracted delay over its circuit's delay at the same load. The penalty is not
counted twice on a wired run.

`make penalty` characterises the circuit of async_c2_1 (cells/async_c2_1.sp) with the project's
characteriser and compares each arc with the Liberty from its extracted netlist (views/lib), at an input
slew of 96.6 ps and a load of 5 fF:

| arc of Q | extracted over circuit, tt | ss |
|---|---|---|
| A rising, B high | 1.0126 | 1.0285 |
| A falling, B low | 0.9825 | 0.9983 |
| B rising, A high | 1.0142 | 1.0315 |
| B falling, A low | 1.0109 | 1.0292 |

The study takes the largest: p is 1.42% at tt and 3.15% at ss, and the target without wiring is 322.2 ps at
tt and 513.4 ps at ss. The plan's 1.1% and 2.9% are the B-falling arc. Until p was measured the study used
0.15 (284.1 ps and 460.5 ps).

The stage's own loop bounds every protocol from below. In benches/prelayout/handshake/own_loop.sp one
stage oscillates on its own completion: the generalized C-element's stack on the precharge nodes, its CTRL
driver, the N-block, and the loads of the loop bench, with no neighbour condition. The bench's wiring puts
2 fF on every node inside the stage (the stack node X and its series node, both precharge nodes, both
keeper outputs and the foot) and 5 fF on CTRL and DONE. The plan's wired figures (384.6 ps and 609.9 ps)
name no load on X and its series node. With those loaded too, the first cut takes 393.8 ps and 623.9 ps.

`python3 -m absent_clock.handshake --size-own-loop` sized the stack, the CTRL driver and the precharge
PMOS on the wired loop. Each width in turn is scaled by 0.8 and then by 1.25, and kept where the worse of
the two ratios of loop period to DFF period (tt and ss) falls, for at most 6 rounds. The search ran all 6
rounds, and its last round gained 0.2%. The pulldowns are left out, because their gates load the
producer's latch, which this bench does not have. A first search that included them and the foot widened
every one of its seven widths in each of its three rounds.

| device | first cut (um) | sized (um) |
|---|---|---|
| stack NMOS, each of 2 in series | 1.48 | 2.89 |
| stack PMOS, each of 2 in parallel | 2.24 | 3.50 |
| CTRL driver PMOS, 2 fingers | 2.24 | 5.47 |
| CTRL driver NMOS, 2 fingers | 1.48 | 4.51 |
| precharge PMOS, each node | 0.84 | 2.56 |

From one run of `python3 -m absent_clock.handshake --own-loop`, with the DFF chain in the same run (the
slower data code each):

| own loop | tt (ps) | DFF / loop | ss (ps) | DFF / loop |
|---|---|---|---|---|
| first cut, no wiring | 320.2 | 1.020 | 504.9 | 1.049 |
| first cut, H7's wiring | 393.8 | 0.830 | 623.9 | 0.849 |
| sized, no wiring | 300.2 | 1.089 | 476.9 | 1.110 |
| sized, H7's wiring | 338.6 | 0.965 | 539.3 | 0.982 |
| DFF chain | 326.8 | | 529.6 | |
| target without wiring, DFF period / (1 + p) | 322.2 | | 513.4 | |

Without wiring the sized loop is under its target at both corners. With H7's wiring it misses the DFF
period by 3.6% at tt and 1.8% at ss before any neighbour condition is added. So no protocol on this loop
reaches the floor once wired, and the throughput row of signoff/pending gives these figures. The bench
does not weigh what the sized widths cost. The CTRL driver is wider than sg13g2_inv_4 (4.48 and 2.96 um),
each precharge PMOS has three times the first cut's width, and both add to CTRL's load and to the energy
of a token.

### Candidates at the lock's corners

Every figure of this part comes from one run of the runner with the ninth stage, `python3 -m
absent_clock.handshake --workers 6` (all candidates and levers, the lock's two corners, no wiring), with the
DFF chain at 326.8 ps at tt and 529.6 ps at ss in the same run. It made 126 ngspice runs in 15 min 30 s of
wall time and 5,200 CPU-seconds. It is a first screen only: no candidate has had the full H6 to H8 pass but
fb_look.

| candidate | protocol | tt period (ps) | tt DFF / period | ss period (ps) | ss DFF / period | gate levels in the neighbour loop | capacity | result |
|---|---|---|---|---|---|---|---|---|
| ref | the paper's coupling, CTRL_i = C(!DONE_{i-1}, DONE_{i+1}), producer nodes in the stack | none | | none | | not counted | 0 | fail: the latch as drawn never completes a change from F to T, and 8 reset tokens come out first |
| fb_arch | full buffer as the architecture words it: one stack node with every condition in series | none | | none | | 6 | 16 | fail: the 3-deep latch set loses every capture |
| fb_clear_ctrl | full buffer, DONE = NAND of the nodes, the consumer clears while its CTRL and DONE are high | | | | | 6 | 3 | fail: the clear loses its one-level race, and tokens repeat and are lost from stage 2 on (H4 at latches 2 to 8) |
| fb_clear_done | as above, the clear held while the consumer's DONE is high | 632.8 | 0.516 | 1023.4 | 0.517 | 8 | 9 | pass |
| fb_nodes | active-low latch set by NMOS, cleared by the consumer's precharge nodes | 566.8 | 0.576 | 886.7 | 0.597 | 10 | 9 | pass |
| fb_look | as fb_nodes, the clear stopped by the consumer's CTRL, lookahead on it | 504.0 | 0.648 | 789.4 | 0.671 | 8 | 9 | pass here; withdrawn, it fails H6 to H8 |
| fb_hold | as fb_look, each node precharged only once its rail is stored | | | | | 8 | 2 | fail: the hold opens before the latch has flipped, and a half-set latch corrupts tokens |

A failing candidate's period is left out, because tokens that repeat or glitch make it meaningless. The
lowest precharge node at a CTRL rise is 1.105 V at tt and 1.004 V at ss for fb_look and for fb_nodes,
against vdd - |Vtp| of 0.817 V and 0.704 V (H2 and HR6).

fb_clear_done failed in the first runner at latch 8 only, where the first sink ended its clear early (94
and 115 deliveries). With the ninth stage it delivers every token at both corners, with a least capture
margin of 23.6 ps at tt and 33.7 ps at ss and a least clear margin of 115.0 and 171.9 ps. It is the
slowest of the three that pass.

Two circuits in the table fail for reasons of their first cut, not of their protocol. The reference's
latch needs its cross-coupled pull-downs sized against the set, and the run did not size them. Its
protocol's failure to drain is shown independently by the Icarus model of section 3. fb_arch's protocol
is the same as fb_look's in its conditions, but its stack node rises through four PMOS in series
(about 250 ps in the prototype) and its latch set through three.

### Levers beyond the protocol

Each lever is fb_look with some widths changed, each aimed at a level of the split below. The figures
come from the same run.

| lever | change | tt period (ps) | tt DFF / period | ss period (ps) | ss DFF / period | least margin (ps) |
|---|---|---|---|---|---|---|
| fb_look | first cut | 504.0 | 0.648 | 789.4 | 0.671 | capture 33.0 (tt) |
| fb_look_eval | evaluate level: pulldowns 1.04u, foot 1.96u | 498.4 | 0.656 | 756.3 | 0.700 | set before clear 30.0 (tt) |
| fb_look_g | G level: PMOS 1.65u, NMOS 0.2u | 472.6 | 0.691 | none | | fails at ss: 20 of 24 delivered, CTRL rises with a precharge node at 0.110 V |
| fb_look_sized | both, capture clock 1.57u, clear 1.18u, completion NMOS 1.04u | 434.0 | 0.753 | 666.6 | 0.794 | set after clear -56.7 (ss): fails |

The widths came from a coordinate search over the stage's widths outside the runner, and these runs are
their record. fb_look_sized is the fastest, but its producer sets the next token before the consumer's
clear is off at ss. fb_look_g passed at ss in the first study (742.6 ps). With this runner's checks it
delivers 20 of 24 tokens there.

### fb_look, the first study's choice (withdrawn)

Circuit: benches/prelayout/handshake/stage_fb_look.sp and nblock.sp.

| signal | function |
|---|---|
| NT, NF | precharge nodes: precharged while CTRL is low, a node falls when CTRL is high and its input rail is high; keepers hold high and low |
| KT, KF | the nodes' keeper inverters, the inverse of the nodes |
| DONE | NAND(NT, NF), held high in reset |
| CTRL | rises when DONE is low; falls when DONE and G are high; low in reset |
| CB | the inverse of CTRL: the latch's capture clock |
| G | NOR(QT, QF, CTRL_{i+1} AND DONE_{i+1}): the stage's latch is empty and its consumer is free |
| sT, sF | latch storage, low when the rail is held; set through NMOS on CB and K; cleared through PMOS while CB_{i+1} is low and a precharge node of stage i+1 is low; reset high |
| QT, QF | latch outputs, the inverse of sT and sF; the consumer's input rails |

The latch captures on the rise of CB, one inverter after CTRL falls. The set stays open until the
evaluated node has precharged and its keeper output has fallen. The consumer clears the latch when it
has evaluated the token, and stops clearing when its own CTRL falls. The stage therefore never waits for
its consumer to precharge. An idle stage rests in evaluate with its inputs NULL.

Timeline of one token through stage 4 (stage i) into stage 5, from the stream runs of the lock-corner run
above:

| event | tt (ps) | ss (ps) |
|---|---|---|
| CTRL_i falls: stage i captures and starts its precharge | 0 | 0 |
| CB_i rises: the set of latch i opens | 44.5 | 70.5 |
| stage i's evaluated node precharged | 57.7 | 87.9 |
| latch i stores the rail (s low) | 92.3 | 139.4 |
| DONE_i falls | 130.1 | 203.3 |
| the keeper output falls: the set of latch i closes | 130.5 | 205.5 |
| latch i output valid at stage i+1's input | 143.1 | 216.1 |
| CTRL_i rises: stage i waits in evaluate for its next token | 183.8 | 287.4 |
| stage i+1 evaluates the token | 207.1 | 310.1 |
| stage i+1 clears latch i (s high) | 282.6 | 427.0 |
| DONE_i+1 rises | 282.9 | 429.2 |
| CTRL_i+1 falls: stage i+1 captures | 340.1 | 552.6 |
| latch i output NULL | 348.2 | 529.4 |
| CB_i+1 rises: the clear of latch i is off | 384.6 | 623.0 |
| G_i rises: latch i empty and stage i+1 free | 430.0 | 676.0 |
| CTRL_i falls for the next token | 485.7 | 765.8 |

The critical loop is this neighbour loop of 8 levels. Its split at tt (ss): capture clock 44.5 (70.5),
latch set 47.8 (68.9), latch output 50.8 (76.7), consumer evaluate 64.0 (94.0), consumer completion 75.8
(119.2), consumer CTRL 57.2 (123.4), G 89.9 (123.4), CTRL 55.7 (89.8); 485.7 ps (765.8 ps). The stage's
own loop (precharge, DONE, CTRL, evaluate, DONE, CTRL) has 6 levels and is not critical. G, a 3-deep PMOS
series driving CTRL's pull-down, is the slowest level.

**Relative-timing margins.** The protocol relies on four orders of events. Each is measured in every
stream run from the event that opens its window, over the eight stage pairs, and a negative or
unmeasured margin fails the run.

| margin | order | tt (ps) | ss (ps) |
|---|---|---|---|
| capture | after CB rises, the latch's storage node passes the switching point of its output inverter before the evaluated node's keeper output falls | 33.0 | 48.4 |
| set before clear | the keeper output falls (the set closes) before the consumer evaluates the token | 49.8 | 90.6 |
| clear | after the consumer evaluates, the latch is empty before the consumer's CB rises | 87.0 | 145.4 |
| set after clear | the consumer's CB rises before the producer's next capture clock | 125.0 | 197.8 |

The first two bound the delay of the node's keeper inverter from both sides. The set wins the capture
only because that inverter (0.3u / 0.15u) is slow, and it must close before the consumer starts to clear.
The Icarus model (below) finds both bounds. With all gates at 2 to 3 units, the capture holds for every
draw only when the keeper output takes at least 5 units, and the set-clear order holds only when it
takes at most 5. The H6 to H8 pass above shows the same two-sided bound failing at corners.

**Capacity.** An 8-stage fb_look FIFO holds 9 tokens with the sink stopped: one evaluated in each
N-block and one in the last latch. G keeps stage i from capturing while stage i+1 holds an evaluated
token, so the latches of stages 1 to 7 stay empty.

**Energy.** fb_look takes 954.1 fJ a token for all 8 stages at tt (119.3 fJ a stage) and 730.4 fJ at ss,
in the lock-corner run above. The ninth stage's own supply is not counted.
The plan's figure for the DFF chain, measured outside the project, is 46 to 51 fJ a bit shift; this run
did not measure it.

Sizes (L = 0.13 um unless given; keepers 0.15 um wide and 0.78 um long):

| device | width (um) | device | width (um) |
|---|---|---|---|
| precharge PMOS, a node | 0.84 | DONE PMOS, each | 1.12 |
| pulldown NMOS, a rail | 0.74 | DONE NMOS, each of 3 in series | 1.48 |
| foot NMOS | 1.0 | CTRL pull-up PMOS (2 fingers) | 2.24 |
| keeper inverter of a node, P / N | 0.3 / 0.15 | CTRL pull-down NMOS, each of 2 in series (2 fingers) | 2.96 |
| CB inverter, P / N | 1.12 / 0.74 | G PMOS / NMOS | 0.84 / 0.42 |
| latch set NMOS, each of 2 in series | 0.74 | latch clear PMOS, each | 0.84 |
| latch output inverter, P / N | 1.12 / 0.74 | reset devices | 0.3 |

The gate levels in the table above are counted from the protocol; for the candidates that pass, the run's
level split gives the same count.

### Reset state

la_ctrl's reset: while RESET_B is low the source holds NULL and each node is pulled high through a PMOS of
its own (0.3 um), which wins over the long-L keeper that may hold it low. Once a stage's nodes are high its
outputs read NULL, so the next stage's pulldowns are off and its nodes rise in turn. With every node high
and every consumer precharged, each X falls and each CTRL rises: after the release every stage waits in
evaluate with NULL outputs. The runs power the outputs up at (1, 1) and at each valid code, and every
output reads NULL after the release in every run of the full pass (the H5 check). The cells that carry
it:

| cell | reset |
|---|---|
| async_fifo_1 | RESET_B: a PMOS on each precharge node; CTRL and X follow from the nodes |
| the stage's generalized C-element (X and the CTRL driver) | none of its own: X falls once the nodes are high |

fb_look's reset, for the record: RESET_B held every CTRL low and every DONE high and pulled both storage
nodes of every latch high (NULL).

### The Icarus model: tb/fifo_handshake.v

tb/fifo_handshake.v models la_ctrl at the gate level, with a fixed-seed random delay for each change of
each gate and an ideal sink. Every gate takes 10 to 28 units: the node's inverter, the
level "output" of the split, takes 25.4 ps at ff_1p32V_m40C and 70.6 ps at slow_1p08V_125C in the full pass,
a ratio of 2.78. It starts from reset with the nodes powered up
evaluated and precharged and CTRL high and low. It checks H1 and H4 at every boundary, token identity and
order at every stage and at the sink, the drain and the capacity. tests/test_fifo_handshake.py runs it:

| run | result |
|---|---|
| 200 seeds, 24 tokens each | 198 deliver every token once, in order, with its code, and drain; seeds 78 and 93 lose a token at the source (a listed miss, below) |
| 1, 5 and 12 tokens | drained |
| sink stopped, seeds 1 and 2 | capacity 4 |
| gates at 1 to 20 units | a token evaluated twice (seed 4: stage 2 evaluates token 12 again) |
| X falling without its consumer term (a planted bug in a copy) | caught by seeds 1 to 5 with the sink stopped |

Seeds 78 and 93 fail at the source, not inside the FIFO. The source, as source_rtz.sp, returns its token to
NULL when DONE_1 is high. DONE_1 lies outside la_ctrl's loop, and with one gate's delay drawn long, stage 1's
CTRL rises before DONE_1 has fallen from the token before, so the source takes the stale DONE_1 as the new
token's evaluation. In the circuit DONE_1 is one gate against X's stack and the CTRL driver, at every
corner together; the model draws each gate alone. The 200-seed test stays in as a listed miss
(signoff/pending `study:model_source`). In trial runs of 20 seeds each, a spread of 10 to 30 units passed
every seed and 10 to 40 units failed 2.

fb_look's model, the record of the withdrawn protocol, is in the history of this file (commit 87341fd).

### Not covered

Extraction, the hold of idle nodes, the consumer's input loads beyond one N-block, and data functions
other than the buffer (AND2, XOR2, the adder) were not run. The ninth and tenth stages are not judged,
and the ideal sink that reads latch 10 responds faster than a stage. The probe outside the project gave 282.2 ps and 442.5 ps for the bare own loop against
the runner's 320.2 ps and 504.9 ps. Its netlist is not in the project, so the difference is not explained.
