"""Handshake study runner"""

import math
import re

import pytest

from absent_clock import handshake as hs
from absent_clock import loop, spice
from absent_clock.errors import FlowError

PS = 1e-12
AFTER = hs.RESET_END + hs.RESET_EDGE
FB_LOOK = hs.candidate("fb_look")
LOCK = loop.read_corners()
TYP = hs.Case(LOCK[0])
VDD = 1.2


def ev_of(**nodes):
    """Events from NODE=[(time in ps, 'r'|'f'), ...]."""
    return {name: [(t * PS, d) for t, d in changes] for name, changes in nodes.items()}


# ---------------------------------------------------------------------------------------------- FIFO runs

@pytest.fixture(scope="session")
def typ_run(handshake_runs):
    """fb_look's tt stream run (tests/cases/handshake/runs.toml): every recorded node of the FIFO."""
    return handshake_runs.get("fb_look_stream_typ")


@pytest.fixture
def typ(typ_run):
    """A copy of the tt run's waveforms, for a test to write a fault into."""
    return {name: list(values) for name, values in typ_run["waves"].items()}


@pytest.fixture
def typ_limits(typ_run):
    return typ_run["limits"]


@pytest.fixture
def analyse_typ(typ_run):
    """analyse() of fb_look at typ on WAVES, with the tt run's limits and, unless given, its figures."""
    def analyse(waves, run="stream", figures=None):
        figures = typ_run["figures"] if figures is None else figures
        return hs.analyse(FB_LOOK, TYP, run, hs.codes(), waves, figures, typ_run["limits"])
    return analyse


def typ_events(waves):
    return hs.events(waves, VDD / 2, AFTER)


def set_between(waves, node, t0, t1, value):
    """Write a fault: NODE held at VALUE from T0 to T1."""
    waves[node] = [value if t0 <= t <= t1 else v for t, v in zip(waves["time"], waves[node])]


def cut_after(waves, t_end):
    """Write a fault: the run stops at T_END."""
    keep = sum(1 for t in waves["time"] if t <= t_end)
    for name in waves:
        waves[name] = waves[name][:keep]


def test_the_typ_run_passes_every_check(typ, analyse_typ):
    result = analyse_typ(typ)
    assert result["failures"] == []
    assert result["delivered"] == hs.TOKENS
    assert 400 * PS < result["period"] < 700 * PS
    assert set(result["margins"]) == set(FB_LOOK.margins)


def test_each_margin_is_taken_over_every_stage_pair_the_ninth_stage_included(typ, typ_limits):
    ev = typ_events(typ)
    captured, _ = hs.captures(FB_LOOK, typ, ev, VDD, typ_limits.switch)
    windows = hs.margin_windows(FB_LOOK, ev, captured)
    pairs = {(b, b + 1) for b in range(1, hs.STAGES + 1)}
    assert {(m, b, c) for m, b, c, _, _ in windows} == {(m, b, c) for m in FB_LOOK.margins for b, c in pairs}
    # every token is captured once at every stage, and every window between stages is counted
    assert sum(1 for m, *_ in windows if m == "capture") == hs.STAGES * hs.TOKENS
    # the last token's set after clear is still open at the end: no capture of the producer follows it
    for name, count in (("set_before_clear", hs.TOKENS), ("clear", hs.TOKENS), ("set_after_clear", hs.TOKENS - 1)):
        per_pair = {b: sum(1 for m, p, *_ in windows if m == name and p == b) for b in range(1, hs.STAGES + 1)}
        assert set(per_pair.values()) == {count}, (name, per_pair)


def test_the_ctrl_reading_spans_deliveries_6_to_18(typ, analyse_typ):
    result = analyse_typ(typ)
    ev = typ_events(typ)
    times = [x for x, _ in hs.deliveries(ev, "rtz", (0, 0))]
    assert hs.period_window(times) == (times[5], times[17])
    rises = [x for x, d in ev["ctrl4"] if d == "r" and times[5] <= x <= times[17]]
    assert result["period_ctrl"] == pytest.approx((rises[-1] - rises[0]) / (len(rises) - 1), rel=1e-12)
    assert result["period"] == pytest.approx((times[17] - times[5]) / 12, rel=1e-12)


def first_below(t, v, level, after):
    """A second reading of a falling crossing: the first sample under LEVEL after AFTER, interpolated with
    the sample before it."""
    for k in range(1, len(t)):
        if t[k] > after and v[k] < level <= v[k - 1]:
            return t[k - 1] + (v[k - 1] - level) * (t[k] - t[k - 1]) / (v[k - 1] - v[k])
    raise AssertionError("no crossing")


def test_the_least_capture_margin_against_a_second_reading_of_the_table(typ, analyse_typ, typ_limits):
    result = analyse_typ(typ)
    margin, where = result["margins"]["capture"]
    match = re.match(r"capture xs(\d)\.s([tf]) at ([\d.]+) ps", where)
    stage, rail, opened = int(match.group(1)), match.group(2), float(match.group(3)) * PS
    t = typ["time"]
    stored = first_below(t, typ[f"xs{stage}.s{rail}"], typ_limits.switch, opened)
    closed = first_below(t, typ[f"xs{stage}.k{rail}"], VDD / 2, opened)
    assert margin == pytest.approx(closed - stored, abs=0.2 * PS)
    assert 10 * PS < margin < 60 * PS


def test_a_good_capture_that_closes_near_0p3_v_passes_h8(typ, typ_limits):
    ev = typ_events(typ)
    near = []
    for b in range(1, hs.STAGES + 1):
        values, failures = hs.stage_captures(FB_LOOK, typ, ev, b, VDD, typ_limits.switch)
        assert failures == []
        for x, d in ev[f"xs{b}.kt"] + ev[f"xs{b}.kf"]:
            if d == "f":
                level = min(hs.value_at(typ["time"], typ[f"xs{b}.s{r}"], x) for r in "tf")
                near += [level] if 0.2 < level < 0.35 else []
    assert len(near) > 10


def test_the_run_table_reads_and_a_garbled_one_fails(tmp_path):
    import conftest

    assert set(conftest.read_runs(conftest.RUNS_TOML)) == {"fb_look_stream_typ", "fb_look_seed7", "fb_look_sf125"}
    row = 'candidate = "fb_look"\ncorner = "typ_1p20V_25C"\nseed = 0\nstop_ns = 0.0\n'
    for text in ("", "[a]\n" + row.replace("seed = 0\n", ""), "[a]\n" + row + "extra = 1\n",
                 "[a]\n" + row.replace("seed = 0", 'seed = "0"'), "[a]\n" + row.replace("0.0", "0"),
                 "[a]\n" + row.replace("seed = 0", "seed = true"), "[a\n"):
        (tmp_path / "runs.toml").write_text(text)
        with pytest.raises(FlowError):
            conftest.read_runs(tmp_path / "runs.toml")
    with pytest.raises(FlowError):
        conftest.read_runs(tmp_path / "none.toml")


def short_run(handshake_runs, name):
    """A short run of runs.toml: its waveforms, events, vdd and the switching point."""
    run = handshake_runs.get(name)
    vdd = run["case"].corner.vdd
    return run["waves"], hs.events(run["waves"], vdd / 2, AFTER), vdd, run["limits"].switch


