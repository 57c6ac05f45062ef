"""Datasheet of a cell"""

from __future__ import annotations

import argparse
import os
import sys
import tomllib
from pathlib import Path

from absent_clock.char import libread
from absent_clock.errors import FlowError

USAGE = """\
    python3 -m absent_clock.views.datasheet CELL... [--out build/doc/cells] [--pictures]

writes OUT/CELL.md from cells/cells.toml, views/lef/CELL.lef and the committed Liberty of both corners
(views/lib), beside the same figures of the kit-gate C-element kitgate_c2 (benches/kit/lib). The figures
are read from those files as they stand; `make char` and `make kit-char` write them, and signoff's
[[rebuilt]] holds the committed copies to a fresh run. --pictures also draws OUT/CELL.png from
build/gds/CELL.gds with the kit's layer colours (not committed; the datasheet links it).
"""

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LIBS = "views/lib/absent_clock_{corner}.lib"
KIT = "kitgate_c2"
KIT_LIBS = "benches/kit/lib/kitgate_{corner}.lib"
# The table points shown: the kit's second slew index point and two loads of the grid (ns, pF)
AT_SLEW = 0.0966
AT_LOADS = (0.005, 0.0234)
PICTURE_PX = 600


def cell_of(lib: libread.Group, name: str, source: str) -> libread.Group:
    found = lib.all("cell", name)
    if len(found) != 1:
        raise FlowError(f"{source}: {len(found)} cells named {name}, not one")
    return found[0]


def point(table: libread.Group, slew: float, load: float, where: str) -> float:
    """The table's value at an index point; FlowError when the point is not on its grid."""
    index_1, index_2, rows = table.table()
    if slew not in index_1 or load not in index_2:
        raise FlowError(f"{where}: no point at slew {slew} ns and load {load} pF")
    return rows[index_1.index(slew)][index_2.index(load)]


def arcs(cell: libread.Group, output: str, where: str) -> dict[tuple[str, str, str], dict[str, libread.Group]]:
    """(pin, edge, when) -> its delay, slew and energy tables."""
    pin = cell.one("pin", output)
    out: dict[tuple[str, str, str], dict[str, libread.Group]] = {}
    for timing in pin.all("timing"):
        for edge in ("rise", "fall"):
            delays = timing.all(f"cell_{edge}")
            if delays:
                key = (str(timing.attrs.get("related_pin")), edge, str(timing.attrs.get("when", "")))
                out.setdefault(key, {})["delay"] = delays[0]
                out[key]["slew"] = timing.one(f"{edge}_transition")
    for power in pin.all("internal_power"):
        for edge in ("rise", "fall"):
            tables = power.all(f"{edge}_power")
            if tables:
                key = (str(power.attrs.get("related_pin")), edge, str(power.attrs.get("when", "")))
                if key in out:
                    out[key]["energy"] = tables[0]
    for key, tables in out.items():
        if set(tables) != {"delay", "slew", "energy"}:
            raise FlowError(f"{where}: arc {key} has {sorted(tables)}, not delay, slew and energy")
    if not out:
        raise FlowError(f"{where}: no timing arc on {output}")
    return out


def figures(lib: libread.Group, name: str, inputs: list[str], output: str, source: str) -> dict:
    """Area, leakage, pin capacitances and each arc's delay, slew and energy at the shown points."""
    cell = cell_of(lib, name, source)
    where = f"{source} {name}"
    pins = {}
    for pin in inputs:
        group = cell.one("pin", pin)
        pins[pin] = (group.number("rise_capacitance"), group.number("fall_capacitance"))
    table = {}
    for key, tables in arcs(cell, output, where).items():
        table[key] = {kind: [point(tables[kind], AT_SLEW, load, f"{where} {key} {kind}") for load in AT_LOADS]
                      for kind in ("delay", "slew", "energy")}
    return {"area": cell.number("area"), "leakage": cell.number("cell_leakage_power"), "pins": pins,
            "arcs": table}


def lef_size(lef: Path, cell: str) -> tuple[float, float]:
    if not lef.is_file():
        raise FlowError(f"{lef}: the cell's LEF is missing")
    words = lef.read_text().split()
    for i, word in enumerate(words[:-3]):
        if word == "SIZE" and words[i + 2] == "BY":
            return float(words[i + 1]), float(words[i + 3].rstrip(";"))
    raise FlowError(f"{lef}: no SIZE")


def cell_entry(cells_toml: Path, name: str) -> dict:
    if not cells_toml.is_file():
        raise FlowError(f"{cells_toml}: missing")
    doc = tomllib.loads(cells_toml.read_text())
    if name not in doc:
        raise FlowError(f"{cells_toml}: no [{name}]")
    return doc[name]


def ps(ns: float) -> str:
    return f"{ns * 1e3:.1f}"


def fj(pj: float) -> str:
    return f"{pj * 1e3:.2f}"


def ff(pf: float) -> str:
    return f"{pf * 1e3:.2f}"


