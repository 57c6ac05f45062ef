"""Row template measured from the kit's sg13g2_stdcell library (KLayout Python).

    python3 -m absent_clock.template [--out tech/template.toml]

reads, under $PDK_ROOT/ihp-sg13g2,
  libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds   (klayout.db)
  libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef   (plain text: SITE, MACRO CLASS/SIZE/SITE/SYMMETRY, PIN)
  libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef      (plain text: DATABASE MICRONS, MANUFACTURINGGRID)
  libs.tech/klayout/tech/sg13g2.lyp                (the kit's layer table: name -> GDS layer/datatype)
and writes the row template every cell of this library is drawn to. Each value is the one shared by the
kit's row cells (every LEF MACRO of CLASS CORE, spacer and antenna cells included, whose GDS cell has a
prBoundary box), written with the number of cells that agree and the number judged. A value that no strict
majority of the judged cells shares is an error, except for the entries marked `informative = true`.

Geometry is measured at the cell's abutment edges: a band's y0/y1 is the cross-section of the layer in the
first and last database unit inside the boundary (x = 0 and x = W); both edges must agree. Its x overhang
is read from the bounding box of the merged polygon that crosses the edges. `full` says whether the band
rectangle (x0..x1, y0..y1) is wholly covered by the layer, i.e. the band has no notch inside the cell.
"""

from __future__ import annotations

import argparse
import collections
import hashlib
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ET
from decimal import Decimal
from pathlib import Path

from absent_clock.errors import FlowError

KIT = "ihp-sg13g2"
GDS_REL = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LEF_REL = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF_REL = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LYP_REL = "libs.tech/klayout/tech/sg13g2.lyp"
DEFAULT_OUT = "tech/template.toml"

# Template layer key -> the name of the layer in the kit's layer-properties file (sg13g2.lyp).
# The GDS numbers are read from that file, never written here.
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}

# A minority of at most this many cells is named in a comment after the value.
FEW = 3

# Per-cell value of a feature the cell lacks or draws differently at its two edges: counts as a
# disagreeing cell. None (not this marker) means that the key does not apply to the cell.
ABSENT = "absent"
EDGES_DIFFER = "edges differ"


# --------------------------------------------------------------------------------------------------
# Inputs