def test_the_seed7_latch_hung_near_half_vdd_fails_h8(handshake_runs):
    waves, ev, vdd, switch = short_run(handshake_runs, "fb_look_seed7")
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 3, vdd, switch)
    hung = [f for f in failures if f.startswith("H8 capture xs3.st at 3749.8 ps")]
    assert hung and "qt3 did not reach 0.972 V" in hung[0]
    # past the switching point at the close, so the regeneration is what fails
    close = float(re.search(r"close at ([\d.]+) ps", hung[0]).group(1)) * PS
    assert 0.45 < hs.value_at(waves["time"], waves["xs3.st"], close) < switch


def test_a_capture_whose_node_precharged_before_cb_rose_is_counted_and_fails(handshake_runs):
    # failing case 4: at sf 125 C stage 4's node is back above vdd/2 when CB rises; the capture is lost
    waves, ev, vdd, switch = short_run(handshake_runs, "fb_look_sf125")
    cb_rise = 2860.8 * PS
    assert hs.value_at(waves["time"], waves["nt4"], cb_rise) > vdd / 2
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 4, vdd, switch)
    assert any(where.startswith("capture xs4.st at 2860.8 ps") for _, where in values)
    assert any(f.startswith("H8 capture xs4.st at 2860.8 ps") for f in failures)


# faults written into copies of the tt run

def test_a_stage_evaluating_the_wrong_rail_fails_identity(typ, analyse_typ):
    typ["nt5"], typ["nf5"] = typ["nf5"], typ["nt5"]
    failures = analyse_typ(typ)["failures"]
    assert any(f.startswith("H1 stage 5: evaluation 1") for f in failures)


def test_tokens_left_in_the_fifo_fail_the_drain(typ, analyse_typ):
    ev = typ_events(typ)
    deliveries = hs.deliveries(ev, "rtz", (0, 0))
    cut_after(typ, deliveries[19][0] + 50 * PS)
    failures = analyse_typ(typ)["failures"]
    assert "H3: 20 of 24 tokens reached the output; 4 stay in the FIFO" in failures


def test_a_lost_capture_gives_a_failing_capture_margin(typ, typ_limits):
    ev = typ_events(typ)
    opened = [x for x, d in ev["cb4"] if d == "r"][5]
    fell = max(x for x, d in ev["ctrl4"] if d == "f" and x < opened)
    rail = "t" if hs.value_at(typ["time"], typ["nt4"], fell) < VDD / 2 else "f"
    set_between(typ, f"xs4.s{rail}", opened, typ["time"][-1], VDD)
    captured, _ = hs.captures(FB_LOOK, typ, typ_events(typ), VDD, typ_limits.switch)
    found = hs.margins(FB_LOOK, typ_events(typ), captured)
    assert found["capture"][0] == float("-inf") and "never stored" in found["capture"][1]
    assert any(f.startswith("margin capture: -inf ps") for f in hs.margin_failures(found))


@pytest.mark.parametrize("offset, fails", [(-1e-3, True), (1e-3, False)])
def test_a_precharge_node_just_under_vdd_minus_vtp_at_ctrl_rise_fails(typ, offset, fails, analyse_typ,
                                                                     typ_limits):
    ev = typ_events(typ)
    rise = [x for x, d in ev["ctrl2"] if d == "r"][4]
    level = VDD - typ_limits.vtp + offset
    set_between(typ, "nt2", rise - 10 * PS, rise + 10 * PS, level)
    failures = [f for f in analyse_typ(typ)["failures"] if f.startswith("H2")]
    assert bool(failures) == fails
    if fails:
        assert f"{level:.3f} V" in failures[0]


def test_both_rails_high_on_the_latch_the_sink_reads_fails(typ, analyse_typ):
    ev = typ_events(typ)
    rise = [x for x, d in ev["qt8"] if d == "r"][3]
    set_between(typ, "qf8", rise + 10 * PS, rise + 70 * PS, VDD)
    failures = analyse_typ(typ)["failures"]
    assert any(f.startswith("H1 latch 8") and "both rails high" in f for f in failures)


def test_the_source_latch_is_judged_from_its_state_at_the_release(typ, analyse_typ):
    # latch 0 holds F at the release and T arrives before F leaves: judged from (0, 0), nothing would fail
    ev = typ_events(typ)
    first = [x for x, d in ev["qt0"] if d == "r"][0]
    set_between(typ, "qf0", 0.0, first + 5 * PS, VDD)
    failures = analyse_typ(typ)["failures"]
    assert any(f.startswith("H1 latch 0") and "both rails high" in f for f in failures)


def test_the_stall_run_judges_capacity_and_identity(typ, analyse_typ):
    failures = analyse_typ(typ, run="stall")["failures"]
    assert "capacity: the FIFO took 24 tokens with the sink stopped; the protocol holds 9" in failures
    typ["nt5"], typ["nf5"] = typ["nf5"], typ["nt5"]
    assert any(f.startswith("H1 stage 5") for f in analyse_typ(typ, run="stall")["failures"])


@pytest.mark.parametrize("share, fails", [(0.0103, True), (0.0097, False), (-0.0103, True), (-0.0097, False)])
def test_the_supply_charge_just_past_one_percent_fails(typ, share, fails, analyse_typ):
    whole = hs.integral(typ["time"], typ["i(vvdd)"], hs.RESET_END + hs.RESET_EDGE, typ["time"][-1])
    failures = analyse_typ(typ, figures={"charge": whole * (1 + share)})["failures"]
    assert any(f.startswith("energy:") for f in failures) == fails


def test_a_fifo_whose_ctrl_never_rises_fails_and_does_not_crash(typ, analyse_typ):
    for i in range(1, hs.STAGES + 1):
        typ[f"ctrl{i}"] = [0.0] * len(typ["time"])
    assert "H2: no CTRL rose after the release" in analyse_typ(typ, run="stall")["failures"]


@pytest.mark.parametrize("share, fails", [(0.04, True), (0.06, False)])
def test_ctrl_switching_just_inside_the_quiet_tail_fails(typ, share, fails, analyse_typ):
    t = typ["time"]
    at = t[-1] - share * (t[-1] - AFTER)
    set_between(typ, "ctrl3", at, at + 5 * PS, 0.0)
    failures = [f for f in analyse_typ(typ)["failures"] if f.startswith("quiet:")]
    assert bool(failures) == fails
    if fails:
        # the time shown is the last crossing, CTRL coming back up between the pulse's last sample and the next
        match = re.fullmatch(r"quiet: CTRL still switched at ([\d.]+) ps, in the last 5% of the run", failures[0])
        shown = float(match.group(1)) * PS
        last = max(x for x in t if x <= at + 5 * PS)
        assert last - 0.05 * PS <= shown <= min(x for x in t if x > last) + 0.05 * PS


def test_no_charge_figure_fails(typ, analyse_typ):
    assert "energy: ngspice printed no charge figure" in analyse_typ(typ, figures={})["failures"]


# ---------------------------------------------------------------------------------------------- H8 by hand

