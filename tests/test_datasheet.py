"""The datasheets, the Liberty reader, and the kit-gate comparison's area."""

from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from absent_clock.char import decks, libread, run
from absent_clock.errors import FlowError
from absent_clock.views import datasheet

REPO = Path(__file__).resolve().parent.parent
TYP = REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib"
KIT_TYP = REPO / "benches" / "kit" / "lib" / "kitgate_typ_1p20V_25C.lib"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def split_value(lib: str, cell: str, pin: str, when: str, kind: str, i: int, j: int) -> float:
    """The test's own reading: the cell's text, the timing or power group with PIN and WHEN, row I, column J."""
    text = lib.split(f"cell ({cell})", 1)[1].split("\n  cell (", 1)[0]
    for group in re.split(r"timing \(\) \{|internal_power \(\) \{", text)[1:]:
        if f'related_pin : "{pin}";' in group and f'when : "{when}";' in group and f"{kind} (" in group:
            values = group.split(f"{kind} (", 1)[1].split("values (", 1)[1].split(");", 1)[0]
            return float(re.findall(r'"([^"]*)"', values)[i].split(",")[j])
    raise AssertionError(f"no {kind} of {pin} when {when}")


@pytest.mark.parametrize("cell", ["async_c2_1", "async_c2_2"])
def test_the_datasheet_shows_the_liberty_entries(cell):
    """Each figure of the committed datasheet's arc table, against the test's own reading of the Liberty."""
    sheet = (REPO / "doc" / "cells" / f"{cell}.md").read_text()
    lib, kit = TYP.read_text(), KIT_TYP.read_text()
    rows = re.findall(r"^\| typ_1p20V_25C \| (\w) -> Q (rise|fall) \| (\S+) \| ([\d.]+) \| ([\d.]+) / ([\d.]+) "
                      r"\| ([\d.]+) / ([\d.]+) \| ([\d.]+) / ([\d.]+) \|$", sheet, re.M)
    assert len(rows) == 8
    for pin, edge, when, load, d, kd, s, ks, e, ke in rows:
        j = next(j for j, x in enumerate(decks.LOADS_PF) if abs(x * 1e3 - float(load)) < 1e-6)
        for shown, source, name, kind in ((d, lib, cell, f"cell_{edge}"), (kd, kit, "kitgate_c2", f"cell_{edge}"),
                                          (s, lib, cell, f"{edge}_transition"),
                                          (ks, kit, "kitgate_c2", f"{edge}_transition"),
                                          (e, lib, cell, f"{edge}_power"), (ke, kit, "kitgate_c2", f"{edge}_power")):
            value = split_value(source, name, pin, when, kind, 1, j) * 1e3      # ns to ps, pJ to fJ
            assert float(shown) == pytest.approx(value, abs=0.051), (pin, edge, kind, load)


def test_a_point_off_the_grid_fails():
    lib = libread.parse(TYP.read_text().replace("0.0966", "0.0967"), "test")
    with pytest.raises(FlowError, match="no point at slew 0.0966"):
        datasheet.figures(lib, "async_c2_1", ["A", "B"], "Q", "test")


def test_a_cell_missing_from_the_library_fails():
    with pytest.raises(FlowError, match="0 cells named async_c2_9"):
        datasheet.figures(libread.read(TYP), "async_c2_9", ["A", "B"], "Q", "test")


def test_an_arc_without_its_energy_fails():
    text = TYP.read_text()
    cut = re.sub(r"internal_power \(\) \{\s*related_pin : \"A\";\s*when : \"B\";.*?\n      \}\n", "", text,
                 count=1, flags=re.S)
    assert cut != text
    with pytest.raises(FlowError, match=r"arc \('A', 'rise', 'B'\) has \['delay', 'slew'\]"):
        datasheet.figures(libread.parse(cut, "test"), "async_c2_1", ["A", "B"], "Q", "test")


def test_the_reader_takes_groups_and_both_kinds_of_attribute():
    top = libread.parse('library (x) { a : 1.5; b (1, pf); cell (c) { area : 2; pin (A) { d : "in"; } } }')
    assert top.kind == "library" and top.args == ["x"]
    assert top.attrs == {"a": "1.5", "b": ["1", "pf"]}
    cell = top.one("cell", "c")
    assert cell.number("area") == 2.0 and cell.one("pin", "A").attrs["d"] == "in"


