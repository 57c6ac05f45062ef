"""Stored placements: written, read back, and refused when the circuit has changed since."""

import shutil
from pathlib import Path

import pytest

from absent_clock import build, circuit, pathfinder, route, stored
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
RULES = REPO / "tech" / "sg13g2_rules.json"
TEMPLATE = REPO / "tech" / "template.toml"


def copy_cell(tmp_path, cell="async_c2_1", edit=None, place_edit=None):
    """A copy of a library cell's circuit and stored placement in tmp_path, each optionally edited."""
    sp = (CELLS / f"{cell}.sp").read_text()
    place = (CELLS / f"{cell}.place").read_text()
    if edit:
        assert edit[0] in sp
        sp = sp.replace(*edit)
    if place_edit:
        assert place_edit[0] in place
        place = place.replace(*place_edit)
    (tmp_path / f"{cell}.sp").write_text(sp)
    (tmp_path / f"{cell}.place").write_text(place)
    return circuit.read(tmp_path / f"{cell}.sp"), tmp_path / f"{cell}.place"


def test_the_stored_placement_reads_back_as_written(tmp_path):
    circ, path = copy_cell(tmp_path)
    pl = stored.read(path, circ)
    again = tmp_path / "again.place"
    stored.write(pl, again, "python3 -m absent_clock.build async_c2_1 --store")
    assert again.read_text() == path.read_text()
    assert [(c.p.name, c.p_flip, c.n.name, c.n_flip) for c in pl.columns] == [
        ("XMP1", False, "XMN1", False), ("XMP2", False, "XMN2", False), ("XMP4", True, "XMN4", True),
        ("XMP3", False, "XMN3", False)]
    assert pl.status == "STORED" and pl.breaks == {"p": 0, "n": 0}   # p1, X and the supply shared in turn


def test_a_column_with_its_nets_reversed_reads_as_flipped(tmp_path):
    circ, path = copy_cell(tmp_path, place_edit=('p = "XMP1", p_nets = ["VDD", "A", "p1"]',
                                                 'p = "XMP1", p_nets = ["p1", "A", "VDD"]'))
    assert stored.read(path, circ).columns[0].p_flip is True


@pytest.mark.parametrize("edit,place_edit,reason", [
    (("XMP2 X B p1", "XMP2 X A p1"), None, r"column 2: XMP2's gate is A in the circuit, B here$"),
    (("XMP2 X B p1", "XMP2 Y B p1"), None, r"column 2: XMP2 joins p1 and Y in the circuit, p1 and X here$"),
    (("XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper\n", ""), None,
     r"column 3: the circuit has no finger XMN4$"),
    (("XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper\n",
      "XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper\n"
      "XMN5 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.78u ng=1 $ role=keeper\n"), None,
     r"the circuit's XMN5 in no column$"),
    (("ng=1 $ role=inverter\nXMN3", "ng=2 $ role=inverter\nXMN3"), None, r"the circuit has no finger XMP3$"),
    (None, ('n = "XMN4"', 'n = "XMN3"'), r"column 3: XMN3's gate is X in the circuit, Q here$"),
    (None, ('n = "XMN2", n_nets = ["n1", "B", "X"]', 'n = "XMN1", n_nets = ["VSS", "A", "n1"]'),
     r"column 2: XMN1 is in two columns$"),
    (None, ('cell = "async_c2_1"', 'cell = "async_c2_2"'), r"stored for cell 'async_c2_2', not async_c2_1$"),
    (None, ("columns = [", "columns = [[["), r"cannot parse"),
    (None, ('p = "XMP1"', 'p = "XMN1"'), r"column 1: XMN1 is not a PMOS finger$"),
    (None, ('p_nets = ["VDD", "A", "p1"]', 'p_nets = ["VDD", "A"]'),
     r"column 1: p_nets must list the left, gate and right nets$"),
], ids=["gate", "drain", "device gone", "device added", "fingers", "swapped finger", "twice", "cell",
        "garbled", "kind", "nets short"])
def test_a_placement_that_no_longer_matches_its_circuit_fails_with_the_reason(tmp_path, edit, place_edit, reason):
    circ, path = copy_cell(tmp_path, edit=edit, place_edit=place_edit)
    with pytest.raises(FlowError, match=reason):
        stored.read(path, circ)


def test_a_column_of_two_gates_fails(tmp_path):
    place = ('cell = "async_c2_1"\ncolumns = [\n'
             '  { p = "XMP1", p_nets = ["VDD", "A", "p1"], n = "XMN2", n_nets = ["n1", "B", "X"] },\n]\n')
    (tmp_path / "async_c2_1.place").write_text(place)
    circ = circuit.read(CELLS / "async_c2_1.sp")
    with pytest.raises(FlowError, match=r"column 1: XMP1 and XMN2 have different gates$"):
        stored.read(tmp_path / "async_c2_1.place", circ)


def test_a_missing_store_fails(tmp_path):
    with pytest.raises(FlowError, match=r"no stored placement$"):
        stored.read(tmp_path / "none.place", circuit.read(CELLS / "async_c2_1.sp"))


def test_a_rebuild_from_the_stored_placement_equals_the_committed_lef(tmp_path):
    assert build.main(["async_c2_1", "--root", str(REPO), "--build", str(tmp_path)]) == 0
    assert (tmp_path / "lef" / "async_c2_1.lef").read_bytes() == (REPO / "views" / "lef" / "async_c2_1.lef").read_bytes()


def test_a_stored_placement_the_router_refuses_stops_the_build(tmp_path, monkeypatch):
    # with no widening and two rounds the router cannot wire case_dcvsl_or2's stored placement
    monkeypatch.setattr(route, "WIDEN_TRIES", 0)
    monkeypatch.setattr(pathfinder.Grid.route, "__defaults__", (2, pathfinder.PATIENCE))
    cases = REPO / "tests" / "cases"
    for name in ("case_dcvsl_or2.sp", "cells.toml"):
        shutil.copy(cases / "synth" / name, tmp_path / name)
    shutil.copy(cases / "route" / "case_dcvsl_or2.place", tmp_path / "case_dcvsl_or2.place")
    with pytest.raises(FlowError, match=r"case_dcvsl_or2\.place: the router refuses the stored placement: "
                                        r"case_dcvsl_or2: after 0 widenings nets .* still conflict"):
        build.synthesise("case_dcvsl_or2", REPO, RULES, TEMPLATE, cells=tmp_path)


def test_tries_below_one_is_refused(capsys):
    with pytest.raises(SystemExit):
        build.main(["async_c2_1", "--root", str(REPO), "--tries", "0"])
    assert "--tries 0: at least one placement" in capsys.readouterr().err


def test_the_last_of_too_few_tries_names_the_count(monkeypatch):
    # the router as above refuses case_dcvsl_or2's first placement, and one try is all
    monkeypatch.setattr(route, "WIDEN_TRIES", 0)
    monkeypatch.setattr(pathfinder.Grid.route, "__defaults__", (2, pathfinder.PATIENCE))
    with pytest.raises(FlowError, match=r"case_dcvsl_or2: none of 1 placements routes$"):
        build.synthesise("case_dcvsl_or2", REPO, RULES, TEMPLATE, cells=REPO / "tests" / "cases" / "synth",
                         placement="fresh", tries=1)
