"""Negotiated-congestion router"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from absent_clock import pathfinder
from absent_clock.pathfinder import Grid, Resource, Routed, RoutingError, Shape, gap

HERE = Path(__file__).resolve().parent

# M1.b, Gat.b, Cnt.b, M1.e and Cnt.f of the kit, in nm
SPACE = {"m1": 180, "poly": 180, "cont": 180}
M1_E = 220
CNT_F = 110

# 160 nm Metal1 squares at a 320 nm pitch stand 160 nm apart: neighbours deny each other
PITCH = 320
HALF = 80


def node(i: int, k: int) -> tuple:
    return ("m1", i, k)


def square(layer: str, x: int, y: int, size: int = 160) -> Shape:
    return Shape(layer, x, y, x + size, y + size)


def one(*keys) -> list[frozenset]:
    """Terminals of one resource each."""
    return [frozenset({k}) for k in keys]


def pair(a: Shape, b: Shape, **options) -> Grid:
    """Two resources of one shape each, built."""
    grid = Grid(SPACE, **options)
    grid.add(Resource(("a",), (a,)))
    grid.add(Resource(("b",), (b,)))
    grid.build()
    return grid


def mesh(columns: int, rows: int, **options) -> Grid:
    """Metal1 nodes at PITCH, each pair of neighbours joined by a wire over both."""
    grid = Grid(SPACE, **options)
    for i in range(columns):
        for k in range(rows):
            x, y = i * PITCH, k * PITCH
            grid.add(Resource(node(i, k), (Shape("m1", x - HALF, y - HALF, x + HALF, y + HALF),)))
    for i in range(columns):
        for k in range(rows):
            x, y = i * PITCH, k * PITCH
            if i + 1 < columns:
                grid.add(Resource(("hw", i, k), (Shape("m1", x - HALF, y - HALF, x + PITCH + HALF, y + HALF),)))
                grid.link(node(i, k), ("hw", i, k))
                grid.link(("hw", i, k), node(i + 1, k))
            if k + 1 < rows:
                grid.add(Resource(("vw", i, k), (Shape("m1", x - HALF, y - HALF, x + HALF, y + PITCH + HALF),)))
                grid.link(node(i, k), ("vw", i, k))
                grid.link(("vw", i, k), node(i, k + 1))
    return grid


def meeting(grid: Grid, mine: list, theirs: list) -> list:
    """Pairs of resources of two nets that are one or in conflict."""
    return [(a, b) for a in mine for b in theirs if a == b or b in grid.conflicts[a]]


# ---- gap ------------------------------------------------------------------------------------------------

def test_gap_is_euclidean_and_zero_where_shapes_meet():
    a = Shape("m1", 0, 0, 100, 100)
    assert gap(a, Shape("m1", 100, 0, 200, 100)) == 0
    assert gap(a, Shape("m1", 100, 100, 200, 200)) == 0
    assert gap(a, Shape("m1", 50, 50, 150, 150)) == 0
    assert gap(a, Shape("m1", 20, 20, 80, 80)) == 0
    assert gap(a, Shape("m1", 130, 20, 200, 80)) == 30
    assert gap(Shape("m1", 130, 20, 200, 80), a) == 30
    assert gap(a, Shape("m1", 20, -90, 80, -40)) == 40
    assert gap(a, Shape("m1", 130, 140, 200, 200)) == 50
    assert gap(a, Shape("m1", -90, -110, -30, -40)) == 50


# ---- conflicts ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("dx, dy, near", [
    (179, 0, True), (180, 0, False), (-179, 0, True), (-180, 0, False),
    (0, 179, True), (0, 180, False), (0, -179, True), (0, -180, False),
    (108, 143, True), (108, 144, False), (-108, -143, True), (-108, -144, False),
])
def test_conflict_below_spacing_only(dx, dy, near):
    # place the second square DX, DY beyond the first's edges
    x = 160 + dx if dx > 0 else dx - 160 if dx < 0 else 0
    y = 160 + dy if dy > 0 else dy - 160 if dy < 0 else 0
    grid = pair(square("m1", 0, 0), square("m1", x, y))
    assert grid.conflicts[("a",)] == ({("b",)} if near else set())
    assert grid.conflicts[("b",)] == ({("a",)} if near else set())
    assert grid.exclusive[("a",)] == grid.exclusive[("b",)] == set()


def test_cross_pairs_use_their_own_spacing():
    cross = {("poly", "cont"): CNT_F}
    gate = square("poly", 0, 0)
    close = pair(gate, square("cont", 160 + CNT_F - 1, 0), cross=cross)
    assert close.conflicts[("a",)] == {("b",)} and close.conflicts[("b",)] == {("a",)}
    assert close.exclusive[("a",)] == {("b",)} and close.exclusive[("b",)] == {("a",)}
    # closer than either layer's own spacing, but as far as Cnt.f
    assert pair(gate, square("cont", 160 + CNT_F, 0), cross=cross).conflicts[("a",)] == set()
    # deny a cut on the gate too, though the Grid docstring names only pairs that do not touch
    assert pair(gate, square("cont", 40, 40), cross=cross).exclusive[("a",)] == {("b",)}
    # ignore layers of no CROSS pair
    assert pair(gate, square("m1", 0, 0), cross=cross).conflicts[("a",)] == set()

    # skip pairs within one resource
    grid = Grid(SPACE, cross)
    grid.add(Resource(("site",), (square("poly", 0, 0, 240), square("cont", 40, 40), square("m1", 40, 40))))
    grid.build()
    assert grid.conflicts[("site",)] == grid.exclusive[("site",)] == set()


def test_separate_layer_denies_a_notch_to_one_net():
    notch = pair(square("poly", 0, 0), square("poly", 260, 0), separate=("poly",))
    assert notch.conflicts[("a",)] == notch.exclusive[("a",)] == {("b",)}
    assert notch.exclusive[("b",)] == {("a",)}
    abutting = pair(square("poly", 0, 0), square("poly", 160, 0), separate=("poly",))
    assert abutting.conflicts[("a",)] == {("b",)}
    assert abutting.exclusive[("a",)] == set()
    plain = pair(square("poly", 0, 0), square("poly", 260, 0))
    assert plain.conflicts[("a",)] == {("b",)}
    assert plain.exclusive[("a",)] == set()


def test_aligned_layer_denies_only_corner_to_corner():
    facing = pair(square("m1", 0, 0), square("m1", 260, 150), aligned=("m1",))
    assert facing.conflicts[("a",)] == {("b",)}
    assert facing.exclusive[("a",)] == set()
    # 60 and 80 nm apart: 100 nm corner to corner
    corner = pair(square("m1", 0, 0), square("m1", 220, 240), aligned=("m1",))
    assert corner.conflicts[("a",)] == {("b",)}
    assert corner.exclusive[("a",)] == {("b",)} and corner.exclusive[("b",)] == {("a",)}


def test_pairs_found_across_blocks():
    # add the long wire after 256 others so that it comes in a later block than the node it meets
    grid = Grid(SPACE)
    grid.add(Resource(("node",), (square("m1", 5100, 0),)))
    for n in range(299):
        grid.add(Resource(("far", n), (square("m1", 10_000 + 1000 * n, 0),)))
    grid.add(Resource(("wire",), (Shape("m1", 0, 0, 5000, 160),)))
    grid.build()
    assert grid.conflicts[("node",)] == {("wire",)}
    assert grid.conflicts[("wire",)] == {("node",)}


# ---- fixed shapes ---------------------------------------------------------------------------------------

def test_fixed_shapes_own_and_drop_resources():
    grid = Grid(SPACE)
    shapes = {
        "on_vss": square("m1", 100, 300),
        "near_vss": square("m1", 500, 300 + M1_E - 1),
        "clear": square("m1", 900, 300 + M1_E),
        "both": Shape("m1", 1300, 300, 1460, 1000),
        "on_vss_near_vdd": Shape("m1", 1700, 300, 1860, 1000 - M1_E + 1),
    }
    for name, shape in shapes.items():
        grid.add(Resource((name,), (shape,)))
    grid.fix("VSS", Shape("m1", 0, 0, 2000, 300), M1_E)
    grid.fix("VDD", Shape("m1", 0, 1000, 2000, 1300), M1_E)
    # a tap of VSS 100 nm from on_vss, and poly over clear
    grid.fix("VSS", Shape("m1", 100, 560, 260, 700))
    grid.fix("req", square("poly", 900, 300 + M1_E))
    grid.build()

    assert grid.owner[("on_vss",)] == "VSS"
    assert ("on_vss",) not in grid.dropped
    assert grid.usable(("on_vss",), "VSS") and not grid.usable(("on_vss",), "req")

    assert grid.dropped[("near_vss",)] == "m1 219 nm from a fixed shape of VSS"
    assert not grid.usable(("near_vss",), "VSS") and not grid.usable(("near_vss",), "req")

    assert ("clear",) not in grid.dropped and grid.owner[("clear",)] is None
    assert grid.usable(("clear",), "VDD") and grid.usable(("clear",), "req")

    assert grid.dropped[("both",)] == "touches fixed shapes of VDD, VSS"
    assert grid.dropped[("on_vss_near_vdd",)] == "m1 219 nm from a fixed shape of VDD"
    assert not any(grid.usable(k, net) for k in (("both",), ("on_vss_near_vdd",)) for net in ("VSS", "VDD"))


# ---- routing --------------------------------------------------------------------------------------------

# ack's node (3, 1) stands beside req's straight row 2, which must bend round it
TANGLE = {"req": one(node(0, 2), node(6, 2)), "ack": one(node(3, 0), node(3, 1))}


def test_nets_spaced_apart():
    grid = mesh(7, 5)
    state = grid.route(TANGLE, ["ack", "req"])
    assert state.clashes() == []
    assert meeting(grid, state.used["ack"], state.used["req"]) == []
    assert node(3, 2) not in state.used["req"]
    assert {node(0, 2), node(6, 2)} <= set(state.used["req"])


def test_congestion_resolved_in_later_rounds():
    grid = mesh(7, 5)
    with pytest.raises(RoutingError) as caught:
        grid.route(TANGLE, ["ack", "req"], rounds=1)
    assert str(caught.value).startswith("nets ack, req still conflict after 1 rounds: ack and req at ")
    assert caught.value.clashes
    for (a, b), ka, kb in caught.value.clashes:
        assert (a, b) == ("ack", "req") and kb in grid.conflicts[ka]

    state = grid.route(TANGLE, ["ack", "req"])
    # present and history costs turn req aside in the second round
    assert state.rounds == 2
    assert state.history


def star() -> Grid:
    """Two nets whose only paths cross at one hub node."""
    grid = Grid(SPACE)
    grid.add(Resource(("m1", "hub"), (square("m1", 0, 0),)))
    for name, x, y in (("west", -1000, 0), ("east", 1000, 0), ("south", 0, -1000), ("north", 0, 1000)):
        grid.add(Resource(("m1", name), (square("m1", x, y),)))
        grid.link(("m1", name), ("m1", "hub"))
    return grid


CROSSING = {"req": one(("m1", "west"), ("m1", "east")), "ack": one(("m1", "south"), ("m1", "north"))}


def test_shared_node_fails_naming_both_nets():
    with pytest.raises(RoutingError) as caught:
        star().route(CROSSING, ["req", "ack"], rounds=6, patience=100)
    hub = ("m1", "hub")
    assert str(caught.value) == f"nets ack, req still conflict after 6 rounds: ack and req at {hub} / {hub}"
    assert caught.value.clashes == [(("ack", "req"), hub, hub)]


def test_patience_stops_early():
    # one clash every round: the first sets the best, three more find no fewer
    with pytest.raises(RoutingError, match=r"still conflict after 4 rounds"):
        star().route(CROSSING, ["req", "ack"], rounds=100, patience=3)


def test_terminal_owned_by_another_net():
    grid = mesh(3, 2)
    grid.fix("VSS", Shape("m1", -HALF, -400, HALF, -HALF))
    grid.build()
    assert grid.owner[node(0, 0)] == "VSS"
    with pytest.raises(RoutingError) as caught:
        grid.route({"req": one(node(0, 0), node(2, 1))}, ["req"])
    assert str(caught.value) == f"net req: no usable resource for a terminal ({node(0, 0)}: owned by VSS)"
    assert caught.value.clashes == []

    # an alternative left free is taken instead
    state = grid.route({"req": [frozenset({node(0, 0), node(0, 1)}), frozenset({node(2, 1)})]}, ["req"])
    assert node(0, 1) in state.used["req"] and node(0, 0) not in state.used["req"]


def test_path_starts_at_a_diffusion_but_never_crosses_one():
    grid = mesh(5, 1)
    diff = ("diff", "n", 0)
    grid.add(Resource(diff, virtual=True, base=0.0))
    grid.link(diff, node(0, 0))
    grid.link(diff, node(4, 0))
    wires = {("hw", i, 0) for i in range(4)}

    # from the diffusion while the tree holds no Metal1, then along Metal1 alone
    state = grid.route({"y": one(diff, node(0, 0), node(4, 0))}, ["y"])
    assert diff in state.used["y"] and wires <= set(state.used["y"])

    # a diffusion no terminal asks for ends a path and carries none
    state = grid.route({"y": one(node(0, 0), node(4, 0))}, ["y"])
    assert diff not in state.used["y"] and wires <= set(state.used["y"])


ROW = {node(i, 0) for i in range(5)} | {("hw", i, 0) for i in range(4)}


@pytest.mark.parametrize("bridge, price, path", [
    (True, 4.0, {("bar", 0)}),
    (False, 4.0, ROW | {("site", 1)}),
    (True, 0.5, {("bar", 0)}),
])
def test_poly_bar_joins_gates(bridge, price, path):
    grid = mesh(5, 1)
    for j, i in ((0, 0), (1, 4)):
        grid.add(Resource(("gate", j), virtual=True, base=0.0))
        grid.add(Resource(("site", j), base=2.0))
        grid.link(("gate", j), ("site", j))
        grid.link(("site", j), node(i, 0))
    grid.add(Resource(("bar", 0), base=price, bridge=bridge))
    grid.link(("gate", 0), ("bar", 0))
    grid.link(("bar", 0), ("gate", 1))

    # an expensive bar is taken after gate 0's site has reached Metal1, a cheap one before
    used = set(grid.route({"a": one(("gate", 0), ("gate", 1), node(0, 0))}, ["a"]).used["a"])
    assert {("gate", 0), ("site", 0), node(0, 0), ("gate", 1)} | path == used


def test_own_notches_avoided_in_the_first_round():
    """Regrown past a notch within one path, and priced away from the many notches beside its tree."""
    grid = Grid(SPACE, separate=("poly",))

    def add(name: str, shape: Shape, base: float = 1.0) -> tuple:
        grid.add(Resource(("poly", name), (shape,), base))
        return ("poly", name)

    # a long bar with more fingers 100 nm above it than regrowths can shut; the rest stand clear
    bar = add("bar", Shape("poly", 0, 0, 1000 * (pathfinder.RETRIES + 2), 160), 1.5)
    fingers = [add(f"finger{n}", square("poly", 1000 * n, 260)) for n in range(pathfinder.RETRIES + 1)]
    start, end, far = (add(name, square("poly", 1000 * n, 3000)) for n, name in enumerate(("s", "t", "u")))
    left, right = add("left", square("poly", 3000, 3000), 0.5), add("right", square("poly", 3000, 3260), 0.5)
    detour = add("detour", square("poly", 4000, 3000), 3.0)

    for a, b in ((start, bar), (bar, end), (start, left), (left, right), (right, end), (end, detour),
                 (detour, far)):
        grid.link(a, b)
    for finger in fingers:
        grid.link(end, finger)
        grid.link(finger, far)
    grid.build()
    assert grid.exclusive[left] == {right}
    assert all(grid.exclusive[finger] == {bar} for finger in fingers)

    state = grid.route({"g": one(start, end, far)}, ["g"])
    assert state.rounds == 1
    assert set(state.used["g"]) == {start, bar, end, detour, far}


def test_terminals_sharing_a_resource():
    grid = mesh(3, 1)
    terminals = [frozenset({node(0, 0)}), frozenset({node(0, 0), node(2, 0)})]
    assert grid.route({"x": terminals}, ["x"]).used["x"] == [node(0, 0)]


BRAID = {"req": one(node(0, 0), node(4, 3)), "ack": one(node(0, 5), node(5, 5), node(2, 3))}


def braid() -> dict:
    grid = mesh(6, 6)
    state = grid.route(BRAID, ["req", "ack"])
    return {net: state.used[net] for net in sorted(state.used)}


def test_same_route_every_time():
    first = braid()
    assert braid() == first

    # route again under other hash seeds, which reorder every set of keys
    package = Path(pathfinder.__file__).resolve().parents[1]
    script = (f"import sys; sys.path[:0] = [{str(package)!r}, {str(HERE)!r}]; "
              f"import test_pathfinder; print(test_pathfinder.braid())")
    runs = [subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True,
                             env={**os.environ, "PYTHONHASHSEED": seed}) for seed in ("1", "2")]
    for run in runs:
        out, _ = run.communicate(timeout=60)
        assert run.returncode == 0
        assert out.strip() == repr(first)


# ---- state ----------------------------------------------------------------------------------------------

def test_free_until_the_neighbour_is_ripped_up():
    state = Routed(mesh(3, 3))
    state.claim("req", [node(1, 1)])
    assert not state.free(node(1, 2), "ack")
    assert not state.free(node(1, 1), "ack")
    assert state.free(node(1, 2), "req")
    assert state.free(node(2, 2), "ack")
    state.rip_up("req")
    assert state.free(node(1, 2), "ack") and state.free(node(1, 1), "ack")

    # on a layer that denies notches, a net's own close resource is not free to it either
    state = Routed(mesh(3, 3, separate=("m1",)))
    state.claim("req", [node(1, 1)])
    assert not state.free(node(1, 2), "req")
    assert state.free(("vw", 1, 1), "req")


def test_clashes_name_each_pair_once():
    state = Routed(mesh(3, 3, separate=("m1",)))
    state.claim("req", [node(1, 1), node(1, 2)])
    state.claim("ack", [node(2, 2)])
    assert state.clashes() == [(("ack", "req"), node(2, 2), node(1, 2)),
                               (("req", "req"), node(1, 1), node(1, 2))]