def kit_paths(pdk_root=None, kit=KIT):
    """Paths of the kit files read; a missing PDK_ROOT or file raises FlowError naming it."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise FlowError("PDK_ROOT is not set: the template reads the kit under $PDK_ROOT/" + kit)
    base = Path(pdk_root) / kit
    paths = {
        "gds": base / GDS_REL,
        "lef": base / LEF_REL,
        "tech_lef": base / TECH_LEF_REL,
        "lyp": base / LYP_REL,
    }
    for key, path in paths.items():
        if not path.is_file():
            raise FlowError(f"missing kit file ({key}): {path}")
    return base, paths


def read_layer_table(lyp_path):
    """{template layer key: (layer, datatype, lyp name)} from the kit's .lyp; FlowError on a gap."""
    try:
        root = ET.parse(lyp_path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise FlowError(f"{lyp_path}: cannot parse layer properties: {exc}") from exc
    by_name = {}
    for prop in root.iter("properties"):
        name = prop.findtext("name")
        source = prop.findtext("source")
        if name is None or source is None:
            continue
        by_name.setdefault(name.strip(), source.strip())
    table = {}
    for key, name in LAYER_NAMES.items():
        if name not in by_name:
            raise FlowError(f"{lyp_path}: no layer named {name!r}")
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", by_name[name])
        if not m:
            raise FlowError(f"{lyp_path}: layer {name!r} has source {by_name[name]!r}, not LAYER/DATATYPE")
        table[key] = (int(m.group(1)), int(m.group(2)), name)
    return table


def read_tech_lef(path):
    """(database units per micron, manufacturing grid in um as Decimal) from the kit's tech LEF."""
    text = path.read_text(errors="replace")
    m_units = re.search(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    m_grid = re.search(r"^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;", text, re.M)
    if not m_units:
        raise FlowError(f"{path}: no 'DATABASE MICRONS n ;' line")
    if not m_grid:
        raise FlowError(f"{path}: no 'MANUFACTURINGGRID g ;' line")
    return int(m_units.group(1)), Decimal(m_grid.group(1))


def _um(token, path, lineno):
    try:
        return Decimal(token)
    except Exception as exc:
        raise FlowError(f"{path}:{lineno}: {token!r} is not a number") from exc


def parse_lef(path):
    """Plain-text read of a cell LEF: {'sites': {...}, 'macros': {...}}.

    Sites: name -> {class, symmetry, width, height} (Decimal um).
    Macros: name -> {class, size (w, h), site, symmetry, origin, pins: name -> {use, direction, ports:
    [(layer, (x0, y0, x1, y1))]}, line}. Blocks that do not close, and SIZE/RECT/ORIGIN statements that do
    not parse, raise FlowError naming the file and line.
    """
    sites, macros = {}, {}
    stack = []  # (kind, name, lineno)
    site = macro = pin = None
    layer = None
    text = path.read_text(errors="replace")
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ; ").split()
        head = tok[0]
        top = stack[-1][0] if stack else None
        if head == "END":
            if not stack:
                if len(tok) >= 2 and tok[1] == "LIBRARY":
                    continue
                raise FlowError(f"{path}:{lineno}: END without an open block: {raw.strip()!r}")
            kind, name, _ = stack.pop()
            if name is not None and (len(tok) < 2 or tok[1] != name):
                raise FlowError(f"{path}:{lineno}: {raw.strip()!r} closes {kind} {name}")
            if kind == "SITE":
                site = None
            elif kind == "MACRO":
                macro = None
            elif kind == "PIN":
                pin = None
            elif kind in ("PORT", "OBS"):
                layer = None
            continue
        if top is None:
            if head == "SITE":
                if len(tok) != 2:
                    raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
                site = sites.setdefault(tok[1], {"line": lineno})
                stack.append(("SITE", tok[1], lineno))
            elif head == "MACRO":
                if len(tok) != 2:
                    raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
                if tok[1] in macros:
                    raise FlowError(f"{path}:{lineno}: MACRO {tok[1]} defined twice")
                macro = macros[tok[1]] = {"pins": {}, "line": lineno}
                stack.append(("MACRO", tok[1], lineno))
            elif head in ("PROPERTYDEFINITIONS", "UNITS"):
                stack.append((head, head, lineno))
            continue
        if top == "SITE":
            _site_or_macro_statement(site, tok, raw, path, lineno)
        elif top == "MACRO":
            if head == "PIN":
                if len(tok) != 2:
                    raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
                pin = macro["pins"].setdefault(tok[1], {"ports": []})
                stack.append(("PIN", tok[1], lineno))
            elif head == "OBS":
                stack.append(("OBS", None, lineno))
            else:
                _site_or_macro_statement(macro, tok, raw, path, lineno)
        elif top == "PIN":
            if head == "PORT":
                stack.append(("PORT", None, lineno))
            elif head == "USE":
                pin["use"] = tok[1]
            elif head == "DIRECTION":
                pin["direction"] = tok[1]
        elif top == "PORT":
            if head == "LAYER":
                layer = tok[1]
            elif head == "RECT":
                nums = [t for t in tok[1:] if t != ";"]
                if nums and nums[0] == "MASK":
                    nums = nums[2:]
                if layer is None or len(nums) != 4:
                    raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
                pin["ports"].append((layer, tuple(_um(t, path, lineno) for t in nums)))
            elif head in ("POLYGON", "PATH", "VIA"):
                raise FlowError(f"{path}:{lineno}: pin geometry {head} is not read by the template")
    if stack:
        kind, name, lineno = stack[-1]
        raise FlowError(f"{path}:{lineno}: {kind} {name or ''} is never closed by END")
    return {"sites": sites, "macros": macros}


def _site_or_macro_statement(rec, tok, raw, path, lineno):
    head = tok[0]
    words = [t for t in tok[1:] if t != ";"]
    if head == "CLASS":
        rec["class"] = " ".join(words)
    elif head == "SYMMETRY":
        rec["symmetry"] = " ".join(words)
    elif head == "SITE":
        if len(words) != 1:
            raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
        rec["site"] = words[0]
    elif head == "SIZE":
        if len(words) != 3 or words[1] != "BY":
            raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
        rec["size"] = (_um(words[0], path, lineno), _um(words[2], path, lineno))
    elif head == "ORIGIN":
        if len(words) != 2:
            raise FlowError(f"{path}:{lineno}: cannot parse {raw.strip()!r}")
        rec["origin"] = (_um(words[0], path, lineno), _um(words[1], path, lineno))


def read_gds(path):
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # KLayout raises RuntimeError with its reader's message
        raise FlowError(f"{path}: KLayout cannot read the GDS: {exc}") from exc
    return layout


# --------------------------------------------------------------------------------------------------
# Geometry helpers (database units)

BIG = 10**9


def _region(layout, cell, layers, key):
    import klayout.db as kdb

    layer, datatype, _ = layers[key]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _intervals(region, box):
    """Merged pieces of region inside box, as bounding boxes (left, bottom, right, top), sorted."""
    import klayout.db as kdb

    cut = region & kdb.Region(box)
    cut.merge()
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in cut.each())


def edge_band(region, width, pick):
    """A band of a layer as seen at both abutment edges of a cell of the given width.

    pick(y0, y1) selects the band among the layer's vertical intervals at an edge. Returns a dict
    y0, y1, overhang_left, overhang_right, full; a value is ABSENT if an edge has no such interval
    (or more than one) and EDGES_DIFFER if the two edges disagree.
    """
    import klayout.db as kdb

    found = []
    for x in (0, width - 1):
        ivs = [(b, t) for (_, b, _, t) in _intervals(region, kdb.Box(x, -BIG, x + 1, BIG)) if pick(b, t)]
        found.append(ivs[0] if len(ivs) == 1 else None)
    if found[0] is None or found[1] is None:
        return {k: ABSENT for k in ("y0", "y1", "overhang_left", "overhang_right", "full")}
    if found[0] != found[1]:
        return {k: EDGES_DIFFER for k in ("y0", "y1", "overhang_left", "overhang_right", "full")}
    y0, y1 = found[0]
    touching = region.interacting(kdb.Region(kdb.Box(0, y0, 1, y1)) + kdb.Region(kdb.Box(width - 1, y0, width, y1)))
    bbox = touching.bbox()
    x0, x1 = bbox.left, bbox.right
    full = (kdb.Region(kdb.Box(x0, y0, x1, y1)) - region).is_empty()
    return {"y0": y0, "y1": y1, "overhang_left": -x0, "overhang_right": x1 - width, "full": full}


# --------------------------------------------------------------------------------------------------
# Per-cell measurement


def measure_cell(layout, cell, layers, macro, site_width):
    """Every template key -> this cell's value (dbu ints, str, bool), or None where a key does not apply.

    Also returns lists under '_pin_widths' (dbu) for the informative histogram.
    """
    import klayout.db as kdb

    v = {}
    boundary = _region(layout, cell, layers, "prBoundary")
    if boundary.is_empty():
        return None
    bb = boundary.bbox()
    W, H = bb.width(), bb.height()
    dbu_per_um = round(1 / layout.dbu)

    def lef_dbu(x):
        return int(x * dbu_per_um)

    # row
    v["row.height"] = H
    v["row.boundary_is_box"] = boundary.count() == 1 and boundary.is_box()
    v["row.boundary_origin"] = f"{bb.left} {bb.bottom}"
    v["row.cell_site"] = macro.get("site", ABSENT)
    v["row.cell_symmetry"] = macro.get("symmetry", ABSENT)
    v["row.width_in_sites"] = W % site_width == 0
    size = macro.get("size")
    v["row.lef_size_matches_boundary"] = size is not None and (lef_dbu(size[0]), lef_dbu(size[1])) == (W, H)

    # labels and pins
    texts = []
    tl = layers["Metal1.text"]
    ti = layout.find_layer(tl[0], tl[1])
    if ti is not None:
        for shape in cell.shapes(ti).each():
            if shape.is_text():
                t = shape.text
                texts.append((t.string, t.x, t.y, t.size))
    pin_region = _region(layout, cell, layers, "Metal1.pin")
    metal1 = _region(layout, cell, layers, "Metal1")

    def pin_shapes_at(name):
        pts = [(x, y) for (s, x, y, _) in texts if s == name]
        if not pts:
            return None
        hit = kdb.Region()
        for x, y in pts:
            hit += pin_region.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
        hit.merge()
        return hit

    pins = macro["pins"]
    power = {n: p for n, p in pins.items() if p.get("use") in ("POWER", "GROUND")}
    signal = {n: p for n, p in pins.items() if p.get("use") not in ("POWER", "GROUND")}

    # rails: the Metal1 pin shape under the VSS (USE GROUND) and VDD (USE POWER) labels
    rail_w = {}
    for which, use in (("vss", "GROUND"), ("vdd", "POWER")):
        names = sorted(n for n, p in power.items() if p.get("use") == use)
        key = f"rails.{which}"
        v[key + ".name"] = " ".join(names) if names else ABSENT
        shapes = pin_shapes_at(names[0]) if len(names) == 1 else None
        if shapes is None or shapes.is_empty():
            for k in ("y0", "y1", "extent", "pin_is_box", "on_drawing", "lef_port_has_rail"):
                v[f"{key}.{k}"] = ABSENT
            rail_w[which] = ABSENT
            continue
        b = shapes.bbox()
        v[key + ".y0"] = b.bottom
        v[key + ".y1"] = b.top
        v[key + ".extent"] = "0..W" if (b.left, b.right) == (0, W) else f"{b.left}..{b.right} of W={W}"
        v[key + ".pin_is_box"] = shapes.count() == 1 and shapes.is_box()
        v[key + ".on_drawing"] = (shapes - metal1).is_empty()
        ports = pins[names[0]]["ports"]
        rects = sorted(tuple(lef_dbu(c) for c in r) for (lay, r) in ports if lay == "Metal1")
        v[key + ".lef_port_has_rail"] = (b.left, b.bottom, b.right, b.top) in rects
        rail_w[which] = b.height()
    v["rails.width"] = rail_w["vss"] if rail_w["vss"] == rail_w["vdd"] else (
        ABSENT if ABSENT in rail_w.values() else f"VSS {rail_w['vss']} VDD {rail_w['vdd']}")

    # nwell
    nwell = _region(layout, cell, layers, "NWell")
    nw = edge_band(nwell, W, lambda b, t: b < H < t)
    for k in ("y0", "y1", "overhang_left", "overhang_right", "full"):
        v[f"nwell.{k}"] = nw[k]

    # pSD: the tie band across the VSS line and the PMOS band between the rail lines; nSD
    psd = _region(layout, cell, layers, "pSD")
    tie = edge_band(psd, W, lambda b, t: b < 0 < t)
    pmos = edge_band(psd, W, lambda b, t: 0 < b and t < H)
    for k in ("y0", "y1", "overhang_left", "overhang_right", "full"):
        v[f"psd.tie.{k}"] = tie[k]
        v[f"psd.pmos.{k}"] = pmos[k]
    v["psd.nsd_drawn"] = not _region(layout, cell, layers, "nSD").is_empty()

    # ties: Activ bands across the rail lines, their contacts
    activ = _region(layout, cell, layers, "Activ")
    cont = _region(layout, cell, layers, "Cont")
    has_ties = {}
    for which, line in (("ptap", 0), ("ntap", H)):
        band = edge_band(activ, W, lambda b, t, line=line: b < line < t)
        key = f"ties.{which}"
        for k in ("y0", "y1", "overhang_left", "overhang_right", "full"):
            v[f"{key}.{k}"] = band[k]
        if not isinstance(band["y0"], int):
            cover = ("in_psd", "clear_of_nwell") if which == "ptap" else ("clear_of_psd", "in_nwell")
            for k in cover + ("contact_size", "contact_y", "contact_x_first", "contact_x_pitch",
                              "contact_every_site"):
                v[f"{key}.{k}"] = ABSENT
            has_ties[which] = False
            continue
        box = kdb.Box(-band["overhang_left"], band["y0"], W + band["overhang_right"], band["y1"])
        band_region = kdb.Region(box)
        if which == "ptap":
            v[key + ".in_psd"] = (band_region - psd).is_empty()
            v[key + ".clear_of_nwell"] = (band_region & nwell).is_empty()
        else:
            v[key + ".clear_of_psd"] = (band_region & psd).is_empty()
            v[key + ".in_nwell"] = (band_region - nwell).is_empty()
        cuts = sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                      for p in cont.inside(band_region).each())
        if not cuts:
            for k in ("contact_size", "contact_y", "contact_x_first", "contact_x_pitch", "contact_every_site"):
                v[f"{key}.{k}"] = ABSENT
            has_ties[which] = False
            continue
        has_ties[which] = True
        sizes = sorted({(r - l, t - b) for (l, b, r, t) in cuts})
        v[key + ".contact_size"] = sizes[0][0] if len(sizes) == 1 and sizes[0][0] == sizes[0][1] else ABSENT
        centres = sorted({b + t for (l, b, r, t) in cuts})  # twice the centre y
        v[key + ".contact_y"] = centres[0] // 2 if len(centres) == 1 and centres[0] % 2 == 0 else ABSENT
        xs = sorted({l for (l, b, r, t) in cuts})
        v[key + ".contact_x_first"] = xs[0]
        v[key + ".contact_x_pitch"] = math.gcd(*[b - a for a, b in zip(xs, xs[1:])]) if len(xs) > 1 else None
        v[key + ".contact_every_site"] = xs == list(range(xs[0] % site_width, W, site_width))
    v["ties.policy"] = has_ties["ptap"] and has_ties["ntap"]

    # pins
    layers_used = sorted({lay for p in signal.values() for (lay, _) in p["ports"]})
    v["pins.signal_layers"] = " ".join(layers_used) if signal else None
    label_names = {s for (s, _, _, _) in texts}
    v["pins.labels_on_text_layer"] = set(pins) <= label_names
    on_pin = True
    for name in signal:
        shapes = pin_shapes_at(name)
        if shapes is None or shapes.is_empty():
            on_pin = False
    v["pins.signal_label_on_pin_shape"] = on_pin if signal else None
    sizes = {sz for (_, _, _, sz) in texts}
    v["pins.label_size"] = next(iter(sizes)) if len(sizes) == 1 else (ABSENT if not sizes else
                                                                      "sizes " + " ".join(map(str, sorted(sizes))))
    widths = []
    for name in sorted(signal):
        shapes = pin_shapes_at(name)
        if shapes is not None:
            for p in shapes.each():
                b = p.bbox()
                widths.append(min(b.width(), b.height()))
    v["_pin_widths"] = widths

    # informative: gates (GatPoly over Activ), N outside NWell, P inside
    gates = _region(layout, cell, layers, "GatPoly") & activ
    gates.merge()
    ngates = [p.bbox() for p in gates.not_interacting(nwell).each()]
    pgates = [p.bbox() for p in gates.interacting(nwell).each()]
    v["informative.nmos_activ_y0"] = min(b.bottom for b in ngates) if ngates else None
    v["informative.pmos_activ_y1"] = max(b.top for b in pgates) if pgates else None
    pitches = []
    for row in (ngates, pgates):
        row = sorted(row, key=lambda b: (b.left + b.right, b.bottom))
        for i, a in enumerate(row):
            for b in row[i + 1:]:
                if b.bottom < a.top and a.bottom < b.top and b.left >= a.right:
                    pitches.append(Decimal(b.left + b.right - a.left - a.right) / 2)
                    break
    v["informative.min_gate_pitch"] = min(pitches) if pitches else None
    return v


