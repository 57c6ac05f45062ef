"""In-cell routing"""

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from absent_clock import build, circuit, pathfinder, route, rules, stored, template
from absent_clock.errors import FlowError
from absent_clock.pathfinder import Shape

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tech" / "sg13g2_rules.json"
TABLE = rules.load(RULES)
AREAS = rules.areas(RULES)
TEMPLATE_PATH = REPO / "tech" / "template.toml"
TEMPLATE = template.load(TEMPLATE_PATH)
CELLS = ("async_c2_1", "async_c2_2", "async_c2n_1")
FRAME = route.Frame.build(TABLE, TEMPLATE, AREAS)
NM = FRAME.r     # the rule table in nm, as the router reads it

# Magic's contact types carry Metal1 over the cut, and pc is poly under it; nmos and pmos are gate poly.
METAL1 = ("m1", "ndc", "pdc", "pc", "psc", "nsc")
GATPOLY = ("poly", "nmos", "pmos", "pc")


def nm(key, table=TABLE):
    return round(table[key] * 1000)


def region(lay, layers, net=None):
    reg = kdb.Region()
    for r in lay.rects:
        if r.layer in layers and (net is None or r.net == net):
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


def stored_cell(name):
    c = circuit.read(REPO / "cells" / f"{name}.sp")
    return c, stored.read(REPO / "cells" / f"{name}.place", c, FRAME.finger_limits)


@pytest.fixture(scope="module")
def placed():
    return {name: stored_cell(name) for name in CELLS}


@pytest.fixture(scope="module")
def routed(placed):
    return {name: route.route(pl, c, TABLE, TEMPLATE, AREAS) for name, (c, pl) in placed.items()}


def grid(name, extra=None):
    """A library cell's columns, devices and routing graph, as the router builds them."""
    c, pl = stored_cell(name)
    regions = route.regions_of(pl, list(c.ports), FRAME)
    geo, dev, net = route.grid_of(pl, regions, FRAME, list(c.ports), extra or {})
    return pl, regions, geo, dev, net


# --- Rows and columns against hand counts -----------------------------------------------------------------

def test_rows_stand_on_both_rows_contacts():
    # NMOS Activ from n_base = max(ptap 150 + Act.b 210, pSD band 180 + pSD.j 300) = 480; its first cut's centre
    # 480 + Cnt.c 70 + 80 = 630, then every M1.a + M1.b = 340 up to the NMOS band's top 1440. PMOS Activ up to
    # p_top = min(ntap 3630 - 210, pSD band 3600 - pSD.i 300) = 3300; its top cut at 3150, then down by 340
    # while above 1310.
    assert FRAME.n_bottom == 480 and FRAME.p_top == 3300 and FRAME.pitch == 340
    assert FRAME.rows == [630, 970, 1310, 1450, 1790, 2130, 2470, 2810, 3150]
    assert FRAME.finger_limits == {"n": 960, "p": 1240}


def test_a_contact_stands_its_rule_distance_from_each_gate():
    # async_c2_1: VDD | A | p1 | B | X | Q (keeper, l = 0.78 um) | VDD | X | Q. A contact's centre keeps
    # l / 2 + Cnt.f + Cnt.a / 2 = 65 + 110 + 80 = 255 nm from a 0.13 um gate; p1 and n1 take no contact, so
    # A and B stand l + Gat.b = 310 nm apart. X's contact beside the keeper's 0.15 um finger lands on Activ
    # widened to the NMOS stack's 0.74 um, which steps back Gat.d + Cnt.c = 140 nm from the keeper's gate.
    _pl, _regions, geo, _dev, _net = grid("async_c2_1")
    assert geo.slot[0, "R"] == FRAME.edge + nm("Cnt_c") + 80 == 260
    assert geo.cx[0] - geo.slot[0, "R"] == 255
    assert geo.cx[1] - geo.cx[0] == 310
    assert geo.slot[2, "M"] - geo.cx[1] == 255
    assert geo.cx[2] - geo.slot[2, "M"] == 390 + 140 + 80


