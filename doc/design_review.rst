Design review record
====================

This table follows each review finding from its failing case to the test or run that covers it.
A state is one of three words:

* **covered**: the test or run exists and passes.
* **open**: the test or run exists, or part of it does, and the finding is not met yet.
* **not yet applicable**: the part it is about is not built yet, and its row is on signoff/pending.

"CI" means ``bash .ci/run`` on a clean clone, which runs ``make test``.

Review of the architecture (first round)
----------------------------------------

The review graded all eleven findings serious.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 24 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - DR1
     - A token crosses about 18 gate levels of the plan's loop, far more than the DFF chain's 326.8 ps allows
       at tt.
     - serious
     - The loop is budgeted level by level before any stage is drawn. The throughput floor stays in the lock.
     - ``python3 -m absent_clock.loop`` (doc/circuits.md, section 2): the plan's loop moves a token every
       1078 ps at tt and 1676 ps at ss, 0.30 and 0.32 of the DFF chain's rate. Spec row
       ``fifo_over_dff_chain``.
     - open: the floor is unmet, and no stage protocol is chosen. The stage's own loop, sized, takes 0.965
       (tt) and 0.982 (ss) of the DFF chain's rate with H7's wiring before any neighbour condition
       (``python3 -m absent_clock.handshake --own-loop``, doc/circuits.md, section 4;
       ``absent_clock:spec:fifo_over_dff_chain``)
   * - DR2
     - A hold row at ss with NULL inputs passes a precharge node without its keeper, because the off
       precharge PMOS leaks up as much as the stack leaks down.
     - serious
     - Hold is checked in evaluate with every valid code at fs 125 C. The keeper-cut fault is planted on a
       node that droops without its keeper.
     - A hold bench with a keeperless run that fails, and the keeper-cut fault.
     - not yet applicable (``brief:bench:hold``, ``brief:fault:keeper_drain_cut``)
   * - DR3
     - Nothing defines the power-up state. Icarus C-elements stay at X, and an all-zero reset makes each
       stage evaluate its neighbour's latch garbage.
     - serious
     - The stage study defines the reset state. async_fifo_1 gets RESET_B, and every bench starts in reset.
     - FIFO benches from reset, and a test that the FIFO delivers exactly the tokens sent. The handshake
       study's runs and tb/fifo_handshake.v start in reset with the latches powered up at (1, 1) and at
       valid codes, and check every token's identity (doc/circuits.md, section 4;
       tests/test_handshake.py, tests/test_fifo_handshake.py).
     - open until the FIFO stage: covered before layout; the extracted FIFO bench does not exist
       (``brief:bench:reset``). The routed control chain (blocks/async_top) resets from one pin, rst_n,
       through the library's reset C-element: each stage is an async_c2n_1 whose acknowledge passes an
       async_c2r_1 forced low by rst_n, so every stage rises to 1 in turn and no kit gate is on the
       handshake path. tb/async_top_tb.v checks every stage high and every acknowledge low during reset, and
       no X after the release, on the structural and the routed netlist (tests/test_async_top_tb.py; its
       planted fault async_top_ack_not_inverted leaves stage 8 at X and must fail the reset check).
       async_c2r_1's Liberty carries RESET_B in the statetable, its arcs to Q, and its recovery and removal
       against A and B, which signoff's arcs check simulates again.
   * - DR4
     - The routed block was built before the cells it needs.
     - serious
     - CI builds every cell (central first), then characterisation, then the block, then runs signoff.
     - CI: ``make test`` runs the unit tests, the tables against a fresh reading of the kit, the central
       cell, the other cell, their characterisation, Verilog and datasheets, then async_top through ORFS
       (``make block``, which needs every row cell's LEF, GDS and Liberty) and its testbench, then ``signoff
       run``, whose ``routed`` check passes on that block. Each target prints its wall time. The run:
       ``bash .ci/run`` on a clean clone.
     - covered (the handshake replay of architecture section 9 is not built: ``brief:bench:replay``)
   * - DR5
     - views/cdl was written in place, so ``[[rebuilt]]`` compared it with itself.
     - serious
     - build/cdl is written first and compared with the committed views/cdl.
     - signoff's ``rebuilt`` item for views/cdl;
       tests/test_cdl.py::test_dr5_changed_circuit_changes_build_cdl
     - covered
   * - DR6
     - AND2's true tree (series) and false tree (parallel) differ in shape, so a mirror constraint is
       infeasible.
     - serious
     - Only devices the circuit pairs are mirrored. Otherwise the two precharge nodes are balanced.
     - tests/test_circuit.py::test_dr6_and2_series_against_parallel_is_refused_with_the_reason and
       ::test_dr6_and2_with_unnamed_precharge_nodes_is_refused_after_both_orientations; dcvsl_and2_1 placed;
       the symmetry row.
     - open: the refusal is tested; dcvsl_and2_1 and its symmetry row are not built
       (``brief:cell:dcvsl_and2_1``, ``brief:bench:symmetry``)
   * - DR7
     - In a new folder with an empty HOME, ngspice loads no model ("Unknown model type psp103va").
     - serious
     - Every deck loads the kit's OSDI models by absolute path from a .spiceinit in its own run folder.
     - tests/test_spice.py::test_device_current_with_empty_home; the characteriser's decks run through the
       same absent_clock.spice.run (tests/test_char.py).
     - covered
   * - DR8
     - A slow CTRL edge at ss lets the precharge and the foot conduct together while the latch captures.
     - serious
     - CTRL gets a max_transition at what its drivers deliver, and its grid ends there.
     - A capture bench at the largest slew, and a Liberty check that CTRL's grid ends at its max_transition.
     - not yet applicable: no cell has a CTRL pin yet, so no Liberty grid has one to end at
       (``brief:bench:capture``)
   * - DR9
     - Kit-sized characterisation grids take 30 to 140 minutes on 2 cores against a 15 minute budget.
     - serious
     - 5x5 delay grids over the blocks' range, 3x3 or scalar constraints, bisection of at most 8 steps.
     - ``make bench-char``: transients, the cost of one and the total on 2 workers, and the projection for
       ring 1. The grids are 5x5 (absent_clock/char/decks.py), one ngspice process an arc. What the smaller
       grids must still give right, tests/test_char.py: the Liberty writer refuses a missing point, an index
       that does not increase and a NaN; the slowest side state in both orders; arc energy against C V^2
       and against a whole-cycle simulation; leakage against a settled transient; each Verilog specify
       delay against the Liberty entry it names. The recovery and removal bisections (8 steps each),
       tests/test_char_races.py: the race read from the statetable, each judgement just either side of its
       limit, and the bisection on a stand-in for ngspice whose boundary is known.
     - open: on this machine's cores 0 and 1 the four C-elements take 231 s (1102 transients, 0.420 s each)
       and ten cells like them project to 9.6 min against 15 min; ring 1's other cells are not built, so
       its total is a projection (``brief:bench:char_budget``)
   * - DR10
     - CI had no margin once installs, replay and fault rebuilds were counted.
     - serious
     - Budget rows for each stage, 50 minutes planned, and rows that name their own corners.
     - CI prints each stage's wall time; ``make bench-synth``.
     - open: the other budget benchmarks do not exist yet (``brief:bench:ci_budget``)
   * - DR11
     - The energy target had no basis: a four-phase stage may spend about 55 fJ a token against the chain's
       46 to 51 fJ a bit shift.
     - serious
     - Energy per token is measured first, and the target is stated afterwards.
     - The throughput bench prints energy per token beside the DFF chain's.
     - not yet applicable (``brief:bench:energy``)

Second review of the plan
-------------------------

Four cases, each found by reading the plan and the specification, and each given the shortest run that
shows it. The review gave them no grade. They are graded here by their effect on the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 24 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R2-1
     - With CTRL_i = C(!DONE_{i-1}, DONE_{i+1}), an 8-stage FIFO keeps its last four tokens once the source
       stops.
     - serious
     - The paper's coupling is replaced by a full buffer whose latch returns to NULL. fb_look, the first
       study's choice, is withdrawn (HS1 to HS3), and the protocol is chosen again.
     - ``tb/run_plan_drain.sh`` and tests/test_plan_drain.py (doc/circuits.md, section 3): of 12 tokens
       sent, tokens 1 to 8 arrive and 9 to 12 stay in stages 1, 3, 5 and 7.
     - open: la_ctrl, the protocol chosen again, drains in every run of ``python3 -m absent_clock.handshake --only la_ctrl --pass h6h8`` and in 198 of
       200 seeds of tb/fifo_handshake.v (seeds 78 and 93 lose a token at the source,
       ``study:model_source``); the extracted drain row is ``brief:bench:drain``
   * - R2-2
     - DONE senses only the precharge nodes, so the next stage can evaluate a latch output that has not
       settled.
     - serious
     - A row checks that each latch output is a valid code before its consumer evaluates (q_settled), or
       the latch is brought into completion.
     - none yet: no latch is built
     - not yet applicable (``brief:bench:q_settled``)
   * - R2-3
     - A keeperless latch node passes a timed hold row and then drifts in a long idle.
     - serious
     - A static keeper on every latch storage node, and a hold row on the settled DC state with CTRL low and
       high.
     - none yet: no latch is built
     - not yet applicable (``brief:cell:tspc_platdr_1``, ``brief:bench:hold``)
   * - R2-4
     - The plan's 18-level loop cannot meet the throughput floor at any sizing.
     - serious
     - The handshake is redesigned with the completion merged into the stage's C-element.
     - ``python3 -m absent_clock.loop`` (doc/circuits.md, section 2): 0.30 (tt) and 0.32 (ss) of the floor;
       18 levels at the FO1 inverter's delay would give 0.69 and 0.70. ``python3 -m absent_clock.handshake``
       (section 4): fb_look, 8 levels, gives 0.648 and 0.671 at the lock's corners and is withdrawn.
     - open: the floor is still unmet (``absent_clock:spec:fifo_over_dff_chain``)

Review of the handshake change
------------------------------

The review graded HR1 to HR4 serious, HR5 minor, and kept HR6 as a suspicion.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 24 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - HR1
     - The study's target (0.85 of the DFF period, 277.7 ps at tt) lay below the fastest loop measured
       (282.2 ps with no neighbour condition).
     - serious
     - The target is the DFF period over (1 + p), with p the extraction penalty (0.15 until measured:
       284.1 ps at tt, 460.5 ps at ss). The study also works the levers beyond the protocol.
     - ``python3 -m absent_clock.handshake``: the candidate table at tt and ss beside the DFF chain in the
       same run (doc/circuits.md, section 4). ``make penalty`` measures p on async_c2_1: 1.42% at tt and
       3.15% at ss, a target of 322.2 ps and 513.4 ps without wiring; a wired run is held to the DFF period.
       No candidate meets the target. At the lock's corners the fastest run that passes is fb_look_eval, a
       sizing of the withdrawn fb_look, at 482.2 ps and 752.6 ps; it has not had the H6 to H8 pass.
     - open: the target is unmet (``absent_clock:spec:fifo_over_dff_chain``)
   * - HR2
     - In the full-buffer candidate the latch output returns to NULL while its consumer is still in
       evaluate, which the old wording of H1 forbade.
     - serious
     - H1 and H4 are restated for monotonic dual-rail signals.
     - absent_clock.handshake.check_boundary on every latch of every run, and the same checks in
       tb/fifo_handshake.v; tests/test_handshake.py tests each check just past its limit.
     - covered before layout
   * - HR3
     - The latch and the generalized C-element had no reset, so at power-up a latch can settle at (1, 1) or
       at a phantom valid code.
     - serious
     - Reset variants of the latch and of the generalized C-element join the reset carriers.
     - The handshake study's runs and tb/fifo_handshake.v from reset with the latches powered up at (1, 1)
       and at each valid code; every latch reads NULL after the release, and the model fails on any X.
     - open: covered before layout; the reset variants are not drawn (``brief:cell:tspc_platdr_r1``,
       ``brief:cell:async_ctrl_1``)
   * - HR4
     - A stage with several outputs needs both pairs of precharge nodes in its stack, and a C-element outside
       the cell puts dynamic nodes on routed wires.
     - serious
     - A stage with several outputs is drawn as one stage cell.
     - The adder stage's own loop before layout; hold and symmetry rows on the stage cell.
     - not yet applicable (``brief:cell:dcvsl_fa_1``)
   * - HR5
     - The symmetry row measured DONE, which is no longer in the loop.
     - minor
     - Symmetry is measured where the loop senses it, and at DONE.
     - The symmetry row of each dual-rail cell, extracted, at both points.
     - not yet applicable (``brief:bench:symmetry``)
   * - HR6
     - A half-precharged node can pass for precharged at the series NMOS and then for evaluated at the
       parallel PMOS.
     - suspicion, kept
     - The precharge level when CTRL rises is a measured margin at every corner.
     - A margin row: the lower precharge node's voltage at CTRL's rise against the completion PMOS's off
       level. Before layout it is 1.105 V against 0.817 V at tt and 1.004 V against 0.704 V at ss
       (``python3 -m absent_clock.handshake``).
     - open: measured before layout; the extracted row is ``brief:margin:precharge_level``

Review of the robustness conditions and the grid router (third round)
---------------------------------------------------------------------

The review graded TR1 to TR4 serious and TR5 medium.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 24 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - TR1
     - Grid nodes lie closer than a legal spacing, so two nets on neighbouring nodes break M1.b.
     - serious
     - Each resource of the grid router (node, wire, cut, poly contact, pin landing, via) carries its shapes,
       and two resources whose shapes come closer than the rule table's spacing (M1.b, M1.e beside the rails,
       Gat.b, Cnt.b, Mn.b, V1.b) conflict; using one near another net's is overuse, priced each round. The
       drawing only joins a net's own facing shapes, and the router checks it for shorts, opens and spacings
       between nets.
     - tests/test_pathfinder.py (179 nm against 180 nm, both ways and on a diagonal; fixed shapes; a shared
       node that fails naming both nets); tests/test_route.py::test_a_gate_node_and_the_contact_beside_it_deny_each_other,
       ::test_widths_and_spaces_keep_the_rule_table, ::test_two_nets_metal1_just_inside_and_at_m1_b; signoff
       drc on the four C-elements, the six test circuits that route and the routed block (``make test``).
     - open: drc passes on every cell drawn; case_dcvsl_xor2 and case_dcvsl_fa are not drawn
       (``cases:drc:case_dcvsl_xor2``, ``cases:drc:case_dcvsl_fa``)
   * - TR2
     - A hard channel-density bound of 6 leaves case_dcvsl_fa without a placement.
     - serious
     - Density is a cost ranked ahead of width, not a bound: a track costs more than any cell's width.
     - tests/test_place.py::test_channel_density_ranks_ahead_of_width; ``make bench-synth``: case_dcvsl_fa is
       placed (CP-SAT FEASIBLE at its conflict limit, channel density 10).
     - open: the full adder is placed but not routed (``cases:drc:case_dcvsl_fa``)
   * - TR3
     - With H7's wiring no protocol of this family reaches the floor at the study's sizes: the stage's own
       loop takes 384.6 ps at tt and 609.9 ps at ss wired, above the DFF period before any neighbour
       condition.
     - serious
     - Runs with H7's wiring are held to the DFF period itself, and the own loop is sized against H7's
       loads before the protocols are compared.
     - ``python3 -m absent_clock.handshake --own-loop`` (doc/circuits.md section 4): the own loop first cut
       and sized, bare and wired, at tt and ss beside the DFF chain.
     - open: sized, the own loop takes 338.6 ps at tt and 539.3 ps at ss with H7's wiring, 0.965 and 0.982 of
       the DFF chain's rate, before any neighbour condition (``absent_clock:spec:fifo_over_dff_chain``)
   * - TR4
     - The extracted margin rows ran at typ and slow only, with mismatch at typ, where fb_look passes.
     - serious
     - The study records each margin's least corner. CI's extracted margin rows run the two Liberty
       corners and those corners, with 10 seeds at the worst.
     - Spec rows per margin naming their corners. ``python3 -m absent_clock.handshake --only la_ctrl --pass h6h8`` (doc/circuits.md section 4) gives
       la_ctrl's least corners: null before evaluate and precharge order at ff_1p32V_m40C (150.1 and
       91.4 ps), then sf_1p32V_m40C and ff_1p20V_125C; the precharge level at fs_1p08V_125C with H7's wiring.
     - open: the corners are named; no stage is drawn, so the extracted rows do not exist
       (``brief:margin:*``)
   * - TR5
     - H8 as first written (10% and 90% levels at the close) fails every good capture of fb_look.
     - medium
     - A capture counts when the storage node is past the switching point of the inverter it drives at
       the close, and the latch then regenerates with the set off.
     - tests/test_handshake.py::test_a_good_capture_that_closes_near_0p3_v_passes_h8 and
       ::test_the_seed7_latch_hung_near_half_vdd_fails_h8.
     - covered

