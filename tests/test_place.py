"""absent_clock.place: Euler trails against hand counts, a deterministic placement, `exclude`, and a model
that cannot be met failing with its reason (the project's architecture, section 4, "Placement")."""

from pathlib import Path

import pytest

from absent_clock import circuit, place, rules
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "place"
TABLE = rules.load(REPO / "tech" / "sg13g2_rules.json")


def key(pl):
    """A placement as plain data: per column the P and N finger and their orientations."""
    return tuple((c.p and c.p.name, c.p_flip, c.n and c.n.name, c.n_flip) for c in pl.columns)


# Hand counts. A row's diffusion graph has the nets as nodes and the fingers as edges; the fewest trails of a
# connected row are half its odd-degree nets (at least one), and the breaks are trails - 1.
#
# async_c2_1, PMOS row: XMP1 VDD-p1 and XMP2 p1-X (the stack VDD-A-p1-B-X, one trail), XMP4 X-VDD (the keeper
# brings X back to VDD), XMP3 VDD-Q (the inverter). Degrees: VDD 3, p1 2, X 2, Q 1. Two odd nets (VDD, Q):
# one trail, Q-VDD-p1-X-VDD, so no break. NMOS row, the same with VSS and n1: XMN1 VSS-n1, XMN2 n1-X,
# XMN4 X-VSS, XMN3 VSS-Q; one trail, no break.
# async_c2_2: every device but the keeper has two fingers: VDD-p1 twice, p1-X twice, VDD-Q twice, and the
# keeper X-VDD, 7 fingers a row. Degrees: VDD 5, p1 4, X 3, Q 2. Two odd nets (VDD, X): one trail, no break;
# the NMOS row likewise.
# tests/cases/place/inv3.sp: a star of three fingers on VDD (VSS): four odd nets, two trails, one break.
# These are the fewest breaks; the placer ranks channel density ahead of width and may break more.
HAND = [
    (REPO / "cells" / "async_c2_1.sp", {"p": 4, "n": 4}, 1),
    (REPO / "cells" / "async_c2_2.sp", {"p": 7, "n": 7}, 1),
    (CASES / "inv3.sp", {"p": 3, "n": 3}, 2),
]


@pytest.mark.parametrize("path,fingers,trails", HAND, ids=[h[0].stem for h in HAND])
def test_euler_trails_and_breaks_equal_the_hand_count(path, fingers, trails):
    c = circuit.read(path)
    units = place.units_of(c)
    for row in ("p", "n"):
        g = place.diffusion_graph(units, row)
        assert g.number_of_edges() == fingers[row]
        assert place.euler_trails(g) == trails
        hint = place.trail_hint(g)
        assert len(hint) == trails
        assert sorted(k for t in hint for _, _, k in t) == sorted(u.name for u in units if u.kind == row)
    pl = place.place(c, TABLE)
    assert pl.status == "OPTIMAL"
    assert pl.euler_trails == {"p": trails, "n": trails}
    # the placer may break a row's diffusion for a lower channel density, never have fewer breaks
    assert all(pl.breaks[row] >= trails - 1 for row in ("p", "n"))


def test_channel_density_ranks_ahead_of_width():
    # the objective prices a track at TRACK_NM of width; async_c2_1's widest placement, every finger in a
    # column of its own behind a diffusion break (0.89 um) and at the keeper's 0.78 um length, is under it
    c = circuit.read(REPO / "cells" / "async_c2_1.sp")
    pl = place.place(c, TABLE)
    assert pl.objective == (pl.cost["width_nm"] + place.TRACK_NM * pl.cost["tracks"]) * 10 ** 4 + pl.cost["wirelength"]
    assert 8 * (890 + 780) < place.TRACK_NM


def test_placement_is_the_same_twice():
    c = circuit.read(REPO / "cells" / "async_c2_1.sp")
    first, second = place.place(c, TABLE), place.place(c, TABLE)
    assert key(first) == key(second)
    assert (first.objective, first.bound, first.cost) == (second.objective, second.bound, second.cost)


def test_exclude_gives_a_different_placement_each_time():
    c = circuit.read(REPO / "cells" / "async_c2_1.sp")
    first = place.place(c, TABLE)
    second = place.place(c, TABLE, exclude=[first.columns])
    third = place.place(c, TABLE, exclude=[first.columns, second.columns])
    assert len({order(first), order(second), order(third)}) == 3
    assert first.status == "OPTIMAL"
    assert first.objective <= second.objective <= third.objective