@pytest.mark.parametrize("text, message", [
    ("library (x) { a : 1; ", "ends inside a group"),
    ("library (x) { a : 1 } }", "where ';' belongs"),
    ("library (x) { a : 1; } extra", "text after the top group"),
    ("library (x) { a = 1; }", "cannot read"),
])
def test_a_garbled_library_fails(text, message):
    with pytest.raises(FlowError, match=message):
        libread.parse(text, "test")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        libread.read(tmp_path / "none.lib")


def test_a_table_short_of_a_point_fails():
    top = libread.parse('t (x) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); }')
    with pytest.raises(FlowError, match="not 2 by 2"):
        top.table()


def test_the_kit_gate_area_against_a_hand_sum(tmp_path):
    """Two sg13g2_nand2_1 (1.92 x 3.78 um) and one sg13g2_o21ai_1 (2.4 x 3.78 um) by the kit's LEF."""
    netlist = tmp_path / "kitgate_c2.spice"
    netlist.write_text((REPO / "benches" / "kit" / "kitgate_c2.sp").read_text())
    assert run.area_from_kit_lef([KIT_LEF], netlist, "kitgate_c2") == pytest.approx(2 * 1.92 * 3.78 + 2.4 * 3.78)
    assert datasheet.figures(libread.read(KIT_TYP), "kitgate_c2", ["A", "B"], "Q", "kit")["area"] == \
        pytest.approx(2 * 1.92 * 3.78 + 2.4 * 3.78)


def test_the_study_circuit_area_takes_each_cell_from_its_lef(tmp_path):
    """sg13g2_inv_1 (1.44 x 3.78 um) by the kit's LEF and async_c2_1 (3.36 x 3.78 um) by the project's."""
    netlist = tmp_path / "c2_1_inv.spice"
    netlist.write_text((REPO / "benches" / "kit" / "c2_1_inv.sp").read_text())
    lefs = [KIT_LEF, REPO / "views" / "lef" / "async_c2_1.lef"]
    assert run.area_from_kit_lef(lefs, netlist, "c2_1_inv") == pytest.approx(1.44 * 3.78 + 3.36 * 3.78)
    with pytest.raises(FlowError, match="instantiates async_c2_1, which none of"):
        run.area_from_kit_lef([KIT_LEF], netlist, "c2_1_inv")


def test_a_kit_gate_without_its_subcircuit_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Q VDD VSS\n.ends\n")
    with pytest.raises(FlowError, match="no .subckt kitgate_c2"):
        run.area_from_kit_lef([KIT_LEF], netlist, "kitgate_c2")


def test_the_recovery_and_removal_shown_are_the_liberty_scalars():
    lib = libread.read(REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib")
    checks = datasheet.figures(lib, "async_c2r_1", ["A", "B", "RESET_B"], "Q", "typ")["checks"]
    text = (REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib").read_text().split("cell (async_c2r_1)")[1]
    for kind in ("recovery_falling", "removal_falling"):
        for related, when in (("A", "B"), ("B", "A")):
            m = re.search(rf'related_pin : "{related}";\s*timing_type : {kind};\s*when : "{when}";.*?values \("([-\d.e]+)"\)',
                          text, re.S)
            assert checks[("RESET_B", kind, related, when)] == float(m.group(1))
    assert checks[("RESET_B", "recovery_falling", "A", "B")] > 0 > checks[("RESET_B", "removal_falling", "A", "B")]


def test_a_repeated_check_is_refused(tmp_path):
    text = (REPO / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib").read_text()
    group = re.search(r'      timing \(\) \{\n        related_pin : "A";\n        timing_type : recovery_falling;.*?\n      \}\n',
                      text, re.S).group(0)
    lib = libread.parse(text.replace(group, group + group, 1), "test")
    with pytest.raises(FlowError, match="two recovery_falling checks of RESET_B against A"):
        datasheet.figures(lib, "async_c2r_1", ["A", "B", "RESET_B"], "Q", "typ")


@pytest.mark.parametrize("body, message", [('values ("1, 2");', "2 values, not one scalar"),
                                           ('values ("x");', "not a scalar table"),
                                           ('index_1 ("1"); values ("1");', "1 values, not one scalar")])
def test_a_scalar_that_is_not_one_number_fails(body, message):
    group = libread.parse(f"rise_constraint (scalar) {{ {body} }}", "test")
    with pytest.raises(FlowError, match=message):
        group.scalar()
