"""Verilog view of a cell"""

from __future__ import annotations

import argparse
import itertools
import re
import sys
from pathlib import Path

from absent_clock.char import arcs as arcs_mod
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "build" / "lib" / "absent_clock_typ_1p20V_25C.lib"
# The specify delays are the typical tables' entry at this input slew (ns) and load (pF)
AT_SLEW, AT_LOAD = 0.0966, 0.005


def cell_text(lib: str, cell: str, source: str) -> str:
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n(.*?)^  \}}\n", lib, re.M | re.S)
    if not m:
        raise FlowError(f"{source}: no cell ({cell})")
    return m.group(1)


def table_entry(group: str, kind: str, where: str) -> tuple[float, int, int]:
    """(value, i, j) of table KIND in GROUP at AT_SLEW and AT_LOAD."""
    m = re.search(rf"{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);",
                  group, re.S)
    if not m:
        raise FlowError(f"{where}: no {kind} table")
    index_1 = [float(v) for v in m.group(1).split(",")]
    index_2 = [float(v) for v in m.group(2).split(",")]
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(3))]
    if AT_SLEW not in index_1 or AT_LOAD not in index_2:
        raise FlowError(f"{where}: the {kind} table has no point at slew {AT_SLEW} ns and load {AT_LOAD} pF")
    i, j = index_1.index(AT_SLEW), index_2.index(AT_LOAD)
    if len(rows) != len(index_1) or any(len(r) != len(index_2) for r in rows):
        raise FlowError(f"{where}: the {kind} table is not {len(index_1)} by {len(index_2)}")
    return rows[i][j], i, j


def specify(lib: str, cell: arcs_mod.Cell, source: str) -> list[str]:
    """One conditional path for each input and condition of the cell's arcs, its rise and fall delays from
    the typical Liberty; an edge that no arc of that condition makes takes the other edge's delay."""
    text = cell_text(lib, cell.name, source)
    paths: dict[tuple[str, str], dict[str, tuple[float, str]]] = {}
    for group in re.findall(r"      timing \(\) \{\n(.*?)\n      \}", text, re.S):
        pin = re.search(r'related_pin : "(\w+)";', group).group(1)
        kind_m = re.search(r"timing_type : (\w+);", group)
        if kind_m and kind_m.group(1) != "combinational":
            continue
        when = re.search(r'when : "([^"]*)";', group)
        kind = "cell_rise" if "cell_rise" in group else "cell_fall"
        value, i, j = table_entry(group, kind, f"{source} {cell.name} {pin}")
        note = (f"    // {kind} of {pin}->{cell.output}" + (f" when {when.group(1)}" if when else "")
                + f", index_1[{i}] = {AT_SLEW} ns, index_2[{j}] = {AT_LOAD} pF")
        edges = paths.setdefault((pin, when.group(1) if when else ""), {})
        if kind in edges:
            raise FlowError(f"{source}: cell {cell.name} has two {kind} arcs of {pin} when {when.group(1) if when else '1'}")
        edges[kind] = (value, note)
    if not paths:
        raise FlowError(f"{source}: cell {cell.name} has no timing group")
    lines = []
    for (pin, when), edges in paths.items():
        rise = edges.get("cell_rise", edges.get("cell_fall"))[0]
        fall = edges.get("cell_fall", edges.get("cell_rise"))[0]
        lines += [note for _value, note in edges.values()]
        head = f"if ({when.replace('&', ' && ')}) " if when else ""
        lines.append(f"    {head}({pin} => {cell.output}) = ({rise:.6g}, {fall:.6g});")
    return lines


def udp(cell: arcs_mod.Cell) -> list[str]:
    """A sequential UDP of the statetable: a settled input vector sets the output, any other holds it; an
    unknown input gives X unless every value it could take gives the same next state. Rows with unknown
    inputs come after the known ones, fewest unknowns first: a vector that forces the output whatever the
    state (a reset) forces it from an unknown state too, and one that holds only holds a known state."""
    n = len(cell.inputs)
    rows = []
    for vec in sorted({v for v, _q in cell.table}):
        a, b = cell.table[(vec, 0)], cell.table[(vec, 1)]
        cells = " ".join(map(str, vec))
        if a == b:
            rows.append(f"    {cells} : ? : {a};")
        else:
            rows.append(f"    {cells} : ? : -;")
    for unknown in range(1, n + 1):
        for shape in itertools.product((0, 1, "x"), repeat=n):
            if shape.count("x") != unknown:
                continue
            choices = [(0, 1) if v == "x" else (v,) for v in shape]
            nexts = {q: {cell.table[(vec, q)] for vec in itertools.product(*choices)} for q in (0, 1)}
            text = " ".join(map(str, shape))
            if len(nexts[0] | nexts[1]) == 1:
                rows.append(f"    {text} : ? : {nexts[0].pop()};")
                continue
            for q in (0, 1):
                if nexts[q] == {q}:
                    rows.append(f"    {text} : {q} : {q};")
    name = f"{cell.name}_state"
    return [f"primitive {name} ({cell.output}, {', '.join(cell.inputs)});",
            f"  output {cell.output};", f"  reg {cell.output};", f"  input {', '.join(cell.inputs)};",
            "  table", f"    // {' '.join(cell.inputs)} : {cell.output} : {cell.output}+", *rows,
            "  endtable", "endprimitive"]


def module(lib_path: Path, cell: arcs_mod.Cell) -> str:
    if not lib_path.is_file():
        raise FlowError(f"{lib_path}: the typical Liberty is missing (run python3 -m absent_clock.char)")
    lib = lib_path.read_text()
    ports = list(cell.inputs) + [cell.output]
    lines = [f"// {cell.name}: generated by python3 -m absent_clock.views.verilog {cell.name} from "
             f"{lib_path.name}; do not edit.",
             "`timescale 1ns/1ps", "`celldefine", *udp(cell), "",
             f"module {cell.name} ({', '.join(ports)});", f"  input {', '.join(cell.inputs)};",
             f"  output {cell.output};", "",
             "  // the output powers up unknown, as the transistors power up anywhere",
             f"  {cell.name}_state u_state ({cell.output}, {', '.join(cell.inputs)});", "", "  specify",
             *specify(lib, cell, lib_path.name), "  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.views.verilog", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=str(LIB))
    parser.add_argument("--cells-toml", default=str(ROOT / "cells" / "cells.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.cells:
            cell = arcs_mod.read_cell(Path(args.cells_toml), name)
            (out / f"{name}.v").write_text(module(Path(args.lib), cell))
            print(out / f"{name}.v")
    except FlowError as error:
        sys.stderr.write(f"absent_clock.views.verilog: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