def latch_waves(store, output, close_at=200.0):
    """One stage-1 capture on a 1 ps grid: CTRL falls at 50 ps with NT evaluated, CB rises at 80, the keeper
    output closes the window at CLOSE_AT; STORE and OUTPUT are (time in ps, volts) corners of xs1.st, qt1."""
    t = [k * PS for k in range(0, 801)]

    def pwl(points):
        out = []
        for x in range(0, 801):
            for (x0, v0), (x1, v1) in zip(points, points[1:]):
                if x0 <= x <= x1:
                    out.append(v0 + (v1 - v0) * (x - x0) / (x1 - x0) if x1 > x0 else v1)
                    break
        return out

    waves = {"time": t, "ctrl1": pwl([(0, VDD), (40, VDD), (60, 0), (800, 0)]),
             "cb1": pwl([(0, 0), (70, 0), (90, VDD), (800, VDD)]),
             "nt1": pwl([(0, 0), (150, 0), (170, VDD), (800, VDD)]), "nf1": pwl([(0, VDD), (800, VDD)]),
             "xs1.kt": pwl([(0, VDD), (close_at - 10, VDD), (close_at + 10, 0), (800, 0)]),
             "xs1.kf": pwl([(0, 0), (800, 0)]), "xs1.st": pwl(store), "xs1.sf": pwl([(0, VDD), (800, VDD)]),
             "qt1": pwl(output), "qf1": pwl([(0, 0), (800, 0)])}
    return waves, hs.events(waves, VDD / 2, 0.0)


SWITCH = 0.6


@pytest.mark.parametrize("level, passes", [(SWITCH - 1e-3, True), (SWITCH + 1e-3, False)])
def test_h8_storage_node_just_either_side_of_the_switching_point_at_the_close(level, passes):
    store = [(0, VDD), (100, VDD), (190, level), (500, level), (520, 0), (800, 0)]
    output = [(0, 0), (190, 0), (300, VDD), (800, VDD)]
    waves, ev = latch_waves(store, output)
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 1, VDD, SWITCH)
    assert (failures == []) == passes
    if not passes:
        assert "not past the switching point 0.600 V" in failures[0]


@pytest.mark.parametrize("peak, passes", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False)])
def test_h8_output_just_either_side_of_its_rail_before_the_node_goes_back(peak, passes):
    store = [(0, VDD), (100, VDD), (190, 0.3), (400, 0.3), (420, VDD), (800, VDD)]
    output = [(0, 0), (190, 0), (300, peak), (410, peak), (430, 0), (800, 0)]
    waves, ev = latch_waves(store, output)
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 1, VDD, SWITCH)
    assert (failures == []) == passes
    if not passes:
        assert "qt1 did not reach 1.080 V" in failures[0]


def test_h8_margin_is_the_close_less_the_switching_point_crossing():
    # the node passes 0.6 V at 160 ps (VDD to 0.3 V from 100 to 190 ps); the keeper output crosses 0.6 V at 200
    store = [(0, VDD), (100, VDD), (190, 0.3), (800, 0.3)]
    output = [(0, 0), (190, 0), (300, VDD), (800, VDD)]
    waves, ev = latch_waves(store, output)
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 1, VDD, SWITCH)
    assert failures == [] and [round(v / PS, 6) for v, _ in values] == [40.0]
    # a set that comes after the close gives a negative margin
    waves, ev = latch_waves(store, output, close_at=120.0)
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 1, VDD, SWITCH)
    assert [round(v / PS, 6) for v, _ in values] == [-40.0] and failures


def test_h8_a_window_that_closed_before_it_opened_fails():
    # the keeper output falls at 75 ps, before CB rises at 80: the set never had a window
    store = [(0, VDD), (100, VDD), (190, 0.3), (800, 0.3)]
    waves, ev = latch_waves(store, [(0, 0), (190, 0), (300, VDD), (800, VDD)], close_at=75.0)
    values, failures = hs.stage_captures(FB_LOOK, waves, ev, 1, VDD, SWITCH)
    assert [round(v / PS, 6) for v, _ in values] == [-85.0]
    assert failures == ["H8 capture xs1.st at 80.0 ps: the window closed at 75.0 ps, before it opened"]


def test_h8_a_window_with_both_nodes_evaluated_fails():
    store = [(0, VDD), (100, VDD), (190, 0.3), (800, 0.3)]
    waves, ev = latch_waves(store, [(0, 0), (190, 0), (300, VDD), (800, VDD)])
    waves["nf1"] = list(waves["nt1"])
    values, failures = hs.stage_captures(FB_LOOK, waves, hs.events(waves, VDD / 2, 0.0), 1, VDD, SWITCH)
    assert failures == ["H8 stage 1: CTRL fell at 50.0 ps with 2 precharge nodes evaluated"]


# ---------------------------------------------------------------------------------------------- checks

def test_identity_passes_a_prefix_in_order():
    sent = [0, 1, 1, 0]
    assert hs.check_identity(sent, {1: [0, 1, 1, 0], 2: [0, 1, 1]}, [0, 1]) == []


@pytest.mark.parametrize("seq, message", [
    ([0, 1, 0], "evaluation 3 has code 0, token 3 was sent as 1"),
    ([0, 0, 1], "evaluation 2 has code 0, token 2 was sent as 1"),
    ([1], "evaluation 1 has code 1, token 1 was sent as 0"),
    ([0, 1, 1, 0, 1], "evaluation 5 has code 1, token 5 was sent as nothing (more evaluations than tokens)"),
])
def test_identity_fails_a_wrong_code_a_duplicate_or_an_extra_token(seq, message):
    assert hs.check_identity([0, 1, 1, 0], {3: seq}, []) == [f"H1 stage 3: {message}"]


def test_identity_fails_a_wrong_output():
    failures = hs.check_identity([0, 1, 1], {}, [0, 1, 0])
    assert failures == ["H1 output: delivery 3 has code 0, token 3 was sent as 1"]


@pytest.mark.parametrize("env, state, other", [("rtz", (0, 0), (0, 1)), ("ref", (0, 1), (0, 0))])
def test_h5_each_environment_has_its_reset_state(env, state, other):
    assert hs.reset_state(env) == state
    initial = {i: state for i in range(0, hs.STAGES + 1)}
    assert hs.check_reset(initial, env) == []
    initial[hs.STAGES] = other
    assert hs.check_reset(initial, env) == [f"H5 latch 8 holds {other} after the release, not {state}"]
    with pytest.raises(FlowError):
        hs.reset_state("nokit")


def test_power_up_states_of_both_storage_kinds():
    s_storage = [line for line in hs.power_up(FB_LOOK, 1.2, hs.STAGES + 1).splitlines() if line.startswith(".ic v(xs")]
    q_storage = [line for line in hs.power_up(hs.candidate("fb_clear_done"), 1.2, hs.STAGES).splitlines()
                 if line.startswith(".ic v(q")]
    # stages 3, 6 and 9 power up at (1, 1), the others at T and F in turn; s stores active-low
    assert s_storage[:3] == [".ic v(xs1.st)=0 v(xs1.sf)=1.2", ".ic v(xs2.st)=1.2 v(xs2.sf)=0",
                             ".ic v(xs3.st)=0 v(xs3.sf)=0"]
    assert len(s_storage) == hs.STAGES + 1 and s_storage[8] == ".ic v(xs9.st)=0 v(xs9.sf)=0"
    assert q_storage[:3] == [".ic v(qt1)=1.2 v(qf1)=0", ".ic v(qt2)=0 v(qf2)=1.2", ".ic v(qt3)=1.2 v(qf3)=1.2"]
    assert len(q_storage) == hs.STAGES


