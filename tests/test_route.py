"""absent_clock.route: widths and spaces from the rule table, a table change that moves the drawing, and a
channel that cannot hold its tracks (the project's architecture, section 4, "Routing").

Distances are measured with KLayout's Region checks on the routed rectangles, in integer nm."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from absent_clock import circuit, place, route, rules, template

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tech" / "sg13g2_rules.json"
TABLE = rules.load(RULES)
AREAS = rules.areas(RULES)
TEMPLATE = template.load(REPO / "tech" / "template.toml")
CELLS = ("async_c2_1", "async_c2_2")

# Magic's contact types carry Metal1 over the cut, and pc is poly under it; nmos and pmos are gate poly.
METAL1 = ("m1", "ndc", "pdc", "pc", "psc", "nsc")
GATPOLY = ("poly", "nmos", "pmos", "pc")


def nm(key, table=TABLE):
    return round(table[key] * 1000)


def region(lay, layers):
    reg = kdb.Region()
    for r in lay.rects:
        if r.layer in layers:
            reg.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    reg.merge()
    return reg


def spaces(reg, below):
    """Distances of the space (and notch) pairs closer than `below` nm."""
    return sorted(ep.distance() for ep in reg.space_check(below).each())


def table_with(tmp_path, key, value):
    """A copy of the rule table with one value changed, and its loaded form."""
    doc = json.loads(RULES.read_text(encoding="utf-8"))
    doc["rules"][key]["value"] = value
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(doc, indent=2, sort_keys=True) + "\n", encoding="utf-8")
    return rules.load(path), rules.areas(path)


@pytest.fixture(scope="module")
def placed():
    out = {}
    for cell in CELLS:
        c = circuit.read(REPO / "cells" / f"{cell}.sp")
        out[cell] = (c, place.place(c, TABLE))
    return out


@pytest.fixture(scope="module")
def routed(placed):
    return {cell: route.route(pl, c, TABLE, TEMPLATE, AREAS) for cell, (c, pl) in placed.items()}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("layers,width,space", [(METAL1, "M1_a", "M1_b"), (GATPOLY, "Gat_a", "Gat_b")],
                         ids=["Metal1", "GatPoly"])
def test_widths_and_spaces_keep_the_rule_table(routed, cell, layers, width, space):
    reg = region(routed[cell], layers)
    assert not reg.is_empty()
    assert reg.width_check(nm(width)).is_empty(), f"{cell}: a shape under {width} = {nm(width)} nm"
    assert spaces(reg, nm(space)) == [], f"{cell}: a space under {space} = {nm(space)} nm"


@pytest.mark.parametrize("cell", CELLS)
def test_contact_cuts_are_cnt_a_squares(routed, cell):
    cuts = [r for r in routed[cell].rects if r.layer in ("ndc", "pdc", "pc")]
    assert cuts
    assert {(r.x1 - r.x0, r.y1 - r.y0) for r in cuts} == {(nm("Cnt_a"), nm("Cnt_a"))}


@pytest.mark.parametrize("cell", CELLS)
def test_a_metal1_pair_sits_at_exactly_m1_b(routed, cell):
    # the planted M1-spacing fault (the project's architecture, section 7) needs a pair at the rule itself
    assert nm("M1_b") in spaces(region(routed[cell], METAL1), nm("M1_b") + 1)


@pytest.mark.parametrize("value", [0.175, 0.2])
def test_m1_b_read_from_the_table_moves_the_drawing(tmp_path, placed, routed, value):
    # 0.175 um is the planted fault's table (just under the deck's 0.18 um); 0.2 um is a raised rule
    table, areas = table_with(tmp_path, "M1_b", value)
    c, pl = placed["async_c2_1"]
    lay = route.route(pl, c, table, TEMPLATE, areas)
    assert lay.rects != routed["async_c2_1"].rects
    reg = region(lay, METAL1)
    assert spaces(reg, nm("M1_b", table)) == []
    assert nm("M1_b", table) in spaces(reg, nm("M1_b", table) + 1)


def test_m1_b_raised_past_the_channel_makes_routing_refuse(tmp_path, placed):
    table, areas = table_with(tmp_path, "M1_b", 0.25)
    c, pl = placed["async_c2_1"]
    with pytest.raises(route.RouteError, match=r"^async_c2_1: 4 channel nets do not fit 1 tracks"):
        route.route(pl, c, table, TEMPLATE, areas)


def test_a_channel_that_cannot_hold_the_tracks_raises_route_error():
    c = circuit.read(REPO / "tests" / "cases" / "route" / "c2_doubled_stack.sp")
    pl = place.place(c, TABLE)
    # the placer's least channel density, over every placement, is above the 2 tracks the rows leave
    assert pl.status == "OPTIMAL"
    assert pl.cost["tracks"] > 2
    with pytest.raises(route.RouteError, match=r"^c2_doubled_stack: \d+ channel nets do not fit 2 tracks"):
        route.route(pl, c, TABLE, TEMPLATE, AREAS)


def test_a_contact_beside_a_narrow_finger_only_is_refused_as_a_route_error():
    """A listed miss, not a goal: the router cannot put a contact on a region as narrow as a 0.15u finger
    (signoff/pending, synth:narrow_contact). It must refuse the placement with RouteError, which makes the
    build try the next placement, naming the cell, the net and the height."""
    c = circuit.read(REPO / "tests" / "cases" / "route" / "narrow_inv.sp")
    pl = place.place(c, TABLE)
    with pytest.raises(route.RouteError, match=r"narrow_inv: the [NP]MOS region of net \w+ .* is 150 nm tall "
                                               r"and holds no contact \(needs 300\)"):
        route.route(pl, c, TABLE, TEMPLATE, AREAS)