# --------------------------------------------------------------------------------------------------
# The table: which keys, in which order, of which kind

# (key, kind, comment). kind: len (dbu -> um, on the grid), size (text size, dbu -> um), str, bool, int.
SPEC = [
    ("row.height", "len", "prBoundary height"),
    ("row.boundary_is_box", "bool", "prBoundary is one rectangle"),
    ("row.boundary_origin", "str", "prBoundary lower-left corner in dbu"),
    ("row.cell_site", "str", "MACRO SITE"),
    ("row.cell_symmetry", "str", "MACRO SYMMETRY"),
    ("row.width_in_sites", "bool", "prBoundary width is a whole number of sites"),
    ("row.lef_size_matches_boundary", "bool", "MACRO SIZE equals the prBoundary"),
    ("rails.width", "len", "Metal1 rail width (y1 - y0), both rails"),
    ("rails.vss.name", "str", "PIN with USE GROUND"),
    ("rails.vss.y0", "len", None),
    ("rails.vss.y1", "len", None),
    ("rails.vss.extent", "str", "x extent of the rail pin shape"),
    ("rails.vss.pin_is_box", "bool", "Metal1.pin shape under the label is one rectangle"),
    ("rails.vss.on_drawing", "bool", "the pin shape is also drawn on Metal1.drawing"),
    ("rails.vss.lef_port_has_rail", "bool", "a LEF PORT RECT of the pin equals the GDS rail shape"),
    ("rails.vdd.name", "str", "PIN with USE POWER"),
    ("rails.vdd.y0", "len", None),
    ("rails.vdd.y1", "len", None),
    ("rails.vdd.extent", "str", "x extent of the rail pin shape"),
    ("rails.vdd.pin_is_box", "bool", "Metal1.pin shape under the label is one rectangle"),
    ("rails.vdd.on_drawing", "bool", "the pin shape is also drawn on Metal1.drawing"),
    ("rails.vdd.lef_port_has_rail", "bool", "a LEF PORT RECT of the pin equals the GDS rail shape"),
    ("nwell.y0", "len", None),
    ("nwell.y1", "len", None),
    ("nwell.overhang_left", "len", "beyond x = 0"),
    ("nwell.overhang_right", "len", "beyond x = W"),
    ("nwell.full", "bool", "no notch between the two edges"),
    ("psd.nsd_drawn", "bool", "nSD shapes in the cell (n+ is 'not pSD')"),
    ("psd.tie.y0", "len", None),
    ("psd.tie.y1", "len", None),
    ("psd.tie.overhang_left", "len", None),
    ("psd.tie.overhang_right", "len", None),
    ("psd.tie.full", "bool", None),
    ("psd.pmos.y0", "len", None),
    ("psd.pmos.y1", "len", None),
    ("psd.pmos.overhang_left", "len", None),
    ("psd.pmos.overhang_right", "len", None),
    ("psd.pmos.full", "bool", "false where the band has a notch inside the cell"),
    ("ties.policy", "bool", "ptap under VSS and ntap under VDD, each with contacts, in the cell itself"),
    ("ties.ptap.y0", "len", None),
    ("ties.ptap.y1", "len", None),
    ("ties.ptap.overhang_left", "len", "Activ beyond x = 0 (0: the band runs 0..W)"),
    ("ties.ptap.overhang_right", "len", "Activ beyond x = W"),
    ("ties.ptap.full", "bool", None),
    ("ties.ptap.in_psd", "bool", "band wholly inside pSD (p+)"),
    ("ties.ptap.clear_of_nwell", "bool", "no NWell over the band"),
    ("ties.ptap.contact_size", "len", "square Cont"),
    ("ties.ptap.contact_y", "len", "centre of the contact row"),
    ("ties.ptap.contact_x_first", "len", "left edge of the first contact"),
    ("ties.ptap.contact_x_pitch", "len", "cells with two or more contacts"),
    ("ties.ptap.contact_every_site", "bool", "one contact per site, x = first + pitch * k"),
    ("ties.ntap.y0", "len", None),
    ("ties.ntap.y1", "len", None),
    ("ties.ntap.overhang_left", "len", None),
    ("ties.ntap.overhang_right", "len", None),
    ("ties.ntap.full", "bool", None),
    ("ties.ntap.clear_of_psd", "bool", "no pSD over the band (n+)"),
    ("ties.ntap.in_nwell", "bool", "band wholly inside NWell"),
    ("ties.ntap.contact_size", "len", None),
    ("ties.ntap.contact_y", "len", None),
    ("ties.ntap.contact_x_first", "len", None),
    ("ties.ntap.contact_x_pitch", "len", None),
    ("ties.ntap.contact_every_site", "bool", None),
    ("pins.signal_layers", "str", "LEF PORT layers of the signal pins"),
    ("pins.labels_on_text_layer", "bool", "every LEF pin has a Metal1.text label of its name"),
    ("pins.signal_label_on_pin_shape", "bool", "every signal label sits on a Metal1.pin shape"),
    ("pins.label_size", "size", "text size of the Metal1.text labels"),
    ("informative.nmos_activ_y0", "len", "lowest NMOS channel edge (GatPoly over Activ outside NWell)"),
    ("informative.pmos_activ_y1", "len", "highest PMOS channel edge (GatPoly over Activ in NWell)"),
]