def order(pl):
    """A placement's column order: per column the P and N device, flips and finger numbers left out."""
    return tuple((c.p and c.p.device, c.n and c.n.device) for c in pl.columns)


def test_every_column_order_excluded_fails_with_the_reason():
    c = circuit.read(CASES / "inv.sp")
    seen = []
    for _ in range(3):  # the hand count in tests/cases/place/inv.sp
        seen.append(place.place(c, TABLE, exclude=[p.columns for p in seen]))
    assert len({order(p) for p in seen}) == 3
    with pytest.raises(FlowError, match=r"^inv: placement infeasible: no column order meets the pairing"):
        place.place(c, TABLE, exclude=[p.columns for p in seen])


def test_width_that_does_not_split_into_its_fingers_fails(tmp_path):
    text = (CASES / "inv.sp").read_text()
    old = "w=1.12u l=0.13u ng=1"
    assert text.count(old) == 1
    path = tmp_path / "inv.sp"
    path.write_text(text.replace(old, "w=1.12u l=0.13u ng=3"))
    with pytest.raises(FlowError, match=r"^inv: XMP1: w=1120 nm does not split into 3 fingers on the grid"):
        place.place(circuit.read(path), TABLE)


# --- Folding ---------------------------------------------------------------------------------------------

WIDE = CASES / "wide_inv.sp"


@pytest.mark.parametrize("w,limit,fingers", [(960, 960, [960]), (965, 960, [485, 480]), (2000, 740, [670, 665, 665])],
                         ids=["at the limit", "5 nm over", "three"])
def test_fold_splits_into_the_fewest_fingers_on_the_grid(w, limit, fingers):
    assert place.fold(w, limit) == fingers
    assert sum(fingers) == w


def test_a_device_just_over_its_rows_limit_is_folded_and_one_at_it_is_not():
    c = circuit.read(WIDE)                       # XMN1 0.965u, XMP1 1.24u, both ng=1
    units = place.units_of(c, {"n": 960, "p": 1240})
    n = [u for u in units if u.kind == "n"]
    assert [(u.name, u.w, u.s, u.d) for u in n] == [("XMN1/0", 485, "VSS", "Y"), ("XMN1/1", 480, "Y", "VSS")]
    assert [(u.name, u.w) for u in units if u.kind == "p"] == [("XMP1", 1240)]


def test_the_circuits_own_ng_is_kept_where_its_fingers_fit():
    c = circuit.read(REPO / "cells" / "async_c2_2.sp")     # ng=2 fingers of 0.74u and 1.12u
    assert [u.w for u in place.units_of(c, {"n": 960, "p": 1240})] == [u.w for u in place.units_of(c)]


def test_a_folded_device_is_placed_finger_by_finger():
    pl = place.place(circuit.read(WIDE), TABLE, limits={"n": 960, "p": 1240})
    assert sorted(c.n.name for c in pl.columns if c.n) == ["XMN1/0", "XMN1/1"]


# --- Twins as mirror images ------------------------------------------------------------------------------

def test_a_paired_xor2_is_placed_as_the_hand_drawn_mirror():
    # Hand drawing: the unpaired A fingers at the two ends, each twin opposite its partner about the middle
    # of the eight columns (XMP1 and XMP2 at 1 and 6, XMN3 and XMN4 at 2 and 5, XMN5 and XMN6 at 3 and 4),
    # each one's left net the rail swap of the other's right net (a1, a0 and the supplies map to themselves).
    pl = place.place(circuit.read(CASES / "xor2_pairs.sp"), TABLE)
    drawn = [(None, ("VSS", "XMN1", "a1")), (("VDD", "XMP1", "X_T"), None), (None, ("a1", "XMN3", "X_T")),
             (None, ("X_T", "XMN5", "a0")), (None, ("a0", "XMN6", "X_F")), (None, ("X_F", "XMN4", "a1")),
             (("X_F", "XMP2", "VDD"), None), (None, ("a0", "XMN2", "VSS"))]
    got = [tuple(c.unit(r) and (c.left(r), c.unit(r).name, c.right(r)) for r in ("p", "n")) for c in pl.columns]
    assert got == drawn
    assert pl.status == "OPTIMAL"