Failing cases of the handshake study
------------------------------------

Each case was run with the study's own decks, checks and margins on fb_look, the first study's choice, in
the 8-stage FIFO. They are graded here by their effect on the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 24 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - HS1
     - At 1.2 V and 125 C (sf, tt and fs) a capture is lost and a token arrives with the wrong code.
     - serious
     - fb_look is withdrawn as the choice. The runner takes the H6 corners (``--corners h6``), and the
       protocol is chosen again on it.
     - ``python3 -m absent_clock.handshake --only fb_look --pass h6h8`` (doc/circuits.md section 4);
       tests/test_handshake.py::test_a_capture_whose_node_precharged_before_cb_rose_is_counted_and_fails.
     - covered: fb_look fails and is withdrawn; la_ctrl, chosen again, passes the same case in every
       run of ``python3 -m absent_clock.handshake --only la_ctrl --pass h6h8``
   * - HS2
     - At ss, 2 of 20 mismatch samples (seeds 7 and 11) corrupt a token.
     - serious
     - As HS1. The runner takes mismatch samples (``--mismatch CORNER:COUNT``) through ``.options seed``.
     - The same run, 50 seeds at slow_1p08V_125C;
       tests/test_handshake.py::test_the_seed7_latch_hung_near_half_vdd_fails_h8.
     - covered: fb_look fails and is withdrawn; la_ctrl, chosen again, passes the same case in every
       run of ``python3 -m absent_clock.handshake --only la_ctrl --pass h6h8``
   * - HS3
     - At tt, 1 fF on each of KT, KF, sT and sF loses a capture, and 2 fF on KT and KF stops it.
     - serious
     - As HS1. The runner takes H7's wiring and named loads (``--loads h7,kt+kf=2f``).
     - The same run, both loads at typ and H7 at every H6 corner;
       tests/test_handshake.py::test_h7_puts_two_femtofarads_inside_each_stage_and_five_between.
     - covered: fb_look fails and is withdrawn; la_ctrl, chosen again, passes the same case in every
       run of ``python3 -m absent_clock.handshake --only la_ctrl --pass h6h8``
   * - HS4
     - The capture margin counted only captures whose node was still low when CB rose, so lost captures
       read as positive margins.
     - serious
     - Every capture window is counted. Its rail is the node that was low when CTRL fell.
     - tests/test_handshake.py::test_a_capture_whose_node_precharged_before_cb_rose_is_counted_and_fails.
     - covered
   * - HS5
     - A vdd/2 crossing of the storage node counted as stored, while the seed-7 latch hung near 0.5 V.
     - serious
     - H8: at the close the node is past the switching point of the inverter it drives, and the latch
       output then reaches 90% of its rail before the node goes back.
     - tests/test_handshake.py::test_the_seed7_latch_hung_near_half_vdd_fails_h8 and the H8 cases just
       past each limit.
     - covered
   * - HS6
     - ``set rndseed=1`` in the .spiceinit does not fix the kit's mismatch draws.
     - medium
     - Mismatch draws are fixed by ``.options seed`` in the deck. The line is gone from the .spiceinit.
     - tests/test_handshake.py::test_one_mismatch_seed_repeats_and_two_seeds_differ.
     - covered
   * - HS7
     - Eight checks could not fail: the precharge level was never compared, latch 8 had no H1 or H4 check,
       a NaN passed the charge check, a window never done and never cut was dropped, the stall run judged
       no capacity or identity, the exit status counted only fb_look, the DFF chain's fine-step check was
       not judged, and latch 0 was judged from (0, 0).
     - serious
     - Each is judged: H2 against ``vdd - |Vtp|``, every latch with its consumer's nodes (a ninth stage's
       for latch 8, HS9), finite values only, a never-done window as minus infinity, capacity and identity
       in the stall run, every run in the exit status, the DFF chain's failure, and latch 0 from its level
       at the release.
     - tests/test_handshake.py, one test a check, each with a fault written into a copy of the tt run
       or a case just past its limit.
     - covered
   * - HS8
     - ``margins()`` and ``analyse()`` had no test, and the 5% and 1% agreement limits no case just past
       them.
     - serious
     - Tests of both on fb_look's tt stream run, which the test session makes (HS9), with faults written
       into copies, and cases just past each limit.
     - tests/test_handshake.py. Applied to copies of the code, a ``margins()`` that returns +1.0 for every
       margin fails 2 tests, and an ``analyse()`` that drops its identity or its drain failures fails 2
       and 1.
     - covered
   * - HS9
     - A draw of 30 one-site mutations of the runner, each applied to a copy and judged by
       tests/test_handshake.py, caught 17. Those that lived hit the time check of the waveform reader,
       which stage pairs each margin is taken over, the target line (DFF period times 1 + p passed),
       ``--only`` inverted, the detail lines of a failed run, the source's state tables, the power-up level
       of an active-low storage node, H5's reset state for the reference environment, and three details
       (the H1 message's evaluation number, the quiet check's time, the end of the CTRL-period window).
       The sink dropped its DONE once the last latch's rail was below vdd/2, where a stage holds DONE
       until it precharges, so fb_clear_done failed at latch 8 on the sink. The tests read committed
       ngspice waveforms (596 KB compressed).
     - serious
     - A test for each survivor. Latch 8 is consumed by a ninth stage of the candidate's own circuit, and
       the sink reads latch 9 and holds its DONE until that latch is below 0.1 vdd. Every margin is taken
       over all eight stage pairs. The test session makes its three FIFO runs from the committed decks
       (tests/cases/handshake/runs.toml), and no waveform is committed.
     - tests/test_handshake.py: ``test_read_waves_refuses_a_time_that_repeats_or_goes_back_on_its_own_line``,
       ``test_each_margin_is_taken_over_every_stage_pair_the_ninth_stage_included``,
       ``test_the_report_gives_the_target_without_wiring_as_the_dff_period_over_1_plus_p``,
       ``test_only_selects_exactly_the_named_candidates``,
       ``test_the_detail_lines_of_a_run_that_failed_to_run_and_of_one_that_ran``,
       ``test_the_rtz_source_walked_through_its_handshake_sends_exactly_the_tokens`` and its ref twin,
       ``test_power_up_states_of_both_storage_kinds``, ``test_h5_each_environment_has_its_reset_state``,
       ``test_identity_fails_a_wrong_code_a_duplicate_or_an_extra_token``,
       ``test_ctrl_switching_just_inside_the_quiet_tail_fails``,
       ``test_the_ctrl_reading_spans_deliveries_6_to_18`` and
       ``test_the_stream_and_short_runs_take_latch_8_into_a_ninth_and_a_tenth_stage_and_the_stall_run_does_not``.
       20 one-site mutations, the survivors' where their site is still in the code and others at the new
       code, were each applied to a copy, and tests/test_handshake.py failed on every one (14 of them were
       judged by the tests that need no FIFO run). ``python3 -m absent_clock.handshake`` at the lock's
       corners (doc/circuits.md section 4): fb_clear_done passes at both, and fb_clear_ctrl fails H4 at
       latches 2 to 8 alike.
     - covered
