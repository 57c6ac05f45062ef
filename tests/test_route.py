"""absent_clock.route: widths and spaces from the rule table, a table change that moves the drawing, and a
channel that cannot hold its tracks (the project's architecture, section 4, "Routing").

Distances are measured with KLayout's Region checks on the routed rectangles, in integer nm."""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from absent_clock.errors import FlowError
from absent_clock import build, circuit, place, route, rules, stored, template

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tech" / "sg13g2_rules.json"
TABLE = rules.load(RULES)
AREAS = rules.areas(RULES)
TEMPLATE_PATH = REPO / "tech" / "template.toml"
TEMPLATE = template.load(TEMPLATE_PATH)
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
def synthesised():
    # each cell's placement as the synthesiser keeps it: the first that the router takes
    return {cell: build.synthesise(cell, REPO, RULES, TEMPLATE_PATH)[:3] for cell in CELLS}


@pytest.fixture(scope="module")
def placed(synthesised):
    return {cell: (c, pl) for cell, (c, pl, _lay) in synthesised.items()}


@pytest.fixture(scope="module")
def routed(synthesised):
    return {cell: lay for cell, (_c, _pl, lay) in synthesised.items()}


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


def test_a_channel_no_method_can_hold_refuses_with_the_reason(tmp_path, placed):
    # M1_b raised leaves one track; no Metal1 wiring and no Metal2 wiring holds async_c2_1's four nets
    table, areas = table_with(tmp_path, "M1_b", 0.25)
    c, pl = placed["async_c2_1"]
    with pytest.raises(route.RouteError, match=r"^async_c2_1: 4 channel nets do not fit 1 tracks without a "
                                               r"crossing, with Metal2 wires as well$"):
        route.route(pl, c, table, TEMPLATE, areas)


def case(name):
    return build.synthesise(name, REPO, RULES, TEMPLATE_PATH, cells=REPO / "tests" / "cases" / "route")[:3]


def test_the_doubled_stack_routes_with_metal2_where_metal1_alone_cannot():
    c, pl, lay = case("c2_doubled_stack")
    regions, _ = route.topology(pl, list(c.ports))
    with pytest.raises(route.RouteError, match=r"channel nets do not fit 2 tracks without a crossing$"):
        route.assign_tracks(pl, regions, list(c.ports), 2)
    # p1 and n1 join their one row's contacts on Metal2; no pin keeps Metal2 where a Metal1 wire serves it
    assert lay.tracks["p1"] == "metal2 over the PMOS row" and lay.tracks["n1"] == "metal2 over the NMOS row"
    m2 = [r for r in lay.rects if r.layer == "m2"]
    assert m2 and region(lay, ("m2",)).width_check(nm("Mn_a")).is_empty()
    assert spaces(region(lay, ("m2",)), nm("Mn_b")) == []
    cuts = [r for r in lay.rects if r.layer == "via1"]
    tile = nm("V1_a") + 2 * nm("M2_c")
    assert cuts and {(r.x1 - r.x0, r.y1 - r.y0) for r in cuts} == {(tile, tile)}


def test_track_count_of_async_c2_1_against_a_hand_count(routed):
    # hand count from its placement (columns A, B, Q, X): X joins its drains' column at place 12 to its gate
    # at 19, Q its gate at 14 to its drains' column at 21; the spans overlap, so X and Q take two tracks. A
    # (place 4) and B (9) are single poly contacts inside no other span and share X's track.
    tracks = routed["async_c2_1"].tracks
    assert len(set(tracks.values())) == 2
    assert tracks["X"] != tracks["Q"] and tracks["A"] == tracks["B"] == tracks["X"]


def activ(lay, row):
    layer = "ndiff" if row == "n" else "pdiff"
    return sorted((r.x0, r.y0, r.x1, r.y1) for r in lay.rects if r.layer == layer)


def test_a_contact_beside_a_finger_at_the_landing_height_needs_no_jog():
    # Cnt_a + 2 Cnt_c = 300 nm: a 0.30u finger's Activ is one height
    _c, _pl, lay = case("inv_w300nm")
    heights = {y1 - y0 for _x0, y0, _x1, y1 in activ(lay, "n")}
    assert heights == {nm("Cnt_a") + 2 * nm("Cnt_c")}