def test_drain_one_token_short_fails_and_all_pass():
    assert hs.check_drain([0, 1, 1], [0, 1, 1]) == []
    assert hs.check_drain([0, 1, 1], [0, 1]) == ["H3: 2 of 3 tokens reached the output; 1 stay in the FIFO"]


@pytest.mark.parametrize("held, fails", [(9, False), (8, True), (10, True)])
def test_capacity_one_either_side_fails(held, fails):
    assert bool(hs.check_capacity(held, 9)) == fails


# H1 and H4 at a consumer input

def boundary(qt, qf, ctrl=(), nt=(), nf=(), env="rtz", start=None):
    ev = ev_of(qt3=qt, qf3=qf, ctrl4=ctrl, nt4=nt, nf4=nf)
    levels = {"ctrl4": 0, "nt4": 1, "nf4": 1, **(start or {})}
    return hs.check_boundary(ev, levels, 3, 4, env, (0, 0))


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


def test_boundary_takes_the_consumers_levels_at_the_release():
    # CTRL high from the start (no crossing), the node evaluated from the start: the arrival is refused
    failures = boundary(qt=[(100, "r")], qf=[], start={"ctrl4": 1, "nt4": 0})
    assert any("NULL to valid while stage 4 holds an evaluated token" in f for f in failures)
    assert boundary(qt=[(100, "r")], qf=[], start={"ctrl4": 1, "nt4": 1}) == []


def test_boundary_token_leaving_before_the_consumer_evaluated_fails():
    failures = boundary(qt=[(100, "r"), (300, "f")], qf=[], ctrl=[(50, "r")], nt=[(301, "f")])
    assert any(f.startswith("H4") for f in failures)
    assert boundary(qt=[(100, "r"), (300, "f")], qf=[], ctrl=[(50, "r")], nt=[(299, "f")]) == []


def test_boundary_ref_allows_a_code_change_only_with_the_foot_off():
    ev = ev_of(qt3=[(101, "r")], qf3=[(100, "f")], ctrl4=[(50, "r"), (90, "f")], nt4=[(60, "f"), (95, "r")],
               nf4=[])
    levels = {"ctrl4": 0, "nt4": 1, "nf4": 1}
    assert hs.check_boundary(ev, levels, 3, 4, "ref", (0, 1)) == []
    ev["ctrl4"] = [(50 * PS, "r")]
    assert any("foot is on" in f for f in hs.check_boundary(ev, levels, 3, 4, "ref", (0, 1)))


def test_the_ninth_stage_is_the_consumer_of_the_last_latch():
    assert hs.consumer_nodes(hs.STAGES + 1) == ("ctrl9", "nt9", "nf9")
    assert hs.consumer_nodes(4) == ("ctrl4", "nt4", "nf4")


@pytest.mark.parametrize("cand", [FB_LOOK, hs.candidate("ref"), hs.candidate("ps0")], ids=lambda c: c.name)
def test_the_stream_and_short_runs_take_latch_8_into_a_ninth_and_a_tenth_stage_and_the_stall_run_does_not(cand):
    stage9 = re.compile(r"^xs9 qt8 qf8 ctrl9 nt9 nf9 done9 qt9 qf9 cb9 ctrl10 done10 nt10 nf10 cb10 nt8 nf8 "
                        r"rst rstb vdd9 vss hs_stage$", re.M)
    stage10 = re.compile(r"^xs10 qt9 qf9 ctrl10 nt10 nf10 done10 qt10 qf10 cb10 ctrl11 done11 snt snf scb nt9 "
                         r"nf9 rst rstb vdd9 vss hs_stage$", re.M)
    for run in ("stream", "short"):
        deck = hs.fifo_deck(cand, TYP, run, hs.codes())
        assert stage9.search(deck) and stage10.search(deck) and re.search(r"^xlt lt qt10 ", deck, re.M)
        # their own supply: the energy read from vvdd is that of stages 1 to 8
        assert re.search(r"^vvdd9 vdd9 0 \{vdd\}$", deck, re.M) and " i(vvdd9)" not in deck
        # the sink comes before stage 1 and stages 9 and 10 after stage 8: a seed draws alike for stages 1 to 8
        assert deck.index("xlt lt") < deck.index("\nxs1 ") < deck.index("\nxs8 ") < deck.index("\nxs9 ") \
            < deck.index("\nxs10 ")
        for i in (9, 10):
            assert f"v({f'xs{i}.st' if cand.storage == 's' else f'qt{i}'})=" in deck
    stall = hs.fifo_deck(cand, TYP, "stall", hs.codes())
    assert not stage9.search(stall) and re.search(r"^xlt lt qt8 ", stall, re.M)
    assert re.search(r"^vnt9 nt9 0 ", stall, re.M) and "xs9" not in stall and "qt9" not in stall


# H2, agreement, verdict

@pytest.mark.parametrize("levels", [[(0.80, "stage 2"), (0.81, "stage 5")], [(0.81, "stage 5"), (0.80, "stage 2")]])
def test_precharge_below_the_off_level_names_the_lowest_in_either_order(levels):
    failures = hs.check_precharge(levels, 1.2, 0.383)
    assert len(failures) == 1 and failures[0].startswith("H2 stage 2") and "(2 CTRL rises so)" in failures[0]


def test_precharge_just_past_the_off_level():
    assert hs.check_precharge([(0.818, "x")], 1.2, 0.383) == []
    assert hs.check_precharge([(0.817, "x")], 1.2, 0.383)


@pytest.mark.parametrize("value, fails", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True),
                                          (float("nan"), True)])
def test_agreement_just_past_five_percent_and_a_nan(value, fails):
    assert bool(hs.check_agreement("period", value, 1.0, hs.PERIOD_AGREE)) == fails


def result_of(name, failures=(), error=None, lever_of=""):
    cand = hs.Candidate(name, "stage_fb_look.sp", "rtz", "", "s", (), lever_of=lever_of)
    out = {"candidate": cand, "case": TYP, "run": "stream", "failures": list(failures)}
    return {**out, "error": error} if error else out


def dff_of(check_hi=True):
    return {"typ_1p20V_25C": {"corner": LOCK[0], "hi": 326.8e-12, "lo": 326.5e-12, "check_hi": check_hi}}


def dff_row(corner, period):
    return {"corner": corner, "hi": period, "lo": period - 0.3 * PS, "check_hi": True}


def test_the_report_gives_the_target_without_wiring_as_the_dff_period_over_1_plus_p(tmp_path):
    # by hand: 326.8 / 1.0142 = 322.22 ps and 529.6 / 1.0315 = 513.43 ps; a corner off the lock has no target
    tt125 = hs.parse_corner("tt_1p20V_125C")
    dff = {"typ_1p20V_25C": dff_row(LOCK[0], 326.8 * PS), "slow_1p08V_125C": dff_row(LOCK[1], 529.6 * PS),
           tt125.name: dff_row(tt125, 400.0 * PS)}
    lines = hs.report(dff, [], [], {}, hs.Runs(tmp_path, 1), LOCK, "test").splitlines()
    assert lines[2:5] == [
        "dff_typ_1p20V_25C_period = 326.8  * ps; target without wiring 322.2 ps (DFF period / 1.0142), "
        "with wiring the DFF period",
        "dff_slow_1p08V_125C_period = 529.6  * ps; target without wiring 513.4 ps (DFF period / 1.0315), "
        "with wiring the DFF period",
        "dff_tt_1p20V_125C_period = 400.0  * ps"]


