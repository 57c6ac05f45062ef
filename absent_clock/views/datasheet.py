"""Datasheet of a cell"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from absent_clock import circuit as circuit_mod
from absent_clock.char import arcs as arcs_mod
from absent_clock.char import libread
from absent_clock.errors import FlowError
from absent_clock.views import picture as picture_mod

USAGE = """\
    python3 -m absent_clock.views.datasheet CELL... [--out build/doc/cells] [--pictures]

writes OUT/CELL.md from cells/cells.toml, views/lef/CELL.lef and the committed Liberty of both corners
(views/lib), beside the same figures of the circuit of kit cells that cells.toml names as the cell's kit
(benches/kit/lib). The figures
are read from those files as they stand; `make char` and `make kit-char` write them, and signoff's
[[rebuilt]] holds the committed copies to a fresh run. --pictures also draws OUT/CELL.png from
build/gds/CELL.gds with the kit's layer colours (not committed; the datasheet links it).
"""

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LIBS = "views/lib/absent_clock_{corner}.lib"
KIT_TOML = "benches/kit/cells.toml"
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
    checks = {}
    for pin in inputs:
        for timing in cell.one("pin", pin).all("timing"):
            kind = str(timing.attrs.get("timing_type", ""))
            if kind.startswith(("recovery", "removal")):
                key = (pin, kind, str(timing.attrs.get("related_pin")), str(timing.attrs.get("when", "")))
                if key in checks:
                    raise FlowError(f"{where}: two {kind} checks of {pin} against {key[2]} when {key[3]}")
                edge = "rise" if timing.all("rise_constraint") else "fall"
                checks[key] = timing.one(f"{edge}_constraint").scalar()
    return {"area": cell.number("area"), "leakage": cell.number("cell_leakage_power"), "pins": pins,
            "arcs": table, "checks": checks}


def lef_size(lef: Path, cell: str) -> tuple[float, float]:
    if not lef.is_file():
        raise FlowError(f"{lef}: the cell's LEF is missing")
    words = lef.read_text().split()
    for i, word in enumerate(words[:-3]):
        if word == "SIZE" and words[i + 2] == "BY":
            return float(words[i + 1]), float(words[i + 3].rstrip(";"))
    raise FlowError(f"{lef}: no SIZE")


def ps(ns: float) -> str:
    return f"{ns * 1e3:.1f}"


def fj(pj: float) -> str:
    return f"{pj * 1e3:.2f}"


def ff(pf: float) -> str:
    return f"{pf * 1e3:.2f}"


def text(name: str, entry: dict, size: tuple[float, float], ours: dict[str, dict], kit: dict[str, dict],
         kit_name: str, made_of: str) -> str:
    """The datasheet's Markdown."""
    ports = entry["ports"]
    inputs = [p for p, d in ports.items() if d == "input"]
    output = next(p for p, d in ports.items() if d == "output")
    st = entry["statetable"]
    lines = [
        f"# {name}",
        "",
        f"Generated by `python3 -m absent_clock.views.datasheet {name}` (`make datasheets`). Do not edit. "
        f"The figures are read from the committed Liberty of each corner, {LIBS.format(corner='CORNER')}, "
        "which `make char` writes from ngspice runs on the netlist that `signoff extract` draws from the layout. "
        f"Beside them stands {kit_name}, the same function built of the kit's cells ({made_of}, in "
        f"benches/kit/{kit_name}.sp). The same characteriser runs it on the kit's schematic netlist and writes "
        f"{KIT_LIBS.format(corner='CORNER')} (`make kit-char`). That netlist carries the kit's estimated "
        "diffusion areas and no wiring between its cells, while ours is extracted.",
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
        f"| figure | corner | {name} | {kit_name} |",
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
        "Delay runs from the input's 50% to the output's 50%, and slew from 20% to 80%. The energy of an output "
        "edge is drawn from the supply, less leakage and, on a rising output, less the load's C V^2. The "
        "Liberty holds the whole 5 x 5 tables.",
        "",
        f"| corner | arc | when | load (fF) | delay {name} / {kit_name} (ps) | slew {name} / {kit_name} (ps) "
        f"| energy {name} / {kit_name} (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for key, mine in ours[corner]["arcs"].items():
            if key not in kit[corner]["arcs"]:
                raise FlowError(f"{kit_name} at {corner}: no arc {key}")
            theirs = kit[corner]["arcs"][key]
            pin, edge, when = key
            for k, load in enumerate(AT_LOADS):
                lines.append(
                    f"| {corner} | {pin} -> {output} {edge} | {when} | {ff(load)} "
                    f"| {ps(mine['delay'][k])} / {ps(theirs['delay'][k])} "
                    f"| {ps(mine['slew'][k])} / {ps(theirs['slew'][k])} "
                    f"| {fj(mine['energy'][k])} / {fj(theirs['energy'][k])} |")
    if any(ours[corner]["checks"] for corner in CORNERS):
        lines += [
            "",
            "## Recovery and removal",
            "",
            "The release of an asynchronous input against a data input's edge, where their order sets the "
            "output. Recovery is the least time from the release to the data edge for the release to act first "
            "(the output's delay from the release grows by at most 10%). Removal is the least time from the data "
            "edge to the release for the data edge to act first (the output moves by at most 10% of vdd). A "
            "negative removal lets the release come that much before the data edge. Both edges are 50 ps "
            "(20-80%) and the load is 1 fF.",
            "",
            f"| corner | check | pin | against | when | {name} (ps) | {kit_name} (ps) |",
            "|---|---|---|---|---|---|---|",
        ]
        for corner in CORNERS:
            for key, value in ours[corner]["checks"].items():
                if key not in kit[corner]["checks"]:
                    raise FlowError(f"{kit_name} at {corner}: no {key[1]} of {key[0]} against {key[2]}")
                pin, kind, related, when = key
                lines.append(f"| {corner} | {kind} | {pin} | {related} | {when} | {ps(value)} "
                             f"| {ps(kit[corner]['checks'][key])} |")
    return "\n".join(lines) + "\n"


def picture(gds: Path, png: Path, lyp: Path) -> None:
    """A PNG of the cell's layout in the kit's layer colours."""
    picture_mod.draw(gds, png, lyp, PICTURE_PX, PICTURE_PX)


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
    for name in args.cells:
        cell = arcs_mod.read_cell(ROOT / "cells" / "cells.toml", name)
        entry = circuit_mod.cell_table(ROOT / "cells" / "cells.toml", name)
        kit_name = entry.get("kit")
        if not isinstance(kit_name, str):
            raise FlowError(f"cells/cells.toml: [{name}] names no kit circuit to stand beside it (kit = \"...\")")
        kit_cell = arcs_mod.read_cell(ROOT / KIT_TOML, kit_name)
        made_of = circuit_mod.cell_table(ROOT / KIT_TOML, kit_name).get("made_of")
        if not isinstance(made_of, str):
            raise FlowError(f"{KIT_TOML}: [{kit_name}] does not say what it is made of (made_of = \"...\")")
        inputs, output = list(cell.inputs), cell.output
        if kit_cell.inputs != cell.inputs or kit_cell.output != output:
            raise FlowError(f"{name}: pins {cell.inputs} -> {output}, but {kit_name} has {kit_cell.inputs} -> "
                            f"{kit_cell.output}")
        ours = {c: figures(libs[c], name, inputs, output, LIBS.format(corner=c)) for c in CORNERS}
        kit = {c: figures(kit_libs[c], kit_name, inputs, output, KIT_LIBS.format(corner=c)) for c in CORNERS}
        size = lef_size(ROOT / "views" / "lef" / f"{name}.lef", name)
        (out / f"{name}.md").write_text(text(name, entry, size, ours, kit, kit_name, made_of))
        print(f"datasheet: wrote {out / (name + '.md')}")
        if args.pictures:
            lyp = picture_mod.kit_colours()
            picture(ROOT / "build" / "gds" / f"{name}.gds", out / f"{name}.png", lyp)
            print(f"datasheet: wrote {out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.views.datasheet: {error}\n")
        sys.exit(1)
