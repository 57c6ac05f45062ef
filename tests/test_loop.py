"""absent_clock.loop: the period and budget arithmetic on hand-made event lists, the deck assembly, and one
tt run of a 3-stage ring of the plan's stage."""

from __future__ import annotations

import time

import pytest

from absent_clock import loop
from absent_clock.errors import FlowError

PS = 1e-12


def ev_figures(node: str, direction: str, times_ps: list[float]) -> dict[str, float]:
    return {f"ev_{node}_{direction}_{k}": t * PS for k, t in enumerate(times_ps, 1)}


# ------------------------------------------------------------------------------------ period arithmetic

def test_steady_period_leaves_out_the_start_up():
    mean, spread = loop.steady_period([0, 300, 900, 1900, 2900, 3900, 4901], skip=2)
    assert mean == pytest.approx(1000.25)
    assert spread == pytest.approx(1)


def test_steady_period_just_past_the_steadiness_limit_fails():
    # intervals 1000, 1000, 1011: spread 11 > 1 % of the mean 1003.7
    with pytest.raises(FlowError, match="not steady"):
        loop.steady_period([0.0, 1000.0, 2000.0, 3011.0], skip=0, name="ctrl4 rises")
    # intervals 1000, 1000, 1010: spread 10 <= 1 % of 1003.3
    assert loop.steady_period([0.0, 1000.0, 2000.0, 3010.0], skip=0)[0] == pytest.approx(1003.333, rel=1e-6)


def test_steady_period_needs_three_intervals():
    with pytest.raises(FlowError, match="2 intervals after the start-up"):
        loop.steady_period([0.0, 100.0, 1100.0, 2100.0], skip=1, name="ctrl1 rises")


@pytest.mark.parametrize("first, second", [(1000.0, 1005.0), (1005.0, 1000.0)])
def test_token_period_is_the_longest_stage_period(first, second):
    ev = {("ctrl1", "r"): [k * first for k in range(6)], ("ctrl2", "r"): [50 + k * second for k in range(6)]}
    period, worst, periods = loop.token_period(ev, stages=2, skip=1)
    assert period == pytest.approx(max(first, second))
    assert worst == ("ctrl1" if first > second else "ctrl2")
    assert periods["ctrl1"] == pytest.approx(first) and periods["ctrl2"] == pytest.approx(second)


def test_events_missing_figure_fails():
    figures = {**ev_figures("ctrl1", "r", [1, 2, 3]), **ev_figures("ctrl1", "f", [1.5, 2.5])}
    with pytest.raises(FlowError, match="ev_ctrl1_f_3 missing"):
        loop.events(figures, ["ctrl1"], crossings=3)


def test_events_out_of_order_fails():
    figures = {**ev_figures("ctrl1", "r", [1, 3, 2]), **ev_figures("ctrl1", "f", [1.5, 2.5, 3.5])}
    with pytest.raises(FlowError, match="ev_ctrl1_r_3 .* is not after ev_ctrl1_r_2"):
        loop.events(figures, ["ctrl1"], crossings=3)


# ------------------------------------------------------------------------------------ budget arithmetic

def hand_loop(other_ps: float) -> tuple[dict, list, dict]:
    """A loop of four events a+ b+ a- b- a+ (period 100 ps); b's transitions are stack transitions with
    another input c whose crossing comes at OTHER_PS before b+ (c rises)."""
    ev = {("a", "r"): [0.0, 100.0, 200.0], ("b", "r"): [10.0, 110.0, 210.0], ("a", "f"): [40.0, 140.0],
          ("b", "f"): [70.0, 170.0], ("c", "r"): [other_ps, 100 + other_ps], ("c", "f"): [60.0, 160.0]}
    ev = {k: [t * PS for t in v] for k, v in ev.items()}
    chain = [("a", "r"), ("b", "r"), ("a", "f"), ("b", "f"), ("a", "r")]
    others = {("b", "r"): ("c", "r"), ("b", "f"): ("c", "f")}
    return ev, chain, others


@pytest.mark.parametrize("other_ps, gate_ps, slack_ps", [(-5.0, 10.0, 5.0), (4.0, 6.0, -4.0)])
def test_budget_times_the_gate_from_the_later_input(other_ps, gate_ps, slack_ps):
    ev, chain, others = hand_loop(other_ps)
    result = loop.budget(ev, chain, others, t_from=-1 * PS)
    first = result["levels"][0]
    assert first["delay"] == pytest.approx(10 * PS)
    assert first["gate"] == pytest.approx(gate_ps * PS)
    assert first["slack"] == pytest.approx(slack_ps * PS)
    assert result["sum"] == pytest.approx(100 * PS)
    assert result["period"] == pytest.approx(100 * PS)
    # b- : its other input c- at 60 ps, the loop input a- at 40 ps: c came last, the gate's own delay is 10 ps
    assert result["levels"][2]["gate"] == pytest.approx(10 * PS)
    assert result["gate_sum"] == pytest.approx((gate_ps + 30 + 10 + 30) * PS)


