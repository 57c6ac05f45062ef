"""Handshake study runner"""

import math

import pytest

from absent_clock import handshake as hs
from absent_clock import loop, spice
from absent_clock.errors import FlowError

PS = 1e-12


def ev_of(**nodes):
    """Events from NODE=[(time in ps, 'r'|'f'), ...]."""
    return {name: [(t * PS, d) for t, d in changes] for name, changes in nodes.items()}


# identity, order and drain

def test_identity_passes_a_prefix_in_order():
    sent = [0, 1, 1, 0]
    assert hs.check_identity(sent, {1: [0, 1, 1, 0], 2: [0, 1, 1]}, [0, 1]) == []


@pytest.mark.parametrize("seq", [[0, 1, 0], [0, 0, 1], [1], [0, 1, 1, 0, 1]])
def test_identity_fails_a_wrong_code_a_duplicate_or_an_extra_token(seq):
    failures = hs.check_identity([0, 1, 1, 0], {3: seq}, [])
    assert len(failures) == 1 and failures[0].startswith("H1 stage 3")


def test_identity_fails_a_wrong_output():
    failures = hs.check_identity([0, 1, 1], {}, [0, 1, 0])
    assert failures == ["H1 output: delivery 3 has code 0, token 3 was sent as 1"]


def test_drain_one_token_short_fails_and_all_pass():
    assert hs.check_drain([0, 1, 1], [0, 1, 1]) == []
    assert hs.check_drain([0, 1, 1], [0, 1]) == ["H3: 2 of 3 tokens reached the output; 1 stay in the FIFO"]


# H1 and H4 at a consumer input

def boundary(qt, qf, ctrl=(), nt=(), nf=(), env="rtz"):
    ev = ev_of(qt3=qt, qf3=qf, ctrl4=ctrl, nt4=nt, nf4=nf)
    return hs.check_boundary(ev, 3, 4, env, (0, 0))


def test_boundary_clean_token():
    assert boundary(qt=[(100, "r"), (300, "f")], qf=[], ctrl=[(50, "r")], nt=[(150, "f")]) == []


def test_boundary_both_rails_high_fails():
    failures = boundary(qt=[(100, "r"), (300, "f")], qf=[(200, "r"), (400, "f")], ctrl=[(50, "r")],
                        nt=[(150, "f")], nf=[(250, "f")])
    assert any("both rails high" in f for f in failures)


def test_boundary_switch_from_one_code_to_the_other_fails():
    # T falls and F rises at the same time: no NULL lies between the two codes
    failures = boundary(qt=[(100, "r"), (300, "f")], qf=[(300, "r"), (500, "f")], ctrl=[(50, "r")],
                        nt=[(150, "f")], nf=[(400, "f")])
    assert any(f.startswith("H1 latch 3 at 300.0 ps") for f in failures)
    # with NULL for 1 ps between them, and the consumer precharged, it passes
    assert boundary(qt=[(100, "r"), (300, "f")], qf=[(301, "r"), (500, "f")], ctrl=[(50, "r")],
                    nt=[(150, "f"), (299, "r")], nf=[(400, "f")]) == []


def test_boundary_null_to_valid_on_an_evaluated_consumer_fails_just_past_the_limit():
    # the consumer evaluated at 120 ps and its foot is on when the next token arrives at 201 ps
    failures = boundary(qt=[(100, "r"), (150, "f"), (201, "r")], qf=[], ctrl=[(50, "r")], nt=[(120, "f")])
    assert any("NULL to valid while stage 4 holds an evaluated token" in f for f in failures)
    # the same with the consumer precharged 1 ps before the arrival passes
    assert boundary(qt=[(100, "r"), (150, "f"), (201, "r")], qf=[], ctrl=[(50, "r")],
                    nt=[(120, "f"), (200, "r")]) == []


def test_boundary_token_leaving_before_the_consumer_evaluated_fails():
    failures = boundary(qt=[(100, "r"), (300, "f")], qf=[], ctrl=[(50, "r")], nt=[(301, "f")])
    assert any(f.startswith("H4") for f in failures)
    assert boundary(qt=[(100, "r"), (300, "f")], qf=[], ctrl=[(50, "r")], nt=[(299, "f")]) == []


