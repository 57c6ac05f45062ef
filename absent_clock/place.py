"""Transistor placement"""

from __future__ import annotations

import dataclasses
from collections import defaultdict

import networkx as nx
from ortools.sat.python import cp_model

from absent_clock import circuit as circuit_mod
from absent_clock.errors import FlowError

# One CP-SAT worker, a fixed seed and a limit on conflicts (a count, never seconds): a rerun gives the same
# placement. The objective is the channel's density, then the cell width, then the wire length.

SUPPLIES = ("VDD", "VSS")
SEED = 1
MAX_CONFLICTS = 200_000
# Past LARGE fingers the search seldom proves its best, and LARGE_CONFLICTS keeps a placement within the 30 s
# a cell on two cores (make bench-synth)
LARGE = 16
LARGE_CONFLICTS = 20_000
TRACK_NM = 10 ** 5


@dataclasses.dataclass(frozen=True)
class Unit:
    """One finger of a transistor: the thing that takes one gate column in its row."""

    name: str        # device name, with /k for finger k of a multi-finger device
    device: str
    kind: str        # 'n' or 'p'
    gate: str
    s: str           # left net when not flipped
    d: str           # right net when not flipped
    w: int           # finger width, nm
    l: int           # gate length, nm
    role: str


@dataclasses.dataclass
class Column:
    p: Unit | None
    n: Unit | None
    p_flip: bool = False
    n_flip: bool = False

    def unit(self, row):
        return self.p if row == "p" else self.n

    def flip(self, row):
        return self.p_flip if row == "p" else self.n_flip

    def left(self, row):
        u = self.unit(row)
        if u is None:
            return None
        return u.d if self.flip(row) else u.s

    def right(self, row):
        u = self.unit(row)
        if u is None:
            return None
        return u.s if self.flip(row) else u.d

    @property
    def gate(self):
        return (self.p or self.n).gate


@dataclasses.dataclass
class Placement:
    cell: str
    columns: list[Column]
    euler_trails: dict[str, int]
    breaks: dict[str, int]
    status: str
    objective: int | None     # None for a stored placement
    bound: int | None
    cost: dict[str, int]


def nm(metres: float) -> int:
    """SPICE metres to integer nanometres, on the 5 nm grid or refused."""
    v = round(metres * 1e9, 3)
    if abs(v - round(v)) > 1e-3 or round(v) % 5:
        raise FlowError(f"size {metres} m is off the 5 nm grid")
    return int(round(v))


