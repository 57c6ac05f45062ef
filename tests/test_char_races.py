"""Characteriser: the plan before the runs, recovery and removal"""

import re
from pathlib import Path

import pytest

from absent_clock import loop
from absent_clock.char import arcs, decks, liberty, run
from absent_clock.errors import FlowError
from absent_clock.views import verilog

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells" / "cells.toml"
TYP = REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib"
VDD = 1.2

SET_CELL = """
[case_c2s]
function = "Q = !SET_B|C(A,B)"
drive = 1
ports = { A = "input", B = "input", SET_B = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_c2s.statetable]
columns = ["A", "B", "SET_B", "Q", "Q+"]
rows = [
  [0, 0, 0, 0, 1], [0, 0, 0, 1, 1], [0, 0, 1, 0, 0], [0, 0, 1, 1, 0],
  [0, 1, 0, 0, 1], [0, 1, 0, 1, 1], [0, 1, 1, 0, 0], [0, 1, 1, 1, 1],
  [1, 0, 0, 0, 1], [1, 0, 0, 1, 1], [1, 0, 1, 0, 0], [1, 0, 1, 1, 1],
  [1, 1, 0, 0, 1], [1, 1, 0, 1, 1], [1, 1, 1, 0, 1], [1, 1, 1, 1, 1],
]
"""

BUFFER_CELL = """
[case_buf]
function = "Q = A"
drive = 1
ports = { A = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_buf.statetable]
columns = ["A", "Q", "Q+"]
rows = [[0, 0, 0], [0, 1, 0], [1, 0, 1], [1, 1, 1]]
"""


def table_cell(tmp_path, text, name):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return arcs.read_cell(path, name)


# races read from the statetable

def test_the_reset_c_element_races_its_release_against_each_falling_input():
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    assert arcs.asynchronous(cell) == [("RESET_B", 0, 0)]
    got = [(r.pin, r.related, r.related_edge, r.when, r.start, r.forced, r.released, r.held) for r in arcs.races(cell)]
    assert got == [("RESET_B", "A", "fall", "B", (1, 1, 0), 0, 1, 0), ("RESET_B", "B", "fall", "A", (1, 1, 0), 0, 1, 0)]
    assert {r.release_edge for r in arcs.races(cell)} == {"rise"}


@pytest.mark.parametrize("name", ["async_c2_1", "async_c2_2", "async_c2n_1"])
def test_a_cell_without_a_reset_has_no_race(name):
    cell = arcs.read_cell(CELLS, name)
    assert arcs.asynchronous(cell) == [] and arcs.races(cell) == []


def test_a_set_c_element_races_on_the_rising_inputs(tmp_path):
    cell = table_cell(tmp_path, SET_CELL, "case_c2s")
    assert arcs.asynchronous(cell) == [("SET_B", 0, 1)]
    got = [(r.related, r.related_edge, r.when, r.released, r.held) for r in arcs.races(cell)]
    assert got == [("A", "rise", "!B", 0, 1), ("B", "rise", "!A", 0, 1)]


# the plan refuses before any run

def test_a_cell_whose_input_cannot_toggle_alone_is_refused_in_the_plan(tmp_path):
    cell = table_cell(tmp_path, BUFFER_CELL, "case_buf")
    with pytest.raises(FlowError, match="no held state in which A toggles"):
        run.plan(cell, tmp_path / "case_buf.spice", 1.0)


def test_the_command_refuses_such_a_cell_before_a_run(tmp_path):
    (tmp_path / "cells.toml").write_text(BUFFER_CELL)
    (tmp_path / "case_buf.spice").write_text(".subckt case_buf A Q VDD VSS\n.ends\n")
    (tmp_path / "case_buf.lef").write_text("MACRO case_buf\n  SIZE 1.0 BY 3.78 ;\nEND case_buf\n")
    build = tmp_path / "runs"
    with pytest.raises(FlowError, match="no held state in which A toggles"):
        run.main(["case_buf", "--cells-toml", str(tmp_path / "cells.toml"), "--extracted", str(tmp_path),
                  "--lef", str(tmp_path), "--out", str(tmp_path / "lib"), "--build", str(build)])
    assert list(build.iterdir()) == []


def test_the_plan_refuses_a_netlist_whose_ports_the_table_lacks(tmp_path):
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    netlist = tmp_path / "async_c2r_1.spice"
    netlist.write_text(".subckt async_c2r_1 A B RESET_B SET_B Q VDD VSS\n.ends\n")
    with pytest.raises(FlowError, match="has port SET_B"):
        run.plan(cell, netlist, 1.0)


# the two orders' judgement, just either side of each limit

RACE = arcs.races(arcs.read_cell(CELLS, "async_c2r_1"))[0]
REFERENCE = 100e-12


