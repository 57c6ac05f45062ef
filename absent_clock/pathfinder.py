"""Negotiated-congestion routing on a graph of resources"""

from __future__ import annotations

import dataclasses
import heapq
import math
from collections import defaultdict

import numpy as np

from absent_clock.errors import FlowError

# PathFinder (McMurchie and Ebeling): each net is ripped up and routed again every round, a resource near
# another net's costs more each round (present cost), and one left in conflict after a round costs more in
# every later round (history cost). A resource carries shapes, and two resources conflict where shapes on
# one layer come closer than that layer's spacing, so nodes closer than a legal spacing deny each other.

PRESENT_FIRST = 0.5
RETRIES = 4             # regrowths of a net's tree that holds two resources it may not use together
SELF_PRICE = 20          # a resource its own net may not also use beside another costs this many times more
PRESENT_GROWTH = 1.6
HISTORY_STEP = 0.4
ROUNDS = 100
PATIENCE = 30


class RoutingError(FlowError):
    """The nets cannot be routed without a conflict. CLASHES holds the pairs of resources still in conflict."""

    def __init__(self, message: str, clashes: list | None = None):
        super().__init__(message)
        self.clashes = clashes or []


@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclasses.dataclass
class Resource:
    key: tuple
    shapes: tuple[Shape, ...] = ()
    base: float = 1.0
    # a connection the devices make (a diffusion, a gate's poly): a path may end there, and a path starts
    # through it only while the net has no Metal1, so that the net's Metal1 is one piece
    virtual: bool = False
    # joins two virtual resources without Metal1 (a poly bar): a net's tree may pass through it
    bridge: bool = False


def gap(a: Shape, b: Shape) -> float:
    """Euclidean distance between two rectangles; 0 where they touch or overlap."""
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def _gaps(boxes, one) -> np.ndarray:
    """Euclidean distances from each row (x0, y0, x1, y1) of BOXES to the rectangle ONE; 0 where they meet."""
    dx = np.maximum(0, np.maximum(one[0] - boxes[:, 2], boxes[:, 0] - one[2]))
    dy = np.maximum(0, np.maximum(one[1] - boxes[:, 3], boxes[:, 1] - one[3]))
    return np.hypot(dx, dy)


def _close(a, b, spacing: int, same: bool, block: int = 256):
    """Pairs (resource of A, resource of B, distance, corner) of rows (resource, x0, y0, x1, y1) of A and B
    closer than SPACING; corner where their projections overlap on neither axis. With SAME (A is B) each
    pair comes once."""
    b = b[np.argsort(b[:, 1], kind="stable")]
    widest = int((b[:, 3] - b[:, 1]).max())
    for start in range(0, len(a), block):
        part = a[start:start + block]
        lo = np.searchsorted(b[:, 1], part[:, 1].min() - spacing - widest, side="left")
        hi = np.searchsorted(b[:, 1], part[:, 3].max() + spacing, side="right")
        other = b[lo:hi]
        if len(other) == 0:
            continue
        ox = np.minimum(part[:, None, 3], other[None, :, 3]) - np.maximum(part[:, None, 1], other[None, :, 1])
        oy = np.minimum(part[:, None, 4], other[None, :, 4]) - np.maximum(part[:, None, 2], other[None, :, 2])
        d = np.hypot(np.maximum(0, -ox), np.maximum(0, -oy))
        hit = d < spacing
        if same:
            hit &= part[:, None, 0] < other[None, :, 0]
        for p, q in zip(*np.nonzero(hit)):
            yield int(part[p, 0]), int(other[q, 0]), float(d[p, q]), bool(ox[p, q] < 0 and oy[p, q] < 0)