def text(name: str, entry: dict, size: tuple[float, float], ours: dict[str, dict], kit: dict[str, dict]) -> str:
    """The datasheet's Markdown."""
    ports = entry["ports"]
    inputs = [p for p, d in ports.items() if d == "input"]
    output = next(p for p, d in ports.items() if d == "output")
    st = entry["statetable"]
    lines = [
        f"# {name}",
        "",
        f"Generated by `python3 -m absent_clock.views.datasheet {name}` (`make datasheets`); do not edit. "
        f"The figures are read from the committed Liberty of each corner, {LIBS.format(corner='CORNER')}, "
        "which `make char` writes from ngspice runs on the netlist that `signoff extract` draws from the layout. "
        f"Beside them, {KIT}: a C-element of three of the kit's cells (sg13g2_nand2_1, sg13g2_o21ai_1, "
        "sg13g2_nand2_1; benches/kit/kitgate_c2.sp), characterised by the same characteriser on the kit's "
        f"schematic netlist, {KIT_LIBS.format(corner='CORNER')} from `make kit-char`. That netlist carries "
        "the kit's estimated diffusion areas and no wiring between the three cells; ours is extracted.",
        "",
        f"Layout: [{name}.png](../../build/doc/cells/{name}.png), drawn from build/gds/{name}.gds by "
        "`make datasheets` (not committed).",
        "",
        "## Function",
        "",
        f"{entry.get('function', '')}, drive {entry.get('drive', 1)}. Pins: "
        + ", ".join(f"{p} ({'supply' if d == 'inout' else d})" for p, d in ports.items())
        + f". {output} holds its state while the inputs differ (the Liberty statetable, state IQ):",
        "",
        "| " + " | ".join(st["columns"]) + " |",
        "|" + "---|" * len(st["columns"]),
    ]
    lines += ["| " + " | ".join(str(v) for v in row) + " |" for row in st["rows"]]
    lines += [
        "",
        "## Pins, area and leakage",
        "",
        f"| figure | corner | {name} | {KIT} |",
        "|---|---|---|---|",
    ]
    for pin in inputs:
        for corner in CORNERS:
            (r, f), (kr, kf) = ours[corner]["pins"][pin], kit[corner]["pins"][pin]
            lines.append(f"| {pin} capacitance, rise / fall (fF) | {corner} | {ff(r)} / {ff(f)} "
                         f"| {ff(kr)} / {ff(kf)} |")
    lines.append(f"| area (um2) | | {ours[CORNERS[0]]['area']:.4g} ({size[0]:.2f} x {size[1]:.2f}) "
                 f"| {kit[CORNERS[0]]['area']:.4g} |")
    for corner in CORNERS:
        lines.append(f"| leakage, mean of the held states (pW) | {corner} | {ours[corner]['leakage']:.1f} "
                     f"| {kit[corner]['leakage']:.1f} |")
    lines += [
        "",
        "## Delay, output slew and internal energy",
        "",
        f"At an input slew of {AT_SLEW * 1e3:.1f} ps (20-80%) and loads of "
        f"{' and '.join(ff(load) for load in AT_LOADS)} fF, each arc with its side input as `when` names it. "
        "Delay from the input's 50% to the output's 50%, slew 20-80%, energy per output edge: drawn from the "
        "supply, less leakage and, on a rising output, less the load's C V^2. The Liberty holds the whole "
        "5 x 5 tables.",
        "",
        f"| corner | arc | when | load (fF) | delay {name} / {KIT} (ps) | slew {name} / {KIT} (ps) "
        f"| energy {name} / {KIT} (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for key, mine in ours[corner]["arcs"].items():
            if key not in kit[corner]["arcs"]:
                raise FlowError(f"{KIT} at {corner}: no arc {key}")
            theirs = kit[corner]["arcs"][key]
            pin, edge, when = key
            for k, load in enumerate(AT_LOADS):
                lines.append(
                    f"| {corner} | {pin} -> {output} {edge} | {when} | {ff(load)} "
                    f"| {ps(mine['delay'][k])} / {ps(theirs['delay'][k])} "
                    f"| {ps(mine['slew'][k])} / {ps(theirs['slew'][k])} "
                    f"| {fj(mine['energy'][k])} / {fj(theirs['energy'][k])} |")
    return "\n".join(lines) + "\n"


def picture(gds: Path, png: Path, lyp: Path) -> None:
    """A PNG of the cell's layout in the kit's layer colours."""
    import klayout.lay as lay

    for path in (gds, lyp):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PICTURE_PX, PICTURE_PX)
    if not png.is_file():
        raise FlowError(f"{png}: KLayout wrote no picture")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.views.datasheet", description=__doc__,
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "doc" / "cells"))
    parser.add_argument("--pictures", action="store_true")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    libs = {corner: libread.read(ROOT / LIBS.format(corner=corner)) for corner in CORNERS}
    kit_libs = {corner: libread.read(ROOT / KIT_LIBS.format(corner=corner)) for corner in CORNERS}
    kit_entry = cell_entry(ROOT / "benches" / "kit" / "cells.toml", KIT)
    for name in args.cells:
        entry = cell_entry(ROOT / "cells" / "cells.toml", name)
        inputs = [p for p, d in entry["ports"].items() if d == "input"]
        output = next(p for p, d in entry["ports"].items() if d == "output")
        kit_inputs = [p for p, d in kit_entry["ports"].items() if d == "input"]
        if kit_inputs != inputs:
            raise FlowError(f"{name}: inputs {inputs}, but {KIT} has {kit_inputs}")
        ours = {c: figures(libs[c], name, inputs, output, LIBS.format(corner=c)) for c in CORNERS}
        kit = {c: figures(kit_libs[c], KIT, inputs, output, KIT_LIBS.format(corner=c)) for c in CORNERS}
        size = lef_size(ROOT / "views" / "lef" / f"{name}.lef", name)
        (out / f"{name}.md").write_text(text(name, entry, size, ours, kit))
        print(f"datasheet: wrote {out / (name + '.md')}")
        if args.pictures:
            if not os.environ.get("PDK_ROOT"):
                raise FlowError("PDK_ROOT is not set: the kit's layer colours are under it")
            lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
            picture(ROOT / "build" / "gds" / f"{name}.gds", out / f"{name}.png", lyp)
            print(f"datasheet: wrote {out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.views.datasheet: {error}\n")
        sys.exit(1)