@pytest.mark.parametrize("name,finger", [("inv_w295nm", 295), ("narrow_inv", 150)])
def test_a_contact_beside_a_narrower_finger_lands_on_widened_activ(name, finger):
    _c, _pl, lay = case(name)
    land = nm("Cnt_a") + 2 * nm("Cnt_c")
    for row in ("n", "p"):
        heights = sorted({y1 - y0 for _x0, y0, _x1, y1 in activ(lay, row)})
        assert heights == [finger, land]
        # the narrow part beside the gate is Gat_d long
        gate = next(r for r in lay.rects if r.layer == ("nmos" if row == "n" else "pmos"))
        narrow = [a for a in activ(lay, row) if a[3] - a[1] == finger]
        assert {min(abs(a[0] - gate.x1), abs(a[2] - gate.x0)) for a in narrow} == {0}
        assert {a[2] - a[0] for a in narrow} == {nm("Gat_d")}


# --- A place for the block router's Via1 on every pin ---------------------------------------------------

def test_a_routing_whose_metal2_covers_a_pin_is_refused_with_the_reason():
    # a stored placement of the doubled stack whose every routing runs X's Metal2 over B's only pad
    c = circuit.read(REPO / "tests" / "cases" / "route" / "c2_doubled_stack.sp")
    pl = stored.read(REPO / "tests" / "cases" / "route" / "c2_doubled_stack_refused.place", c)
    with pytest.raises(route.RouteError, match=r"^c2_doubled_stack: in each of \d+ routings a pin has no place "
                                               r"for a Via1 from above \(first: B\): another net's Metal2 covers it$"):
        route.route(pl, c, TABLE, TEMPLATE, AREAS)


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_of_a_library_cell_has_a_place_for_a_via1(routed, cell):
    lay = routed[cell]
    for pin in ("A", "B", "Q"):
        assert route.pin_access(lay, route.Frame.build(TABLE, TEMPLATE, AREAS).r, pin) is not None, pin


def pad_cell(*rects):
    """A 3 um square cell holding only the given rectangles: (layer, x0, y0, x1, y1, net)."""
    return route.Layout("pads", 3000, 3000, [route.Rect(*q) for q in rects], [], ["A"], {}, None)


PAD = ("m1", 1000, 1000, 1300, 1300, "A")
NM = route.Frame.build(TABLE, TEMPLATE, AREAS).r     # the rule table in nm, as the router reads it


@pytest.mark.parametrize("x0,found", [(1415, (1105, 1145)), (1410, None)], ids=["at Mn.b", "5 nm nearer"])
def test_another_nets_metal2_beside_the_pad_at_the_spacing_and_just_inside_it(x0, found):
    # hand count: the cut's centre keeps 95 + V1.c = 105 nm from the pad's left edge, and the Metal2 landing
    # reaches 95 + M2.c = 100 nm right of it, to 1205; with Mn.b = 210 the other Metal2 may start at 1415.
    # The Metal1 endcap V1.c1 = 50 nm then runs up and down: the centre's least y is 1000 + 95 + 50.
    lay = pad_cell(PAD, ("m2", x0, 0, x0 + 200, 3000, "X"))
    assert route.pin_access(lay, NM, "A") == found


def test_the_pins_own_metal2_over_its_pad_leaves_the_place_open():
    lay = pad_cell(PAD, ("m2", 900, 1050, 2000, 1250, "A"))
    assert route.pin_access(lay, NM, "A") == (1145, 1105)


@pytest.mark.parametrize("blocked,found", [("lower", (1145, 2105)), ("upper", (1145, 1105))])
def test_of_two_pads_the_open_one_is_found_either_way_round(blocked, found):
    upper = ("m1", 1000, 2000, 1300, 2300, "A")
    y = 1000 if blocked == "lower" else 2000
    lay = pad_cell(PAD, upper, ("m2", 900, y, 1400, y + 300, "X"))
    assert route.pin_access(lay, NM, "A") == found


def test_a_landing_off_the_cell_is_no_place():
    lay = pad_cell(("m1", 0, 1000, 200, 1300, "A"))
    assert route.pin_access(lay, NM, "A") is None


def test_a_pin_without_metal1_fails():
    with pytest.raises(FlowError, match=r"^pads: pin A has no Metal1$"):
        route.pin_access(pad_cell(("m2", 0, 0, 500, 500, "A")), NM, "A")