def _most_common(values):
    """(value, count): the most frequent value; among equally frequent ones the least."""
    counts = collections.Counter(values)
    return sorted(counts.items(), key=lambda kv: (-kv[1], kv[0]))[0]


def _fmt_um(dbu_value, um_per_dbu):
    d = (Decimal(dbu_value) * um_per_dbu).normalize()
    s = format(d, "f")
    return s if "." in s else s + ".0"


def aggregate(per_cell, key, informative=False):
    """(value, agree, of, minority) over the cells where key applies.

    value is the strict majority (more than half of the judged cells). Without one, FlowError naming the
    key, unless informative: then value is None. minority: [(cell, value)] sorted by cell name.
    """
    vals = {c: m[key] for c, m in per_cell.items() if m[key] is not None}
    if not vals:
        if informative:
            return None, 0, 0, []
        raise FlowError(f"template key {key}: no cell to judge")
    counts = collections.Counter(vals.values())
    ranked = sorted(counts.items(), key=lambda kv: (-kv[1], str(kv[0])))
    value, agree = ranked[0]
    of = len(vals)
    if 2 * agree <= of or value in (ABSENT, EDGES_DIFFER):
        if informative:
            return None, agree, of, []
        raise FlowError(f"template key {key}: no value shared by a majority of the {of} cells judged "
                        f"(most common: {value!r} in {agree})")
    minority = sorted((c, x) for c, x in vals.items() if x != value)
    return value, agree, of, minority


