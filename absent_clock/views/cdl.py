"""The CDL view of a cell, written from its circuit (cells/CELL.sp), never from a layout.

    python3 -m absent_clock.views.cdl CELL [--cells cells] [--out build/cdl]

writes OUT/CELL.cdl in the style of the kit's sg13g2_stdcell.cdl: `.SUBCKT CELL PORTS` in pin order,
`*.PININFO` in the same order, one M line per transistor (`MN1 d g s b sg13_lv_nmos m=1 w=740.00n l=130.00n
ng=1`: sizes under 1 um in nanometres with two decimals, from 1 um in micrometres with two decimals, three
where the value needs them or is whole), roles and every `$` comment stripped, `.ENDS`. Pin directions come
from CELLS/cells.toml (`[CELL]` with `ports.A = "input"`, "output" or "inout") when that file exists; without
it a port that touches only gates is I, VDD and VSS are B, any other port O. The output depends only on the
circuit, cells.toml and the command line, so a rerun writes the same bytes.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from absent_clock import circuit as circuit_mod
from absent_clock.errors import FlowError

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
SUPPLIES = ("VDD", "VSS")
LIBRARY = "absent_clock"


def kit_size(metres: float) -> str:
    """A size as the kit's CDL writes it: 740.00n, 130.00n, 1.12u, 1.000u, 1.155u.

    Raises ValueError when the value has more digits than that form holds (finer than 0.01 nm under 1 um,
    finer than 1 nm from 1 um)."""
    picometres = metres * 1e12
    pm = round(picometres)
    if pm <= 0 or abs(picometres - pm) > 1e-3:
        raise ValueError(f"{metres!r} m is not a whole number of picometres")
    if pm < 1_000_000:
        if pm % 10:
            raise ValueError(f"{metres!r} m is finer than 0.01 nm")
        return f"{pm // 1000}.{pm % 1000 // 10:02d}n"
    if pm % 1000:
        raise ValueError(f"{metres!r} m is finer than 1 nm")
    um, nm = divmod(pm // 1000, 1000)
    if nm == 0:
        return f"{um}.000u"
    if nm % 10 == 0:
        return f"{um}.{nm // 10:02d}u"
    return f"{um}.{nm:03d}u"


def instance_name(device: circuit_mod.Device) -> str:
    """The CDL instance name: the X of the subcircuit call dropped (XMN1 -> MN1), M put in front if the
    rest does not start with it (XN1 -> MN1)."""
    rest = device.name[1:]
    return rest if rest[:1].upper() == "M" else "M" + rest


def _derived_directions(circuit: circuit_mod.Circuit) -> dict[str, str]:
    directions = {}
    for port in circuit.ports:
        diffusion = any(port in (d.drain, d.source, d.bulk) for d in circuit.devices)
        if port in SUPPLIES:
            directions[port] = "B"
        elif not diffusion:
            directions[port] = "I"
        else:
            directions[port] = "O"
    return directions


def _toml_directions(toml_path: Path, cell: str, circuit: circuit_mod.Circuit) -> dict[str, str]:
    ports = circuit_mod.cell_table(toml_path, cell)["ports"]
    directions = {}
    for port in circuit.ports:
        if port not in ports:
            raise FlowError(f"{toml_path}: [{cell}] ports.{port} missing (a port of {circuit.path})")
        value = ports[port]
        if value not in DIRECTIONS:
            raise FlowError(f"{toml_path}: [{cell}] ports.{port} = {value!r} is not one of "
                            f"{', '.join(DIRECTIONS)}")
        directions[port] = DIRECTIONS[value]
    for port in ports:
        if port not in circuit.ports:
            raise FlowError(f"{toml_path}: [{cell}] ports.{port} is not a port of {circuit.path}")
    return directions


def render(circuit: circuit_mod.Circuit, directions: dict[str, str], command: str) -> str:
    """The CDL text of one circuit."""
    names: dict[str, circuit_mod.Device] = {}
    lines = [
        f"* Generated from {circuit.path} by `{command}`; do not edit.",
        "*" * 72,
        f"* Library Name: {LIBRARY}",
        f"* Cell Name:    {circuit.name}",
        "* View Name:    schematic",
        "*" * 72,
        "",
        f".SUBCKT {circuit.name} {' '.join(circuit.ports)}",
        "*.PININFO " + " ".join(f"{port}:{directions[port]}" for port in circuit.ports),
    ]
    for device in circuit.devices:
        name = instance_name(device)
        other = names.setdefault(name.upper(), device)
        if other is not device:
            raise FlowError(f"{circuit.path}:{device.line}: {device.name} and {other.name} (line {other.line}) "
                            f"would both be {name} in the CDL")
        try:
            w, l = kit_size(device.w), kit_size(device.l)
        except ValueError as error:
            raise FlowError(f"{circuit.path}:{device.line}: {device.name}: size cannot be written as the kit's "
                            f"CDL writes sizes: {error}") from None
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"m={device.m} w={w} l={l} ng={device.ng}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write(cell: str, cells: str | Path = "cells", out: str | Path = "build/cdl") -> Path:
    """Write OUT/CELL.cdl from CELLS/CELL.sp (and CELLS/cells.toml if it exists); return its path."""
    cells_dir, out_dir = Path(cells), Path(out)
    source = cells_dir / f"{cell}.sp"
    circuit = circuit_mod.read(source)
    if circuit.name != cell:
        raise FlowError(f"{source}:{circuit.line}: .subckt {circuit.name} does not match the cell name {cell}")
    toml_path = cells_dir / "cells.toml"
    if toml_path.exists():
        directions = _toml_directions(toml_path, cell, circuit)
    else:
        directions = _derived_directions(circuit)
    command = f"python3 -m absent_clock.views.cdl {cell} --cells {cells_dir.as_posix()} --out {out_dir.as_posix()}"
    text = render(circuit, directions, command)
    target = out_dir / f"{cell}.cdl"
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(target.name + ".partial")
        partial.write_text(text, encoding="utf-8", newline="\n")
        os.replace(partial, target)
    except OSError as error:
        raise FlowError(f"{target}: cannot write: {error}") from None
    return target


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.views.cdl",
                                     description="Write build/cdl/CELL.cdl from cells/CELL.sp.")
    parser.add_argument("cell")
    parser.add_argument("--cells", default="cells", help="folder of the circuits and cells.toml")
    parser.add_argument("--out", default="build/cdl", help="folder the CDL is written to")
    args = parser.parse_args(argv)
    try:
        target = write(args.cell, args.cells, args.out)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