def test_budget_run_too_short_fails():
    ev, chain, others = hand_loop(-5.0)
    with pytest.raises(FlowError, match=r"no fall of a after 210.0000p: run too short"):
        loop.budget(ev, chain, others, t_from=150 * PS)


def test_loop_chain_counts_the_plans_levels():
    assert len(loop.loop_chain(4, "inv")) - 1 == 18
    assert len(loop.loop_chain(4, "fold")) - 1 == 16
    assert loop.loop_chain(4, "inv")[0] == loop.loop_chain(4, "inv")[-1] == ("done4", "r")


# ------------------------------------------------------------------------------------ DFF chain arithmetic

def test_dff_works_reads_every_bit_and_the_least_margin():
    bits = [1, 0, 1]
    assert loop.dff_works({"q8_1": 1.1, "q8_2": 0.2, "q8_3": 0.9}, bits, 1.2) == (True, pytest.approx(0.3))
    ok, margin = loop.dff_works({"q8_1": 1.1, "q8_2": 0.61, "q8_3": 0.9}, bits, 1.2)
    assert not ok and margin == pytest.approx(-0.01)
    with pytest.raises(FlowError, match="q8_3 missing"):
        loop.dff_works({"q8_1": 1.1, "q8_2": 0.2}, bits, 1.2)


def test_bisect_brackets_the_threshold():
    lo, hi = loop.bisect(lambda p: p >= 327.3, 100.0, 1000.0, 12)
    assert lo < 327.3 <= hi and hi - lo == pytest.approx(900 / 4096)


@pytest.mark.parametrize("threshold, message", [(2000.0, "upper bound"), (50.0, "lower bound")])
def test_bisect_bounds_must_bracket(threshold, message):
    with pytest.raises(FlowError, match=message):
        loop.bisect(lambda p: p >= threshold, 100e-12 * 1e12, 1000.0, 12)


def test_dff_pattern_is_fixed_and_has_both_edges():
    bits = loop.dff_pattern()
    assert bits == loop.dff_pattern() and len(bits) == loop.DFF_BITS
    text = "".join(map(str, bits))
    assert "010" in text and "101" in text


# ------------------------------------------------------------------------------------ decks

def test_fill_needs_every_part_and_knows_every_include(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("* b\n.include kit.inc\n.include corner.inc\n.end\n")
    assert "R1" in loop.fill(bench, {"kit": "R1 a 0 1", "corner": ".temp 25"})
    with pytest.raises(FlowError, match=r"b.sp:3: .include corner.inc: the runner writes no part"):
        loop.fill(bench, {"kit": "R1 a 0 1"})
    with pytest.raises(FlowError, match=r"no line `.include stimulus.inc`"):
        loop.fill(bench, {"kit": "", "corner": "", "stimulus": ""})
    with pytest.raises(FlowError, match=r"bench .*nothere.sp does not exist"):
        loop.fill(tmp_path / "nothere.sp", {})


C2 = """* test C-element
.subckt async_c2_1 A B Q VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 $ role=stack
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=stack
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends async_c2_1
"""


def test_fold_swaps_the_two_a_devices():
    folded = loop.fold_c2(C2, "case")
    assert ".subckt async_c2_1_fold A B Q VDD VSS" in folded
    assert "XMN1 p1 A VDD VSS sg13_lv_nmos w=0.74u" in folded
    assert "XMP1 n1 A VSS VDD sg13_lv_pmos w=1.12u" in folded
    assert ".ends async_c2_1_fold" in folded


def test_fold_without_a_stack_fails():
    with pytest.raises(FlowError, match="case: folding needs one PMOS and one NMOS with gate A, found 1 and 0"):
        loop.fold_c2(C2.replace("XMN1 n1 A", "XMN1 n1 B"), "case")


def test_read_corners_missing_file_and_key(tmp_path):
    with pytest.raises(FlowError, match="corner table .*none.toml does not exist"):
        loop.read_corners(tmp_path / "none.toml")
    table = tmp_path / "limits.toml"
    table.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(FlowError, match="row 1 has no .* key 'temp'"):
        loop.read_corners(table)


# ------------------------------------------------------------------------------------ one ngspice run

def test_ring3_runs_at_tt(tmp_path):
    runs = loop.Runs(tmp_path)
    start = time.monotonic()
    result = loop.ring_task(runs, loop.Corner("tt_1p20V_25C", "tt", 1.2, 25.0))
    took = time.monotonic() - start
    # every stage of a ring moves every token: the stages' steady periods agree
    periods = list(result["periods"].values())
    assert max(periods) - min(periods) < 0.01 * max(periods)
    assert 100 * PS < result["period"] < 10_000 * PS
    assert took < 40, f"the ring run took {took:.0f} s"
