"""Stored placements"""

from __future__ import annotations

import tomllib
from pathlib import Path

from absent_clock.errors import FlowError
from absent_clock.place import Column, Placement, count_breaks, diffusion_graph, euler_trails, units_of

# A stored placement keeps a cell's column order and flips when the placer changes. It names each finger
# with the nets it joins, so a circuit edited since it was stored fails to load with the reason.

STATUS = "STORED"


def path_of(cells: Path, cell: str) -> Path:
    return cells / f"{cell}.place"


def _entry(col: Column, row: str) -> str:
    unit = col.unit(row)
    return f'{row} = "{unit.name}", {row}_nets = ["{col.left(row)}", "{unit.gate}", "{col.right(row)}"]'


def write(pl: Placement, path: Path, command: str) -> None:
    """Write PL to PATH as TOML, one column a line, left to right."""
    lines = [f"# {pl.cell}: stored placement, written by `{command}`. The build loads it instead of placing.",
             "# Each column names its PMOS and NMOS finger with the nets it joins: left, gate, right.",
             f'cell = "{pl.cell}"', "columns = ["]
    for col in pl.columns:
        parts = [_entry(col, row) for row in ("p", "n") if col.unit(row) is not None]
        lines.append("  { " + ", ".join(parts) + " },")
    lines.append("]")
    path.write_text("\n".join(lines) + "\n")


def read(path: Path, circuit, limits: dict[str, int] | None = None) -> Placement:
    """The placement stored at PATH, checked finger by finger against CIRCUIT folded to LIMITS."""
    if not path.is_file():
        raise FlowError(f"{path}: no stored placement")
    try:
        doc = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: cannot parse: {error}") from None
    if doc.get("cell") != circuit.name:
        raise FlowError(f"{path}: stored for cell {doc.get('cell')!r}, not {circuit.name}")
    rows = doc.get("columns")
    if not isinstance(rows, list) or not rows:
        raise FlowError(f"{path}: no columns")
    units = {u.name: u for u in units_of(circuit, limits)}

    # rebuild each column from the circuit's fingers
    columns, seen = [], set()
    for k, row in enumerate(rows, 1):
        if not isinstance(row, dict) or not set(row) <= {"p", "p_nets", "n", "n_nets"}:
            raise FlowError(f"{path}: column {k} is not a table of p, p_nets, n and n_nets")
        picked, flips = {}, {}
        for kind in ("p", "n"):
            if kind not in row:
                continue
            name, nets = row[kind], row.get(f"{kind}_nets")
            if not (isinstance(nets, list) and len(nets) == 3 and all(isinstance(v, str) for v in nets)):
                raise FlowError(f"{path}: column {k}: {kind}_nets must list the left, gate and right nets")
            unit = units.get(name)
            if unit is None:
                raise FlowError(f"{path}: column {k}: the circuit has no finger {name}")
            if unit.kind != kind:
                raise FlowError(f"{path}: column {k}: {name} is not a {kind.upper()}MOS finger")
            if name in seen:
                raise FlowError(f"{path}: column {k}: {name} is in two columns")
            seen.add(name)
            left, gate, right = nets
            if gate != unit.gate:
                raise FlowError(f"{path}: column {k}: {name}'s gate is {unit.gate} in the circuit, {gate} here")
            if (left, right) == (unit.s, unit.d):
                flips[kind] = False
            elif (left, right) == (unit.d, unit.s):
                flips[kind] = True
            else:
                raise FlowError(f"{path}: column {k}: {name} joins {unit.s} and {unit.d} in the circuit, "
                                f"{left} and {right} here")
            picked[kind] = unit
        if not picked:
            raise FlowError(f"{path}: column {k} holds no finger")
        if len(picked) == 2 and picked["p"].gate != picked["n"].gate:
            raise FlowError(f"{path}: column {k}: {picked['p'].name} and {picked['n'].name} have different gates")
        columns.append(Column(picked.get("p"), picked.get("n"), flips.get("p", False), flips.get("n", False)))
    missing = sorted(set(units) - seen)
    if missing:
        raise FlowError(f"{path}: the circuit's {', '.join(missing)} in no column")

    # figures as the placer gives them
    all_units = list(units.values())
    trails = {r: euler_trails(diffusion_graph(all_units, r)) for r in ("p", "n")}
    return Placement(circuit.name, columns, trails, count_breaks(columns), STATUS, None, None, {})