def test_the_detail_lines_of_a_run_that_failed_to_run_and_of_one_that_ran():
    name = "fb_look stream typ_1p20V_25C bare"
    failed = {"candidate": FB_LOOK, "case": TYP, "run": "stream", "error": "ngspice exited with 1"}
    ran = {"candidate": FB_LOOK, "case": TYP, "run": "stream", "failures": [f"H1 stage {i}: x" for i in range(1, 9)],
           "levels": [("capture", 10e-12), ("CTRL", 20.5e-12)], "timeline": [(5e-12, "CB_i rises")],
           "energy_per_token": 41.3e-15}
    assert hs.details([failed]) == [f"* {name}: run failed: ngspice exited with 1"]
    assert hs.details([ran]) == [
        f"* {name}: levels capture 10.0, CTRL 20.5; sum 30.5 ps",
        f"*   {name} timeline:     5.0 ps  CB_i rises",
        f"* {name}: supply energy per token, all 8 stages, over the period's 12 intervals: 41.3 fJ",
        *[f"* {name}: H1 stage {i}: x" for i in range(1, 7)],
        f"* {name}: 2 more failures"]


def test_the_verdict_counts_every_candidate_and_lever_and_the_dff_chain():
    passing = [result_of("fb_look")]
    assert hs.verdict(passing, dff_of()) == 0
    assert hs.verdict(passing + [result_of("fb_look_g", ["H3: x"], lever_of="fb_look")], dff_of()) == 1
    assert hs.verdict(passing + [result_of("ref", error="ngspice failed")], dff_of()) == 1
    assert hs.verdict(passing, dff_of(check_hi=False)) == 1


def test_the_dff_chain_failing_at_the_fine_step_is_a_failure():
    assert loop.dff_failures(dff_of()) == []
    assert loop.dff_failures(dff_of(check_hi=False)) == [
        "DFF chain typ_1p20V_25C: the shortest working period 326.80 ps fails at a 2 ps step"]


# ---------------------------------------------------------------------------------------------- figures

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


def test_a_window_never_done_fails_whether_cut_or_open_at_the_end():
    ev = ev_of(a=[(0, "r"), (500, "r")], s=[], k=[(130, "f")])
    got = hs.window_margins(ev, ("a", "r"), ("s", "f"), ("k", "f"), "capture")
    assert [m for m, _ in got] == [float("-inf"), float("-inf")]
    assert got[1][1].endswith("never done, open at the end")


def test_a_window_done_and_still_open_gives_no_figure():
    ev = ev_of(a=[(0, "r")], s=[(100, "f")], k=[])
    assert hs.window_margins(ev, ("a", "r"), ("s", "f"), ("k", "f"), "capture") == []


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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_study_period_is_the_slowest_at_1p2_v_and_the_lock_corners(order):
    tt125, ss132 = hs.parse_corner("tt_1p20V_125C"), hs.parse_corner("ss_1p32V_m40C")
    rows = [{"candidate": FB_LOOK, "case": hs.Case(tt125), "run": "stream", "period": 600 * PS},
            {"candidate": FB_LOOK, "case": hs.Case(LOCK[1]), "run": "stream", "period": 500 * PS}]
    rows = [rows[k] for k in order]
    # a 1.32 V corner, a wired case and a mismatch sample are not part of it
    rows += [{"candidate": FB_LOOK, "case": hs.Case(ss132), "run": "stream", "period": 900 * PS},
             {"candidate": FB_LOOK, "case": hs.Case(LOCK[1], hs.H7), "run": "stream", "period": 900 * PS},
             {"candidate": FB_LOOK, "case": hs.Case(LOCK[1], hs.BARE, 3), "run": "stream", "period": 900 * PS}]
    period, case = hs.study_period(rows, "fb_look", LOCK)
    assert period == 600 * PS and case.corner == tt125
    rows.append({"candidate": FB_LOOK, "case": hs.Case(LOCK[0]), "run": "stream"})
    assert hs.study_period(rows, "fb_look", LOCK) is None


# ---------------------------------------------------------------------------------------------- waveform tables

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
    " time v(a) i(vvdd)\n 0 0 0\n 1e-12 1 nan\n",  # not a number the float reader takes
    " time v(a)\n 0 0\n 1e-12 inf\n",             # infinite
])
def test_read_waves_refuses_a_garbled_table(tmp_path, text):
    with pytest.raises(FlowError):
        hs.read_waves(table(tmp_path, text), ["a"])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 -3\n 1e-12 -2\n 1e-12 -1\n",      # time repeats
    " time v(a)\n 0 -3\n 2e-12 -2\n 1e-12 -1\n",      # time goes back
])
def test_read_waves_refuses_a_time_that_repeats_or_goes_back_on_its_own_line(tmp_path, text):
    # the voltages fall below every time and rise along each table, so that only the time column can fail
    with pytest.raises(FlowError, match=r"waves\.txt:4: time 1e-12 does not increase"):
        hs.read_waves(table(tmp_path, text), ["a"])


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(FlowError):
        hs.read_waves(tmp_path / "none.txt", ["a"])


def test_crossings_interpolate_both_edges():
    got = hs.crossings([0.0, 10.0, 20.0], [0.0, 1.2, 0.0], 0.6)
    assert got == [(5.0, "r"), (15.0, "f")]


# ---------------------------------------------------------------------------------------------- corners, loads, decks

def test_the_h6_corners_follow_the_lock_and_leave_out_its_duplicate():
    corners = hs.h6_corners(LOCK)
    names = [c.name for c in corners]
    assert names[:2] == [c.name for c in LOCK] and len(corners) == 16 and "ss_1p08V_125C" not in names
    assert hs.parse_corner("ff_1p32V_m40C") == loop.Corner("ff_1p32V_m40C", "ff", 1.32, -40.0)
    assert hs.corner_name("sf", 1.2, 125.0) == "sf_1p20V_125C"


@pytest.mark.parametrize("name", ["nokit_1p20V_25C", "tt_1p2V_25C", "tt_1p20V_25", "tt_1p20_25C", ""])
def test_a_garbled_corner_name_fails(name):
    with pytest.raises(FlowError):
        hs.parse_corner(name)


@pytest.mark.parametrize("spec", ["h8", "kt=2", "kt+=1f", "=1f", "kt=1pf", "kt=-1f"])
def test_a_garbled_load_fails(spec):
    with pytest.raises(FlowError):
        hs.parse_load(spec)


def test_the_cases_of_a_pass_and_garbled_mismatch_specs():
    cases = hs.cases_of(LOCK, [hs.BARE, hs.H7], "slow_1p08V_125C:3", ("typ_1p20V_25C/kt+kf=2f",), LOCK)
    assert len(cases) == 2 * 2 + 3 + 1
    assert [c.seed for c in cases if c.seed] == [1, 2, 3] and cases[-1].load.name == "kt+kf=2f"
    for spec in ("slow_1p08V_125C:0", "slow_1p08V_125C:x", "slow_1p08V_125C", "nokit_1p20V_25C:3"):
        with pytest.raises(FlowError):
            hs.cases_of(LOCK, [hs.BARE], spec, (), LOCK)