def measure(pdk_root=None, kit=KIT):
    """Read the kit and measure every CORE cell: a dict with 'cells' (cell name -> measure_cell values)
    and what render() needs (paths, layer table, LEF, grid, site)."""
    base, paths = kit_paths(pdk_root, kit)
    layers = read_layer_table(paths["lyp"])
    dbu_per_um, grid_um = read_tech_lef(paths["tech_lef"])
    lef = parse_lef(paths["lef"])
    layout = read_gds(paths["gds"])
    if round(1 / layout.dbu) != dbu_per_um:
        raise FlowError(f"{paths['gds']}: database unit {layout.dbu} um, but {paths['tech_lef']} says "
                        f"DATABASE MICRONS {dbu_per_um}")
    um_per_dbu = Decimal(1) / Decimal(dbu_per_um)
    grid = int(grid_um * dbu_per_um)
    if grid <= 0:
        raise FlowError(f"{paths['tech_lef']}: MANUFACTURINGGRID {grid_um} is below one database unit")

    core = {n: m for n, m in lef["macros"].items() if m.get("class", "").split()[:1] == ["CORE"]}
    in_gds = sorted(n for n in core if layout.has_cell(n))
    if not in_gds:
        raise FlowError(f"{paths['gds']}: no CORE cell (no cell named by a MACRO of CLASS CORE in {paths['lef']})")
    missing = sorted(set(core) - set(in_gds))
    if missing:
        raise FlowError(f"{paths['gds']}: no cell for the CORE MACRO(s) {', '.join(missing)} of {paths['lef']}")

    site_names = collections.Counter(m.get("site") for m in core.values())
    site_name = sorted(site_names.items(), key=lambda kv: (-kv[1], str(kv[0])))[0][0]
    if site_name not in lef["sites"]:
        raise FlowError(f"{paths['lef']}: SITE {site_name!r}, named by the CORE macros, is not defined")
    site = lef["sites"][site_name]
    for k in ("size", "class", "symmetry"):
        if k not in site:
            raise FlowError(f"{paths['lef']}:{site['line']}: SITE {site_name} has no {k.upper()}")
    site_w, site_h = (site["size"][0] * dbu_per_um, site["size"][1] * dbu_per_um)
    if site_w != int(site_w) or site_h != int(site_h) or site_w <= 0 or site_h <= 0:
        raise FlowError(f"{paths['lef']}:{site['line']}: SITE {site_name} SIZE is not a whole number of "
                        f"database units")
    site_w, site_h = int(site_w), int(site_h)

    per_cell = {}
    no_boundary = []
    for name in in_gds:
        m = measure_cell(layout, layout.cell(name), layers, core[name], site_w)
        if m is None:
            no_boundary.append(name)
        else:
            per_cell[name] = m
    if not per_cell:
        raise FlowError(f"{paths['gds']}: no CORE cell has a {LAYER_NAMES['prBoundary']} shape")
    return {"kit": kit, "base": base, "paths": paths, "layers": layers, "lef": lef, "layout": layout,
            "core": core, "in_gds": in_gds, "cells": per_cell, "no_boundary": no_boundary,
            "um_per_dbu": um_per_dbu, "grid": grid, "grid_um": grid_um, "site_name": site_name,
            "site": site, "site_w": site_w, "site_h": site_h}


