"""In-cell routing"""

from __future__ import annotations

import dataclasses
from collections import defaultdict

from absent_clock import pathfinder
from absent_clock.errors import FlowError
from absent_clock.pathfinder import Grid, Resource, Shape
from absent_clock.place import Placement, SUPPLIES

# A grid router with negotiated congestion. Metal1 nodes stand at every gate column and contact slot on rows
# at the Metal1 pitch over the whole cell height, and the rows are set so that the diffusion contacts fall
# on them. A poly contact may stand on any row its column leaves legal, beside its gate where a neighbour's
# gate is near. Nodes closer than a legal spacing deny each other (absent_clock.pathfinder). Every spacing,
# width, enclosure and extension comes from the rule table, and every row value from the template.

WIDEN_TRIES = 8           # widenings of a placement that cannot be routed (a count)


class RouteError(FlowError):
    """The grid cannot hold this placement's wires: the placer is asked for another."""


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

    # rows: NMOS Activ sits on n_bottom, PMOS Activ hangs from p_top
    @property
    def n_base(self):
        """The lowest NMOS Activ edge the ptap and its pSD band allow."""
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
    def pitch(self) -> int:
        """Metal1 pitch of least wires. Where contacts stack closer than Cnt.b allows on it, their conflict
        sets keep them a row apart."""
        return self.r["M1_a"] + self.r["M1_b"]

    @property
    def contact_inset(self) -> int:
        """A contact's centre from the Activ edge it is packed against."""
        return self.r["Cnt_c"] + half_up(self.r["Cnt_a"])

    @property
    def rows(self) -> list[int]:
        """Metal1 rows, lowest first: up from the NMOS row's lowest contact and down from the PMOS row's
        highest, at the Metal1 pitch, so that the contacts of both rows stand on rows. The two sets meet
        in the channel, where a row of each may stand closer than the pitch."""
        r = self.r
        half = half_up(r["M1_a"])
        low, top = self.n_bottom + self.contact_inset, self.p_top - self.contact_inset
        if low - half - r["M1_e"] < self.rail_vss[1] or top + half + r["M1_e"] > self.rail_vdd[0]:
            raise FlowError(f"a Metal1 row at {low} or {top} nm is within M1.e of a rail")
        lower = list(range(low, self.n_top_max + 1, self.pitch))
        upper = [y for y in range(top, lower[-1], -self.pitch) if y > lower[-1]]
        return lower + upper[::-1]

    @property
    def n_bottom(self) -> int:
        """The NMOS Activ edge."""
        return self.n_base

    @property
    def finger_limits(self) -> dict[str, int]:
        """The widest finger each row holds, in nm."""
        return {"n": self.n_top_max - self.n_bottom, "p": self.p_top - self.p_bot_min}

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




def isqrt_up(area_nm2: int) -> int:
    """Side in nm of the least square of an area given in nm^2."""
    s = int(area_nm2 ** 0.5)
    while s * s < area_nm2:
        s += 1
    return s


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
    routing: dict                      # rounds, widening and the resources each net took
    frame: Frame
    extent: int = 0                    # right edge of the drawing before rounding up to the site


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



# ---- columns ---------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Columns:
    """Where the gate columns and the contact slots stand, in nm."""

    cx: list[int]                      # centre of each gate column
    half: list[dict[str, int]]         # half the gate length of each row's finger
    line: list[int]                    # half width of the poly line that joins a column's fingers
    widest: list[int]                  # half the column's longest gate
    slot: dict[tuple[int, str], int]   # (junction, slot) -> contact centre
    right: int                         # right end of the drawing
    width: int


def to_gate(r: dict, reg: Region, side: str) -> int:
    """Least space from a region's contact to the gate on SIDE: Cnt.f, or the jog of an Activ that widens
    beside a narrower finger (Gat.d, then Cnt.c)."""
    w_gate = reg.left_w if side == "left" else reg.right_w
    d = r["Cnt_f"]
    if w_gate is not None and reg.height > w_gate:
        d = max(d, r["Gat_d"] + r["Cnt_c"])
    return d