@pytest.mark.parametrize("t_away, q_end, holds", [
    (1.0999 * REFERENCE, VDD, True), (1.1001 * REFERENCE, VDD, False),
    (REFERENCE, 0.9001 * VDD, True), (REFERENCE, 0.8999 * VDD, False)])
def test_recovery_holds_up_to_a_tenth_of_push_out(t_away, q_end, holds):
    figures = {"t_away": t_away, "q_end": q_end, "q_max": VDD, "q_min": 0.0}
    assert run.works("recovery", RACE, figures, REFERENCE, VDD, "test") is holds


@pytest.mark.parametrize("q_max, q_end, holds", [
    (0.0999 * VDD, 0.0, True), (0.1001 * VDD, 0.0, False), (0.05 * VDD, 0.0999 * VDD, True),
    (0.05 * VDD, 0.1001 * VDD, False)])
def test_removal_holds_up_to_a_tenth_of_vdd_of_glitch(q_max, q_end, holds):
    figures = {"t_away": 1e-9, "q_end": q_end, "q_max": q_max, "q_min": 0.0}
    assert run.works("removal", RACE, figures, REFERENCE, VDD, "test") is holds


def test_a_missing_figure_fails_the_judgement():
    with pytest.raises(FlowError, match="no figure t_away"):
        run.works("recovery", RACE, {"q_end": VDD}, REFERENCE, VDD, "test")


# the bisection, on a stand-in for ngspice whose output settles at a known gap

class FakePool:
    """Answers each race deck as a cell whose order holds from BOUNDARY (s) on."""

    def __init__(self, boundary):
        self.boundary, self.gaps = boundary, []

    def run(self, tag, deck, transients):
        title = deck.splitlines()[0]
        m = re.search(r"gap (none|(-?[\d.]+) ps)", title)
        gap = None if m.group(1) == "none" else float(m.group(2)) * 1e-12
        self.gaps.append(gap)
        if "recovery" in title:
            late = gap is not None and gap < self.boundary
            return {"t_away": REFERENCE * (1.5 if late else 1.0), "q_end": VDD, "q_max": VDD, "q_min": 0.0}
        glitch = 0.5 * VDD if gap < self.boundary else 0.0
        return {"t_away": 1e-9, "q_end": 0.0, "q_max": glitch, "q_min": 0.0}


CORNER = loop.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
STEP = (run.GAP_HI - run.GAP_LO) / 2 ** run.BISECTION_STEPS


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "async_c2r_1.spice"
    path.write_text(".subckt async_c2r_1 A B RESET_B Q VDD VSS\n.ends\n")
    return path


@pytest.mark.parametrize("kind, boundary", [("recovery", 83e-12), ("removal", -61e-12)])
def test_the_bisection_finds_the_boundary_within_a_step(netlist, kind, boundary):
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    pool = FakePool(boundary)
    found = run.constraint(pool, cell, RACE, kind, netlist, CORNER) * 1e-9
    assert boundary <= found <= boundary + STEP
    assert len(pool.gaps) == (3 if kind == "recovery" else 2) + run.BISECTION_STEPS


@pytest.mark.parametrize("boundary, message", [(1.0e-9, "does not hold even"), (-0.5e-9, "holds at -300 ps already")])
def test_a_race_undecided_in_the_range_fails(netlist, boundary, message):
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    with pytest.raises(FlowError, match=message):
        run.constraint(FakePool(boundary), cell, RACE, "recovery", netlist, CORNER)


# the deck and the Liberty group

def test_the_race_deck_puts_the_edges_gap_apart(netlist):
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    deck = decks.race_deck(cell, RACE, "recovery", 80e-12, netlist, "tt", 25, VDD)
    ramp = decks.RACE_SLEW_NS * 1e-9 / decks.SLEW_SPAN
    centre = {}
    for pin in ("reset_b", "a"):
        m = re.search(rf"^v{pin} n_{pin} 0 pwl\(0 \S+ (\S+) \S+ (\S+) \S+\)$", deck, re.M)
        start, end = float(m.group(1)), float(m.group(2))
        assert end - start == pytest.approx(ramp)
        centre[pin] = (start + end) / 2
    assert centre["a"] - centre["reset_b"] == pytest.approx(80e-12)
    assert re.search(r"^vb n_b 0 1\.2$", deck, re.M)


def test_the_race_deck_refuses_an_edge_before_the_reset_settles(netlist):
    cell = arcs.read_cell(CELLS, "async_c2r_1")
    with pytest.raises(FlowError, match="before the reset has settled"):
        decks.race_deck(cell, RACE, "removal", -0.7e-9, netlist, "tt", 25, VDD)
    with pytest.raises(FlowError, match="one of recovery, removal"):
        decks.race_deck(cell, RACE, "setup", 0.0, netlist, "tt", 25, VDD)