@pytest.mark.parametrize("delivered, drain", [(24, "yes"), (23, "no"), (25, "no")])
def test_the_drain_column_says_yes_only_for_the_tokens_sent(delivered, drain):
    row = {"candidate": FB_LOOK, "case": TYP, "run": "stream", "sent": 24, "delivered": delivered,
           "failures": []}
    line = hs.table({}, [row])[2]
    assert [c.strip() for c in line.split("|")][-4] == drain


def test_run_length_stretches_for_a_slow_corner_and_for_wiring():
    assert hs.run_length("stream", TYP) == hs.TSTOP["stream"]
    assert hs.run_length("stream", hs.Case(hs.parse_corner("tt_1p20V_125C"))) == pytest.approx(32e-9)
    assert hs.run_length("stream", hs.Case(LOCK[1], hs.H7)) == pytest.approx(32e-9 * hs.WIRED_STRETCH)


def test_h7_puts_two_femtofarads_inside_each_stage_and_five_between():
    deck = hs.fifo_deck(FB_LOOK, hs.Case(LOCK[0], hs.H7), "stream", hs.codes())
    inner = re.findall(r"^cwire\d+ (\S+) VSS 2e-15$", deck, re.M)
    between = re.findall(r"^cbetween_\w+ (\S+) vss 5e-15$", deck, re.M)
    assert {"foot", "KT", "KF", "sT", "sF", "G", "m1", "eT", "wT"} <= set(inner)
    assert not {"CTRL", "NT", "QT", "VDD", "VSS"} & set(inner)
    assert {"ctrl4", "done4", "nt4", "qt4", "cb4", "nt9", "qt9", "ctrl10", "nt10", "qt10", "ctrl11",
            "snt"} <= set(between)
    assert "rstb" not in between
    assert len(between) == len(set(between))


def test_a_named_load_lands_on_its_nets_only_and_an_unknown_net_fails():
    deck = hs.fifo_deck(FB_LOOK, hs.Case(LOCK[0], hs.parse_load("kt+kf=2f")), "stream", hs.codes())
    assert sorted(re.findall(r"^cwire\d+ (\S+) VSS (\S+)$", deck, re.M)) == [("KF", "2e-15"), ("KT", "2e-15")]
    assert "cbetween" not in deck
    with pytest.raises(FlowError, match="has no inner net 'nokit'"):
        hs.fifo_deck(FB_LOOK, hs.Case(LOCK[0], hs.parse_load("nokit=1f")), "stream", hs.codes())


def test_a_mismatch_sample_takes_the_mismatch_section_and_its_seed():
    deck = hs.fifo_deck(FB_LOOK, hs.Case(LOCK[1], hs.BARE, 7), "stream", hs.codes())
    assert re.search(r"^\.lib \S+ mos_ss_mismatch$", deck, re.M) and ".options seed=7" in deck.splitlines()
    nominal = hs.fifo_deck(FB_LOOK, hs.Case(LOCK[1]), "stream", hs.codes())
    assert not re.search(r"^\.lib \S+ mos_ss_mismatch$", nominal, re.M) and ".options seed" not in nominal


def test_override_replaces_a_named_param_and_refuses_an_unknown_one():
    text = ".param wa=1u wb=2u\nx a b\n"
    assert ".param wa=1u wb=3u" in hs.override(text, {"wb": "3u"}, "t.sp")
    with pytest.raises(FlowError):
        hs.override(text, {"wc": "1u"}, "t.sp")


@pytest.mark.parametrize("cand", hs.CANDIDATES + hs.LEVERS, ids=lambda c: c.name)
def test_every_candidate_deck_assembles(cand):
    deck = hs.fifo_deck(cand, TYP, "stream", hs.codes())
    assert ".include" not in deck.replace(".include " + str(spice.kit_root()), "")
    assert deck.count("hs_stage") >= hs.STAGES + 2


@pytest.mark.parametrize("only, names", [
    ("fb_nodes", ["fb_nodes"]),
    ("fb_look_g,ref", ["ref", "fb_look_g"]),
    ("", [c.name for c in hs.CANDIDATES + hs.LEVERS]),
])
def test_only_selects_exactly_the_named_candidates(only, names):
    assert [c.name for c in hs.select(only)] == names


@pytest.mark.parametrize("only", ["nokit", "fb_nodes,nokit", ","])
def test_only_refuses_a_name_of_no_candidate(only):
    with pytest.raises(FlowError):
        hs.select(only)


@pytest.mark.parametrize("stop, fails", [(0.0, False), (4e-9, False), (20e-9, False), (20.001e-9, True),
                                         (-1e-12, True)])
def test_a_run_stopped_sooner_ends_where_asked_and_a_stop_past_the_run_fails(stop, fails):
    if fails:
        with pytest.raises(FlowError):
            hs.fifo_deck(FB_LOOK, TYP, "stream", hs.codes(), stop)
        return
    deck = hs.fifo_deck(FB_LOOK, TYP, "stream", hs.codes(), stop)
    tran = re.search(r"^\.tran 1p (\S+) 0 ", deck, re.M)
    assert float(tran.group(1)) == pytest.approx((stop or hs.TSTOP["stream"]) + hs.STOP_OFFSET)


def test_a_margin_of_no_known_kind_fails():
    cand = hs.Candidate("nokit", "stage_fb_look.sp", "rtz", "", "s", (), margins=("nokit",))
    with pytest.raises(FlowError, match="unknown margin 'nokit'"):
        hs.margin_windows(cand, {}, [])


def test_unknown_run_kind_and_candidate_fail():
    with pytest.raises(FlowError):
        hs.fifo_deck(FB_LOOK, TYP, "burst", hs.codes())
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


def state_table(text, outputs, inputs):
    """A d_state table as {(state, inputs): next} and {state: outputs}; every row complete, no row twice."""
    step, out = {}, {}
    assert text.startswith("* source of ")
    for line in text.splitlines()[1:]:
        words = line.split()
        assert len(words) == 1 + outputs + inputs + 2 and words[-2] == "->", line
        state, levels = words[0], tuple(int(w.rstrip("s")) for w in words[1:1 + outputs])
        key = (state, tuple(int(w) for w in words[1 + outputs:1 + outputs + inputs]))
        assert key not in step and out.setdefault(state, levels) == levels, line
        step[key] = words[-1]
    return step, out


def walk_rtz(text, limit=200):
    """Stage 1 as a four-phase consumer of the rtz source: from reset (CTRL_1 low, DONE_1 high) it
    precharges (DONE_1 falls), enters evaluate (CTRL_1 rises), evaluates a valid code (DONE_1 rises) and
    captures (CTRL_1 falls), and waits in evaluate for a code that never comes. The source steps on every
    change. Returns the codes evaluated; AssertionError on a break of the four-phase rules."""
    step, out = state_table(text, 2, 2)
    state, ctrl, done = "0", 0, 1
    tokens = []

    def change(c, d):
        nonlocal state, ctrl, done
        ctrl, done = c, d
        assert (state, (c, d)) in step, f"no row for state {state} with CTRL_1 {c}, DONE_1 {d}"
        before = out[state]
        state = step[(state, (c, d))]
        after = out[state]
        assert after != (1, 1), f"state {state}: both rails high"
        assert not (before != (0, 0) and after != before and after != (0, 0)), "a code changed without NULL"
        if before == (0, 0) and after != (0, 0):
            assert ctrl == 0 or done == 0, f"state {state}: a code arrived while stage 1 holds an evaluated one"
        if before != (0, 0) and after == (0, 0):
            assert done == 1, f"state {state}: the code left before stage 1 evaluated it"

    change(0, 1)                # the release
    for _ in range(limit):
        change(0, 0)            # precharged
        change(1, 0)            # evaluate
        if out[state] == (0, 0):
            return tokens
        tokens.append(out[state][0])
        change(1, 1)            # evaluated
        change(0, 1)            # captured
    raise AssertionError(f"the source still sends after {limit} tokens")


