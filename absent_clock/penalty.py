"""Extraction penalty of a drawn cell"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from absent_clock.char import libread
from absent_clock.errors import FlowError
from absent_clock.views import datasheet

ROOT = Path(__file__).resolve().parent.parent
CELL = "async_c2_1"
LOAD = 0.005                # pF, at the datasheets' input slew (datasheet.AT_SLEW)


def delays(path: Path, cell: str, output: str = "Q") -> dict[tuple[str, str, str], float]:
    """Each arc's delay (ns) at the datasheets' slew and LOAD."""
    where = f"{path} {cell}"
    found = datasheet.arcs(datasheet.cell_of(libread.read(path), cell, str(path)), output, where)
    return {key: datasheet.point(tables["delay"], datasheet.AT_SLEW, LOAD, f"{where} {key}")
            for key, tables in found.items()}


def penalty(extracted: dict, circuit: dict) -> tuple[float, tuple, dict]:
    """(the largest extracted over circuit delay less one, its arc, every arc's); the arcs must match."""
    if set(extracted) != set(circuit):
        raise FlowError(f"the extracted and the circuit's Liberty differ in their arcs: "
                        f"{sorted(set(extracted) ^ set(circuit))[0]}")
    ratios = {key: extracted[key] / circuit[key] - 1 for key in extracted}
    if not ratios:
        raise FlowError("no arc to compare")
    worst = max(ratios, key=lambda key: ratios[key])
    return ratios[worst], worst, ratios


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.penalty", description=__doc__)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--extracted", default=str(ROOT / "views" / "lib"), help="Liberty from the extracted cell")
    parser.add_argument("--circuit", default=str(ROOT / "build" / "penalty" / "lib"),
                        help="Liberty from the cell's circuit, by the same characteriser")
    args = parser.parse_args(argv)
    for corner in datasheet.CORNERS:
        name = f"absent_clock_{corner}.lib"
        value, worst, ratios = penalty(delays(Path(args.extracted) / name, args.cell),
                                       delays(Path(args.circuit) / name, args.cell))
        for key, ratio in sorted(ratios.items()):
            print(f"* {corner} {args.cell} {key[0]} {key[1]} {key[2]}: extracted over circuit {1 + ratio:.4f}")
        print(f"penalty_{corner} = {value:.4f}  * the largest, arc {' '.join(worst)}, at "
              f"{datasheet.AT_SLEW * 1e3:g} ps and {LOAD * 1e3:g} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.penalty: {error}\n")
        sys.exit(1)