def test_a_constraint_group_names_the_data_edge_and_the_release_edge():
    c = {"pin": "RESET_B", "related": "A", "kind": "recovery", "edge": "rise", "related_edge": "fall",
         "when": "B", "value": 0.1125}
    text = "\n".join(liberty.constraint_group(c, "test", ""))
    assert 'related_pin : "A";' in text and "timing_type : recovery_falling;" in text
    assert re.search(r'rise_constraint \(scalar\) \{\s*values \("0.1125"\);', text)
    with pytest.raises(FlowError, match="is no constraint"):
        liberty.constraint_group(c | {"kind": "setup"}, "test", "")


# the Verilog view of a cell with a reset

def test_one_specify_path_a_condition_with_its_rise_and_its_fall():
    view = verilog.module(TYP, arcs.read_cell(CELLS, "async_c2r_1"))
    paths = re.findall(r"^\s+if \(([^)]*)\) \((\w+) => Q\) = \(([\d.e-]+), ([\d.e-]+)\);$", view, re.M)
    keys = [(cond, pin) for cond, pin, _r, _f in paths]
    assert len(keys) == len(set(keys)) == 7
    rise, fall = next((float(r), float(f)) for cond, pin, r, f in paths if (cond, pin) == ("A && B", "RESET_B"))
    assert rise != fall


def test_a_repeated_arc_is_refused(tmp_path):
    text = TYP.read_text()
    cell = re.search(r"^  cell \(async_c2_1\) \{\n.*?^  \}\n", text, re.M | re.S).group(0)
    timing = re.search(r"      timing \(\) \{\n.*?\n      \}\n", cell, re.S).group(0)
    lib = tmp_path / "a.lib"
    lib.write_text(text.replace(timing, timing + timing, 1))
    with pytest.raises(FlowError, match="two cell_"):
        verilog.module(lib, arcs.read_cell(CELLS, "async_c2_1"))


def test_the_reset_forces_the_model_from_unknown_inputs():
    rows = verilog.udp(arcs.read_cell(CELLS, "async_c2r_1"))
    assert "    x x 0 : ? : 0;" in rows
    assert "    0 1 x : 0 : 0;" in rows and "    0 1 x : 1 : 1;" not in rows
    assert "    x x 1 : ? : 0;" not in rows


def test_the_c_element_model_keeps_a_state_through_one_unknown_input():
    rows = [row for row in verilog.udp(arcs.read_cell(CELLS, "async_c2_1")) if "x" in row.split(":")[0]]
    assert sorted(rows) == sorted(["    0 x : 0 : 0;", "    1 x : 1 : 1;", "    x 0 : 0 : 0;", "    x 1 : 1 : 1;"])


# arcs of an inverted input, and the held states' leakage

def test_the_inverted_input_has_negative_unate_arcs():
    cell = arcs.read_cell(CELLS, "async_c2n_1")
    got = sorted((a.pin, a.edge, a.when, a.in_edge) for a in arcs.arcs(cell))
    assert got == [("A", "fall", "B_N", "fall"), ("A", "rise", "!B_N", "rise"),
                   ("B_N", "fall", "!A", "rise"), ("B_N", "rise", "A", "fall")]


@pytest.mark.parametrize("i_hold, holds", [(9.99e-9, True), (-9.99e-9, True), (10.01e-9, False), (-10.01e-9, False)])
def test_a_held_state_whose_holder_carries_past_ten_nanoamperes_fails(i_hold, holds):
    figures = {"p_leak": 2e-10, "i_hold": i_hold}
    if holds:
        assert run.held_leakage(figures, "test") == 2e-10
    else:
        with pytest.raises(FlowError, match="does not hold the state"):
            run.held_leakage(figures, "test")


def test_a_leakage_run_without_its_holder_current_fails():
    with pytest.raises(FlowError, match="no figure i_hold"):
        run.held_leakage({"p_leak": 2e-10}, "test")


ODD_RESET = """
[case_odd]
function = "a reset whose release after a data edge leaves the output high"
drive = 1
ports = { D = "input", R = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_odd.statetable]
columns = ["D", "R", "Q", "Q+"]
rows = [[0, 0, 0, 0], [0, 0, 1, 0], [0, 1, 0, 1], [0, 1, 1, 1],
        [1, 0, 0, 0], [1, 0, 1, 0], [1, 1, 0, 1], [1, 1, 1, 0]]
"""


def test_a_race_that_ends_off_the_forced_level_is_refused_in_the_plan(tmp_path):
    cell = table_cell(tmp_path, ODD_RESET, "case_odd")
    assert [(r.related, r.released, r.held) for r in arcs.races(cell)] == [("D", 0, 1)]
    with pytest.raises(FlowError, match="does not end at the level the reset forced"):
        run.plan(cell, tmp_path / "case_odd.spice", 1.0)