def build(pdk_root=None, kit=KIT):
    """Measure the kit and return the template file's text."""
    return render(measure(pdk_root, kit))


def render(m):
    """The template file's text from measure()'s result."""
    kit, base, paths, layers, lef, layout = m["kit"], m["base"], m["paths"], m["layers"], m["lef"], m["layout"]
    core, in_gds, per_cell, no_boundary = m["core"], m["in_gds"], m["cells"], m["no_boundary"]
    um_per_dbu, grid, grid_um = m["um_per_dbu"], m["grid"], m["grid_um"]
    site_name, site, site_w, site_h = m["site_name"], m["site"], m["site_w"], m["site_h"]
    out = []
    w = out.append
    w("# Generated by absent_clock.template (python3 -m absent_clock.template --out tech/template.toml);")
    w("# do not edit: change the generator and run it again.")
    w("# Row template measured from the kit's sg13g2_stdcell GDS and LEF. Lengths in um; value = the value")
    w("# shared by the cells, agree = cells sharing it, of = cells judged; entries marked informative = true")
    w("# are readings for the layout synthesiser, not rules of the row.")
    w("")
    w("[source]")
    w(f'kit = "{kit}"')
    for key in ("gds", "lef", "tech_lef", "lyp"):
        rel = paths[key].relative_to(base).as_posix()
        digest = hashlib.sha256(paths[key].read_bytes()).hexdigest()
        w(f'{key} = {{ path = "{rel}", sha256 = "{digest}" }}')
    w(f"dbu = {_fmt_um(1, um_per_dbu)}")
    w(f"grid = {format(grid_um.normalize(), 'f')}  # MANUFACTURINGGRID of the tech LEF; every length is on it")
    classes = collections.Counter(core[n].get("class") for n in in_gds)
    w(f"core_macros = {len(core)}  # " + ", ".join(f"{c}: {k}" for c, k in sorted(classes.items())))
    w(f"judged = {len(per_cell)}  # CORE macros whose GDS cell has a prBoundary box")
    if no_boundary:
        w(f"without_boundary = {len(no_boundary)}  # " + " ".join(no_boundary))
    w("")
    w("[layers]  # from the kit's layer properties (lyp): name and GDS layer/datatype; other sections name these keys")
    for key, (layer, datatype, name) in layers.items():
        w(f'"{key}" = {{ name = "{name}", gds = [{layer}, {datatype}] }}')
    w("")
    w("[row]")
    w(f'site = "{site_name}"  # LEF SITE')
    w(f'site_class = "{site["class"]}"')
    w(f'site_symmetry = "{site["symmetry"]}"')
    w(f"site_width = {_fmt_um(site_w, um_per_dbu)}")
    w(f"site_height = {_fmt_um(site_h, um_per_dbu)}")

    def emit(key, kind, comment, informative=False):
        value, agree, of, minority = aggregate(per_cell, key, informative)
        name = key.rsplit(".", 1)[1]
        if value is None:
            text = None
        elif kind in ("len", "size"):
            if not isinstance(value, int):
                raise FlowError(f"template key {key}: value {value!r} is not a length")
            if kind == "len" and not informative and value % grid:
                raise FlowError(f"template key {key}: {_fmt_um(value, um_per_dbu)} um is off the "
                                f"{grid_um} um grid")
            text = _fmt_um(value, um_per_dbu)
        elif kind == "bool":
            text = "true" if value else "false"
        elif kind == "int":
            text = str(value)
        else:
            text = '"' + str(value) + '"'
        fields = [] if text is None else [f"value = {text}"]
        fields += [f"agree = {agree}", f"of = {of}"]
        if informative:
            applied = [x for x in (per_cell[c][key] for c in sorted(per_cell)) if isinstance(x, (int, Decimal))
                       and not isinstance(x, bool)]
            if applied:
                if value is None:
                    common, n = _most_common(applied)
                    fields.insert(0, f"most_common = {_fmt_um(common, um_per_dbu)}")
                    fields[1] = f"agree = {n}"
                fields += [f"min = {_fmt_um(min(applied), um_per_dbu)}", f"max = {_fmt_um(max(applied), um_per_dbu)}"]
            fields.append("informative = true")
        line = f"{name} = {{ {', '.join(fields)} }}"
        notes = []
        if comment:
            notes.append(comment)
        if minority and len(minority) <= FEW and not informative:
            notes.append("differ: " + ", ".join(
                f"{c} ({_show(x, kind, um_per_dbu)})" for c, x in minority))
        if notes:
            line += "  # " + "; ".join(notes)
        w(line)

    section = "row"
    for key, kind, comment in SPEC:
        sec = key.rsplit(".", 1)[0]
        if sec != section:
            section = sec
            w("")
            w(f"[{sec}]")
            _section_head(w, sec, layers)
        emit(key, kind, comment, informative=sec == "informative")
        if key == "ties.policy":
            without = sorted(c for c, m in per_cell.items() if not m["ties.policy"])
            w(f"cells_without_ties = {len(without)}" + (f"  # {' '.join(without)}" if 0 < len(without) <= FEW else ""))

    # informative: the least gate pitch and the Metal1 pin widths
    pitch = {c: m["informative.min_gate_pitch"] for c, m in per_cell.items()
             if m["informative.min_gate_pitch"] is not None}
    if pitch:
        least = min(pitch.values())
        at = sorted(c for c, p in pitch.items() if p == least)
        w(f"min_gate_pitch = {{ value = {_fmt_um(least, um_per_dbu)}, seen_in = {len(at)}, of = {len(pitch)}, "
          f"informative = true }}  # centre to centre, neighbouring gates of one row"
          + (f"; in {' '.join(at)}" if len(at) <= FEW else ""))
    widths = collections.Counter(x for m in per_cell.values() for x in m["_pin_widths"])
    if widths:
        ws = sorted(widths)
        common, n = _most_common(list(widths.elements()))
        w(f"m1_pin_widths = {{ least = {_fmt_um(ws[0], um_per_dbu)}, most_common = {_fmt_um(common, um_per_dbu)}, "
          f"values = [{', '.join(_fmt_um(x, um_per_dbu) for x in ws)}], "
          f"counts = [{', '.join(str(widths[x]) for x in ws)}], of = {sum(widths.values())}, "
          f"informative = true }}  # narrow side of each signal Metal1.pin shape")
    w("")
    w("[wells]")
    taps = sorted(n for n in set(lef["macros"]) | {c.name for c in layout.each_cell()} if "tap" in n.lower())
    w(f"tap_cells = {len(taps)}  # LEF MACROs and GDS cells whose name contains 'tap'"
      + (f": {' '.join(taps)}" if taps else "; every cell ties its own wells (ties.policy)"))
    return "\n".join(out) + "\n"