def walk_ref(text, count):
    """Stage 1 of the paper's coupling as the ref source's consumer: from reset (DONE_1 low) it evaluates the
    latched code (DONE_1 rises) and precharges (DONE_1 falls), COUNT + 1 times. Returns the codes read at
    each DONE_1 rise; AssertionError where the precharge nodes, NT0 and NF0, do not show the code the latch
    takes next."""
    step, out = state_table(text, 4, 1)
    state = "0"

    def change(d):
        nonlocal state
        assert (state, (d,)) in step, f"no row for state {state} with DONE_1 {d}"
        state = step[(state, (d,))]

    change(0)                   # the release
    tokens = []
    for _ in range(count + 1):
        nt, nf, qt, qf = out[state]
        assert (nt, nf) == (1, 1) and (qt, qf) in ((1, 0), (0, 1)), f"state {state}: {out[state]}"
        tokens.append(qt)
        change(1)
        nt, nf, _, _ = out[state]
        change(0)
        if (nt, nf) != (1, 1):
            assert (nt, nf) in ((0, 1), (1, 0)) and out[state][2] == (1 if nt == 0 else 0), f"state {state}"
    return tokens


@pytest.mark.parametrize("sent", [[1, 0, 0, 1, 1], hs.codes()], ids=["five", "stream"])
def test_the_rtz_source_walked_through_its_handshake_sends_exactly_the_tokens(sent):
    assert walk_rtz(hs.source_states("rtz", sent)) == sent


@pytest.mark.parametrize("sent", [[1, 0, 0, 1, 1], hs.codes()], ids=["five", "stream"])
def test_the_ref_source_walked_through_its_handshake_sends_exactly_the_tokens_then_holds(sent):
    # the source stops after the last token, so a consumer reads it again
    assert walk_ref(hs.source_states("ref", sent), len(sent)) == sent + sent[-1:]


def test_the_walks_refuse_a_table_with_a_row_left_out():
    text = hs.source_states("rtz", [1, 0])
    with pytest.raises(AssertionError, match="no row for state 2"):
        walk_rtz("\n".join(line for line in text.splitlines() if not line.startswith("2 0s 0s 0 1")))
    text = hs.source_states("ref", [1, 0])
    with pytest.raises(AssertionError, match="no row for state 1"):
        walk_ref("\n".join(line for line in text.splitlines() if line != "1 1s 0s 1s 0s 0 -> 2"), 2)


def test_run_folder_files_must_be_plain_names(tmp_path):
    with pytest.raises(FlowError):
        spice.run("* t\n.end\n", tmp_path / "run", files={"../x": ""})


# ---------------------------------------------------------------------------------------------- ngspice runs

def seed_deck(seed):
    corner = LOCK[0]
    return "\n".join(["* mismatch seed", loop.kit_part(corner, seed).rstrip(),
                      loop.corner_part(corner, seed).rstrip(),
                      "vd d 0 1.2", "vg g 0 1.2", "xn1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
                      "xn2 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1", ".op", ".control", "run",
                      "let current=-i(vd)", "print current", ".endc", ".end"])


def test_one_mismatch_seed_repeats_and_two_seeds_differ(tmp_path):
    got = [spice.run(seed_deck(seed), tmp_path / f"run{k}")["current"] for k, seed in enumerate((7, 7, 11))]
    print(f"mismatch: seed 7 {got[0]:.6e} A twice {got[1]:.6e} A, seed 11 {got[2]:.6e} A")
    assert got[0] == got[1] and abs(got[2] - got[0]) > 1e-3 * got[0]


def test_the_switching_point_against_two_operating_points(tmp_path):
    corner = LOCK[0]
    runs = hs.Runs(tmp_path, 2)
    switch = hs.switch_point(runs, FB_LOOK, corner)
    print(f"switch: {switch:.4f} V")
    for k, (offset, side) in enumerate(((-5e-3, 1), (5e-3, -1))):
        deck = hs.inverter_deck(FB_LOOK, corner, [f"vi in 0 {switch + offset:.6f}", ".op", ".control", "run",
                                                  "let diff=v(out)-v(in)", "print diff", ".endc"])
        diff = spice.run(deck, tmp_path / f"op{k}")["diff"]
        assert diff * side > 0
    assert 0.4 * corner.vdd < switch < 0.6 * corner.vdd


def test_own_loop_at_tt_bare_and_wired(tmp_path):
    runs = hs.Runs(tmp_path, 2)
    corner = LOCK[0]
    bare = hs.own_loop(runs, corner)
    wired = hs.own_loop(runs, corner, hs.OWN_LOOP_WIRED, "_wired")
    print(f"own loop at tt: {bare['period'] * 1e12:.1f} ps bare, {wired['period'] * 1e12:.1f} ps wired")
    assert bare["period"] == pytest.approx(320.2e-12, abs=1e-12)
    assert wired["period"] == pytest.approx(393.8e-12, abs=1e-12)
    assert not math.isnan(bare["periods"][0])


# ---------------------------------------------------------------------------------------------- second study

PS0, LA_CTRL, LP31, FB_COMPLETE = (hs.candidate(n) for n in ("ps0", "la_ctrl", "lp31", "fb_complete"))


def ramp_waves(points, names_levels):
    """Waves on the times POINTS (ps): each NAME follows its (time in ps, volts) corners, held after the last."""
    t = [x * PS for x in points]
    waves = {"time": t}
    for name, corners in names_levels.items():
        corners = corners + [(points[-1], corners[-1][1])] if corners[-1][0] < points[-1] else corners
        waves[name] = [hs.value_at([c[0] * PS for c in corners], [c[1] for c in corners], x) for x in t]
    return waves


@pytest.mark.parametrize("first", ["t", "f"])
def test_a_rail_s_own_window_opens_on_its_own_inverter_in_time_order(first):
    other = "f" if first == "t" else "t"
    ev = ev_of(**{f"xs1.k{first}": [(100, "r"), (400, "f")], f"xs1.k{other}": [(700, "r"), (900, "f")],
                  "ctrl1": [(300, "f")]})
    failures = []
    got = hs.capture_windows(hs.LATCHES["c"], {}, ev, 1, VDD, failures)
    assert got == [(100 * PS, first, 100 * PS), (700 * PS, other, 700 * PS)] and failures == []


