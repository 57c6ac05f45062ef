# absent-clock

An open library of self-timed pipeline cells for the IHP SG13G2 process (`ihp-sg13g2` under `$PDK_ROOT`):
Muller C-elements, dual-rail DCVSL N-blocks with completion, TSPC P-latches and a FIFO stage. The layouts
are drawn by the project's own Python layout synthesiser (OR-Tools CP-SAT placement; a grid router with
negotiated congestion on poly, Metal1 and vertical Metal2; Magic for GDS and LEF), the views are
written from the circuits, and the library is signed off by the machine's `signoff` command. The stage study is doc/circuits.md, and the design review record
is doc/design_review.rst.

The library is licensed under the Apache License 2.0 (LICENSE), the licence of the IHP SG13G2 kit.

The headline the project works towards: a self-timed FIFO and adder pipeline whose throughput, after
extraction, beats a clocked pipeline of the kit's flip-flops. It is not met yet (see the misses below).

## Install

    python3 -m venv .venv && . .venv/bin/activate     # optional: keeps the pinned packages apart
    python3 -m pip install -e '.[test]'

The package needs Python 3.11. The EDA tools below are not Python packages and must be on PATH (.ci/run
checks them and installs the rest).

## The two commands

    make          # build the cells and their views, then `signoff run signoff/absent_clock.toml`
    make test     # unit tests, the rule and template tables against a fresh reading of the kit, the cells,
                  # the views, the routed block and its testbench, `signoff run` whole, the synthesiser's
                  # test circuits through the drawn checks, then the open items (signoff/pending) and, last,
                  # the library's verdict

The unit tests make three ngspice runs of the handshake study's FIFO (tests/cases/handshake/README.md):
fb_look's whole tt stream run and two short runs that fail. They start with the test session and run
beside the other unit tests. They take about 180 CPU-seconds, two thirds of it the tt run, and on two
cores `make unit` takes about 3 minutes with them. No waveform is committed.

`make bench-synth` prints, for every cell and test circuit, each placement tried with its CP-SAT status and
bound, and the seconds for place, route and Magic, on two cores. `make bench-char` prints the
characterisation's transients, the cost of one and the total on two workers, with the projection for the ten
cells of ring 1. `make bench-block` runs the routed block through ORFS on two cores and prints its wall
time, peak memory, cells, utilisation and wire length. `make penalty` prints async_c2_1's extracted delay
over its circuit's delay, each arc at both corners, the extraction penalty of the handshake study's
target. `make datasheets` writes build/doc/cells/CELL.md and a
picture of the layout; signoff's `rebuilt` holds doc/cells/CELL.md to it. Each make target prints its wall
time.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending with its reason; `make test` and CI accept it and fail on
`SIGNOFF FAIL` and `SIGNOFF ERROR`. No release is cut while signoff/pending holds a row.

## Tools needed

- `signoff`, the machine's sign-off command (it runs the kit's KLayout DRC, Magic extraction, netgen LVS,
  the LEF, originality and abutment checks, and re-simulates models); the project needs it and does not
  copy or wrap its checks.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (KLayout DRC deck, Magic tech and `.magicrc`, stdcell GDS,
  LEF and CDL, ngspice models). The Makefile sets `PDK=ihp-sg13g2` for the kit's `.spiceinit`.