def _section_head(w, sec, layers):
    def L(key):
        if key not in layers:
            raise FlowError(f"template layer {key} is not in the layer table")
        return f'"{key}"'
    heads = {
        "rails": [f"layer = {L('Metal1')}", f"pin_layer = {L('Metal1.pin')}", f"label_layer = {L('Metal1.text')}"],
        "nwell": [f"layer = {L('NWell')}"],
        "psd": [f"layer = {L('pSD')}", "# tie: the band across the VSS line; pmos: the band between the rail lines"],
        "ties": [f"layer = {L('Activ')}", f"contact_layer = {L('Cont')}",
                 "# ptap: Activ across the VSS line (p+, in pSD); ntap: Activ across the VDD line (n+, in NWell)"],
        "pins": [f"layer = {L('Metal1')}", f"shape_layer = {L('Metal1.pin')}", f"label_layer = {L('Metal1.text')}"],
        "informative": [f"gate_layers = [{L('GatPoly')}, {L('Activ')}]"],
    }
    for line in heads.get(sec, []):
        w(line)


def _show(x, kind, um_per_dbu):
    if kind in ("len", "size") and isinstance(x, int) and not isinstance(x, bool):
        return _fmt_um(x, um_per_dbu)
    return str(x)


# --------------------------------------------------------------------------------------------------
# Reading the table

