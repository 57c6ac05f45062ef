"""Characteriser, Liberty writer and Verilog view"""

import math
import re
import shutil
from pathlib import Path

import pytest

from absent_clock import spice
from absent_clock.char import arcs, decks, liberty
from absent_clock.errors import FlowError
from absent_clock.views import verilog

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells" / "cells.toml"
TYP = REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib"
IDX = (0.1, 0.2, 0.3)


# arcs from the statetable

def test_c_element_arcs_and_side_states():
    cell = arcs.read_cell(CELLS, "async_c2_1")
    got = sorted((a.pin, a.edge, a.when) for a in arcs.arcs(cell))
    assert got == [("A", "fall", "!B"), ("A", "rise", "B"), ("B", "fall", "!A"), ("B", "rise", "A")]
    assert sorted(arcs.held_states(cell)) == [((0, 0), 0), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1),
                                              ((1, 1), 1)]


def test_a_statetable_short_of_a_row_fails(tmp_path):
    text = CELLS.read_text().replace("  [1, 1, 1, 1],\n]", "]", 1)
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(FlowError, match=r"statetable has 7 rows, not 8"):
        arcs.read_cell(path, "async_c2_1")


@pytest.mark.parametrize("delays", [{"B=0": 1.0, "B=1": 2.0}, {"B=1": 2.0, "B=0": 1.0}])
def test_the_slowest_side_state_in_either_order(delays):
    assert arcs.slowest(delays, "t") == "B=1"


@pytest.mark.parametrize("delays", [{}, {"B=0": float("nan"), "B=1": 1.0}])
def test_no_or_an_unmeasured_side_state_fails(delays):
    with pytest.raises(FlowError):
        arcs.slowest(delays, "t")


# the Liberty writer refuses a bad table

def rows(n=3, m=3):
    return [[0.01 * (i + j + 1) for j in range(m)] for i in range(n)]


def test_a_good_table_is_written():
    text = "\n".join(liberty.table("cell_rise", "t", IDX, IDX, rows(), "w", ""))
    assert 'index_1 ("0.1, 0.2, 0.3");' in text and '"0.01, 0.02, 0.03", \\' in text


@pytest.mark.parametrize("values", [rows(2, 3), rows(3, 2), [[0.01, 0.02], [0.01, 0.02, 0.03], [0.1, 0.2, 0.3]]])
def test_a_table_with_a_missing_point_fails(values):
    with pytest.raises(FlowError, match="not 3 by 3"):
        liberty.table("cell_rise", "t", IDX, IDX, values, "w", "")


@pytest.mark.parametrize("index", [(0.1, 0.3, 0.2), (0.1, 0.1, 0.3)])
def test_a_non_increasing_index_fails(index):
    with pytest.raises(FlowError, match="does not increase"):
        liberty.table("cell_rise", "t", index, IDX, rows(), "w", "")


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None])
def test_a_nan_fails(bad):
    values = rows()
    values[1][2] = bad
    with pytest.raises(FlowError, match="not a finite number"):
        liberty.table("cell_rise", "t", IDX, IDX, values, "w", "")


def test_the_statetable_of_the_c_element():
    cell = arcs.read_cell(CELLS, "async_c2_1")
    text = "\n".join(liberty.statetable(cell.inputs, cell.table, ""))
    assert re.findall(r"([LH] [LH]) : - : ([LHN])", text) == [("L L", "L"), ("L H", "N"), ("H L", "N"),
                                                             ("H H", "H")]


# the Verilog view against the Liberty entry it names

def lib_value(lib: str, cell: str, pin: str, when: str, kind: str, i: int, j: int) -> float:
    """A table entry read by plain text scanning, apart from the view's own reader."""
    block = lib.split(f"cell ({cell})", 1)[1].split("\n  cell (", 1)[0]
    for group in block.split("timing () {")[1:]:
        if f'related_pin : "{pin}";' in group and f'when : "{when}";' in group and kind in group:
            values = group.split(kind, 1)[1].split("values (", 1)[1].split(");", 1)[0]
            row = [r for r in values.split('"') if r.strip(", \\\n")][i]
            return float(row.split(",")[j])
    raise AssertionError(f"no {kind} of {pin} when {when}")


@pytest.mark.parametrize("cell", ["async_c2_1", "async_c2_2"])
def test_each_specify_delay_is_the_liberty_entry_it_names(cell):
    lib = TYP.read_text()
    view = (REPO / "views" / "verilog" / f"{cell}.v").read_text()
    pairs = re.findall(r"// (cell_rise|cell_fall) of (\w)->Q when (\S+), index_1\[(\d)\] = [\d.]+ ns, "
                       r"index_2\[(\d)\] = [\d.]+ pF\n\s+if \(([^)]*)\) \((\w) => Q\) = \(([\d.e-]+), ", view)
    assert len(pairs) == 4
    for kind, pin, when, i, j, cond, pin2, value in pairs:
        assert pin == pin2 and cond.replace(" && ", "&") == when
        assert float(value) == pytest.approx(lib_value(lib, cell, pin, when, kind, int(i), int(j)), rel=1e-5)