def fold(w: int, limit: int) -> list[int]:
    """Finger widths of a device of width W (nm) in a row that holds fingers up to LIMIT: the fewest fingers,
    as equal as the 5 nm grid allows, the wider ones first."""
    if limit < 5:
        raise FlowError(f"a row that holds fingers of {limit} nm holds none")
    n = -(-w // limit)
    base, extra = divmod(w // 5, n)
    return [5 * (base + (k < extra)) for k in range(n)]


def units_of(circuit, limits: dict[str, int] | None = None) -> list[Unit]:
    """Split every device into fingers; fingers of one device alternate orientation so they share drains.

    A device keeps the circuit's ng where each finger fits its row. Where a finger is wider than LIMITS
    allows for its row, the device is folded into the fewest fingers that fit, the circuit's w their total."""
    out = []
    for dev in circuit.devices:
        ng = int(dev.ng)
        copies = int(getattr(dev, "m", 1) or 1)    # m parallel devices, each of w split into ng fingers
        w = nm(dev.w)
        if w % ng or (w // ng) % 5:
            raise FlowError(f"{circuit.name}: {dev.name}: w={w} nm does not split into {ng} fingers on the grid")
        widths = [w // ng] * ng
        limit = (limits or {}).get(dev.kind)
        if limit is not None and w // ng > limit:
            widths = fold(w, limit)
        widths = widths * copies
        for k, fw in enumerate(widths):
            s, d = (dev.source, dev.drain) if k % 2 == 0 else (dev.drain, dev.source)
            name = dev.name if len(widths) == 1 else f"{dev.name}/{k}"
            out.append(Unit(name, dev.name, dev.kind, dev.gate, s, d, fw, nm(dev.l), dev.role))
    return out


def diffusion_graph(units: list[Unit], kind: str) -> nx.MultiGraph:
    g = nx.MultiGraph()
    for u in units:
        if u.kind == kind:
            g.add_edge(u.s, u.d, key=u.name)
    return g


def euler_trails(g: nx.MultiGraph) -> int:
    """The fewest trails that cover every edge once: per connected part, half its odd-degree nets, at least 1."""
    total = 0
    for part in nx.connected_components(g):
        sub = g.subgraph(part)
        if sub.number_of_edges() == 0:
            continue
        odd = sum(1 for n in sub.nodes if sub.degree(n) % 2)
        total += max(1, odd // 2)
    return total


def trail_hint(g: nx.MultiGraph) -> list[list[tuple[str, str, str]]]:
    """One fewest-trail cover of the row, used as a hint to the solver: Euler paths after pairing odd nets."""
    trails = []
    for part in sorted(nx.connected_components(g), key=lambda p: sorted(p)):
        sub = nx.MultiGraph(g.subgraph(part))
        if sub.number_of_edges() == 0:
            continue
        odd = sorted(n for n in sub.nodes if sub.degree(n) % 2)
        virtual = []
        for i in range(2, len(odd), 2):
            key = f"__virtual{i}"
            sub.add_edge(odd[i], odd[i + 1], key=key)
            virtual.append(key)
        start = odd[0] if odd else sorted(sub.nodes)[0]
        walk = list(nx.eulerian_path(sub, source=start, keys=True)) if odd else \
            list(nx.eulerian_circuit(sub, source=start, keys=True))
        cur = []
        for a, b, k in walk:
            if k in virtual:
                trails.append(cur)
                cur = []
            else:
                cur.append((a, b, k))
        trails.append(cur)
    return [t for t in trails if t]


def net_terminals(units: list[Unit]) -> dict[str, int]:
    count = defaultdict(int)
    for u in units:
        count[u.s] += 1
        count[u.d] += 1
        count[u.gate] += 1
    return count


def place(circuit, rules: dict, max_conflicts: int | None = None, exclude: list[list[Column]] | None = None,
          limits: dict[str, int] | None = None) -> Placement:
    """Order the gate columns of both rows. `exclude` lists placements already refused by the router; LIMITS
    are the widest fingers of each row, past which a device is folded."""
    units = units_of(circuit, limits)
    if max_conflicts is None:
        max_conflicts = MAX_CONFLICTS if len(units) <= LARGE else LARGE_CONFLICTS
    if not units:
        raise FlowError(f"{circuit.name}: no transistors to place")
    for u in units:
        if u.kind not in ("n", "p"):
            raise FlowError(f"{circuit.name}: {u.name}: unknown kind {u.kind!r}")
    rows = {"p": [u for u in units if u.kind == "p"], "n": [u for u in units if u.kind == "n"]}
    graphs = {r: diffusion_graph(units, r) for r in rows}
    trails = {r: euler_trails(graphs[r]) for r in rows}
    ports = set(circuit.ports)
    terms = net_terminals(units)
    # a net that only two diffusion terminals of one row touch, and nothing else, needs no contact when shared
    internal = {net for net, k in terms.items()
                if k == 2 and net not in ports and all(u.gate != net for u in units)}

    g = {k: int(round(v * 1000)) for k, v in rules.items()}
    sd_contact = 2 * g["Cnt_f"] + g["Cnt_a"]            # gate - contact - gate
    sd_plain = g["Gat_b"]                               # gate - gate, shared node with no contact
    sd_end = g["Cnt_f"] + g["Cnt_a"] + g["Cnt_c"]       # gate - contact - end of Activ
    sd_break = 2 * sd_end + g["Act_b"]                  # two ends and the Activ space between
    sd_open = sd_end + g["Gat_d"]                       # a row ends or starts beside the other row's gate

    nP, nN = len(rows["p"]), len(rows["n"])
    K = nP + nN
    m = cp_model.CpModel()
    x = {}
    for r, us in rows.items():
        for u in us:
            for j in range(K):
                x[u.name, j] = m.NewBoolVar(f"x[{u.name},{j}]")
            m.AddExactlyOne(x[u.name, j] for j in range(K))
        for j in range(K):
            m.AddAtMostOne(x[u.name, j] for u in us)
    flip = {u.name: m.NewBoolVar(f"f[{u.name}]") for u in units}
    for pu in rows["p"]:
        for nu in rows["n"]:
            if pu.gate != nu.gate:
                for j in range(K):
                    m.AddBoolOr([x[pu.name, j].Not(), x[nu.name, j].Not()])
    occ = {}
    for r, us in rows.items():
        for j in range(K):
            occ[r, j] = m.NewBoolVar(f"occ[{r},{j}]")
            m.Add(sum(x[u.name, j] for u in us) == occ[r, j])
    used = []
    for j in range(K):
        uj = m.NewBoolVar(f"used[{j}]")
        m.AddMaxEquality(uj, [occ["p", j], occ["n", j]])
        used.append(uj)
    for j in range(K - 1):
        m.AddImplication(used[j + 1], used[j])

    # junction kinds per row: share (with or without contact), break, open (one side empty)
    def right_is(u, net):
        """Literal list: unit u's right terminal is net."""
        opts = []
        if u.d == net:
            opts.append(flip[u.name].Not())
        if u.s == net:
            opts.append(flip[u.name])
        return opts

    share_c, share_p = {}, {}
    junction_cost = []
    for j in range(K - 1):
        widths = []
        for r, us in rows.items():
            zs_c, zs_p = [], []
            for u in us:
                for v in us:
                    if u is v:
                        continue
                    for fu in (0, 1):
                        for fv in (0, 1):
                            ru = u.s if fu else u.d
                            lv = v.d if fv else v.s
                            if ru != lv:
                                continue
                            z = m.NewBoolVar(f"z[{u.name},{v.name},{fu},{fv},{j}]")
                            m.AddImplication(z, x[u.name, j])
                            m.AddImplication(z, x[v.name, j + 1])
                            m.AddImplication(z, flip[u.name] if fu else flip[u.name].Not())
                            m.AddImplication(z, flip[v.name] if fv else flip[v.name].Not())
                            (zs_p if ru in internal else zs_c).append(z)
            sc = m.NewBoolVar(f"sc[{r},{j}]")
            sp = m.NewBoolVar(f"sp[{r},{j}]")
            m.Add(sum(zs_c) == sc)
            m.Add(sum(zs_p) == sp)
            share_c[r, j], share_p[r, j] = sc, sp
            both = m.NewBoolVar(f"both[{r},{j}]")
            m.AddMultiplicationEquality(both, [occ[r, j], occ[r, j + 1]])
            brk = m.NewBoolVar(f"brk[{r},{j}]")
            m.Add(brk == both - sc - sp)
            one = m.NewBoolVar(f"one[{r},{j}]")
            m.Add(one >= occ[r, j] - occ[r, j + 1])
            m.Add(one >= occ[r, j + 1] - occ[r, j])
            m.Add(one <= occ[r, j] + occ[r, j + 1])
            m.Add(one + both <= 1)
            w = m.NewIntVar(0, sd_break, f"w[{r},{j}]")
            m.Add(w == sd_contact * sc + sd_plain * sp + sd_break * brk + sd_open * one)
            widths.append(w)
        wj = m.NewIntVar(0, sd_break, f"wj[{j}]")
        m.AddMaxEquality(wj, widths)
        junction_cost.append(wj)
    # gate columns: each used column is as wide as its longest gate
    col_cost = []
    for j in range(K):
        cj = m.NewIntVar(0, max(u.l for u in units), f"col[{j}]")
        for u in units:
            m.Add(cj >= u.l).OnlyEnforceIf(x[u.name, j])
        col_cost.append(cj)
    width = sum(junction_cost) + sum(col_cost)

    # channel: span of each routed net over doubled coordinates (gate j at 2j+1, junctions at even numbers)
    routed = sorted(n for n, k in terms.items() if n not in SUPPLIES and n not in internal)
    span_lo, span_hi, tracks_cost = {}, {}, []
    coord_max = 2 * K
    for net in routed:
        lo = m.NewIntVar(0, coord_max, f"lo[{net}]")
        hi = m.NewIntVar(0, coord_max, f"hi[{net}]")
        for u in units:
            for j in range(K):
                if u.gate == net:
                    m.Add(lo <= 2 * j + 1).OnlyEnforceIf(x[u.name, j])
                    m.Add(hi >= 2 * j + 1).OnlyEnforceIf(x[u.name, j])
                # left terminal at 2j, right at 2j+2
                for fu in (0, 1):
                    left = u.d if fu else u.s
                    right = u.s if fu else u.d
                    fl = flip[u.name] if fu else flip[u.name].Not()
                    if left == net:
                        m.Add(lo <= 2 * j).OnlyEnforceIf([x[u.name, j], fl])
                        m.Add(hi >= 2 * j).OnlyEnforceIf([x[u.name, j], fl])
                    if right == net:
                        m.Add(lo <= 2 * j + 2).OnlyEnforceIf([x[u.name, j], fl])
                        m.Add(hi >= 2 * j + 2).OnlyEnforceIf([x[u.name, j], fl])
        m.Add(lo <= hi)
        span_lo[net], span_hi[net] = lo, hi
    density = m.NewIntVar(0, len(routed), "tracks")
    for c in range(coord_max + 1):
        covers = []
        for net in routed:
            b = m.NewBoolVar(f"cov[{net},{c}]")
            # b is forced true when lo < c < hi (strictly inside the span)
            inside_lo = m.NewBoolVar("")
            inside_hi = m.NewBoolVar("")
            m.Add(span_lo[net] < c).OnlyEnforceIf(inside_lo)
            m.Add(span_lo[net] >= c).OnlyEnforceIf(inside_lo.Not())
            m.Add(span_hi[net] > c).OnlyEnforceIf(inside_hi)
            m.Add(span_hi[net] <= c).OnlyEnforceIf(inside_hi.Not())
            m.AddBoolOr([inside_lo.Not(), inside_hi.Not(), b])
            covers.append(b)
        if covers:
            m.Add(density >= sum(covers))
    wirelength = sum(span_hi[n] - span_lo[n] for n in routed)

    # twins (pair=) are mirror images about the middle of the used columns: finger k of one opposite finger
    # n-1-k of the other, each one's left net the rail swap of the other's right net
    pairing = circuit_mod.check_pairs(circuit)
    ncols = sum(used)
    for pair in pairing.pairs:
        first = [u for u in units if u.device == pair.first]
        second = [u for u in units if u.device == pair.second]
        for ua, ub in zip(first, reversed(second)):
            m.Add(sum(j * x[ua.name, j] for j in range(K)) + sum(j * x[ub.name, j] for j in range(K)) == ncols - 1)
            for fa in (0, 1):
                ends_a = (ua.d, ua.s) if fa else (ua.s, ua.d)
                image = [pairing.nets.get(net, net) for net in ends_a]
                allowed = [fb for fb in (0, 1) if ([ub.s, ub.d] if fb else [ub.d, ub.s]) == image]
                if not allowed:
                    raise FlowError(f"{circuit.name}: {ua.name} and {ub.name} cannot face each other as mirror "
                                    f"images: no flip of {ub.name} ends in the rail swap of {ua.name}'s nets")
                if len(allowed) == 1:
                    fa_lit = flip[ua.name] if fa else flip[ua.name].Not()
                    m.AddImplication(fa_lit, flip[ub.name] if allowed[0] else flip[ub.name].Not())

    # a refused placement's column order is excluded whatever the flips, and whichever finger of a device
    # takes a column, so that the next try is another order of devices
    for prev in exclude or []:
        lits = []
        for j, col in enumerate(prev):
            for r in ("p", "n"):
                u = col.unit(r)
                if u is None:
                    continue
                here = m.NewBoolVar("")
                fingers = sum(x[v.name, j] for v in rows[r] if v.device == u.device)
                m.Add(fingers == 1).OnlyEnforceIf(here)
                m.Add(fingers == 0).OnlyEnforceIf(here.Not())
                lits.append(here)
        m.AddBoolOr([lit.Not() for lit in lits])

    # hint: the Euler trails, laid left to right
    for r in rows:
        j = 0
        for trail in trail_hint(graphs[r]):
            for a, b, k in trail:
                if (k, j) in x:
                    m.AddHint(x[k, j], 1)
                    u = next(u for u in rows[r] if u.name == k)
                    m.AddHint(flip[k], 0 if u.s == a else 1)
                j += 1

    # channel density ranked ahead of width: each track costs TRACK_NM of width; then wire length
    BIG_W = 10 ** 4
    m.Minimize((width + TRACK_NM * density) * BIG_W + wirelength)
    # no LP relaxation: with it a conflict took about nine times longer on case_dcvsl_or2 (1.15 ms against
    # 0.13 ms), and async_c2_2 proved its best in 16.7 s against 6.9 s without it
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.linearization_level = 0
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = max_conflicts
    status = solver.Solve(m)
    name = solver.StatusName(status)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise FlowError(f"{circuit.name}: placement {name.lower()}: no column order meets the pairing of N and P "
                        f"gates within {max_conflicts} conflicts")
    columns = []
    for j in range(K):
        pu = next((u for u in rows["p"] if solver.Value(x[u.name, j])), None)
        nu = next((u for u in rows["n"] if solver.Value(x[u.name, j])), None)
        if pu is None and nu is None:
            continue
        columns.append(Column(pu, nu, bool(pu and solver.Value(flip[pu.name])),
                              bool(nu and solver.Value(flip[nu.name]))))
    breaks = count_breaks(columns)
    cost = {"width_nm": int(solver.Value(width)), "tracks": int(solver.Value(density)),
            "wirelength": int(solver.Value(wirelength))}
    return Placement(circuit.name, columns, trails, breaks, name, int(solver.ObjectiveValue()),
                     int(solver.BestObjectiveBound()), cost)


def count_breaks(columns: list[Column]) -> dict[str, int]:
    """Diffusion breaks of each row: a finger that does not share its left net with the one just before."""
    breaks = {}
    for r in ("p", "n"):
        b = 0
        prev = None
        for col in columns:
            u = col.unit(r)
            if u is None:
                continue
            if prev is not None and (prev[1] != col.left(r) or prev[0] != col_index(columns, col) - 1):
                b += 1
            prev = (col_index(columns, col), col.right(r))
        breaks[r] = b
    return breaks


def col_index(columns, col):
    for i, c in enumerate(columns):
        if c is col:
            return i
    raise ValueError(col)