REQUIRED = [
    "source.grid", "row.site", "row.site_width", "row.height", "rails.width", "rails.vss.y0", "rails.vss.y1",
    "rails.vdd.y0", "rails.vdd.y1", "nwell.y0", "nwell.y1", "nwell.overhang_left", "nwell.overhang_right",
    "psd.tie.y0", "psd.tie.y1", "psd.tie.overhang_left", "psd.tie.overhang_right", "psd.pmos.y0",
    "psd.pmos.y1", "psd.pmos.overhang_left", "psd.pmos.overhang_right", "psd.nsd_drawn", "ties.ptap.y0",
    "ties.ptap.y1", "ties.ntap.y0", "ties.ntap.y1", "ties.ptap.contact_size", "ties.ptap.contact_y",
    "ties.ptap.contact_x_first", "ties.ptap.contact_x_pitch", "ties.ntap.contact_y", "pins.label_size",
]


def load(path=DEFAULT_OUT):
    """The template table as a dict; FlowError naming the path and key on a missing file, bad TOML or key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as exc:
        raise FlowError(f"{path}: template table missing (run python3 -m absent_clock.template)") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path}: cannot read the template table: {exc}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise FlowError(f"{path}: not valid TOML: {exc}") from exc
    for key in REQUIRED:
        value(data, key, path)
    return data


def value(table, key, path=DEFAULT_OUT):
    """table's value at the dotted key (the 'value' field of an agree/of entry); FlowError if missing."""
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise FlowError(f"{path}: missing key {key}")
        node = node[part]
    if isinstance(node, dict):
        if "value" not in node:
            raise FlowError(f"{path}: key {key} has no value")
        node = node["value"]
    return node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.template", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"output TOML (default {DEFAULT_OUT})")
    args = parser.parse_args(argv)
    try:
        text = build()
    except FlowError as exc:
        print(f"absent_clock.template: {exc}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