def test_the_view_refuses_a_library_without_the_named_point(tmp_path):
    lib = tmp_path / "a.lib"
    lib.write_text(TYP.read_text().replace("0.0966", "0.0967"))
    with pytest.raises(FlowError, match="no point at slew 0.0966"):
        verilog.module(lib, arcs.read_cell(CELLS, "async_c2_1"))


# leakage against a second simulation; arc energy against C V^2

@pytest.mark.extracted
def test_leakage_against_a_settled_transient(tmp_path):
    """Liberty's leakage for !A&!B&!Q (an operating point) against the supply power a 20 ns transient settles
    to in that state."""
    netlist = REPO / "build" / "extracted" / "async_c2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make extract` first")
    lib = TYP.read_text().split("cell (async_c2_1)", 1)[1]
    liberty_pw = float(re.search(r'value : ([\d.e+-]+);\s*when : "!A&!B&!Q";', lib).group(1))
    deck = "\n".join(decks.header("leakage, second reading", netlist, "tt", 25, 1.2) + [
        "va n_a 0 0", "vb n_b 0 0", "xdut n_a n_b n_q vdd vss async_c2_1",
        ".tran 10p 20n", ".meas tran p_avg avg par('-1.2*i(vvdd)') from=15n to=20n", ".end"])
    settled_pw = spice.run(deck, tmp_path / "run")["p_avg"] * 1e12
    assert settled_pw == pytest.approx(liberty_pw, rel=0.05)


def q_energy(lib: str) -> float:
    """Rise plus fall internal energy of async_c2_1 (A->Q when B, A->Q when !B), smallest slew and load, J."""
    q_pin = lib.split("pin (Q) {", 1)[1]
    energy = 0.0
    for when in ("B", "!B"):
        group = [g for g in q_pin.split("internal_power () {")[1:] if 'related_pin : "A";' in g
                 and f'when : "{when}";' in g][0]
        row = group.split("values (", 1)[1].split('"')[1]
        energy += float(row.split(",")[0]) * 1e-12
    return energy


@pytest.mark.extracted
def test_q_energy_against_cv2_of_the_switched_nodes():
    """Hand estimate: the extraction's wiring on X and Q, the X-Q coupling once more (the nodes move
    oppositely), and on X and Q three times an input pin's capacitance (the inverter's gates on X, the stack's
    drains on X, the inverter's drains on Q, each as wide as one input's 1.12u and 0.74u). Crowbar and
    keeper-fight currents come on top, so the energy lies between 1 and 2 times C V^2."""
    lib = TYP.read_text().split("cell (async_c2_1)", 1)[1].split("\n  cell (", 1)[0]
    path = REPO / "build" / "extracted" / "async_c2_1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make extract` first")
    netlist = path.read_text()
    caps = [(m.group(1), m.group(2), float(m.group(3)))
            for m in re.finditer(r"^Cw\d+ (\S+) (\S+) ([\d.e-]+)", netlist, re.M)]
    wiring = sum(c for a, b, c in caps if {a, b} & {"x", "Q"})
    coupling = sum(c for a, b, c in caps if {a, b} == {"x", "Q"})
    pin = float(re.search(r"pin \(A\) \{[^}]*?capacitance : ([\d.e-]+);", lib).group(1)) * 1e-12
    c_switched = wiring + coupling + 3 * pin
    ratio = q_energy(lib) / (c_switched * 1.2 ** 2)
    assert 1.0 < ratio < 2.0, f"energy {q_energy(lib):.3e} J against C V^2 {c_switched * 1.44:.3e} J"


@pytest.mark.extracted
def test_q_energy_against_a_whole_cycle(tmp_path):
    """Second simulation: one deck takes Q up (A rises with B high) and down (A falls with B low); the
    supply energy over the cycle, less leakage and the load's C V^2, against the Liberty's rise plus fall
    at the same slew and load. Within 10%."""
    lib = TYP.read_text().split("cell (async_c2_1)", 1)[1].split("\n  cell (", 1)[0]
    leak = float(re.search(r"cell_leakage_power : ([\d.e+-]+);", lib).group(1)) * 1e-12
    netlist = REPO / "build" / "extracted" / "async_c2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make extract` first")
    ramp = 0.0186e-9 / 0.6
    deck = "\n".join(decks.header("energy, second reading", netlist, "tt", 25, 1.2) + [
        f"va n_a 0 pwl(0 0 1n 0 {1e-9 + ramp:.4e} 1.2 4n 1.2 {4e-9 + ramp:.4e} 0)",
        "vb n_b 0 pwl(0 0 0.3n 0 0.32n 1.2 3n 1.2 3.02n 0)",
        "xdut n_a n_b n_q vdd vss async_c2_1", "cl n_q 0 1f",
        ".tran 1p 7n 0 1p", ".meas tran q_cycle integ i(vvdd) from=0.9n to=7n", ".end"])
    charge = spice.run(deck, tmp_path / "run")["q_cycle"]
    energy = -charge * 1.2 - leak * 6.1e-9 - 1e-15 * 1.2 ** 2
    assert energy == pytest.approx(q_energy(lib), rel=0.10)