def complete_waves(st_low):
    """Stage 1 of fb_complete: KT rises at 100 ps and falls at 400 ps; sT falls from 150 ps to ST_LOW at
    250 ps and stays; QT rises to vdd by 300 ps once sT is low."""
    points = list(range(0, 1001, 5))
    qt = [(0, 0.0), (200, 0.0), (300, VDD)] if st_low < 0.6 else [(0, 0.0)]
    return ramp_waves(points, {"xs1.kt": [(0, 0.0), (90, 0.0), (110, VDD), (390, VDD), (410, 0.0)],
                               "xs1.kf": [(0, 0.0)], "xs1.st": [(0, VDD), (150, VDD), (250, st_low)],
                               "xs1.sf": [(0, VDD)], "qt1": qt, "qf1": [(0, 0.0)],
                               "nt1": [(0, VDD)], "nf1": [(0, VDD)], "ctrl1": [(0, VDD)]})


def test_a_completed_capture_margin_runs_from_the_store_to_the_inverter_s_fall():
    waves = complete_waves(0.0)
    ev = hs.events(waves, VDD / 2, 0.0)
    values, failures = hs.stage_captures(FB_COMPLETE, waves, ev, 1, VDD, 0.6)
    assert failures == []
    # sT passes 0.6 V at 200 ps (halfway down from 1.2 V to 0), KT crosses vdd/2 at 400 ps
    assert values == [(pytest.approx(200 * PS, abs=0.01 * PS), "capture xs1.st at 100.0 ps")]


def test_a_completed_capture_whose_node_stops_short_of_the_switching_point_fails_h8():
    waves = complete_waves(0.61)
    ev = hs.events(waves, VDD / 2, 0.0)
    values, failures = hs.stage_captures(FB_COMPLETE, waves, ev, 1, VDD, 0.6)
    assert values == [(float("-inf"), "capture xs1.st at 100.0 ps: never stored")]
    assert len(failures) == 1 and "not past the switching point 0.600 V" in failures[0]


def test_a_stage_without_a_latch_has_no_capture_window():
    waves = complete_waves(0.0)
    assert hs.stage_captures(PS0, waves, hs.events(waves, VDD / 2, 0.0), 1, VDD, 0.6) == ([], [])
    assert "capture" not in PS0.margins and "capture" in FB_COMPLETE.margins


@pytest.mark.parametrize("late", [False, True])
def test_the_producer_s_rail_returns_to_null_before_its_consumer_evaluates_again(late):
    # stage 2 evaluates at 100 ps; latch 1's rail falls at 200 ps; CTRL_2 rises again at 300 ps, or at
    # 199 ps, 1 ps too soon
    rise = 199 if late else 300
    ev = ev_of(nt2=[(100, "f")], qt1=[(200, "f")], ctrl2=[(150, "f"), (rise, "r")])
    windows = hs.margin_windows(PS0, ev, [])
    got = [(b, c, value) for name, b, c, value, _ in windows if name == "null_before_eval"]
    assert got == [(1, 2, pytest.approx((rise - 200) * PS))]
    found = hs.margins(PS0, ev, [])
    assert bool(hs.margin_failures(found)) == late


@pytest.mark.parametrize("late", [False, True])
def test_the_producer_s_ctrl_falls_before_its_consumer_s(late):
    fall = 139 if late else 160
    ev = ev_of(nf3=[(100, "f")], ctrl2=[(140, "f")], ctrl3=[(fall, "f")], qf2=[(150, "f")])
    found = hs.margins(LA_CTRL, ev, [])
    assert found["precharge_order"][0] == pytest.approx((fall - 140) * PS)
    assert any(f.startswith("margin precharge_order") for f in hs.margin_failures(found)) == late


def test_the_storage_load_names_each_candidate_s_own_storage_nets():
    load = hs.parse_load("storage=1f")
    assert dict(hs.load_for(load, PS0.storage_nets).nodes) == {"kt": 1e-15, "kf": 1e-15}
    assert dict(hs.load_for(load, FB_COMPLETE.storage_nets).nodes) == {n: 1e-15 for n in ("kt", "kf", "st", "sf")}
    assert FB_LOOK.storage_nets == ("kt", "kf", "st", "sf")
    # a larger figure on a named net stays
    both = hs.Load("x", nodes=(("kt", 3e-15), ("storage", 1e-15)))
    assert dict(hs.load_for(both, PS0.storage_nets).nodes) == {"kt": 3e-15, "kf": 1e-15}
    deck = hs.fifo_deck(FB_COMPLETE, hs.Case(LOCK[0], load), "stream", hs.codes())
    assert set(re.findall(r"^cwire\d+ (\S+) VSS 1e-15$", deck, re.M)) == {"KT", "KF", "sT", "sF"}
    with pytest.raises(FlowError, match="has no inner net 'st'"):
        hs.fifo_deck(PS0, hs.Case(LOCK[0], hs.parse_load("st=1f")), "stream", hs.codes())


def test_every_candidate_of_the_second_study_writes_its_deck():
    for cand in (PS0, LA_CTRL, LP31, FB_COMPLETE, hs.candidate("fb_set_inv")):
        for run in hs.RUN_KINDS:
            deck = hs.fifo_deck(cand, TYP, run, hs.codes())
            assert ".subckt hs_stage " in deck
        assert cand.capacity == (hs.STAGES // 2 if cand.storage == "none" else hs.STAGES if cand is FB_COMPLETE
                                 else hs.STAGES + 1)


def test_a_candidate_s_stretch_lengthens_its_runs():
    assert hs.run_length("stream", TYP, 1.3) == pytest.approx(1.3 * hs.TSTOP["stream"])
    assert LA_CTRL.stretch == 1.3 and PS0.stretch == 1.0
    deck = hs.fifo_deck(LA_CTRL, TYP, "stream", hs.codes())
    assert re.search(rf"^\.tran 1p {1.3 * hs.TSTOP['stream'] + hs.STOP_OFFSET:.6e} ", deck, re.M)


def test_the_screen_runs_the_lock_corners_and_those_where_fb_look_failed():
    named = hs.PASSES["screen"]
    cases = hs.cases_of(hs.corners_of(named["corners"], LOCK), [hs.BARE], named["mismatch"], named["extra"], LOCK)
    bare = [c.corner.name for c in cases if c.load == hs.BARE and not c.seed]
    assert bare == [LOCK[0].name, LOCK[1].name, "tt_1p20V_125C", "sf_1p20V_125C", "fs_1p20V_125C"]
    assert [c.seed for c in cases if c.seed] == [1, 2, 3, 4, 5]
    assert {c.corner.name for c in cases if c.seed} == {"slow_1p08V_125C"}
    assert [c.load.name for c in cases if c.load != hs.BARE] == ["storage=1f", "storage=2f"]


def test_the_forward_latency_runs_from_the_first_token_presented_to_the_first_delivered():
    ev = ev_of(qt0=[(600, "r"), (900, "f")], qf0=[(1500, "r")])
    assert hs.latency(ev, [(2600 * PS, 1), (3100 * PS, 0)]) == pytest.approx(2000 * PS)
    ev = ev_of(qt0=[(1500, "r")], qf0=[(600, "r")])
    assert hs.latency(ev, [(2600 * PS, 0)]) == pytest.approx(2000 * PS)
    with pytest.raises(FlowError, match="no token was presented"):
        hs.latency(ev_of(qt0=[], qf0=[]), [(2600 * PS, 0)])
    with pytest.raises(FlowError, match="no token was delivered"):
        hs.latency(ev, [])
    with pytest.raises(FlowError, match="came before the first token"):
        hs.latency(ev, [(500 * PS, 0)])
