"""In-cell routing"""

from __future__ import annotations

import dataclasses
from collections import defaultdict

from absent_clock.errors import FlowError
from absent_clock.place import Placement, SUPPLIES

# Poly gates run vertically, and Metal1 carries the contacts, the channel's wires, the pins and the rails.
# Every spacing, width, enclosure and extension comes from the rule table, and every row value from the
# template. Where the channel's Metal1 tracks cannot hold the nets without a crossing, a net may run on
# Metal2 (over its row, or over the channel) and land on Via1s. The LEF lists a pin's own Metal2 in its pin
# and other nets' Metal2 as OBS, and every pin keeps a place for the block router's Via1 (pin_access).


class RouteError(FlowError):
    """The channel cannot hold this placement's wires: the placer is asked for another."""


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str      # Magic layer name
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise FlowError(f"empty {self.layer} rectangle {self.x0},{self.y0},{self.x1},{self.y1} on {self.net!r}")


@dataclasses.dataclass
class Frame:
    """Row template and rule values in integer nm."""

    r: dict
    height: int
    site: int
    rail_vss: tuple
    rail_vdd: tuple
    ptap: tuple
    ntap: tuple
    tie_x0: int
    tie_pitch: int
    tie_cut: int
    nwell_y: tuple
    nwell_over: int
    psd_tie: tuple
    psd_pmos: tuple
    psd_over: int

    @classmethod
    def build(cls, rules: dict, template: dict, areas: set[str] = frozenset()) -> "Frame":
        """rules: key -> um (areas: key -> um2, given as the set `areas`); template: the template table."""
        r = {k: to_nm(v, k) for k, v in rules.items() if k not in areas}
        r.update({k: to_nm2(v, k) for k, v in rules.items() if k in areas})
        t = template

        def g(*path):
            node = t
            for p in path:
                if not isinstance(node, dict) or p not in node:
                    raise FlowError(f"tech/template.toml: missing key {'.'.join(path)}")
                node = node[p]
            if isinstance(node, dict):
                node = node["value"]
            return to_nm(node, ".".join(path))
        over = {}
        for part in (("nwell",), ("psd", "tie"), ("psd", "pmos")):
            left, right = g(*part, "overhang_left"), g(*part, "overhang_right")
            if left != right:
                raise FlowError(f"tech/template.toml: {'.'.join(part)} overhangs differ ({left}, {right} nm): "
                                f"the synthesiser draws one for both sides")
            over[part] = left
        if over["psd", "tie"] != over["psd", "pmos"]:
            raise FlowError("tech/template.toml: the two pSD bands overhang the cell differently")
        return cls(
            r=r,
            height=g("row", "height"), site=g("row", "site_width"),
            rail_vss=(g("rails", "vss", "y0"), g("rails", "vss", "y1")),
            rail_vdd=(g("rails", "vdd", "y0"), g("rails", "vdd", "y1")),
            ptap=(g("ties", "ptap", "y0"), g("ties", "ptap", "y1")),
            ntap=(g("ties", "ntap", "y0"), g("ties", "ntap", "y1")),
            tie_x0=g("ties", "ptap", "contact_x_first"), tie_pitch=g("ties", "ptap", "contact_x_pitch"),
            tie_cut=g("ties", "ptap", "contact_size"),
            nwell_y=(g("nwell", "y0"), g("nwell", "y1")), nwell_over=over["nwell",],
            psd_tie=(g("psd", "tie", "y0"), g("psd", "tie", "y1")),
            psd_pmos=(g("psd", "pmos", "y0"), g("psd", "pmos", "y1")),
            psd_over=over["psd", "tie"],
        )

    # rows: NMOS Activ sits on n_base, PMOS Activ hangs from p_top
    @property
    def n_base(self):
        r = self.r
        return max(self.ptap[1] + r["Act_b"], self.psd_tie[1] + r["pSD_j"])

    @property
    def n_top_max(self):
        r = self.r
        return min(self.nwell_y[0] - r["NW_d"], self.psd_pmos[0] - r["pSD_j"], self.psd_pmos[0] - r["pSD_d"])

    @property
    def p_top(self):
        r = self.r
        return min(self.ntap[0] - r["Act_b"], self.psd_pmos[1] - r["pSD_i"])

    @property
    def p_bot_min(self):
        r = self.r
        return max(self.nwell_y[0] + r["NW_c"], self.psd_pmos[0] + r["pSD_i"], self.psd_pmos[0] + r["pSD_c"])

    @property
    def finger_limits(self) -> dict[str, int]:
        """The widest finger each row holds, in nm."""
        return {"n": self.n_top_max - self.n_base, "p": self.p_top - self.p_bot_min}

    @property
    def edge(self):
        """Least distance from the cell edge to Activ: half the Activ space, and a PMOS Activ's derived pSD
        (grown by pSD_c) stays inside the template's band overhang."""
        r = self.r
        return grid_up(max(half_up(r["Act_b"]), r["pSD_c"] - self.psd_over))


def to_nm(v, what) -> int:
    try:
        f = float(v) * 1000.0
    except (TypeError, ValueError):
        raise FlowError(f"value {v!r} of {what} is not a number")
    n = int(round(f))
    if abs(f - n) > 1e-6:
        raise FlowError(f"value {v!r} of {what} is off the 1 nm grid")
    return n


def to_nm2(v, what) -> int:
    """An area in um2 to nm2."""
    try:
        f = float(v) * 1e6
    except (TypeError, ValueError):
        raise FlowError(f"value {v!r} of {what} is not a number")
    return int(round(f))


def half_up(v: int) -> int:
    return (v + 1) // 2