class Grid:
    """Resources, the links between them and the nets' fixed shapes.

    SPACE maps a layer to its least spacing; CROSS maps a pair of layers to theirs. A pair of resources
    closer than a spacing conflict (two nets may not use them). On the layers of SEPARATE a pair that is
    close but does not touch may not be used by one net either (a notch), and for every CROSS pair no
    close pair may (a cut too near a gate). On the layers of ALIGNED only a close pair that faces no side of
    the other may not: a net's own facing shapes are joined when drawn, and a rectangle cannot join two that
    stand corner to corner."""

    def __init__(self, space: dict[str, int], cross: dict[tuple[str, str], int] | None = None,
                 separate: tuple[str, ...] = (), aligned: tuple[str, ...] = ()):
        self.space = dict(space)
        self.cross = dict(cross or {})
        self.separate = set(separate)
        self.aligned = set(aligned)
        self.res: dict[tuple, Resource] = {}
        self.adj: dict[tuple, list[tuple]] = defaultdict(list)
        self.fixed: list[tuple[str, Shape, int]] = []        # (net, shape, spacing)
        self.conflicts: dict[tuple, set[tuple]] = {}
        self.exclusive: dict[tuple, set[tuple]] = {}
        self.owner: dict[tuple, str | None] = {}
        self.dropped: dict[tuple, str] = {}
        self.built = False

    # ---- building ---------------------------------------------------------------------------------------

    def add(self, res: Resource) -> None:
        self.built = False
        if res.key in self.res:
            raise FlowError(f"resource {res.key} added twice")
        for s in res.shapes:
            if s.layer not in self.space:
                raise FlowError(f"resource {res.key}: no spacing for layer {s.layer!r}")
        self.res[res.key] = res

    def link(self, a: tuple, b: tuple) -> None:
        self.built = False
        for k in (a, b):
            if k not in self.res:
                raise FlowError(f"link to an unknown resource {k}")
        self.adj[a].append(b)
        self.adj[b].append(a)

    def fix(self, net: str, shape: Shape, spacing: int | None = None) -> None:
        """A shape of NET that is there before routing (a rail, a gate's poly), kept SPACING from others."""
        self.built = False
        self.fixed.append((net, shape, self.space[shape.layer] if spacing is None else spacing))

    def build(self) -> None:
        """Conflict sets, and each resource's owner where a fixed shape decides it."""
        keys = list(self.res)
        index = {k: n for n, k in enumerate(keys)}
        shapes = defaultdict(list)              # layer -> (resource index, x0, y0, x1, y1)
        for k in keys:
            for s in self.res[k].shapes:
                shapes[s.layer].append((index[k], s.x0, s.y0, s.x1, s.y1))
        arrays = {layer: np.array(rows, dtype=np.int64).reshape(-1, 5) for layer, rows in shapes.items()}

        # fixed shapes: a resource touching one belongs to its net; one near another net's is dropped
        owners = defaultdict(set)
        near = defaultdict(list)
        for net, f, spacing in self.fixed:
            a = arrays.get(f.layer)
            if a is None:
                continue
            d = _gaps(a[:, 1:], np.array([f.x0, f.y0, f.x1, f.y1]))
            for n in np.flatnonzero(d == 0):
                owners[int(a[n, 0])].add(net)
            for n in np.flatnonzero((d > 0) & (d < spacing)):
                near[int(a[n, 0])].append((net, f.layer, float(d[n])))
        for n, k in enumerate(keys):
            for net, layer, d in near.get(n, []):
                if net not in owners[n]:
                    self.dropped[k] = f"{layer} {d:.0f} nm from a fixed shape of {net}"
            if len(owners[n]) > 1:
                self.dropped[k] = f"touches fixed shapes of {', '.join(sorted(owners[n]))}"
            self.owner[k] = next(iter(owners[n])) if len(owners[n]) == 1 else None

        # pairs of resources closer than a spacing, one layer at a time and across the CROSS pairs
        conflicts = defaultdict(set)
        exclusive = defaultdict(set)
        pairs = [(layer, layer, self.space[layer]) for layer in sorted(arrays)]
        pairs += [(a, b, spacing) for (a, b), spacing in sorted(self.cross.items()) if a in arrays and b in arrays]
        for la, lb, spacing in pairs:
            for i, j, d, corner in _close(arrays[la], arrays[lb], spacing, la == lb):
                if i == j:
                    continue
                conflicts[i].add(j)
                conflicts[j].add(i)
                if la != lb or (d > 0 and (la in self.separate or (la in self.aligned and corner))):
                    exclusive[i].add(j)
                    exclusive[j].add(i)
        for n, k in enumerate(keys):
            self.conflicts[k] = {keys[m] for m in conflicts.get(n, ())}
            self.exclusive[k] = {keys[m] for m in exclusive.get(n, ())}
        self.built = True

    def usable(self, key: tuple, net: str) -> bool:
        if key in self.dropped:
            return False
        owner = self.owner.get(key)
        return owner is None or owner == net

    def _index(self) -> None:
        """Integer ids for the search: neighbours, prices and conflicts as lists."""
        self.keys = list(self.res)
        self.ids = {k: n for n, k in enumerate(self.keys)}
        self._adj = [[self.ids[v] for v in self.adj.get(k, ())] for k in self.keys]
        self._base = [self.res[k].base for k in self.keys]
        self._virtual = [self.res[k].virtual for k in self.keys]
        self._bridge = [self.res[k].bridge for k in self.keys]
        self._near = [[self.ids[c] for c in self.conflicts[k]] + [self.ids[k]] for k in self.keys]
        self._apart = [{self.ids[c] for c in self.exclusive[k]} for k in self.keys]
        self._owner = [None if k in self.dropped else self.owner.get(k) for k in self.keys]
        self._dropped = [k in self.dropped for k in self.keys]

    # ---- routing ----------------------------------------------------------------------------------------

    def route(self, terminals: dict[str, list[frozenset]], order: list[str], rounds: int = ROUNDS,
              patience: int = PATIENCE) -> "Routed":
        """Route each net of ORDER to all its terminals (each a set of alternative resources). Fails naming
        the nets and resources still in conflict after ROUNDS rounds, or after PATIENCE rounds that found no
        fewer conflicts than the best before them (counts)."""
        if not self.built:
            self.build()
        for net in order:
            for term in terminals[net]:
                if not term:
                    raise RoutingError(f"net {net}: a terminal with no resource")
                for k in term:
                    if k not in self.res:
                        raise RoutingError(f"net {net}: terminal {k} is no resource")
                if not any(self.usable(k, net) for k in term):
                    why = "; ".join(f"{k}: {self.dropped.get(k, 'owned by ' + str(self.owner.get(k)))}"
                                    for k in sorted(term))
                    raise RoutingError(f"net {net}: no usable resource for a terminal ({why})")
        state = Routed(self)
        wanted = {net: [frozenset(self.ids[k] for k in t) for t in terminals[net]] for net in order}
        present = PRESENT_FIRST
        best, since = math.inf, 0
        for number in range(1, rounds + 1):
            for net in order:
                state.rip_up(net)
                state.claim(net, [self.keys[n] for n in self._route_net(state, net, wanted[net], present)])
            clash = state.clashes()
            state.rounds = number
            if not clash:
                return state
            for key in {k for pair in clash for k in pair[1:]}:
                state.hist[self.ids[key]] += HISTORY_STEP
            present *= PRESENT_GROWTH
            best, since = (len(clash), 0) if len(clash) < best else (best, since + 1)
            if since >= patience:
                break
        clash = state.clashes()
        nets = sorted({n for pair in clash for n in pair[0]})
        shown = "; ".join(f"{a} and {b} at {ka} / {kb}" if a != b else f"{a} at both {ka} and {kb}"
                          for (a, b), ka, kb in clash[:6])
        raise RoutingError(f"nets {', '.join(nets)} still conflict after {state.rounds} rounds: {shown}"
                           + (f" (and {len(clash) - 6} more)" if len(clash) > 6 else ""), clash)

    def _usable(self, n: int, net: str) -> bool:
        owner = self._owner[n]
        return not self._dropped[n] and (owner is None or owner == net)

    def _route_net(self, state: "Routed", net: str, terms: list[frozenset], present: float) -> list[int]:
        """A tree of shortest paths. Where the tree holds two resources one net may not use together, it is
        grown again without the later of them, up to RETRIES times."""
        shut: set[int] = set()
        tree = self._grow(state, net, terms, present, shut)
        for _ in range(RETRIES):
            seen, later = set(), set()
            for n in tree:
                if self._apart[n] & seen:
                    later.add(n)
                seen.add(n)
            if not later:
                return tree
            shut |= later
            try:
                tree = self._grow(state, net, terms, present, shut)
            except RoutingError:
                return tree
        return tree

    def _grow(self, state: "Routed", net: str, terms: list[frozenset], present: float, shut: set[int]):
        """From the first terminal, each time a shortest path to the nearest terminal left."""
        terms = sorted(terms, key=lambda t: (len(t), sorted(self.keys[n] for n in t)))
        tree: list[int] = []
        banned: set[int] = set()
        sources = {n for n in terms[0] if self._usable(n, net)}
        left = list(terms[1:])
        if not left:
            return [min(sources, key=lambda n: self.keys[n])]
        while left:
            targets = set().union(*left)
            first = all(self._virtual[n] or self._bridge[n] for n in tree)
            path = self._search(state, net, sources, targets, banned, present, first, shut)
            if path is None:
                if not tree:
                    start = sorted(self.keys[n] for n in terms[0])
                    raise RoutingError(f"net {net}: no path from terminal {start[0]}"
                                       + (f" (one of {len(start)})" if len(start) > 1 else "")
                                       + " reaches another terminal")
                stuck = sorted(self.keys[n] for n in min(left, key=lambda t: sorted(self.keys[n] for n in t)))
                raise RoutingError(f"net {net}: no path reaches terminal {stuck[0]}"
                                   + (f" (one of {len(stuck)})" if len(stuck) > 1 else ""))
            for n in path:
                if n not in sources:
                    tree.append(n)
                    sources.add(n)
                    banned |= self._apart[n]
            if path[0] not in tree:
                tree.insert(0, path[0])
            sources = set(tree)
            left = [t for t in left if not (t & sources)]
        return tree

    def _search(self, state, net, sources, targets, banned, present, first, shut):
        size = len(self.keys)
        dist = [math.inf] * size
        prev = [-1] * size
        heap = []
        for s in sorted(sources, key=lambda n: self.keys[n]):
            dist[s] = 0.0
            heap.append((0.0, s))
        heapq.heapify(heap)
        near, hist, base = state.near, state.hist, self._base
        while heap:
            d, u = heapq.heappop(heap)
            if d > dist[u]:
                continue
            if u in targets:
                path = [u]
                while prev[path[-1]] >= 0:
                    path.append(prev[path[-1]])
                return path[::-1]
            if self._virtual[u] and u not in sources:
                continue
            through = self._virtual[u] and not first
            for v in self._adj[u]:
                if v in shut or not self._usable(v, net) or (through and not self._bridge[v]):
                    continue
                counts = near[v]
                others = len(counts) - (1 if net in counts else 0)
                price = (base[v] + hist[v]) * (1 + present * others)
                if v in banned:
                    price *= 1 + SELF_PRICE
                nd = d + price
                if nd < dist[v]:
                    dist[v] = nd
                    prev[v] = u
                    heapq.heappush(heap, (nd, v))
        return None