def place_columns(pl: Placement, regions: list[Region], fr: Frame, extra: dict[int, int]) -> Columns:
    """Left to right: each junction's contact slots, then the next gate, each at its least distance. EXTRA
    adds space left of a column."""
    r = fr.r
    cols = pl.columns
    n = len(cols)
    cut = r["Cnt_a"]
    hc = half_up(cut)
    half = [{row: c.unit(row).l // 2 for row in ("p", "n") if c.unit(row)} for c in cols]
    widest = [max(h.values()) for h in half]
    line = [min(h.values()) for h in half]
    at = defaultdict(list)
    for reg in regions:
        at[reg.junction].append(reg)
    cx = [0] * n
    slot = {}
    last_end = {}
    for j in range(n + 1):
        # contact slots in order
        for s in ("L", "M", "R"):
            regs = [g for g in at[j] if g.slot == s and g.contact]
            if not regs:
                continue
            lo = fr.edge + r["Cnt_c"] + hc
            for g in regs:
                if g.left_w is not None:
                    lo = max(lo, cx[j - 1] + half[j - 1][g.row] + to_gate(r, g, "left") + hc)
                elif g.row in last_end:
                    lo = max(lo, last_end[g.row] + r["Act_b"] + r["Cnt_c"] + hc)
            x = grid_up(lo)
            slot[j, s] = x
            for g in regs:
                if g.right_w is None:
                    last_end[g.row] = x - hc + cut + r["Cnt_c"]
        if j == n:
            break

        # the next gate
        lo = fr.edge + widest[j]
        if j > 0:
            lo = max(lo, cx[j - 1] + widest[j - 1] + r["Gat_b"] + widest[j])
        for g in at[j]:
            if g.right_w is None:
                continue
            if g.contact:
                lo = max(lo, slot[j, g.slot] - hc + cut + to_gate(r, g, "right") + half[j][g.row])
            elif g.left_w is None:
                raise FlowError(f"{pl.cell}: an uncontacted region that starts the Activ")
        cx[j] = grid_up(lo + extra.get(j, 0))

        # pull a starting Activ's contact up to its gate, which may stand columns further right
        starts = [g for g in at[j] if g.slot == "R" and g.contact]
        if starts:
            near = min(cx[j] - half[j][g.row] - to_gate(r, g, "right") - cut + hc for g in starts)
            slot[j, "R"] = max(slot[j, "R"], near // 5 * 5)
    right = max(last_end.values()) + fr.edge
    return Columns(cx, half, line, widest, slot, right, grid_up(right, fr.site))


# ---- devices ---------------------------------------------------------------------------------------------

FET = {"n": "nmos", "p": "pmos"}
DIFF = {"n": "ndiff", "p": "pdiff"}
DCON = {"n": "ndc", "p": "pdc"}


def activ_y(fr: Frame, row: str, h: int) -> tuple[int, int]:
    return (fr.n_bottom, fr.n_bottom + h) if row == "n" else (fr.p_top - h, fr.p_top)


def devices(pl: Placement, regions: list[Region], geo: Columns, fr: Frame):
    """The transistors: channels, gate poly and source/drain Activ. Returns the rectangles, each column's
    gate (channels and poly), and each contacted region's Activ box at full height."""
    r = fr.r
    cut = r["Cnt_a"]
    hc = half_up(cut)
    rects: list[Rect] = []
    poly: dict[int, list[Rect]] = {}
    boxes: dict[tuple[str, int, str], tuple[int, int, int, int]] = {}

    # channels and gate poly
    for j, c in enumerate(pl.columns):
        x = geo.cx[j]
        mine = []
        for row in ("p", "n"):
            u = c.unit(row)
            if u is None:
                continue
            h = u.l // 2
            a0, a1 = activ_y(fr, row, u.w)
            mine.append(Rect(FET[row], x - h, a0, x + h, a1, u.gate))
            mine.append(Rect("poly", x - h, a0 - r["Gat_c"], x + h, a0, u.gate))
            mine.append(Rect("poly", x - h, a1, x + h, a1 + r["Gat_c"], u.gate))
        if c.p is not None and c.n is not None:
            hl = geo.line[j]
            mine.append(Rect("poly", x - hl, fr.n_bottom + c.n.w, x + hl, fr.p_top - c.p.w, c.gate))
        poly[j] = mine
        rects.extend(mine)

    # source/drain Activ, narrow beside a narrower finger for Gat.d
    for reg in regions:
        j = reg.junction
        left = geo.cx[j - 1] + geo.half[j - 1][reg.row] if reg.left_w is not None else None
        right = geo.cx[j] - geo.half[j][reg.row] if reg.right_w is not None else None
        if reg.contact:
            sx = geo.slot[j, reg.slot]
            x0 = left if left is not None else sx - hc - r["Cnt_c"]
            x1 = right if right is not None else sx - hc + cut + r["Cnt_c"]
            xa, xb = x0, x1
            if reg.left_w is not None and reg.left_w < reg.height:
                y0, y1 = activ_y(fr, reg.row, reg.left_w)
                rects.append(Rect(DIFF[reg.row], x0, y0, x0 + r["Gat_d"], y1, reg.net))
                xa = x0 + r["Gat_d"]
            if reg.right_w is not None and reg.right_w < reg.height:
                y0, y1 = activ_y(fr, reg.row, reg.right_w)
                rects.append(Rect(DIFF[reg.row], x1 - r["Gat_d"], y0, x1, y1, reg.net))
                xb = x1 - r["Gat_d"]
            y0, y1 = activ_y(fr, reg.row, reg.height)
            rects.append(Rect(DIFF[reg.row], xa, y0, xb, y1, reg.net))
            boxes[reg.row, j, reg.slot] = (xa, y0, xb, y1)
        else:
            mid = grid_up((left + right) // 2)
            for part0, part1, w in ((left, mid, reg.left_w), (mid, right, reg.right_w)):
                y0, y1 = activ_y(fr, reg.row, w)
                rects.append(Rect(DIFF[reg.row], part0, y0, part1, y1, reg.net))
    return rects, poly, boxes


def rails_and_ties(fr: Frame, width: int) -> list[Rect]:
    rects = [Rect("m1", 0, fr.rail_vss[0], width, fr.rail_vss[1], "VSS"),
             Rect("m1", 0, fr.rail_vdd[0], width, fr.rail_vdd[1], "VDD"),
             Rect("psd", 0, fr.ptap[0], width, fr.ptap[1], "VSS"),
             Rect("nsd", 0, fr.ntap[0], width, fr.ntap[1], "VDD")]
    tc = fr.tie_cut
    for k in range((width - fr.tie_x0 - tc) // fr.tie_pitch + 1):
        tx = fr.tie_x0 + k * fr.tie_pitch
        ymid_p = (fr.ptap[0] + fr.ptap[1]) // 2
        ymid_n = (fr.ntap[0] + fr.ntap[1]) // 2
        rects.append(Rect("psc", tx, ymid_p - tc // 2, tx + tc, ymid_p - tc // 2 + tc, "VSS"))
        rects.append(Rect("nsc", tx, ymid_n - tc // 2, tx + tc, ymid_n - tc // 2 + tc, "VDD"))
    rects.append(Rect("nwell", -fr.nwell_over, fr.nwell_y[0], width + fr.nwell_over, fr.nwell_y[1], "VDD"))
    return rects


# ---- the routing graph -----------------------------------------------------------------------------------

def pad_sizes(r: dict) -> tuple[int, int]:
    """Poly pad around a poly contact, and a pin's square Metal1 pad (Metal1's least area, room for a Via1)."""
    cut = r["Cnt_a"]
    ppad = cut + 2 * r["Cnt_d"]
    pin_pad = max(cut + 2 * r["M1_c1"], r["V1_a"] + 2 * r["V1_c1"], isqrt_up(r["M1_d"]))
    return ppad, grid_up(pin_pad, 10)


def box(layer: str, x0: int, y0: int, x1: int, y1: int) -> Shape:
    return Shape(layer, x0, y0, x1, y1)


def gap_to(shape: Shape, rect: Rect) -> float:
    return pathfinder.gap(shape, Shape(shape.layer, rect.x0, rect.y0, rect.x1, rect.y1))


@dataclasses.dataclass
class Net:
    """A routing graph and what the cell asks of it."""

    grid: Grid
    terminals: dict[str, list[frozenset]]
    xs: list[int]
    rows: list[int]
    cuts: dict[tuple[str, int, str], list[tuple]]     # region -> its cut resources, lowest first
    sites: dict[int, list[tuple]]                     # column -> its poly contact resources
    bars: dict[int, list[tuple]]                      # column j -> bars to column j + 1


class GridBuilder:
    """The routing graph's resources, one kind at a time, from the rule table and the drawn devices."""

    def __init__(self, pl: Placement, geo: Columns, fr: Frame, dev: list[Rect], poly: dict[int, list[Rect]]):
        r = self.r = fr.r
        self.pl, self.cols, self.geo, self.fr = pl, pl.columns, geo, fr
        self.cut, self.hc = r["Cnt_a"], half_up(r["Cnt_a"])
        self.hw, self.end = half_up(r["M1_a"]), r["M1_c1"]
        self.ppad = pad_sizes(r)[0]
        self.hp = half_up(self.ppad)
        self.width = geo.width
        self.xs = sorted(set(geo.cx) | set(geo.slot.values()))
        self.rows = fr.rows
        self.activ = [q for q in dev if q.layer in ("ndiff", "pdiff", "nmos", "pmos")]
        space = {"m1": r["M1_b"], "poly": r["Gat_b"], "cont": r["Cnt_b"], "pcont": r["Cnt_b"], "m2": r["Mn_b"],
                 "via1": r["V1_b"]}
        cross = {("cont", "pcont"): r["Cnt_b"], ("poly", "cont"): r["Cnt_f"]}
        self.grid = Grid(space, cross, separate=("poly", "cont", "pcont"), aligned=("m1",))

        # rails, kept M1.e from other Metal1, and each column's gate poly
        width = self.width
        self.grid.fix("VSS", box("m1", -width, fr.rail_vss[0], 2 * width, fr.rail_vss[1]), r["M1_e"])
        self.grid.fix("VDD", box("m1", -width, fr.rail_vdd[0], 2 * width, fr.rail_vdd[1]), r["M1_e"])
        for rects in poly.values():
            for q in rects:
                self.grid.fix(q.net, box("poly", q.x0, q.y0, q.x1, q.y1))

        # the kit's Via1 with its Metal1 and Metal2 enclosures, either way round
        self.hv = half_up(r["V1_a"])
        self.tile = r["V1_a"] + 2 * r["M2_c"]
        self.h2 = half_up(r["Mn_a"])
        self.ways = (("v", (r["V1_c"], r["V1_c1"], r["M2_c"], r["M2_c1"])),
                     ("h", (r["V1_c1"], r["V1_c"], r["M2_c1"], r["M2_c"])))

    # ---- shapes ----

    def inside(self, shape: Shape, margin: int) -> bool:
        return shape.x0 >= margin and shape.x1 <= self.width - margin

    def clear_of_activ(self, shapes: list[Shape]) -> bool:
        r = self.r
        for s in shapes:
            need = r["Cnt_e"] if s.layer == "pcont" else r["Gat_d"] if s.layer == "poly" else None
            if need is not None and any(gap_to(s, q) < need for q in self.activ):
                return False
        return True

    def metal_over(self, x: int, y: int, way: str) -> Shape:
        """Metal1 over a cut centred at (x, y), its endcaps (M1.c1) left and right or above and below."""
        hc, cut = self.hc, self.cut
        ex, ey = (self.end, 0) if way == "h" else (0, self.end)
        return box("m1", x - hc - ex, y - hc - ey, x - hc + cut + ex, y - hc + cut + ey)

    def poly_line(self, j: int) -> Shape:
        x, hl = self.geo.cx[j], self.geo.line[j]
        return box("poly", x - hl, 0, x + hl, self.fr.height)

    def jogs(self, j: int) -> list[int]:
        """Offsets of a poly contact from its column: none, its pad flush with the line's edge, twice that,
        and as far as a neighbouring gate allows, each way, while the pad still meets the line."""
        geo, r, hp = self.geo, self.r, self.hp
        hl = geo.line[j]
        flush = hp - hl
        if flush <= 0:
            return [0]
        out = {0}
        most = hp + hl - half_up(r["Gat_a"])
        for side in (-1, 1):
            k = j + side
            far = most
            if 0 <= k < len(self.cols):
                far = min(far, abs(geo.cx[j] - geo.cx[k]) - geo.widest[k] - r["Gat_b"] - hp)
            for d in (flush, 2 * flush, far):
                if 0 < d <= most:
                    out.add(side * (d // 5 * 5))
        return sorted(out, key=lambda d: (abs(d), d))

    def extension(self, j: int, lo: int, hi: int) -> list[Shape]:
        """Poly from a one-row column's finger to a pad or bar spanning lo..hi in y."""
        c, x, hl, r, fr = self.cols[j], self.geo.cx[j], self.geo.line[j], self.r, self.fr
        if c.p is not None and c.n is not None:
            return []
        if c.n is not None:
            top = fr.n_bottom + c.n.w + r["Gat_c"]
            return [box("poly", x - hl, top, x + hl, hi)] if hi > top else []
        bottom = fr.p_top - c.p.w - r["Gat_c"]
        return [box("poly", x - hl, lo, x + hl, bottom)] if lo < bottom else []

    def via_shapes(self, x: int, y: int, ex: int, ey: int, mx: int, my: int) -> tuple[Shape, Shape]:
        hv, h2 = self.hv, self.h2
        m1 = box("m1", x - hv - ex, y - hv - ey, x + hv + ex, y + hv + ey)
        hx2, hy2 = max(hv + mx, h2), max(hv + my, h2)
        return m1, box("m2", x - hx2, y - hy2, x + hx2, y + hy2)

    def landing(self, x: int, y: int, ex: int, ey: int, mx: int, my: int) -> tuple[Shape, Shape]:
        """A pin's landing: the Via1's Metal1, drawn long enough along its endcaps for Metal1's least
        area, so that a pin of a lone poly contact needs nothing more."""
        least = self.r["M1_d"]
        m1, m2 = self.via_shapes(x, y, ex, ey, mx, my)
        w, h = m1.x1 - m1.x0, m1.y1 - m1.y0
        if ey > ex:
            grow = max(0, half_up(grid_up(-(-least // w), 10) - h))
            m1 = box("m1", m1.x0, m1.y0 - grow, m1.x1, m1.y1 + grow)
        else:
            grow = max(0, half_up(grid_up(-(-least // h), 10) - w))
            m1 = box("m1", m1.x0 - grow, m1.y0, m1.x1 + grow, m1.y1)
        return m1, m2

    # ---- resources ----

    def metal1(self) -> None:
        """Metal1 nodes, and wires between neighbours of a row and of a column."""
        grid, xs, rows, hw, pitch = self.grid, self.xs, self.rows, self.hw, self.fr.pitch
        for i, x in enumerate(xs):
            for k, y in enumerate(rows):
                s = box("m1", x - hw, y - hw, x + hw, y + hw)
                if self.inside(s, half_up(self.r["M1_b"])):
                    grid.add(Resource(("m1", i, k), (s,), 0.1))
        for i, x in enumerate(xs):
            for k, y in enumerate(rows):
                if ("m1", i, k) not in grid.res:
                    continue
                if i + 1 < len(xs) and ("m1", i + 1, k) in grid.res:
                    key = ("hw", i, k)
                    grid.add(Resource(key, (box("m1", x - hw, y - hw, xs[i + 1] + hw, y + hw),),
                                      (xs[i + 1] - x) / pitch))
                    grid.link(("m1", i, k), key)
                    grid.link(key, ("m1", i + 1, k))
                if k + 1 < len(rows) and ("m1", i, k + 1) in grid.res:
                    key = ("vw", i, k)
                    grid.add(Resource(key, (box("m1", x - hw, y - hw, x + hw, rows[k + 1] + hw),),
                                      (rows[k + 1] - y) / pitch))
                    grid.link(("m1", i, k), key)
                    grid.link(key, ("m1", i, k + 1))

    def rails(self) -> None:
        """A stub from the outer row to its rail at every x."""
        grid, fr, hw, rows = self.grid, self.fr, self.hw, self.rows
        for net, k, (y0, y1) in (("VSS", 0, fr.rail_vss), ("VDD", len(rows) - 1, fr.rail_vdd)):
            grid.add(Resource(("rail", net), base=0.0))
            for i, x in enumerate(self.xs):
                if ("m1", i, k) not in grid.res:
                    continue
                y = rows[k]
                s = box("m1", x - hw, y1, x + hw, y + hw) if net == "VSS" else box("m1", x - hw, y - hw, x + hw, y0)
                grid.add(Resource(("stub", i, net), (s,), abs(y - (y1 if net == "VSS" else y0)) / fr.pitch))
                grid.link(("m1", i, k), ("stub", i, net))
                grid.link(("stub", i, net), ("rail", net))

    def cuts(self, regions: list[Region], boxes: dict) -> dict:
        """A cut on each row that a contacted region's Activ encloses, each way round."""
        grid, r, hc, cut = self.grid, self.r, self.hc, self.cut
        out = {}
        for reg in regions:
            if not reg.contact:
                continue
            key_r = ("diff", reg.row, reg.junction, reg.slot)
            grid.add(Resource(key_r, virtual=True, base=0.0))
            x = self.geo.slot[reg.junction, reg.slot]
            i = self.xs.index(x)
            _bx0, by0, _bx1, by1 = boxes[reg.row, reg.junction, reg.slot]
            mine = []
            for k, y in enumerate(self.rows):
                c0, c1 = y - hc, y - hc + cut
                if c0 - r["Cnt_c"] < by0 or c1 + r["Cnt_c"] > by1 or ("m1", i, k) not in grid.res:
                    continue
                for way in ("h", "v"):
                    key = ("cut", reg.row, reg.junction, reg.slot, k, way)
                    grid.add(Resource(key, (box("cont", x - hc, c0, x - hc + cut, c1), self.metal_over(x, y, way)),
                                      0.3))
                    grid.link(key, ("m1", i, k))
                    grid.link(key, key_r)
                    mine.append(key)
            if not mine:
                raise FlowError(f"{self.pl.cell}: the {reg.row.upper()}MOS region of {reg.net} at junction "
                                f"{reg.junction} holds no contact on a Metal1 row")
            out[reg.row, reg.junction, reg.slot] = mine
        return out

    def sites(self) -> dict:
        """Poly contacts of each column on every row it leaves legal, beside the gate where a neighbour's
        gate is near."""
        grid, r, hc, hp, cut, ppad = self.grid, self.r, self.hc, self.hp, self.cut, self.ppad
        out = defaultdict(list)
        for j in range(len(self.cols)):
            grid.add(Resource(("gate", j), virtual=True, base=0.0))
            for k, y in enumerate(self.rows):
                for dx in self.jogs(j):
                    for way in ("h", "v"):
                        sx = self.geo.cx[j] + dx
                        pad = box("poly", sx - hp, y - hp, sx - hp + ppad, y - hp + ppad)
                        shapes = [pad] + self.extension(j, pad.y0, pad.y1)
                        shapes += [box("pcont", sx - hc, y - hc, sx - hc + cut, y - hc + cut),
                                   self.metal_over(sx, y, way)]
                        if not (self.inside(pad, half_up(r["Gat_b"])) and self.inside(shapes[-1], half_up(r["M1_b"]))
                                and self.clear_of_activ(shapes) and pathfinder.gap(pad, self.poly_line(j)) == 0):
                            continue
                        key = ("site", j, k, dx, way)
                        grid.add(Resource(key, tuple(shapes), 2.0))
                        grid.link(key, ("gate", j))
                        for i in range(len(self.xs)):
                            node = ("m1", i, k)
                            if node in grid.res and pathfinder.gap(grid.res[node].shapes[0], shapes[-1]) == 0:
                                grid.link(key, node)
                        out[j].append(key)
        return dict(out)

    def bars(self) -> dict:
        """Poly bars between neighbouring columns of one gate."""
        grid, r, geo, cols = self.grid, self.r, self.geo, self.cols
        out = defaultdict(list)
        hb = half_up(r["Gat_a"])
        for j in range(len(cols) - 1):
            if cols[j].gate != cols[j + 1].gate:
                continue
            for k, y in enumerate(self.rows):
                bar = box("poly", geo.cx[j] - geo.line[j], y - hb, geo.cx[j + 1] + geo.line[j + 1],
                          y - hb + r["Gat_a"])
                shapes = [bar] + self.extension(j, bar.y0, bar.y1) + self.extension(j + 1, bar.y0, bar.y1)
                if not self.clear_of_activ(shapes):
                    continue
                key = ("bar", j, k)
                grid.add(Resource(key, tuple(shapes), 0.5, bridge=True))
                grid.link(("gate", j), key)
                grid.link(key, ("gate", j + 1))
                out[j].append(key)
        return dict(out)

    def landings(self, sites: dict) -> list[tuple]:
        """Pin landings on every Metal1 node, and over every poly contact, where an input pin often has no
        other Metal1."""
        grid, m1_margin = self.grid, half_up(self.r["M1_b"])
        out = []
        for i, x in enumerate(self.xs):
            for k, y in enumerate(self.rows):
                if ("m1", i, k) not in grid.res:
                    continue
                for way, enclosure in self.ways:
                    m1, m2 = self.landing(x, y, *enclosure)
                    if self.inside(m1, m1_margin) and self.inside(m2, 0):
                        key = ("land", i, k, way)
                        grid.add(Resource(key, (m1, m2), 0.5))
                        grid.link(key, ("m1", i, k))
                        out.append(key)
        for j, keys in sites.items():
            for site in keys:
                _s, _j, k, dx, site_way = site
                for way, enclosure in self.ways:
                    m1, m2 = self.landing(self.geo.cx[j] + dx, self.rows[k], *enclosure)
                    if self.inside(m1, m1_margin) and self.inside(m2, 0):
                        key = ("sland", j, k, dx, site_way, way)
                        grid.add(Resource(key, (m1, m2), 0.5))
                        grid.link(key, site)
                        out.append(key)
        return out

    def metal2(self) -> None:
        """Metal2, vertical only and dear, on Via1 with its Metal2 endcaps along the wire."""
        grid, r, h2, tile, rows = self.grid, self.r, self.h2, self.tile, self.rows
        for i, x in enumerate(self.xs):
            for k, y in enumerate(rows):
                node = box("m2", x - h2, y - h2, x + h2, y + h2)
                if ("m1", i, k) not in grid.res or not self.inside(node, half_up(r["Mn_b"])):
                    continue
                grid.add(Resource(("m2", i, k), (node,), 0.5))
                for way, (ex, ey, mx, _my) in self.ways:
                    m1, m2 = self.via_shapes(x, y, ex, ey, mx, r["M2_c1"])
                    if not self.inside(m1, half_up(r["M1_b"])):
                        continue
                    cut = box("via1", x - half_up(tile), y - half_up(tile), x - half_up(tile) + tile,
                              y - half_up(tile) + tile)
                    key = ("via", i, k, way)
                    grid.add(Resource(key, (cut, m1, m2), 4.0))
                    grid.link(("m1", i, k), key)
                    grid.link(key, ("m2", i, k))
                if k > 0 and ("m2", i, k - 1) in grid.res:
                    key = ("m2w", i, k - 1)
                    grid.add(Resource(key, (box("m2", x - h2, rows[k - 1] - h2, x + h2, y + h2),),
                                      2.0 * (y - rows[k - 1]) / self.fr.pitch))
                    grid.link(("m2", i, k - 1), key)
                    grid.link(key, ("m2", i, k))


def build_grid(pl: Placement, regions: list[Region], geo: Columns, fr: Frame,
               ports: list[str], dev: list[Rect], poly: dict[int, list[Rect]], boxes: dict) -> Net:
    b = GridBuilder(pl, geo, fr, dev, poly)
    b.metal1()
    b.rails()
    cuts = b.cuts(regions, boxes)
    sites = b.sites()
    bars = b.bars()
    lands = b.landings(sites)
    b.metal2()

    # terminals: each contacted region, each gate column, the rails, and a landing for each pin
    terminals = defaultdict(list)
    for reg in regions:
        if reg.contact:
            terminals[reg.net].append(frozenset({("diff", reg.row, reg.junction, reg.slot)}))
    for j, c in enumerate(pl.columns):
        terminals[c.gate].append(frozenset({("gate", j)}))
    for net in SUPPLIES:
        if terminals.get(net):
            terminals[net].append(frozenset({("rail", net)}))
    for p in ports:
        if p not in SUPPLIES:
            terminals[p].append(frozenset(lands))
    return Net(b.grid, dict(terminals), b.xs, b.rows, cuts, sites, bars)


# ---- routing ---------------------------------------------------------------------------------------------

def lonely_columns(pl: Placement, net: Net) -> list[int]:
    """Columns whose gate reaches no usable poly contact, through bars to neighbours of its gate or not."""
    g = net.grid
    gate = [c.gate for c in pl.columns]
    out = []
    for j in range(len(gate)):
        seen, todo, found = {j}, [j], False
        while todo and not found:
            k = todo.pop()
            found = any(g.usable(s, gate[k]) for s in net.sites.get(k, []))
            for a, b in ((k - 1, k), (k, k + 1)):
                if 0 <= a and b < len(gate) and any(g.usable(s, gate[k]) for s in net.bars.get(a, [])):
                    for m in (a, b):
                        if m not in seen:
                            seen.add(m)
                            todo.append(m)
        if not found:
            out.append(j)
    return out


def add_cuts(net: Net, state: pathfinder.Routed, regions: list[Region]) -> None:
    """More cuts on each routed region where they fit: on its own Metal1, or one row from it."""
    owner = {(reg.row, reg.junction, reg.slot): reg.net for reg in regions}
    g = net.grid
    changed = True
    while changed:
        changed = False
        for place, keys in sorted(net.cuts.items()):
            name = owner[place]
            mine = set(state.used.get(name, ()))
            if not mine & set(keys):
                continue
            i = next(n for n in g.adj[keys[0]] if n[0] == "m1")[1]
            taken = {key[4] for key in keys if key in mine}
            for key in keys:
                k = key[4]
                if k in taken:
                    continue
                node = ("m1", i, k)
                need = [key]
                if node not in mine:
                    below, above = ("m1", i, k - 1), ("m1", i, k + 1)
                    if below in mine and ("vw", i, k - 1) in g.res:
                        need = [("vw", i, k - 1), node, key]
                    elif above in mine and ("vw", i, k) in g.res:
                        need = [("vw", i, k), node, key]
                    else:
                        continue
                if all(state.free(q, name) for q in need):
                    state.claim(name, need)
                    mine.update(need)
                    taken.add(k)
                    changed = True


def metal_pieces(rects: list[Rect], layer: str):
    """The merged LAYER of some rectangles, as KLayout polygons."""
    import klayout.db as kdb

    reg = kdb.Region()
    for q in rects:
        if q.layer == layer:
            reg.insert(kdb.Box(q.x0, q.y0, q.x1, q.y1))
    reg.merge()
    return list(reg.each())


def grow_to_area(net: Net, state: pathfinder.Routed, fr: Frame) -> None:
    """Grow each net's Metal1 or Metal2 piece under its least area (M1.d, M2.d) by free nodes beside it,
    one wire at a time."""
    g = net.grid
    for layer, least, wires in (("m1", fr.r["M1_d"], ("hw", "vw")), ("m2", fr.r["M2_d"], ("m2w",))):
        for name in sorted(state.used):
            for _ in range(len(g.res)):
                pieces = metal_pieces(drawn(g, state.used[name], name), layer)
                small = [p for p in pieces if p.area() < least]
                if not small:
                    break
                if not grow_once(g, state, name, small, layer, wires):
                    inner = [k for k in state.used[name] if any(
                        s.layer == layer and small[0].inside(_centre(s)) for s in g.res[k].shapes)]
                    raise pathfinder.RoutingError(
                        f"net {name}: a {layer} piece of {small[0].area()} nm2, under its least area "
                        f"({least} nm2), has no free node beside it", [((name, name), k, k) for k in inner])


def grow_once(g: Grid, state: pathfinder.Routed, name: str, small: list, layer: str, wires: tuple) -> bool:
    """Claim one free node of LAYER beside a small piece, by a wire or touching it; False if none is free."""
    mine = set(state.used[name])
    for piece in small:
        inner = [k for k in state.used[name] if any(
            s.layer == layer and piece.inside(_centre(s)) for s in g.res[k].shapes)]
        for k in sorted(inner):
            for step in g.adj[k]:
                if step in mine:
                    continue
                if step[0] == layer:
                    need = [step]
                elif step[0] in wires:
                    need = [step, next(n for n in g.adj[step] if n != k)]
                else:
                    continue
                if not (set(need) & mine) and all(state.free(q, name) for q in need):
                    state.claim(name, need)
                    return True
    return False


def _centre(s: Shape):
    import klayout.db as kdb

    return kdb.Point((s.x0 + s.x1) // 2, (s.y0 + s.y1) // 2)


def drawn(g: Grid, keys, name: str) -> list[Rect]:
    """The rectangles of some resources, in Magic's layers. A landing's Metal2 is a reservation only."""
    out = []
    for key in keys:
        for s in g.res[key].shapes:
            if key[0] in ("land", "sland") and s.layer == "m2":
                continue
            layer = {"m1": "m1", "poly": "poly", "pcont": "pc", "m2": "m2", "via1": "via1"}.get(s.layer)
            if s.layer == "cont":
                layer = DCON[key[1]]
            out.append(Rect(layer, s.x0, s.y0, s.x1, s.y1, name))
    return out


def fill_notches(rects: list[Rect], space: int) -> list[Rect]:
    """Metal1 that joins a net's own facing shapes where they stand closer than SPACE: the rectangle
    between the parts of the two edges that face each other. Shapes that meet only corner to corner are
    left (the router keeps a net from them)."""
    import klayout.db as kdb

    by_net = defaultdict(kdb.Region)
    for q in rects:
        if q.layer == "m1":
            by_net[q.net].insert(kdb.Box(q.x0, q.y0, q.x1, q.y1))
    out = []
    for name in sorted(by_net):
        reg = by_net[name]
        for _ in range(3):
            reg.merge()
            added = []
            for ep in reg.space_check(space).each():
                a, b = ep.first, ep.second
                if a.dy() == 0 and b.dy() == 0:
                    x0 = max(min(a.x1, a.x2), min(b.x1, b.x2))
                    x1 = min(max(a.x1, a.x2), max(b.x1, b.x2))
                    y0, y1 = sorted((a.y1, b.y1))
                elif a.dx() == 0 and b.dx() == 0:
                    y0 = max(min(a.y1, a.y2), min(b.y1, b.y2))
                    y1 = min(max(a.y1, a.y2), max(b.y1, b.y2))
                    x0, x1 = sorted((a.x1, b.x1))
                else:
                    continue
                if x1 > x0 and y1 > y0:
                    added.append(Rect("m1", x0, y0, x1, y1, name))
            if not added:
                break
            out += added
            for q in added:
                reg.insert(kdb.Box(q.x0, q.y0, q.x1, q.y1))
    return out


# ---- the drawing's own checks ----------------------------------------------------------------------------

KIND = {"m1": "m1", "poly": "poly", "nmos": "poly", "pmos": "poly", "ndc": "cut", "pdc": "cut", "pc": "cut",
        "psc": "cut", "nsc": "cut", "ndiff": "diff", "pdiff": "diff", "psd": "diff", "nsd": "diff", "m2": "m2",
        "via1": "via1"}
JOINS = {("m1", "m1"), ("poly", "poly"), ("diff", "diff"), ("m2", "m2"), ("via1", "via1"), ("cut", "m1"),
         ("cut", "diff"), ("cut", "poly"), ("via1", "m1"), ("via1", "m2")}


def check_drawing(cell: str, rects: list[Rect], r: dict) -> None:
    """Fail on a short, an open, or two nets' shapes closer than their layer's spacing. The router's
    conflict sets should make each of these impossible: a failure here is the router's fault, and the placer
    is asked for another placement."""
    space = {"m1": r["M1_b"], "poly": r["Gat_b"], "cut": r["Cnt_b"], "m2": r["Mn_b"], "via1": r["V1_b"]}
    shapes = [(KIND[q.layer], q) for q in rects if q.layer in KIND]
    shapes.sort(key=lambda t: t[1].x0)
    parent = list(range(len(shapes)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    reach = max(space.values())
    problems = []
    for a in range(len(shapes)):
        ka, qa = shapes[a]
        for b in range(a + 1, len(shapes)):
            kb, qb = shapes[b]
            if qb.x0 > qa.x1 + reach:
                break
            d = pathfinder.gap(Shape(ka, qa.x0, qa.y0, qa.x1, qa.y1), Shape(kb, qb.x0, qb.y0, qb.x1, qb.y1))
            joined = (ka, kb) in JOINS or (kb, ka) in JOINS
            if d == 0 and joined:
                if qa.net != qb.net:
                    problems.append(f"short: {qa.net} {qa.layer} and {qb.net} {qb.layer} touch at "
                                    f"({qa.x0}, {qa.y0})..({qa.x1}, {qa.y1})")
                else:
                    parent[find(a)] = find(b)
            elif ka == kb and ka in space and d < space[ka] and (qa.net != qb.net or (ka == "cut" and d > 0)):
                problems.append(f"{qa.net} {qa.layer} and {qb.net} {qb.layer} {d:.0f} nm apart (under "
                                f"{space[ka]} nm) near ({qb.x0}, {qb.y0})")
    parts = defaultdict(set)
    for a, (_k, q) in enumerate(shapes):
        parts[q.net].add(find(a))
    for name in sorted(parts):
        if len(parts[name]) > 1:
            problems.append(f"open: net {name} is in {len(parts[name])} pieces")
    if problems:
        raise RouteError(f"{cell}: the drawing fails the router's own checks: " + "; ".join(problems[:6])
                         + (f" (and {len(problems) - 6} more)" if len(problems) > 6 else ""))


# ---- the cell --------------------------------------------------------------------------------------------

def regions_of(pl: Placement, ports: list[str], fr: Frame) -> list[Region]:
    """The placement's source/drain regions, a contacted one lower than a contact's landing widened to it;
    fails where a finger does not fit its row."""
    r = fr.r
    regions, _internal = topology(pl, ports)
    land = r["Cnt_a"] + 2 * r["Cnt_c"]
    for reg in regions:
        if reg.contact and reg.height < land:
            reg.height = land
    for row, limit in fr.finger_limits.items():
        widest = max([reg.height for reg in regions if reg.row == row]
                     + [c.unit(row).w for c in pl.columns if c.unit(row) is not None], default=0)
        if widest > limit:
            raise FlowError(f"{pl.cell}: a {row.upper()}MOS finger of {widest} nm does not fit its row (at most "
                            f"{limit} nm): split it into more fingers (ng)")
    return regions


def grid_of(pl: Placement, regions: list[Region], fr: Frame, ports: list[str], extra: dict[int, int]):
    """Columns, device shapes and the routing graph, its conflicts built, for the spacing EXTRA."""
    geo = place_columns(pl, regions, fr, extra)
    dev, poly, boxes = devices(pl, regions, geo, fr)
    net = build_grid(pl, regions, geo, fr, ports, dev, poly, boxes)
    net.grid.build()
    return geo, dev, net


def order_of(net: Net) -> list[str]:
    """Nets to route, those of most terminals first."""
    return sorted((n for n, ts in net.terminals.items() if len(ts) >= 2), key=lambda n: (-len(net.terminals[n]), n))


def route(pl: Placement, circuit, rules: dict, template: dict, areas: set[str] = frozenset()) -> Layout:
    fr = Frame.build(rules, template, areas)
    r = fr.r
    ports = list(circuit.ports)
    regions = regions_of(pl, ports, fr)

    # widen beside a gate that has no legal poly contact; spread every junction while nets still conflict
    ppad, _ = pad_sizes(r)
    spread = grid_up(fr.pitch // 4)
    lonely_fix: dict[int, int] = {}
    failed = []
    level = 0
    for _ in range(WIDEN_TRIES + 1):
        extra = {j: level * spread for j in range(1, len(pl.columns))}
        for j, v in lonely_fix.items():
            extra[j] = extra.get(j, 0) + v
        geo, dev, net = grid_of(pl, regions, fr, ports, extra)
        lonely = lonely_columns(pl, net)
        if lonely:
            j = lonely[0]
            side = j if j > 0 else j + 1
            lonely_fix[side] = lonely_fix.get(side, 0) + max(5, grid_up(half_up(ppad) - geo.line[j]))
            failed.append(f"columns {lonely} have no legal poly contact")
            continue
        try:
            state = net.grid.route(net.terminals, order_of(net))
            add_cuts(net, state, regions)
            grow_to_area(net, state, fr)
            break
        except pathfinder.RoutingError as error:
            failed.append(str(error))
            if not error.clashes:
                raise RouteError(f"{pl.cell}: {error}") from None
            level += 1
    else:
        raise RouteError(f"{pl.cell}: after {WIDEN_TRIES} widenings {failed[-1]}")
    routing = {"rounds": state.rounds, "spread_nm": level * spread, "widened_nm": sum(extra.values()),
               "resources": {name: len(keys) for name, keys in sorted(state.used.items())}}
    return draw(pl, ports, fr, geo, dev, net, state, routing)


def draw(pl: Placement, ports: list[str], fr: Frame, geo: Columns, dev: list[Rect], net: Net,
         state: pathfinder.Routed, routing: dict) -> Layout:
    """The routed cell's rectangles and pin labels, each net's own near shapes joined, checked."""
    r = fr.r
    rects = dev + rails_and_ties(fr, geo.width)
    for name in sorted(state.used):
        rects += drawn(net.grid, state.used[name], name)
    rects += fill_notches(rects, r["M1_b"])
    check_drawing(pl.cell, rects, r)

    # a label on each pin's landing, and on the rails
    labels = []
    for p in ports:
        if p in SUPPLIES:
            y0, y1 = fr.rail_vss if p == "VSS" else fr.rail_vdd
            labels.append((p, Rect("m1", 0, y0, geo.width, y1, p)))
            continue
        landing = [k for k in state.used.get(p, []) if k[0] in ("land", "sland")]
        if not landing:
            raise RouteError(f"{pl.cell}: pin {p} has no landing")
        s = net.grid.res[landing[0]].shapes[0]
        labels.append((p, Rect("m1", s.x0, s.y0, s.x1, s.y1, p)))
    lay = Layout(pl.cell, geo.width, fr.height, rects, labels, ports, routing, fr, geo.right)
    shut = [p for p in ports if p not in SUPPLIES and pin_access(lay, r, p) is None]
    if shut:
        raise RouteError(f"{pl.cell}: pins {', '.join(shut)} have no place for a Via1 from above")
    return lay


ACCESS_STEP = 5   # nm: the grid on which pin_access looks for a Via1


def pin_access(lay: Layout, r: dict, pin: str) -> tuple[int, int] | None:
    """A place for the block router's Via1 on a pin, or None.

    The place is the lowest, then leftmost, centre on a 5 nm grid where a Via1 cut with its Metal1
    enclosure (V1.c on two opposite sides, V1.c1 on the others) lies inside one of the pin's Metal1
    rectangles, and its Metal2 landing (M2.c and M2.c1 the same way, at least Mn.a wide) keeps Mn.b from
    every other net's Metal2 and Via1, corner to corner as the deck measures it, and stays inside the cell.
    The pin's own Metal2 may overlap it."""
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
                    landing = Shape("m2", *land)
                    if inside and not any(pathfinder.gap(landing, Shape("m2", o.x0, o.y0, o.x1, o.y1)) < space
                                          for o in others):
                        return x, y
                    x += ACCESS_STEP
                y += ACCESS_STEP
    return None