@pytest.mark.parametrize("side", [-1, 1])
def test_a_poly_contact_beside_a_near_gate_jogs_away_from_it(side):
    # A and B of async_c2_1 stand 310 nm apart: a centred pad (300 nm of poly) comes 310 - 65 - 150 = 95 nm
    # from the other gate, under Gat.b. So A's pads jog left and B's right, far enough for Gat.b.
    _pl, _regions, geo, _dev, net = grid("async_c2_1")
    g = net.grid
    column = 0 if side == -1 else 1
    usable = [k for k in net.sites[column] if g.usable(k, "A" if column == 0 else "B")]
    assert usable
    jogs = {k[3] for k in usable if k[2] == 4}
    assert 0 not in jogs
    assert all(d * side > 0 for d in jogs)
    assert min(abs(d) for d in jogs) >= 150 + nm("Gat_b") - (310 - 65)


# --- Conflicts: TR1 ---------------------------------------------------------------------------------------

def test_a_gate_node_and_the_contact_beside_it_deny_each_other():
    # the gate's node and the contact slot's node stand 255 nm apart, two 160 nm wires 95 nm apart (M1.b 180);
    # two slots 510 nm apart leave 350 nm
    _pl, _regions, geo, _dev, net = grid("async_c2r_1")
    g = net.grid
    xs = net.xs
    i_slot = xs.index(geo.slot[0, "R"])
    i_gate = xs.index(geo.cx[0])
    k = 4
    assert ("m1", i_gate, k) in g.conflicts[("m1", i_slot, k)]
    assert ("m1", i_slot, k + 1) not in g.conflicts[("m1", i_slot, k)]
    far = [i for i, x in enumerate(xs) if x - xs[i_slot] >= 2 * 255]
    assert ("m1", far[0], k) not in g.conflicts[("m1", i_slot, k)]


def test_a_node_within_m1_e_of_a_rail_is_given_to_no_net(tmp_path):
    # with M1.e raised to 0.40 um the lowest row (630, its wire from 550) stands 330 nm from the VSS rail
    table, areas = table_with(tmp_path, "M1_e", 0.40)
    fr = route.Frame.build(table, TEMPLATE, areas)
    with pytest.raises(FlowError, match=r"within M1\.e of a rail"):
        fr.rows


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("layers,width,space", [(METAL1, "M1_a", "M1_b"), (GATPOLY, "Gat_a", "Gat_b")],
                         ids=["Metal1", "GatPoly"])
def test_widths_and_spaces_keep_the_rule_table(routed, cell, layers, width, space):
    reg = region(routed[cell], layers)
    assert not reg.is_empty()
    assert reg.width_check(nm(width)).is_empty(), f"{cell}: a shape under {width} = {nm(width)} nm"
    assert spaces(reg, nm(space)) == [], f"{cell}: a space under {space} = {nm(space)} nm"


@pytest.mark.parametrize("cell", CELLS)
def test_every_metal1_piece_has_m1_d(routed, cell):
    for net in {r.net for r in routed[cell].rects}:
        for piece in region(routed[cell], METAL1, net).each():
            assert piece.area() >= NM["M1_d"], f"{cell}: net {net}: {piece.area()} nm2"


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


# --- Routing --------------------------------------------------------------------------------------------

def test_a_congested_cell_fails_in_one_round_and_routes_in_several():
    _pl, _regions, _geo, _dev, net = grid("async_c2n_1")
    order = route.order_of(net)
    with pytest.raises(pathfinder.RoutingError, match=r"^nets .* still conflict after 1 rounds: ") as caught:
        net.grid.route(net.terminals, order, rounds=1)
    assert caught.value.clashes
    _pl, _regions, _geo, _dev, net = grid("async_c2n_1")
    state = net.grid.route(net.terminals, order)
    assert state.rounds > 1 and not state.clashes()