def grid_up(v: int, grid: int = 5) -> int:
    return -(-v // grid) * grid


@dataclasses.dataclass
class Terminal:
    net: str
    row: str          # 'p', 'n' or 'g' (a gate's poly contact)
    coord: int        # order along the cell: junction slots and gate columns
    junction: int = -1
    slot: str = ""    # 'L', 'M', 'R' within a junction
    column: int = -1  # gate column


@dataclasses.dataclass
class Region:
    """A stretch of source/drain Activ in one row at one junction."""

    row: str
    junction: int
    slot: str
    net: str
    contact: bool
    height: int
    left_w: int | None    # width of the gate on its left (None: the Activ starts here)
    right_w: int | None   # width of the gate on its right (None: the Activ ends here)


@dataclasses.dataclass
class Layout:
    cell: str
    width: int
    height: int
    rects: list[Rect]
    labels: list[tuple[str, Rect]]     # (port name, Metal1 rect that carries it)
    ports: list[str]
    tracks: dict[str, int]
    frame: Frame
    extent: int = 0                    # right edge of the drawing before rounding up to the site


def coord(junction: int, slot: str) -> int:
    return 5 * junction + {"L": 1, "M": 2, "R": 3}[slot]


def gate_coord(column: int) -> int:
    return 5 * column + 4


def topology(pl: Placement, ports):
    """Source/drain regions of both rows and the terminals that need the channel."""
    cols = pl.columns
    n = len(cols)
    terms = defaultdict(int)
    for c in cols:
        for row in ("p", "n"):
            u = c.unit(row)
            if u is not None:
                terms[u.s] += 1
                terms[u.d] += 1
                terms[u.gate] += 1
    gates = {c.gate for c in cols}
    internal = {net for net, k in terms.items() if k == 2 and net not in ports and net not in gates}
    regions = []
    for j in range(n + 1):
        for row in ("p", "n"):
            left = cols[j - 1] if j > 0 else None
            right = cols[j] if j < n else None
            lu = left.unit(row) if left else None
            ru = right.unit(row) if right else None
            ln = left.right(row) if lu else None
            rn = right.left(row) if ru else None
            if lu and ru and ln == rn:
                regions.append(Region(row, j, "M", ln, ln not in internal, max(lu.w, ru.w), lu.w, ru.w))
            else:
                if lu:
                    regions.append(Region(row, j, "L", ln, True, lu.w, lu.w, None))
                if ru:
                    regions.append(Region(row, j, "R", rn, True, ru.w, None, ru.w))
    for reg in regions:
        if reg.net in SUPPLIES and not ((reg.row == "p" and reg.net == "VDD") or (reg.row == "n" and reg.net == "VSS")):
            raise FlowError(f"{pl.cell}: {reg.net} on a {reg.row.upper()}MOS source/drain: the rows cannot reach "
                            f"that rail")
    for c in cols:
        if c.gate in SUPPLIES:
            raise FlowError(f"{pl.cell}: a gate tied to {c.gate}: draw a tie, not a gate on a rail")
    return regions, internal


MAX_ASSIGNMENTS = 64
MAX_NODES = 200_000


def gate_groups(pl: Placement) -> list[list[int]]:
    """Runs of adjacent gate columns on one net: a poly bar in the channel joins each run, one contact serves it."""
    groups = []
    for j, c in enumerate(pl.columns):
        if groups and pl.columns[groups[-1][-1]].gate == c.gate and groups[-1][-1] == j - 1:
            groups[-1].append(j)
        else:
            groups.append([j])
    return groups


def pc_columns(pl: Placement, regions) -> dict[str, tuple[list[int], list[list[int]]]]:
    """For each gate net: the columns that carry its poly contacts (one a group) and its groups.

    A group's contact goes to the column nearest the mean place of the net's other terminals (the leftmost of
    equals), so that its wire need not pass the group."""
    out = {}
    groups = gate_groups(pl)
    for net in sorted({c.gate for c in pl.columns}):
        mine = [g for g in groups if pl.columns[g[0]].gate == net]
        chosen = []
        for g in mine:
            others = [coord(reg.junction, reg.slot) for reg in regions if reg.contact and reg.net == net]
            others += [gate_coord(h[len(h) // 2]) for h in mine if h is not g]
            if others:
                target = sum(others) / len(others)
                j = min(g, key=lambda k: (abs(gate_coord(k) - target), k))
            else:
                j = g[(len(g) - 1) // 2]
            chosen.append(j)
        out[net] = (chosen, mine)
    return out


@dataclasses.dataclass
class Routing:
    """One way to wire the channel: each channel net's track and layer, and the nets on a row's Metal2."""

    track: dict[str, int]        # channel net -> track (0 lowest)
    layer: dict[str, str]        # channel net -> "m1" or "m2"
    row_nets: dict[str, str]     # net -> "p" or "n": wired on Metal2 along that row, off the channel

    @property
    def metal2(self) -> int:
        return sum(1 for v in self.layer.values() if v == "m2") + len(self.row_nets)


def channel_terminals(pl: Placement, regions):
    """Each net's terminals in the channel: its contacted regions and the poly contacts of its gates."""
    terms = defaultdict(list)
    for reg in regions:
        if reg.contact and reg.net not in SUPPLIES:
            terms[reg.net].append(Terminal(reg.net, reg.row, coord(reg.junction, reg.slot), reg.junction, reg.slot))
    for net, (col, _group) in pc_columns(pl, regions).items():
        for j in col:
            terms[net].append(Terminal(net, "g", gate_coord(j), column=j))
    return terms


def assign_tracks(pl: Placement, regions, ports, ntracks: int, limit: int = MAX_ASSIGNMENTS, metal2: bool = False,
                  m2_apart: int = 2, m2_tracks: set[int] | None = None, m2_gate_tracks: set[int] | None = None,
                  max_nodes: int = MAX_NODES):
    """Wire each channel net so that no Metal1 wire crosses another net's strip, contact or via.

    With metal2 False every net takes a Metal1 track. With metal2 True a net may instead take a Metal2 wire
    on a track (it then crosses Metal1 freely, and lands by Via1 on its terminals), or, when all its
    terminals are contacts in one row, that row's Metal2 wire (one net a row). Two Metal2 wires in the
    channel keep m2_apart tracks apart, and a Via1 landing, taller than a Metal1 wire, also blocks the tracks
    beside it. m2_tracks are the tracks a Metal2 wire may take, m2_gate_tracks those where a poly contact
    can hold a Via1 landing. Yields up to `limit` routings in a fixed order, those with the fewest Metal2
    wires first; the caller keeps the narrowest cell. The search stops at max_nodes steps (a count)."""
    terms = channel_terminals(pl, regions)
    # a net whose only terminals are one contact in each row at the same place joins them by a straight strip
    through = {}
    need = {}
    for net, ts in terms.items():
        by_coord = defaultdict(set)
        for term in ts:
            if term.row in ("p", "n"):
                by_coord[term.coord].add(term.row)
        throughs = [c for c, rows in by_coord.items() if rows == {"p", "n"}]
        for c in throughs:
            through[net, c] = True
        singles = [term for term in ts if term.row in ("p", "n") and term.coord not in throughs]
        gates_ = [term for term in ts if term.row == "g"]
        places = len(throughs) + len(singles) + len(gates_)
        if places >= 2 or gates_:
            need[net] = ts
        elif places == 1 and not throughs and net not in ports:
            raise RouteError(f"{pl.cell}: net {net} has a single contact and nothing else")
    nets = sorted(need, key=lambda k: (min(term.coord for term in need[k]), k))
    spans = {k: (min(term.coord for term in need[k]), max(term.coord for term in need[k])) for k in nets}
    one_row = {}
    for k in nets:
        rows = {term.row for term in need[k]}
        if len(rows) == 1 and rows <= {"p", "n"} and not any(through.get((k, term.coord)) for term in need[k]):
            one_row[k] = rows.pop()

    def options(net):
        out = [("m1", tr) for tr in range(ntracks)]
        if metal2:
            if net in one_row:
                out.append(("row", one_row[net]))
            allowed = m2_tracks if m2_tracks is not None else set(range(ntracks))
            if any(term.row == "g" for term in need[net]):
                allowed = allowed & (m2_gate_tracks if m2_gate_tracks is not None else allowed)
            out += [("m2", tr) for tr in range(ntracks) if tr in allowed]
        return out

    def blocks(other: str, t_other: int, term: Terminal, track: int) -> bool:
        """Does a terminal of net `other` (on track t_other) block a Metal1 wire on `track` at term.coord?"""
        if layer_of[other] == "m2" and abs(track - t_other) <= 1:
            return True                     # its Via1 landing is taller than a track
        if term.row == "g":
            return track == t_other
        if through.get((other, term.coord)):
            return True
        if term.row == "p":
            return track >= t_other
        return track <= t_other

    def vertical_ok(net):
        # at one place, a PMOS strip must come down onto a track above the NMOS strip's (two above, when
        # either lands a Via1)
        mine = [(term.coord, term.row) for term in need[net] if term.row in ("p", "n")
                and not through.get((net, term.coord))]
        for c, row in mine:
            for other in track_of:
                if other == net:
                    continue
                for term in need[other]:
                    if term.coord != c or term.row in ("g", row) or through.get((other, c)):
                        continue
                    top, bot = (net, other) if row == "p" else (other, net)
                    gap = 2 if "m2" in (layer_of[top], layer_of[bot]) else 1
                    if track_of[top] - track_of[bot] < gap:
                        return False
        return True

    def consistent(net):
        tr, ly = track_of[net], layer_of[net]
        lo, hi = spans[net]
        for other, to in track_of.items():
            if other == net:
                continue
            lo2 = layer_of[other]
            if ly == "m2" and lo2 == "m2" and abs(tr - to) < m2_apart:
                return False
            # a Metal1 wire must not pass the other's terminals, and the other's Metal1 wire not ours
            for a, ta, b, tb in ((net, tr, other, to), (other, to, net, tr)):
                if layer_of[a] != "m1":
                    continue
                alo, ahi = spans[a]
                if alo == ahi:
                    continue
                for term in need[b]:
                    if alo < term.coord < ahi and blocks(b, tb, term, ta):
                        return False
            # two Metal1 wires on one track may not overlap
            if ly == "m1" and lo2 == "m1" and to == tr:
                olo, ohi = spans[other]
                if not (hi < olo or ohi < lo):
                    return False
        return vertical_ok(net)

    track_of: dict[str, int] = {}
    layer_of: dict[str, str] = {}
    row_nets: dict[str, str] = {}
    found: list[Routing] = []
    steps = [0]

    def search(i):
        steps[0] += 1
        if len(found) >= limit or steps[0] > max_nodes:
            return
        if i == len(nets):
            found.append(Routing(dict(track_of), dict(layer_of), dict(row_nets)))
            return
        net = nets[i]
        for ly, where in options(net):
            if ly == "row":
                if where in row_nets.values():
                    continue
                row_nets[net] = where
                search(i + 1)
                del row_nets[net]
                continue
            track_of[net], layer_of[net] = where, ly
            if consistent(net):
                search(i + 1)
            del track_of[net], layer_of[net]

    search(0)
    if not found:
        raise RouteError(f"{pl.cell}: {len(nets)} channel nets do not fit {ntracks} tracks without a crossing"
                         + (", with Metal2 wires as well" if metal2 else "")
                         + (f" (search stopped at {max_nodes} steps)" if steps[0] > max_nodes else ""))
    # a pin net on Metal2 keeps only its Metal1 outside the vias as pin: such routings come last
    found.sort(key=lambda ro: (sum(1 for k in ro.layer if ro.layer[k] == "m2" and k in ports)
                               + sum(1 for k in ro.row_nets if k in ports), ro.metal2))
    return found, need, through


def pad_sizes(r: dict) -> tuple[int, int]:
    """Poly pad around a poly contact, and a pin's square Metal1 pad (Metal1's least area, room for a Via1)."""
    cut = r["Cnt_a"]
    ppad = cut + 2 * r["Cnt_d"]
    pin_pad = max(cut + 2 * r["M1_c1"], r["V1_a"] + 2 * r["V1_c1"], isqrt_up(r["M1_d"]))
    return ppad, grid_up(pin_pad, 10)


def contact_rows(r: dict, row: str, a0: int, a1: int) -> list[int]:
    """Lower edges of the contact cuts of a source/drain region spanning a0..a1, packed against the rail
    side of the row (NMOS from the bottom, PMOS from the top) so that the channel keeps the most room."""
    cut, step = r["Cnt_a"], r["Cnt_a"] + r["Cnt_b"]
    h = a1 - a0
    ncut = (h - 2 * r["Cnt_c"] - cut) // step + 1
    if ncut < 1:
        raise FlowError(f"a {row.upper()}MOS contact region of {h} nm holds no contact (needs {cut + 2 * r['Cnt_c']})")
    if row == "n":
        return [a0 + r["Cnt_c"] + k * step for k in range(ncut)]
    return [a1 - r["Cnt_c"] - cut - k * step for k in reversed(range(ncut))]


def route(pl: Placement, circuit, rules: dict, template: dict, areas: set[str] = frozenset()) -> Layout:
    fr = Frame.build(rules, template, areas)
    r = fr.r
    ports = list(circuit.ports)
    cols = pl.columns
    regions, internal = topology(pl, ports)

    # widen a contacted region that is lower than a contact with its Activ enclosure; the Activ steps back
    # to the finger's width Gat_d from the gate
    land = r["Cnt_a"] + 2 * r["Cnt_c"]
    for reg in regions:
        if reg.contact and reg.height < land:
            reg.height = land
    wn = max([c.n.w for c in cols if c.n] + [g.height for g in regions if g.row == "n"], default=0)
    wp = max([c.p.w for c in cols if c.p] + [g.height for g in regions if g.row == "p"], default=0)
    n_base, p_top = fr.n_base, fr.p_top
    n_top, p_bot = n_base + wn, p_top - wp
    if n_top > fr.n_top_max:
        raise FlowError(f"{pl.cell}: an NMOS finger of {wn} nm does not fit under the PMOS band "
                        f"(at most {fr.n_top_max - n_base} nm): split it into more fingers (ng)")
    if p_bot < fr.p_bot_min:
        raise FlowError(f"{pl.cell}: a PMOS finger of {wp} nm does not fit in the NWell band "
                        f"(at most {p_top - fr.p_bot_min} nm): split it into more fingers (ng)")
    cut = r["Cnt_a"]
    # tracks: poly-contact cuts keep Cnt_e from Activ; pads of two tracks clear each other by Gat_b; a pad
    # or wire on a track keeps M1_b from the contact strips of the rows
    ppad, pin_pad = pad_sizes(r)
    pins = [p for p in ports if p not in SUPPLIES]
    stripped = {reg.net for reg in regions if reg.contact}
    pad_hy = half_up(pin_pad) if any(p not in stripped for p in pins) else half_up(cut)
    n_strip = max((contact_rows(r, "n", n_base, n_base + reg.height)[-1] + cut + r["M1_c1"]
                   for reg in regions if reg.contact and reg.row == "n"), default=n_base)
    p_strip = min((contact_rows(r, "p", p_top - reg.height, p_top)[0] - r["M1_c1"]
                   for reg in regions if reg.contact and reg.row == "p"), default=p_top)
    t_lo = max(n_top + r["Cnt_e"] + half_up(cut), n_strip + r["M1_b"] + pad_hy)
    t_hi = min(p_bot - r["Cnt_e"] - half_up(cut), p_strip - r["M1_b"] - pad_hy)
    pitch = max(cut + 2 * r["Cnt_d"] + r["Gat_b"], r["M1_a"] + r["M1_b"])
    if t_hi < t_lo:
        raise FlowError(f"{pl.cell}: no room for a poly contact between the rows ({p_bot - n_top} nm)")
    ntracks = (t_hi - t_lo) // pitch + 1
    spare = (t_hi - t_lo) - (ntracks - 1) * pitch
    base = t_lo + (spare // 2) // 5 * 5
    track_y = [base + k * pitch for k in range(ntracks)]

    # Metal2: one wire along each row (over its landing contacts) and the channel tracks far enough from both
    # rows' wires for Metal2 spacing; a poly contact takes a Via1 only where a pin-sized pad fits
    row_y = {"n": n_base + half_up(land), "p": p_top - half_up(land)}
    m2_gap = r["Mn_a"] + r["Mn_b"]
    m2_tracks = {k for k, y in enumerate(track_y) if y - row_y["n"] >= m2_gap and row_y["p"] - y >= m2_gap}
    m2_gate_tracks = {k for k, y in enumerate(track_y)
                      if y - half_up(pin_pad) - r["M1_b"] >= n_strip and y + half_up(pin_pad) + r["M1_b"] <= p_strip}
    m2_apart = 1 if pitch >= m2_gap else 2
    try:
        found, need, through = assign_tracks(pl, regions, ports, ntracks)
    except RouteError:
        found, need, through = assign_tracks(pl, regions, ports, ntracks, metal2=True, m2_apart=m2_apart,
                                             m2_tracks=m2_tracks, m2_gate_tracks=m2_gate_tracks)
    best, blocked = None, []
    for routing in found:
        lay = _draw(pl, circuit, fr, regions, need, through, routing, track_y, n_base, p_top, row_y)
        shut = [p for p in ports if p not in SUPPLIES and pin_access(lay, r, p) is None]
        if shut:
            blocked.append(shut)
            continue
        if best is None or (lay.width, lay.extent) < (best.width, best.extent):
            best = lay
    if best is None:
        raise RouteError(f"{pl.cell}: in each of {len(found)} routings a pin has no place for a Via1 from "
                         f"above (first: {', '.join(blocked[0])}): another net's Metal2 covers it")
    return best


ACCESS_STEP = 5   # nm: the grid on which pin_access looks for a Via1


def pin_access(lay: Layout, r: dict, pin: str) -> tuple[int, int] | None:
    """A place for the block router's Via1 on a pin, or None.

    The place is the lowest, then leftmost, centre on a 5 nm grid where a Via1 cut with its Metal1
    enclosure (V1.c on two opposite sides, V1.c1 on the others) lies inside one of the pin's Metal1
    rectangles, and its Metal2 landing (M2.c and M2.c1 the same way, at least Mn.a wide) keeps Mn.b from
    every other net's Metal2 and Via1 and stays inside the cell. The pin's own Metal2 may overlap it."""
    v1 = r["V1_a"]
    h = half_up(v1)
    m1 = [q for q in lay.rects if q.layer == "m1" and q.net == pin]
    if not m1:
        raise FlowError(f"{lay.cell}: pin {pin} has no Metal1")
    others = [q for q in lay.rects if q.layer in ("m2", "via1") and q.net != pin]
    space = r["Mn_b"]
    # (Metal1 enclosure x, y) and (Metal2 enclosure x, y) of the cut, both ways round
    ways = [((r["V1_c1"], r["V1_c"]), (r["M2_c1"], r["M2_c"])),
            ((r["V1_c"], r["V1_c1"]), (r["M2_c"], r["M2_c1"])),
            ((r["V1_c1"], r["V1_c"]), (r["M2_c"], r["M2_c1"])),
            ((r["V1_c"], r["V1_c1"]), (r["M2_c1"], r["M2_c"]))]
    for q in sorted(m1, key=lambda q: (q.y0, q.x0)):
        for (ex, ey), (mx, my) in ways:
            hx2 = max(h + mx, half_up(r["Mn_a"]))
            hy2 = max(h + my, half_up(r["Mn_a"]))
            y = q.y0 + h + ey
            while y + h + ey <= q.y1:
                x = q.x0 + h + ex
                while x + h + ex <= q.x1:
                    land = (x - hx2, y - hy2, x + hx2, y + hy2)
                    inside = land[0] >= 0 and land[2] <= lay.width and land[1] >= 0 and land[3] <= lay.height
                    if inside and not any(o.x0 < land[2] + space and land[0] - space < o.x1
                                          and o.y0 < land[3] + space and land[1] - space < o.y1 for o in others):
                        return x, y
                    x += ACCESS_STEP
                y += ACCESS_STEP
    return None


def _draw(pl, circuit, fr, regions, need, through, routing, track_y, n_base, p_top, row_y) -> Layout:
    r = fr.r
    ports = list(circuit.ports)
    cols = pl.columns
    ntracks = len(track_y)
    cut = r["Cnt_a"]
    pins = [p for p in ports if p not in SUPPLIES]
    m1w = r["M1_a"]
    endcap = r["M1_c1"]
    ppad, pin_pad = pad_sizes(r)

    # a pin whose only Metal1 is over its poly contacts gets square pads; other nets a wire's end
    stripped = {reg.net for reg in regions if reg.contact}
    assign = routing.track
    on_m2 = {net for net, ly in routing.layer.items() if ly == "m2"}
    vias = on_m2 | set(routing.row_nets)
    padded = {p for p in pins if p not in stripped} | on_m2

    def pc_half(net):
        return half_up(pin_pad) if net in padded else half_up(cut) + endcap

    def pc_half_y(net):
        return half_up(pin_pad) if net in padded else half_up(cut)

    strip_half = half_up(cut)  # Metal1 over a contact column: as wide as the cut (M1.c is zero)
    pin_strip_half = max(strip_half, half_up(r["V1_a"] + 2 * r["V1_c"]))

    def s_half(net):
        return pin_strip_half if net in pins or net in vias else strip_half

    # vertical extent of each region's strip
    def strip_span(reg):
        """y0, y1 of the strip over a region's contacts, and which channel tracks it covers."""
        h = reg.height
        if reg.row == "n":
            a0, a1 = n_base, n_base + h
        else:
            a0, a1 = p_top - h, p_top
        cuts = contact_rows(r, reg.row, a0, a1)
        y0, y1 = cuts[0] - endcap, cuts[-1] + cut + endcap
        net = reg.net
        c = coord(reg.junction, reg.slot)
        if net == "VSS":
            y0 = fr.rail_vss[0]
        elif net == "VDD":
            y1 = fr.rail_vdd[1]
        elif through.get((net, c)) and net not in assign:
            # the net's only terminals: one contact in each row here; its strip joins them across the channel
            if reg.row == "n":
                y1 = max(y1, p_top - max(g.height for g in regions if g.row == "p" and g.net == net
                                         and coord(g.junction, g.slot) == c) + r["Cnt_c"])
            else:
                y0 = min(y0, n_base + max(g.height for g in regions if g.row == "n" and g.net == net
                                          and coord(g.junction, g.slot) == c) - r["Cnt_c"])
        elif net in assign:
            if through.get((net, c)):
                if reg.row == "n":
                    y1 = max(y1, track_y[-1] + half_up(m1w))
                else:
                    y0 = min(y0, track_y[0] - half_up(m1w))
            else:
                t = track_y[assign[net]]
                if reg.row == "n":
                    y1 = max(y1, t + half_up(m1w))
                else:
                    y0 = min(y0, t - half_up(m1w))
        return a0, a1, cuts, y0, y1

    # ---- x positions: walk the columns left to right -------------------------------------------------
    # each element has a left edge; gaps come from the rules between neighbours that can interact
    n = len(cols)
    gate_x = [0] * n          # left edge of each gate's poly over Activ
    gate_l = [max(u.l for u in (c.p, c.n) if u) for c in cols]
    contact_x = {}            # (row, junction, slot) -> left edge of the contact column
    act_end = {}              # (row, junction, slot) -> (x0, x1) of the region's Activ
    regs = defaultdict(list)
    for reg in regions:
        regs[reg.junction].append(reg)

    pcmap = pc_columns(pl, regions)
    has_pc = {j for net, (chosen, _) in pcmap.items() for j in chosen}

    def gate_pc(j):
        net = cols[j].gate
        return net, assign[net]

    # a pad beside a tight junction (shared Activ, no contact: the gates sit Gat_b apart) moves off it, so
    # that it stands out of its gate line on the other side only
    def tight(j):
        here_ = [g for g in regions if g.junction == j]
        return 0 < j < len(cols) and bool(here_) and not any(g.contact for g in here_)

    off = []
    for j in range(len(cols)):
        pr0 = max(0, half_up(ppad) - max(u.l for u in (cols[j].p, cols[j].n) if u) // 2)
        tl, tr = tight(j), tight(j + 1)
        off.append(-pr0 if tr and not tl else pr0 if tl and not tr else 0)

    def strip_tracks(reg):
        """Tracks a region's strip passes (as indices), for spacing against poly-contact pads."""
        c = coord(reg.junction, reg.slot)
        if reg.contact and through.get((reg.net, c)) and reg.net not in assign:
            return set(range(ntracks))
        if not reg.contact or reg.net in SUPPLIES or reg.net not in assign:
            return set()
        if through.get((reg.net, c)):
            return set(range(ntracks))
        t = assign[reg.net]
        if reg.net in on_m2:
            # the Via1 landing stands over the tracks beside its own
            return set(range(max(0, t - 1), ntracks)) if reg.row == "p" else set(range(0, min(ntracks, t + 2)))
        return set(range(t, ntracks)) if reg.row == "p" else set(range(0, t + 1))

    def min_gate_to_contact(reg, gate_j, side):
        """Least space from gate gate_j's poly edge to a contact of reg (side: the gate is 'left'/'right')."""
        w_gate = reg.left_w if side == "left" else reg.right_w
        d = r["Cnt_f"]
        if w_gate is not None and reg.height > w_gate:
            d = max(d, r["Gat_d"] + r["Cnt_c"])          # the Activ widens beside the gate: a jog
        # a poly contact of another net on a track this strip passes
        net_g, tg = gate_pc(gate_j)
        if gate_j in has_pc and net_g != reg.net and tg in strip_tracks(reg):
            toward = off[gate_j] if side == "left" else -off[gate_j]
            d = max(d, r["M1_b"] + pc_half(net_g) + toward - half_up(gate_l[gate_j])
                    + (s_half(reg.net) - half_up(cut)))
        return d

    x = fr.edge
    for j in range(n + 1):
        here = regs[j]
        prev_gate_right = gate_x[j - 1] + gate_l[j - 1] if j > 0 else None
        # place contacts L, M, R in order; each row's Activ constraints, and Metal1 between strips
        placed = []   # (slot, row, x0 of contact)
        start = x if j == 0 else prev_gate_right
        for slot in ("L", "M", "R"):
            cands = [g for g in here if g.slot == slot]
            if not cands:
                continue
            xs = []
            for reg in cands:
                if j == 0 or reg.left_w is None and j > 0 and prev_gate_right is not None and slot != "L":
                    pass
                lo = start
                if reg.left_w is not None:          # a gate on the left of this region in its row
                    lo = prev_gate_right + (min_gate_to_contact(reg, j - 1, "left") if reg.contact else 0)
                else:
                    # the Activ starts here: after the previous Activ in this row, and clear of the gate
                    prev = [v for (rw, jj, s), v in act_end.items() if rw == reg.row]
                    a_start = max([e[1] + r["Act_b"] for e in prev] + [fr.edge if j == 0 else prev_gate_right + r["Gat_d"]])
                    lo = a_start + r["Cnt_c"]
                # Metal1 clearance from contacts already placed at this junction (other nets)
                for (s2, row2, x2, net2) in placed:
                    if net2 != reg.net:
                        lo = max(lo, x2 + cut + s_half(net2) - half_up(cut) + r["M1_b"] + s_half(reg.net) - half_up(cut))
                    elif row2 == reg.row:
                        lo = max(lo, x2 + cut + r["Cnt_b"])
                xs.append((reg, grid_up(lo)))
            xslot = max(v for _, v in xs)
            for reg, _ in xs:
                contact_x[reg.row, j, slot] = xslot
                placed.append((slot, reg.row, xslot, reg.net))
                # Activ extent of the region
                a0 = None if reg.left_w is not None else xslot - r["Cnt_c"]
                a1 = None if reg.right_w is not None else xslot + cut + r["Cnt_c"]
                act_end[reg.row, j, slot] = (a0, a1 if a1 is not None else xslot + cut + r["Cnt_c"])
        # non-contacted shared regions only need the poly space
        if j == n:
            ends = [v[1] for v in act_end.values() if v[1] is not None]
            right = max(ends) + fr.edge
            break
        # the next gate
        lo = prev_gate_right + r["Gat_b"] if j > 0 else fr.edge
        for reg in here:
            if reg.right_w is None:
                continue
            if reg.contact:
                lo = max(lo, contact_x[reg.row, j, reg.slot] + cut + min_gate_to_contact(reg, j, "right"))
            else:
                lo = max(lo, (prev_gate_right if j > 0 else 0) + r["Gat_b"])
            if reg.left_w is None and not reg.contact:
                raise FlowError(f"{pl.cell}: an uncontacted region that starts the Activ")
        for reg in here:
            if reg.left_w is None and reg.right_w is not None and not reg.contact:
                pass
        for (s2, row2, x2, net2) in placed:
            # a pad on the next gate's track near a strip of another net that passes it
            pass
        if j > 0:
            # poly-contact pads of the previous and the next gate on one track
            # poly pads stand out of their gate lines; a pad keeps Gat_b from the neighbouring line, and two
            # pads on one track keep it from each other (their Metal1 pads, smaller, then clear M1_b)
            na, ta = gate_pc(j - 1)
            nb, tb = gate_pc(j)
            if na != nb:
                pr = max(0, half_up(ppad) + off[j - 1] - half_up(gate_l[j - 1]))
                pl_ = max(0, half_up(ppad) - off[j] - half_up(gate_l[j]))
                need_gap = r["Gat_b"] + (pr + pl_ if ta == tb else max(pr, pl_))
                if ta == tb and (j - 1) in has_pc and j in has_pc:
                    mr = max(0, pc_half(na) + off[j - 1] - half_up(gate_l[j - 1]))
                    ml = max(0, pc_half(nb) - off[j] - half_up(gate_l[j]))
                    need_gap = max(need_gap, r["M1_b"] + mr + ml)
                lo = max(lo, prev_gate_right + need_gap)
        gate_x[j] = grid_up(lo)
        # a region whose right side has no gate has its Activ end recorded; one with a left gate starts there
    width = grid_up(right, fr.site)
    if width % fr.site:
        width = (width // fr.site + 1) * fr.site

    # ---- shapes --------------------------------------------------------------------------------------
    rects: list[Rect] = []
    diff = {"n": "ndiff", "p": "pdiff"}
    dcon = {"n": "ndc", "p": "pdc"}
    fet = {"n": "nmos", "p": "pmos"}

    def activ_y(row, h):
        return (n_base, n_base + h) if row == "n" else (p_top - h, p_top)

    # transistor channels and gate poly
    pcs = []
    for j, c in enumerate(cols):
        l = gate_l[j]
        x0 = gate_x[j]
        cx = x0 + l // 2
        ylo, yhi = None, None
        for row in ("p", "n"):
            u = c.unit(row)
            if u is None:
                continue
            ux0 = cx - u.l // 2
            a0, a1 = activ_y(row, u.w)
            rects.append(Rect(fet[row], ux0, a0, ux0 + u.l, a1, u.gate))
            lo_, hi_ = a0 - r["Gat_c"], a1 + r["Gat_c"]
            rects.append(Rect("poly", ux0, lo_, ux0 + u.l, a0, u.gate))
            rects.append(Rect("poly", ux0, a1, ux0 + u.l, hi_, u.gate))
            ylo = lo_ if ylo is None else min(ylo, lo_)
            yhi = hi_ if yhi is None else max(yhi, hi_)
        net, t = gate_pc(j)
        ty = track_y[t]
        half_l = min(u.l for u in (c.p, c.n) if u) // 2
        # poly from each device to the pad
        py0, py1 = ty - half_up(ppad), ty + half_up(ppad)
        if c.n is not None:
            rects.append(Rect("poly", cx - half_l, n_base + c.n.w, cx - half_l + 2 * half_l, max(py1, n_base + c.n.w + 5), net))
        if c.p is not None:
            rects.append(Rect("poly", cx - half_l, min(py0, p_top - c.p.w - 5), cx - half_l + 2 * half_l, p_top - c.p.w, net))
        px = cx + off[j]
        rects.append(Rect("poly", px - half_up(ppad), py0, px - half_up(ppad) + ppad, py1, net))
        if j in has_pc:
            rects.append(Rect("pc", px - half_up(cut), ty - half_up(cut), px - half_up(cut) + cut,
                              ty - half_up(cut) + cut, net))
            pcs.append((j, net, px, ty))
        if j > 0 and cols[j - 1].gate == net:
            # the poly bar of a run of gates on one net
            pcx = gate_x[j - 1] + gate_l[j - 1] // 2
            rects.append(Rect("poly", pcx, py0, cx, py1, net))

    # source/drain Activ, contacts and strips
    strips = []
    for reg in regions:
        j = reg.junction
        left_edge = gate_x[j - 1] + gate_l[j - 1] if reg.left_w is not None else None
        right_edge = gate_x[j] if reg.right_w is not None else None
        key = (reg.row, j, reg.slot)
        if reg.contact:
            cx0 = contact_x[key]
            x0 = left_edge if left_edge is not None else cx0 - r["Cnt_c"]
            x1 = right_edge if right_edge is not None else cx0 + cut + r["Cnt_c"]
        else:
            x0, x1 = left_edge, right_edge
        full0, full1 = activ_y(reg.row, reg.height)
        # narrow parts beside a narrower gate (a jog Gat_d away from the poly)
        xa, xb = x0, x1
        if reg.contact:
            if reg.left_w is not None and reg.left_w < reg.height:
                y0_, y1_ = activ_y(reg.row, reg.left_w)
                rects.append(Rect(diff[reg.row], x0, y0_, x0 + r["Gat_d"], y1_, reg.net))
                xa = x0 + r["Gat_d"]
            if reg.right_w is not None and reg.right_w < reg.height:
                y0_, y1_ = activ_y(reg.row, reg.right_w)
                rects.append(Rect(diff[reg.row], x1 - r["Gat_d"], y0_, x1, y1_, reg.net))
                xb = x1 - r["Gat_d"]
            rects.append(Rect(diff[reg.row], xa, full0, xb, full1, reg.net))
            a0, a1, cuts, y0, y1 = strip_span(reg)
            for cy in cuts:
                rects.append(Rect(dcon[reg.row], cx0, cy, cx0 + cut, cy + cut, reg.net))
            sh = s_half(reg.net)
            sx0 = cx0 + half_up(cut) - sh
            strips.append(Rect("m1", sx0, y0, sx0 + 2 * sh, y1, reg.net))
        else:
            mid = grid_up((x0 + x1) // 2)
            for part_x0, part_x1, w_ in ((x0, mid, reg.left_w), (mid, x1, reg.right_w)):
                y0_, y1_ = activ_y(reg.row, w_)
                rects.append(Rect(diff[reg.row], part_x0, y0_, part_x1, y1_, reg.net))
    rects.extend(strips)

    # channel wires: Metal1 on the track, or Metal2 on the track with a Via1 on each terminal
    wires = []
    v1 = r["V1_a"]
    landing_x, landing_y = v1 + 2 * r["V1_c"], v1 + 2 * r["V1_c1"]
    m2w = max(r["Mn_a"], v1 + 2 * r["M2_c"])
    m2_end = half_up(v1) + r["M2_c1"]
    m2_len = -(-r["M2_d"] // m2w)

    # Magic draws the Via1 cut inside its via1 tile with a border: paint the tile as the cut with Metal2's
    # enclosure of it
    tile = v1 + 2 * r["M2_c"]

    def via(x, y, net):
        """A Via1 cut with its Metal1 landing, centred at (x, y)."""
        wires.append(Rect("via1", x - half_up(tile), y - half_up(tile), x - half_up(tile) + tile,
                          y - half_up(tile) + tile, net))
        wires.append(Rect("m1", x - half_up(landing_x), y - half_up(landing_y), x - half_up(landing_x) + landing_x,
                          y - half_up(landing_y) + landing_y, net))

    def metal2(xs, y, net):
        x0, x1 = min(xs) - m2_end, max(xs) + m2_end
        if x1 - x0 < m2_len:
            grow = m2_len - (x1 - x0)
            x0, x1 = x0 - grow // 2, x1 + grow - grow // 2
        wires.append(Rect("m2", x0, y - half_up(m2w), x1, y - half_up(m2w) + m2w, net))

    for net in assign:
        ts = need[net]
        t = track_y[assign[net]]
        xs, centres = [], []
        for term in ts:
            if term.row == "g":
                cxg = gate_x[term.column] + gate_l[term.column] // 2 + off[term.column]
                xs.append((cxg - pc_half(net), cxg + pc_half(net)))
                centres.append(cxg)
            else:
                cx0 = contact_x[term.row, term.junction, term.slot]
                sh = s_half(net)
                xs.append((cx0 + half_up(cut) - sh, cx0 + half_up(cut) + sh))
                centres.append(cx0 + half_up(cut))
        if net in on_m2:
            for cx in centres:
                via(cx, t, net)
            metal2(centres, t, net)
            continue
        x0 = min(a for a, _ in xs)
        x1 = max(b for _, b in xs)
        hy = half_up(m1w)
        wires.append(Rect("m1", x0, t - hy, x1, t + hy, net))
    # a net of one row's contacts: Metal2 along the row, a Via1 on each of its contacts
    for net, row in routing.row_nets.items():
        centres = [contact_x[term.row, term.junction, term.slot] + half_up(cut) for term in need[net]]
        for cx in centres:
            via(cx, row_y[row], net)
        metal2(centres, row_y[row], net)
    rects.extend(wires)
    # pads over poly contacts
    labels = []
    for j, net, cx, ty in pcs:
        hx, hy = pc_half(net), pc_half_y(net)
        pad = Rect("m1", cx - hx, ty - hy, cx + hx, ty + hy, net)
        rects.append(pad)

    # rails and ties
    rects.append(Rect("m1", 0, fr.rail_vss[0], width, fr.rail_vss[1], "VSS"))
    rects.append(Rect("m1", 0, fr.rail_vdd[0], width, fr.rail_vdd[1], "VDD"))
    rects.append(Rect("psd", 0, fr.ptap[0], width, fr.ptap[1], "VSS"))
    rects.append(Rect("nsd", 0, fr.ntap[0], width, fr.ntap[1], "VDD"))
    tc = fr.tie_cut
    for k in range((width - fr.tie_x0 - tc) // fr.tie_pitch + 1):
        tx = fr.tie_x0 + k * fr.tie_pitch
        ymid_p = (fr.ptap[0] + fr.ptap[1]) // 2
        ymid_n = (fr.ntap[0] + fr.ntap[1]) // 2
        rects.append(Rect("psc", tx, ymid_p - tc // 2, tx + tc, ymid_p - tc // 2 + tc, "VSS"))
        rects.append(Rect("nsc", tx, ymid_n - tc // 2, tx + tc, ymid_n - tc // 2 + tc, "VDD"))
    rects.append(Rect("nwell", -fr.nwell_over, fr.nwell_y[0], width + fr.nwell_over, fr.nwell_y[1], "VDD"))

    # a label on each port's Metal1: the largest Metal1 rectangle of the net
    for p in ports:
        if p == "VSS":
            labels.append((p, Rect("m1", 0, fr.rail_vss[0], width, fr.rail_vss[1], p)))
            continue
        if p == "VDD":
            labels.append((p, Rect("m1", 0, fr.rail_vdd[0], width, fr.rail_vdd[1], p)))
            continue
        mine = [q for q in rects if q.layer == "m1" and q.net == p]
        if not mine:
            raise FlowError(f"{pl.cell}: port {p} has no Metal1 to carry its pin")
        # the pin is the label's Metal1 outside any via tile, which Magic paints in its place
        cuts = [q for q in rects if q.layer == "via1" and q.net == p]

        def free_area(q):
            area = (q.x1 - q.x0) * (q.y1 - q.y0)
            for v in cuts:
                w, h = min(q.x1, v.x1) - max(q.x0, v.x0), min(q.y1, v.y1) - max(q.y0, v.y0)
                if w > 0 and h > 0:
                    area -= w * h
            return area
        best = max(mine, key=lambda q: (free_area(q), -q.x0, -q.y0))
        labels.append((p, best))
    tracks = {net: assign[net] for net in assign}
    tracks.update({net: f"metal2 over the {row.upper()}MOS row" for net, row in routing.row_nets.items()})
    tracks.update({net: f"{assign[net]} on metal2" for net in on_m2})
    return Layout(pl.cell, width, fr.height, rects, labels, ports, tracks, fr, right)


def isqrt_up(area_nm2: int) -> int:
    """Side in nm of the least square of an area given in nm^2."""
    s = int(area_nm2 ** 0.5)
    while s * s < area_nm2:
        s += 1
    return s
