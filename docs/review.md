# The project's review table

For each finding of the design review of the architecture (first round, DR1 to DR11) and each case of the
second review of the plan (R2-1 to R2-4), the test or run that covers it and its state:
**covered** (the test or run exists and passes), **open** (it exists, or part of it does, and the finding is
not met yet, or the part that shows it is still missing), **not yet applicable** (the part it is about is not
built yet; its row is on signoff/pending). Runs are named by their command; "CI" is `bash .ci/run` on a clean
clone, which runs `make test`.

## Design review, first round

| id | finding | test or run | state |
|---|---|---|---|
| DR1 | throughput floor against loop depth | docs/circuits.md section 2: the loop budget from the kit's netlists and pre-layout ngspice, `python3 -m absent_clock.loop` (the plan's loop moves a token every 1078 ps at tt, 1676 ps at ss, 0.30 and 0.32 of the DFF chain's rate); signoff spec fifo_over_dff_chain | open: the floor is unmet by the plan's loop, pending as `absent_clock:spec:fifo_over_dff_chain` and `brief:study:handshake` |
| DR2 | hold row cannot catch a cut keeper | bench hold_* with a keeperless run that fails; fault keeper drain cut | not yet applicable: no dynamic node is drawn (`brief:bench:hold`, `brief:fault:keeper_drain_cut`) |
| DR3 | no reset, no defined power-up | FIFO benches from reset; a test that the FIFO delivers exactly the tokens sent | not yet applicable (`brief:bench:reset`, `brief:study:reset_state`). The plan's FIFO model tb/plan_drain.v starts from reset and checks token identity (tests/test_plan_drain.py); it shows the drain failure of R2-1 below |
| DR4 | routed block before its cells | CI on a clean clone, green; `make test` runs unit tests, then the rule and template tables against a fresh reading, then the central cell, then the other cells, then `signoff run` whole | covered for the parts built in step 1a (no characterisation or routed block yet) |
| DR5 | CDL had no rebuilt copy | signoff `rebuilt` compares views/cdl with build/cdl (passes in `signoff run signoff/absent_clock.toml`); tests/test_cdl.py::test_dr5_changed_circuit_changes_build_cdl | covered |
| DR6 | mirror constraint infeasible for AND2 | tests/test_circuit.py::test_dr6_and2_series_against_parallel_is_refused_with_the_reason and ::test_dr6_and2_with_unnamed_precharge_nodes_is_refused_after_both_orientations; dcvsl_and2_1 placed; symmetry row | open: the circuit reader refuses the pairing with its reason (tests pass); dcvsl_and2_1 and its symmetry row are not built (`brief:cell:dcvsl_and2_1`, `brief:bench:symmetry`) |
| DR7 | ngspice loads no model in CI | tests/test_spice.py::test_device_current_with_empty_home: one deck in a new folder with HOME empty gives a device current | covered |
| DR8 | CTRL slew grid beyond the tried capture race | capture bench at max slew; a Liberty check that CTRL's grid ends at its max_transition | not yet applicable: no cell has a CTRL pin yet (`brief:bench:capture`) |
| DR9 | characterisation over budget | characterisation benchmark | not yet applicable: the characteriser is step 1b (`brief:bench:char_budget`) |
| DR10 | CI had no margin | CI prints each stage's wall time; a benchmark per budget row | open: .ci/run prints the install, unit-test, cell, view and signoff times; of the benchmarks only `make bench-synth` exists (`brief:bench:ci_budget`) |
| DR11 | energy target unfounded | energy per token printed by the throughput bench beside the DFF chain's | not yet applicable (`brief:bench:energy`) |

## Second review of the plan

Four cases, found by reading the plan and the specification. Each was given the shortest run that shows it.

| id | case | run | held? | state |
|---|---|---|---|---|
| R2-1 | With CTRL_i = C(!DONE_{i-1}, DONE_{i+1}), the FIFO keeps its last four tokens once the source stops | `tb/run_plan_drain.sh` (Icarus model of the plan's 8-stage handshake, reset states and delays varied); tests/test_plan_drain.py; docs/circuits.md section 3 | held: of 12 tokens sent, 1 to 8 are delivered and 9 to 12 stay evaluated in stages 1, 3, 5 and 7 | open: the drain row is `brief:bench:drain`; the handshake that fixes it is `brief:study:handshake` |
| R2-2 | DONE senses the precharge nodes only, so the next stage may evaluate a latch output that has not changed yet | none: no latch is built | not run | not yet applicable: `brief:bench:q_settled`, and the rule is in `brief:cell:tspc_platdr_1`'s study |
| R2-3 | A keeperless latch node can pass a timed hold row and drift in a long idle | none: no latch is built | not run | not yet applicable: the rule (static keepers on every latch storage node; settled DC hold with CTRL low and high, both data values, fs and sf at 125 C) is in `brief:cell:tspc_platdr_1` and `brief:bench:hold` |
| R2-4 | The plan's 18-level loop cannot meet the throughput floor | `python3 -m absent_clock.loop`: the DFF chain, the plan's loop and an inverter ring at tt and ss, pre-layout; docs/circuits.md section 2 | held: the plan's loop gives 0.30 (tt) and 0.32 (ss) of the floor; 18 inverter-fast levels would give 0.69 and 0.70 | open: `absent_clock:spec:fifo_over_dff_chain` and `brief:study:handshake` |