def test_a_cell_that_cannot_route_fails_naming_its_nets(monkeypatch):
    # with no widening and two rounds the N-block's nets still crowd each other
    c = circuit.read(REPO / "tests" / "cases" / "synth" / "case_dcvsl_or2.sp")
    pl = stored.read(REPO / "tests" / "cases" / "route" / "case_dcvsl_or2.place", c, FRAME.finger_limits)
    monkeypatch.setattr(route, "WIDEN_TRIES", 0)
    monkeypatch.setattr(pathfinder, "ROUNDS", 2)
    monkeypatch.setattr(pathfinder.Grid.route, "__defaults__", (2, pathfinder.PATIENCE))
    with pytest.raises(route.RouteError, match=r"^case_dcvsl_or2: after 0 widenings nets [A-Z_a-z0-9, ]+ still "
                                               r"conflict after 2 rounds: .* and .* at \("):
        route.route(pl, c, TABLE, TEMPLATE, AREAS)


def test_a_crossing_takes_a_via_to_metal2():
    # case_dcvsl_or2 cannot wire its rails' trees on Metal1 alone: some net crosses on Metal2
    c = circuit.read(REPO / "tests" / "cases" / "synth" / "case_dcvsl_or2.sp")
    pl = stored.read(REPO / "tests" / "cases" / "route" / "case_dcvsl_or2.place", c, FRAME.finger_limits)
    lay = route.route(pl, c, TABLE, TEMPLATE, AREAS)
    vias = [r for r in lay.rects if r.layer == "via1"]
    assert vias
    for v in vias:
        assert any(q.layer == "m2" and q.net == v.net and q.x0 <= v.x0 and v.x1 <= q.x1 for q in lay.rects)
        assert any(q.layer == "m1" and q.net == v.net and q.x0 <= v.x0 + 5 and v.x1 - 5 <= q.x1 for q in lay.rects)
    m2 = region(lay, ("m2",))
    assert m2.width_check(nm("Mn_a")).is_empty() and spaces(m2, nm("Mn_b")) == []
    assert all(p.area() >= NM["M2_d"] for net in {v.net for v in vias} for p in region(lay, ("m2",), net).each())


def test_a_net_whose_only_cuts_are_blocked_fails_naming_it():
    # another net's fixed Metal1 over X's NMOS contacts of async_c2_1 leaves its region no usable cut
    _pl, _regions, geo, _dev, net = grid("async_c2_1")
    g = net.grid
    x = geo.slot[2, "M"]
    g.fix("B", Shape("m1", x - 80, FRAME.rows[0] - 80, x + 80, FRAME.rows[1] + 80))
    g.build()
    with pytest.raises(pathfinder.RoutingError, match=r"^net X: no path from terminal \('diff', 'n', 2, 'M'\) "
                                                      r"reaches another terminal$"):
        g.route(net.terminals, route.order_of(net))


def test_every_pin_keeps_its_landing_clear_of_other_nets(placed):
    c, pl = placed["async_c2_1"]
    regions = route.regions_of(pl, list(c.ports), FRAME)
    _geo, _dev, net = route.grid_of(pl, regions, FRAME, list(c.ports), {})
    state = net.grid.route(net.terminals, route.order_of(net))
    for pin in ("A", "B", "Q"):
        lands = [k for k in state.used[pin] if k[0] in ("land", "sland")]
        assert lands, pin
        for k in lands:
            near = net.grid.conflicts[k]
            assert not any(q in near for other, keys in state.used.items() if other != pin for q in keys), pin


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_of_a_library_cell_has_a_place_for_a_via1(routed, cell):
    lay = routed[cell]
    for pin in [p for p in lay.ports if p not in route.SUPPLIES]:
        assert route.pin_access(lay, NM, pin) is not None, pin


# --- The drawing's own checks -----------------------------------------------------------------------------

def box_cell(*rects):
    return [route.Rect(*q) for q in rects]


@pytest.mark.parametrize("gap,fails", [(179, True), (180, False)])
def test_two_nets_metal1_just_inside_and_at_m1_b(gap, fails):
    rects = box_cell(("m1", 0, 0, 160, 1000, "A"), ("m1", 160 + gap, 0, 320 + gap, 1000, "B"))
    if fails:
        with pytest.raises(route.RouteError, match=r"^t: the drawing fails the router's own checks: A m1 and B "
                                                   r"m1 179 nm apart \(under 180 nm\)"):
            route.check_drawing("t", rects, NM)
    else:
        route.check_drawing("t", rects, NM)