def test_boundary_ref_allows_a_code_change_only_with_the_foot_off():
    ev = ev_of(qt3=[(101, "r")], qf3=[(100, "f")], ctrl4=[(50, "r"), (90, "f")], nt4=[(60, "f"), (95, "r")],
               nf4=[])
    assert hs.check_boundary(ev, 3, 4, "ref", (0, 1)) == []
    ev["ctrl4"] = [(50 * PS, "r")]
    assert any("foot is on" in f for f in hs.check_boundary(ev, 3, 4, "ref", (0, 1)))


# worst, margins and levels

@pytest.mark.parametrize("values", [[(1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a")]])
def test_worst_takes_the_least_in_either_order(values):
    assert hs.worst(values) == (1.0, "a")
    assert hs.worst(values, least=False) == (2.0, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        hs.worst([])


def test_window_margin_in_both_orders():
    # done at 100 ps after the anchor, cut at 130: +30; then cut at 350 before done at 360: -10
    ev = ev_of(a=[(0, "r"), (300, "r")], s=[(100, "f"), (360, "f")], k=[(130, "f"), (350, "f")])
    got = hs.window_margins(ev, ("a", "r"), ("s", "f"), ("k", "f"), "capture")
    assert [round(m / PS, 6) for m, _ in got] == [30, -10]
    assert hs.worst(got)[0] == pytest.approx(-10 * PS)


def test_window_never_done_is_minus_infinity_and_an_open_window_gives_nothing():
    ev = ev_of(a=[(0, "r"), (500, "r")], s=[], k=[(130, "f")])
    got = hs.window_margins(ev, ("a", "r"), ("s", "f"), ("k", "f"), "capture")
    assert len(got) == 1 and got[0][0] == float("-inf")


def test_window_only_at_the_anchors_given():
    ev = ev_of(a=[(0, "r"), (300, "r")], s=[(100, "f"), (360, "f")], k=[(130, "f"), (350, "f")])
    got = hs.window_margins(ev, ("a", "r"), ("s", "f"), ("k", "f"), "capture", {300 * PS})
    assert [round(m / PS, 6) for m, _ in got] == [-10]


def test_a_negative_or_unmeasured_margin_fails_and_zero_passes():
    assert hs.margin_failures({"capture": (0.0, "x")}) == []
    assert hs.margin_failures({"capture": (-1e-12, "stage 2")}) == ["margin capture: -1.0 ps at stage 2"]
    assert hs.margin_failures({"clear": (float("nan"), "no event")}) == ["margin clear: no event measured it"]
    assert hs.margin_failures({"clear": (float("-inf"), "never")})[0].startswith("margin clear: -inf")


def test_precharge_level_takes_the_lower_node_at_each_ctrl_rise():
    t = [0.0, 100 * PS, 200 * PS]
    waves = {"time": t}
    for i in range(1, hs.STAGES + 1):
        waves[f"nt{i}"] = [1.2, 1.2, 1.2]
        waves[f"nf{i}"] = [1.2, 1.2, 1.2]
    waves["nt2"] = [1.2, 1.0, 1.2]
    waves["nf5"] = [1.2, 0.9, 1.2]
    ev = {f"ctrl{i}": [] for i in range(1, hs.STAGES + 1)}
    ev["ctrl2"] = [(100 * PS, "r")]
    ev["ctrl5"] = [(100 * PS, "r")]
    assert hs.worst(hs.precharge_levels(waves, ev, 1.2))[0] == pytest.approx(0.9)
    waves["nt2"], waves["nf5"] = [1.2, 0.9, 1.2], [1.2, 1.0, 1.2]
    low, where = hs.worst(hs.precharge_levels(waves, ev, 1.2))
    assert low == pytest.approx(0.9) and where.startswith("stage 2")


def test_level_split_walks_the_loop_and_sums_to_its_period():
    chain = (("ctrl{b}", "f", "capture"), ("q{r}{b}", "r", "set"), ("n{r}{c}", "f", "eval"),
             ("ctrl{b}", "f", "again"))
    ev = ev_of(ctrl4=[(100, "f"), (500, "f")], qt4=[(150, "r")], qf4=[(700, "r")], nt5=[(230, "f")])
    split = hs.level_split(ev, chain, 4, 0.0)
    assert [(label, round(d / PS, 6)) for label, d in split] == [("set", 50), ("eval", 80), ("again", 270)]


def test_level_split_without_a_token_fails():
    with pytest.raises(FlowError):
        hs.level_split(ev_of(ctrl4=[(100, "f")], qt4=[], qf4=[]), (("ctrl{b}", "f", "c"),), 4, 0.0)


# the token period and its second reading

def test_period_and_ctrl_reading_agree_on_a_steady_fifo():
    period = 400 * PS
    deliveries = [1000 * PS + k * period for k in range(30)]
    ev = {"ctrl4": [(900 * PS + k * period, "r") for k in range(30)]}
    first = deliveries[hs.PERIOD_FROM - 1]
    last = deliveries[hs.PERIOD_FROM + hs.PERIOD_COUNT - 1]
    assert hs.token_period(deliveries) == pytest.approx(period)
    assert hs.ctrl_period(ev, 4, first, last) == pytest.approx(period)


def test_integral_of_a_ramp_and_outside_the_run():
    t, v = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert hs.integral(t, v, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(FlowError):
        hs.integral(t, v, 1.0, 3.0)


def test_period_needs_its_count_of_deliveries():
    times = [k * PS for k in range(hs.PERIOD_FROM + hs.PERIOD_COUNT - 1)]
    with pytest.raises(FlowError):
        hs.token_period(times)
    hs.token_period(times + [1.0])


# waveform tables

def table(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_read_waves(tmp_path):
    w = hs.read_waves(table(tmp_path, " time v(a) v(b)\n 0 0 1.2\n 1e-12 0.6 1.1\n"), ["a", "b"])
    assert w["a"] == [0.0, 0.6] and w["time"][1] == 1e-12


@pytest.mark.parametrize("text", [
    "",                                           # empty
    " v(a)\n 0\n 1\n",                            # no time column
    " time v(a)\n 0 0\n 1e-12\n",                 # truncated row
    " time v(a)\n 0 0\n 1e-12 x\n",               # not a number
    " time v(a)\n 0 0\n 0 1\n",                   # time does not increase
    " time v(b)\n 0 0\n 1e-12 1\n",               # missing column
    " time v(a)\n 0 0\n",                         # one time point
])
def test_read_waves_refuses_a_garbled_table(tmp_path, text):
    with pytest.raises(FlowError):
        hs.read_waves(table(tmp_path, text), ["a"])


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(FlowError):
        hs.read_waves(tmp_path / "none.txt", ["a"])


def test_crossings_interpolate_both_edges():
    got = hs.crossings([0.0, 10.0, 20.0], [0.0, 1.2, 0.0], 0.6)
    assert got == [(5.0, "r"), (15.0, "f")]


# decks

def test_override_replaces_a_named_param_and_refuses_an_unknown_one():
    text = ".param wa=1u wb=2u\nx a b\n"
    assert ".param wa=1u wb=3u" in hs.override(text, {"wb": "3u"}, "t.sp")
    with pytest.raises(FlowError):
        hs.override(text, {"wc": "1u"}, "t.sp")


@pytest.mark.parametrize("cand", hs.CANDIDATES + hs.LEVERS, ids=lambda c: c.name)
def test_every_candidate_deck_assembles(cand):
    corner = loop.read_corners()[0]
    deck = hs.fifo_deck(cand, corner, "stream", hs.codes())
    assert ".include" not in deck.replace(".include " + str(spice.kit_root()), "")
    assert deck.count("hs_stage") >= hs.STAGES + 2


def test_unknown_run_kind_and_candidate_fail():
    corner = loop.read_corners()[0]
    with pytest.raises(FlowError):
        hs.fifo_deck(hs.candidate("fb_look"), corner, "burst", hs.codes())
    with pytest.raises(FlowError):
        hs.candidate("nokit")


def test_source_table_rtz_holds_every_token_and_stops_null():
    table_text = hs.source_states("rtz", [1, 0])
    lines = [line.split() for line in table_text.splitlines()[1:]]
    assert {tuple(line[1:3]) for line in lines if line[0] == "1"} == {("1s", "0s")}
    assert {tuple(line[1:3]) for line in lines if line[0] == "3"} == {("0s", "1s")}
    assert {line[-1] for line in lines if line[0] == "4"} == {"4"}
    with pytest.raises(FlowError):
        hs.source_states("pulse", [1])


def test_run_folder_files_must_be_plain_names(tmp_path):
    with pytest.raises(FlowError):
        spice.run("* t\n.end\n", tmp_path / "run", files={"../x": ""})


# one ngspice run: the own loop at tt, the figure of the stage study

def test_own_loop_at_tt(tmp_path):
    runs = hs.Runs(tmp_path, 2)
    res = hs.own_loop(runs, [c for c in loop.read_corners() if c.process == "tt"][0])
    assert res["period"] == pytest.approx(320.2e-12, abs=1e-12)
    assert not math.isnan(res["periods"][0])