class Routed:
    """The resources each net uses, with the counts that price them."""

    def __init__(self, grid: Grid):
        if not grid.built:
            grid.build()
        grid._index()
        self.grid = grid
        self.used: dict[str, list[tuple]] = {}
        self.near: list[dict[str, int]] = [{} for _ in grid.keys]   # nets using a resource near each
        self.hist: list[float] = [0.0] * len(grid.keys)
        self.rounds = 0

    @property
    def history(self) -> dict[tuple, float]:
        return {k: h for k, h in zip(self.grid.keys, self.hist) if h}

    def _mark(self, n: int, net: str, step: int) -> None:
        for c in self.grid._near[n]:
            counts = self.near[c]
            count = counts.get(net, 0) + step
            if count:
                counts[net] = count
            else:
                del counts[net]

    def claim(self, net: str, keys: list[tuple]) -> None:
        mine = self.used.setdefault(net, [])
        have = set(mine)
        for k in keys:
            if k not in have:
                mine.append(k)
                have.add(k)
                self._mark(self.grid.ids[k], net, 1)

    def rip_up(self, net: str) -> None:
        for k in self.used.pop(net, []):
            self._mark(self.grid.ids[k], net, -1)

    def free(self, key: tuple, net: str) -> bool:
        """May NET take KEY now: usable, near no other net's resource, and apart from none of its own."""
        if not self.grid.usable(key, net):
            return False
        if any(m != net for m in self.near[self.grid.ids[key]]):
            return False
        mine = set(self.used.get(net, []))
        return not (self.grid.exclusive[key] & mine)

    def clashes(self) -> list[tuple[tuple[str, str], tuple, tuple]]:
        """Each pair of nets using two resources in conflict, and each net using two that one net may not,
        with the two resources, in a fixed order."""
        owner = {}
        for net in sorted(self.used):
            for k in self.used[net]:
                owner.setdefault(k, set()).add(net)
        out = set()
        for net in sorted(self.used):
            mine = set(self.used[net])
            for k in self.used[net]:
                for c in self.grid.exclusive[k] & mine:
                    out.add(((net, net), min(k, c), max(k, c)))
                for c in self.grid.conflicts[k] | {k}:
                    for other in owner.get(c, ()):
                        if other != net:
                            a, b = sorted((net, other))
                            ka, kb = (k, c) if a == net else (c, k)
                            out.add(((a, b), ka, kb))
        return sorted(out, key=lambda t: (t[0], str(t[1]), str(t[2])))