def test_a_short_and_an_open_fail_the_drawing():
    short = box_cell(("m1", 0, 0, 160, 1000, "A"), ("m1", 100, 0, 260, 1000, "B"))
    with pytest.raises(route.RouteError, match=r"short: A m1 and B m1 touch"):
        route.check_drawing("t", short, NM)
    # a cut joins Metal1 to poly; without it the net is in two pieces
    joined = box_cell(("m1", 0, 0, 300, 300, "A"), ("pc", 70, 70, 230, 230, "A"), ("poly", 0, 0, 300, 300, "A"))
    route.check_drawing("t", joined, NM)
    with pytest.raises(route.RouteError, match=r"open: net A is in 2 pieces"):
        route.check_drawing("t", [q for q in joined if q.layer != "pc"], NM)


def test_cuts_of_one_net_closer_than_cnt_b_fail():
    rects = box_cell(("ndc", 0, 0, 160, 160, "A"), ("ndc", 339, 0, 499, 160, "A"),
                     ("m1", 0, 0, 499, 160, "A"), ("ndiff", 0, 0, 499, 160, "A"))
    with pytest.raises(route.RouteError, match=r"A ndc and A ndc 179 nm apart"):
        route.check_drawing("t", rects, NM)


@pytest.mark.parametrize("gap,filled", [(100, True), (180, False)])
def test_a_nets_own_facing_shapes_are_joined_under_m1_b(gap, filled):
    # the fill spans only the part of the two edges that face each other (x 100..160)
    rects = box_cell(("m1", 0, 0, 160, 500, "A"), ("m1", 100, 500 + gap, 400, 700 + gap, "A"))
    fill = route.fill_notches(rects, nm("M1_b"))
    assert fill == ([route.Rect("m1", 100, 500, 160, 500 + gap, "A")] if filled else [])


def test_shapes_corner_to_corner_are_left_unjoined():
    rects = box_cell(("m1", 0, 0, 160, 500, "A"), ("m1", 260, 600, 500, 800, "A"))
    assert route.fill_notches(rects, nm("M1_b")) == []


# --- A place for the block router's Via1 on every pin ---------------------------------------------------

def pad_cell(*rects):
    """A 3 um square cell holding only the given rectangles: (layer, x0, y0, x1, y1, net)."""
    return route.Layout("pads", 3000, 3000, [route.Rect(*q) for q in rects], [], ["A"], {}, None)


PAD = ("m1", 1000, 1000, 1300, 1300, "A")


@pytest.mark.parametrize("x0,found", [(1415, (1105, 1145)), (1410, None)], ids=["at Mn.b", "5 nm nearer"])
def test_another_nets_metal2_beside_the_pad_at_the_spacing_and_just_inside_it(x0, found):
    # hand count: the cut's centre keeps 95 + V1.c = 105 nm from the pad's left edge, and the Metal2 landing
    # reaches 95 + M2.c = 100 nm right of it, to 1205; with Mn.b = 210 the other Metal2 may start at 1415.
    # The Metal1 endcap V1.c1 = 50 nm then runs up and down: the centre's least y is 1000 + 95 + 50.
    lay = pad_cell(PAD, ("m2", x0, 0, x0 + 200, 3000, "X"))
    assert route.pin_access(lay, NM, "A") == found


@pytest.mark.parametrize("dx,first", [(126, True), (125, False)], ids=["apart", "corner near"])
def test_metal2_corner_to_corner_is_measured_as_the_deck_does(dx, first):
    # the first place, (1145, 1105) with the endcaps left and right, lands Metal2 on 1000..1290 x 1005..1205.
    # Another net's Metal2 whose corner stands (dx, 168) from the landing's corner: hypot(126, 168) = 210 is
    # Mn.b and leaves the place; hypot(125, 168) is under it. A square measure would refuse both.
    lay = pad_cell(PAD, ("m2", 1290 + dx, 1205 + 168, 2500, 2500, "X"))
    assert (route.pin_access(lay, NM, "A") == (1145, 1105)) == first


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


# --- Narrow fingers ---------------------------------------------------------------------------------------

def case(name):
    return build.synthesise(name, REPO, RULES, TEMPLATE_PATH, cells=REPO / "tests" / "cases" / "route")[:3]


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