- Magic 8.3, netgen, ngspice 45 (with the kit's OSDI models), KLayout, Icarus Verilog (iverilog, vvp).
- OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME` (default /opt/orfs/flow), and the
  OpenROAD and Yosys that it runs.
- Python 3.11 with networkx 3.6.1, numpy 2.4.6, ortools 9.15.6755, klayout 0.30.12 and, for the tests, pytest 9.2.0
  (pyproject.toml pins them; each is served by PyPI as named, so no substitute is used).
- GNU make.

## Cells

| cell | function | size (um) | area (um2) | datasheet | state |
|---|---|---|---|---|---|
| async_c2_1 | Q = C(A, B), weak-feedback C-element, long-L keeper | 3.36 x 3.78 | 12.701 | doc/cells/async_c2_1.md | every check passes |
| async_c2_2 | the same at 2x: every device but the keeper doubled | 4.80 x 3.78 | 18.144 | doc/cells/async_c2_2.md | every check passes |
| async_c2n_1 | Q = C(A, !B_N), the paper's basic cell: an input inverter on B_N | 3.84 x 3.78 | 14.515 | doc/cells/async_c2n_1.md | every check passes |
| async_c2r_1 | Q = C(A, B) while RESET_B is high; RESET_B low forces Q low | 3.84 x 3.78 | 14.515 | doc/cells/async_c2r_1.md | every check passes |

Each cell has a CDL netlist (views/cdl), a LEF (views/lef), a Liberty file for each corner, typ_1p20V_25C and
slow_1p08V_125C (views/lib, written by `make char` from ngspice runs on the netlist that `signoff extract`
draws) and a Verilog model with its delays from the typical Liberty (views/verilog). "Every check" is drc,
lvs, pex, lef, original, abutment, routed, logic, liberty, arcs, rebuilt and the keeper-fight rows of spec.
async_c2r_1's Liberty also carries the recovery and removal of RESET_B's release against A and B, which
signoff's arcs check simulates again. Areas: `signoff run signoff/absent_clock.toml` (figures
`CELL.area_um2`).

Beside each cell stands the same function built of the kit's cells (benches/kit), its area the sum of the
kit cells' sizes in the kit's LEF. kitgate_c2 is Q = NAND(NAND(A, B), O21AI(A, B, Q)) of sg13g2_nand2_1,
sg13g2_o21ai_1 and sg13g2_nand2_1. kitgate_c2n puts sg13g2_inv_1 ahead of it, and kitgate_c2r puts
sg13g2_and2_1 with RESET_B behind it. The same characteriser runs them on the kit's schematic netlist (`make
kit-char`). The table gives them at typ_1p20V_25C, an input slew of 96.6 ps and a 5 fF load, from views/lib
and benches/kit/lib as the datasheets show them. Delay and energy are the greatest of the arcs of each
output edge.

| | area (um2) | delay, Q rising / falling (ps) | energy per Q edge, rising / falling (fJ) | leakage (pW) |
|---|---|---|---|---|
| async_c2_1 | 12.70 | 117.9 / 142.1 | 8.11 / 13.81 | 208.3 |
| async_c2_2 | 18.14 | 100.1 / 115.0 | 11.44 / 21.07 | 327.3 |
| kitgate_c2 | 23.59 | 120.9 / 202.8 | 9.44 / 21.82 | 295.4 |
| async_c2n_1 | 14.52 | 144.1 / 163.7 | 16.67 / 13.85 | 266.3 |
| kitgate_c2n | 29.03 | 168.3 / 233.7 | 24.40 / 21.80 | 355.5 |
| async_c2r_1 | 14.52 | 147.0 / 152.6 | 8.95 / 15.86 | 228.0 |
| kitgate_c2r | 32.66 | 196.6 / 253.6 | 17.14 / 29.01 | 440.2 |

Sizes and the keeper study: doc/circuits.md, section 1.

## The routed block

blocks/async_top is the block that signoff's `routed` check places, routes and checks: the control of
Sutherland's two-phase micropipeline (*Asynchronous Processors*, section 3.5), eight stages
c[i] = C(c[i-1], !c[i+1]) between two senders and two receivers. Each stage is an async_c2n_1, whose B_N
input is the stage's inversion. Each acknowledge passes an async_c2r_1 with both data inputs on c[i+1], which
passes c[i+1] while rst_n is high and gives 0 while it is low, so that every stage follows its request and
the chain resets to all stages high. An async_c2_1 joins the two senders' requests and an async_c2_2 the two
receivers' acknowledges. No kit gate is on the handshake path. The cost is one C-element delay (about 120 to
150 ps at typ) on each acknowledge. The block's header comment gives the reasoning.

| port | direction | meaning |
|---|---|---|
| rst_n | input | low: every stage rises to 1; rin_a, rin_b, aout_a and aout_b must be high |
| rin_a, rin_b | input | requests of the two senders, one transition each per token |
| ain | output | acknowledge to both senders (stage 1) |
| rout | output | request to both receivers (stage 8) |
| aout_a, aout_b | input | acknowledges of the two receivers |

`make block` runs it through OpenROAD-flow-scripts (platform ihp-sg13g2) with the cells' LEF, GDS and
Liberty from build/, the kit's fill cells without decap, and OR_SEED 17. The output is under
build/blocks/async_top. `make block-tb` then runs tb/async_top_tb.v on the structural and on the routed
netlist: a reset, two fixed-seed senders, and slow and fast receivers, with every token checked to arrive
once and in order and each port checked against its stage at every toggle. The Verilog models carry the
cells' specify delays from the typical Liberty. The kit's models carry zero delays, and no SDF of the routed
wires is read. An acknowledge gate's two inputs switch together, and its model takes the delay of whichever
input's arc Icarus applies (the two differ by about 4 ps); no arc describes both inputs at once.

`make bench-block` (ORFS pinned to cores 0 and 1, NUM_CORES 2) on this machine:

| figure | value |
|---|---|
| ORFS wall time | 44 s |
| peak memory | 577 MiB (detailed routing) |
| cells | 25: 1 async_c2_1, 1 async_c2_2, 8 async_c2n_1, 8 async_c2r_1, 7 sg13g2_buf_1 (port buffers from ORFS) |
| cell area | 346.55 um2 |
| die, core | 100 x 100 um, 60 x 60 um (3374.8 um2 of rows) |
| utilisation | 10.3% |
| wire length | 397 um |

The die is set by the platform's power grid, which does not fit a 40 um core. The slow receivers fill all
eight stages (tb/async_top_tb.v reports the capacity), as two-phase signalling allows.

## Adding a cell

1. Write cells/CELL.sp: one `.subckt CELL` with its ports (inputs, outputs, then VDD VSS), devices
   `sg13_lv_nmos` and `sg13_lv_pmos` with `w`, `l` and `ng`, and a role comment on every device
   (`$ role=stack`). The roles are `pulldown`, `pullup`, `precharge`, `foot`, `keeper`, `latch`, `inverter`,
   `stack` and `reset`. Devices of a dual-rail tree carry `rail=T` or `rail=F`, and a true device names its
   false twin with `pair=NAME`. A C-element names its inner node X, which the keeper-fight bench probes.
2. Add `[CELL]` to cells/cells.toml: `ports` (input, output or inout for each port), `function`, `drive`,
   `kit` and, for a cell with state, a `statetable` of every input and state combination. The characteriser
   takes a cell with one output. It reads every arc, leakage state and recovery or removal check from the
   statetable, and it refuses a cell it cannot measure (an input that cannot toggle alone with the output
   held, a netlist whose ports the table lacks) with the reason, before any ngspice run.
3. Write the comparison circuit that `kit` names: benches/kit/NAME.sp of the kit's cells, its entry in
   benches/kit/cells.toml with `made_of`, and NAME in `KIT_GATES` in the Makefile.
4. Add CELL to `CELLS` in the Makefile and to `cells` in signoff/absent_clock.toml. A C-element also gets
   its keeper-fight `[[bench]]` and `[[spec]]` rows there, as async_c2_1 has them.
5. Run `python3 -m absent_clock.build CELL --store`, which places the cell and writes cells/CELL.place. The
   build loads that placement from then on, so a change to the placer leaves the cell as it is, and a circuit
   changed since fails with the finger that differs. Commit it with the circuit.
6. Run `make cells views`, then copy build/cdl/CELL.cdl and build/lef/CELL.lef to views/cdl and views/lef.
   `signoff extract` reads the committed CDL, so this comes before the next step.
7. Run `make char verilog kit-char`, then copy build/lib/*.lib to views/lib, build/verilog/CELL.v to
   views/verilog and build/kit/lib/*.lib to benches/kit/lib. `make datasheets` reads those committed files:
   run it next and copy build/doc/cells/CELL.md to doc/cells. Commit every view. signoff's `rebuilt` check
   compares each committed view with the one just built.
8. Run `make`. The last line must be `SIGNOFF PASS`, or `SIGNOFF OPEN` with every failure listed in
   signoff/pending.

A circuit that only tests the synthesiser goes to tests/cases/synth with its entry in that folder's
cells.toml, `CASES` in the Makefile and signoff/cases.toml. One that the synthesiser cannot build yet goes
to `CASES_MISSED` instead, with rows in signoff/pending; `make cases` prints its refusal.

## The synthesiser

The synthesiser draws a cell in two rows, one PMOS row under VDD and one NMOS row over VSS, at the kit's
3.78 um height (`python3 -m absent_clock.build CELL`). The placer orders the gate columns, and the router
wires them.

Placement is a CP-SAT model (OR-Tools) of the column order and each finger's orientation. It shares
diffusion between neighbouring fingers where their nets meet, and ranks the channel density (the most nets
that span one junction) ahead of the cell width: a track costs more than any cell's width. It runs one
worker without an LP relaxation, stopped at 200,000 conflicts up to 16 fingers and at 20,000 above, so a
rerun gives the same placement. Past 16 fingers it seldom proves its best. A library cell keeps its
placement in cells/CELL.place, so a change to the placer leaves the cell as it is.

The router is a grid router with negotiated congestion (PathFinder). Its graph holds these resources:

- Metal1 nodes at every gate column and contact slot, on rows at the Metal1 pitch (M1.a + M1.b) over the
  whole cell height, and the wires between neighbours. The rows run up from the NMOS row's lowest contact
  and down from the PMOS row's highest, so that both rows' contacts stand on a row.
- A cut on each row that a source/drain region encloses (`Cnt.c`), with its Metal1 endcaps either way.
- A poly contact on every row where its column leaves it legal (`Cnt.e` to Activ, `Gat.d` and `Gat.b` to the
  neighbours), on the gate or beside it where a neighbouring gate is near, and poly bars between two
  columns of one gate.
- A landing for each pin: the kit's Via1 with its Metal1 (0.21 x 0.29 um, drawn long enough for Metal1's
  least area) and its Metal2.
- Metal2, vertical only and dear, on Via1.

Every resource carries its shapes, and two resources conflict where shapes on one layer come closer than
the rule table's spacing (M1.b, and M1.e beside the rails), so nodes closer than a legal spacing deny each
other. Each round rips up and routes every net again, by shortest paths from terminal to terminal, and a
resource near another net's costs more each round and more again after each round it was in conflict.
Where nets still conflict after 100 rounds, or after 30 rounds without fewer conflicts, every junction is
widened by 85 nm and the cell routed again, up to eight times. A cell that still conflicts is refused
naming the nets and resources, and the placer is asked for another placement, up to 20. After routing,
more cuts go where they fit, a Metal1 or Metal2 piece under its least area grows by free nodes, and a net's
own facing shapes closer than M1.b are joined. The router then checks its drawing for shorts, opens and
spacings between nets before Magic draws it. Every width, spacing, enclosure and extension comes from the
rule table, so a table change moves the drawing.

![case_dcvsl_or2, a dual-rail OR2 N-block, as the grid router draws it](doc/router_case_dcvsl_or2.png)

case_dcvsl_or2, a footed dual-rail OR2 N-block with keepers and NAND completion (tests/cases/synth), as
`make router-picture` draws it from build/cases/gds (the picture is generated and committed).

Limits:

- A finger must fit its row: 0.96 um of NMOS and 1.24 um of PMOS. A device whose fingers are wider is
  folded into the fewest fingers that fit, as equal as the 5 nm grid allows, the circuit's w their total.
- Twins named with `pair=` are placed as mirror images about the middle of the cell. Each placement prints
  the zero-bias junction capacitance at tt of every precharge node, and a routed cell's report adds the
  figure from its drawn diffusion. The placer does not balance the nodes of unpaired trees.
- A contact beside a finger narrower than a contact's landing (Cnt_a + 2 Cnt_c, 0.30 um) lands on Activ
  widened around it.
- In the LEF a pin holds its own Metal2 and Via1, and other nets' Metal2 and Via1 are OBS.
- The router does not reach case_dcvsl_xor2 and case_dcvsl_fa: their nets still conflict after every
  widening (`make cases` prints the refusal).

## Targets

- The specification's floor (signoff spec `fifo_over_dff_chain`): the 8-stage FIFO, extracted, moves at
  least one token per clock period of a chain of eight sg13g2_dfrbp_1, at typ_1p20V_25C and
  slow_1p08V_125C.
- The handshake study: a FIFO that delivers every token and drains under the plan's conditions H6 to H8
  (every process corner at 1.08 V 125 C, 1.20 V 125 C and 1.32 V -40 C and the two Liberty corners, 50
  mismatch samples, H7's wiring), at a pre-layout token period of at most the DFF period over 1 + p without
  wiring (322.2 ps at tt and 513.4 ps at ss) and at most the DFF period with wiring. p, the extraction
  penalty, is async_c2_1's extracted delay over its circuit's on the worst arc, measured on the layout of
  the channel router as 1.42% at tt and 3.15% at ss. The grid router's layout gives -1.39% and -0.58% (the
  extracted cell is the faster, `make penalty`). The study keeps the earlier p, the harder target.
  `python3 -m absent_clock.handshake`, doc/circuits.md section 4.
- The keeper fight: the last input flips the C-element's inner node before it has travelled 0.7 of its
  swing, on the extracted cells at sf and fs (25 C and 125 C) and in 30 mismatch samples at typ (signoff
  spec rows fight_* and hold_*, doc/circuits.md section 1). It is met. The worst figures are 0.648
  (async_c2r_1) and 0.567 (async_c2_2), both at fs 25 C.
- Characterisation of the ten cells of ring 1 on 2 cores within 15 minutes (architecture section 9):
  on cores 0 and 1 of this machine, `make bench-char` makes 198 ngspice runs with 1102 transients at 0.420 s
  each, 231 s for the four C-elements at both corners. async_c2r_1 takes the most: eight arcs and 84 runs
  of its recovery and removal bisections. Ten cells like these project to 9.6 min. Ring 1's latches and
  N-blocks have more arcs than a C-element, and the projection holds only until they are measured.
- The synthesiser: under 30 s a cell on 2 cores. `make bench-synth` on cores 0 and 1 of this machine, while
  other runs shared it, with the placer rather than the stored placements, each cell in one placement
  (CP-SAT OPTIMAL up to 16 fingers):

  | circuit | fingers | width (um) | router rounds | seconds (place, route, Magic) | channel router's width (um) |
  |---|---|---|---|---|---|
  | async_c2_1 | 8 | 3.84 | 7 | 0.65 | 3.84 |
  | async_c2_2 | 14 | 6.24 | 2 | 4.04 | 5.28 |
  | async_c2n_1 | 10 | 4.32 | 9 | 0.99 | 4.32 |
  | async_c2r_1 | 10 | 4.32 | 13 | 0.94 | 4.32 |
  | case_c2_stack2 | 14 | 6.24 | 2 | 4.81 | 5.28 |
  | case_c2_narrow_keeper | 7 | 3.84 | 8 | 0.87 | 3.84 |
  | case_c2_reset | 10 | 4.32 | 13 | 1.09 | 4.32 |
  | case_th23_hyst | 12 | 6.72 | 25 | 2.26 | 5.76 |
  | case_dcvsl_or2 | 17 | 7.20 | 9 | 7.86 | none |
  | case_dcvsl_and2 | 17 | 11.52 | 32, after 3 widenings of 85 nm a junction | 16.53 | none |

  The placer ranks channel density ahead of width, so a fresh placement of async_c2_2 is wider than its
  stored one, which the library keeps (4.80 um). case_dcvsl_xor2 (19 fingers) and case_dcvsl_fa (30) are
  placed (CP-SAT FEASIBLE at the conflict limit, 6 and 10 tracks) but refused after every widening: in CI
  `make cases` spends 357 s on the two, one placement each. The nearest kit cells are 2.40 um
  (sg13g2_and2_1) and 3.84 um (sg13g2_xor2_1) wide: a dual-rail N-block carries both rails, its
  precharge, keepers and completion.
- The routed block through ORFS within 6 minutes on 2 cores (architecture section 9): 44 s
  (`make bench-block`).

## Listed misses

- `fifo_over_dff_chain`: la_ctrl, the stage protocol chosen under H6 to H8, takes 768.9 ps at typ and
  1215.7 ps at slow before layout, 0.425 and 0.436 of the DFF chain's rate, and 0.333 and 0.339 with H7's
  wiring (`python3 -m absent_clock.handshake --only la_ctrl --pass h6h8`, doc/circuits.md section 4).
  fb_look, the first study's choice, is withdrawn, and ps0 (Williams' PS0, 0.617 at typ) fails at slow.
- The stage's own loop, the bound under every protocol of this family, sized against H7's wiring, takes
  338.6 ps at tt and 539.3 ps at ss with that wiring, 0.965 and 0.982 of the DFF chain's rate, before any
  neighbour condition (`python3 -m absent_clock.handshake --own-loop`). So no protocol on it reaches the
  floor once wired.
- tb/fifo_handshake.v, la_ctrl's gate-level model: 2 of 200 seeds lose a token at the source
  (`study:model_source`).
- The kit-gate comparison runs on the kit's schematic netlist, which has no wiring between its three cells,
  while ours is extracted: the comparison favours the kit's figures by that wiring.
- Two of the four dual-rail N-block test circuits have no layout: the grid router does not reach
  case_dcvsl_xor2 (19 devices) and case_dcvsl_fa (30), whose nets still conflict after every widening.
  case_dcvsl_or2 and case_dcvsl_and2 pass the drawn checks (`make signoff-cases`). All four evaluate and
  precharge correctly in ngspice before layout (tests/test_synth_cases.py).
- The placer reports the precharge nodes' junction capacitance but does not yet balance the nodes of
  unpaired trees. As drawn, X_F holds 12.9% more than X_T in case_dcvsl_or2 and 39.0% more in
  case_dcvsl_and2 (`make bench-synth`).
- The block's testbench runs the routed netlist with the cells' Liberty delays and the kit's zero-delay
  models. No SDF of the routed wires is read, and the handshake replay against ngspice is not built.
- Everything else on signoff/pending: a `brief:` row for each cell, block, bench and fault of the plan not
  built yet.
