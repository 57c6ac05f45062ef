"""Timing arcs from a cell's statetable"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from absent_clock import circuit as circuit_mod
from absent_clock.errors import FlowError


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str
    table: dict[tuple[tuple[int, ...], int], int]     # (input values, present state) -> next state
    ports: tuple[str, ...]                            # as cells.toml lists them


@dataclass(frozen=True)
class Arc:
    pin: str                     # the input that switches
    edge: str                    # the output's edge, "rise" or "fall"
    side: tuple[tuple[str, int], ...]   # the other inputs' values
    start: tuple[int, ...]       # input values that force the output to its starting level
    level: int                   # the switching input's level before its edge

    @property
    def in_edge(self) -> str:
        return "rise" if self.level == 0 else "fall"

    @property
    def when(self) -> str:
        return "&".join(name if v else f"!{name}" for name, v in self.side) or ""


@dataclass(frozen=True)
class Race:
    """An asynchronous input's release against a data input's edge, where their order sets the output."""
    pin: str                     # the asynchronous input, released to the level 1 - active
    active: int                  # its level that forces the output
    related: str                 # the data input
    related_edge: str            # its edge, "rise" or "fall"
    side: tuple[tuple[str, int], ...]   # the other inputs' values
    start: tuple[int, ...]       # every input during the reset, before either edge
    forced: int                  # the output while the reset holds
    released: int                # the output when the release comes first
    held: int                    # the output when the data edge comes first

    @property
    def when(self) -> str:
        return "&".join(name if v else f"!{name}" for name, v in self.side) or ""

    @property
    def release_edge(self) -> str:
        return "rise" if self.active == 0 else "fall"


def read_cell(path: Path, name: str) -> Cell:
    """A cell's ports and statetable from cells.toml; FlowError naming what is missing or wrong."""
    doc = circuit_mod.cell_table(path, name)
    ports = doc["ports"]
    inputs = tuple(p for p, d in ports.items() if d == "input")
    outputs = [p for p, d in ports.items() if d == "output"]
    if len(outputs) != 1:
        raise FlowError(f"{path}: [{name}] has {len(outputs)} outputs; the characteriser takes one")
    st = doc.get("statetable")
    if not isinstance(st, dict) or "columns" not in st or "rows" not in st:
        raise FlowError(f"{path}: [{name}] has no statetable with columns and rows")
    out = outputs[0]
    columns = list(st["columns"])
    if columns != list(inputs) + [out, out + "+"]:
        raise FlowError(f"{path}: [{name}] statetable columns {columns} are not the inputs, {out} and {out}+")
    table = {}
    for row in st["rows"]:
        if len(row) != len(columns) or any(v not in (0, 1) for v in row):
            raise FlowError(f"{path}: [{name}] statetable row {row} is not {len(columns)} values of 0 or 1")
        key = (tuple(row[:len(inputs)]), row[len(inputs)])
        if key in table:
            raise FlowError(f"{path}: [{name}] statetable row {row} repeats its inputs and state")
        table[key] = row[-1]
    if len(table) != 2 ** (len(inputs) + 1):
        raise FlowError(f"{path}: [{name}] statetable has {len(table)} rows, not {2 ** (len(inputs) + 1)}")
    return Cell(name, inputs, out, doc.get("function", ""), table, tuple(ports))


def forcing(cell: Cell, level: int) -> tuple[int, ...]:
    """An input vector that drives the output to LEVEL from either state (the first in counting order)."""
    for key, nxt in sorted(cell.table.items()):
        vec, q = key
        if q == 0 and nxt == level and cell.table[(vec, 1)] == level:
            return vec
    raise FlowError(f"{cell.name}: no input vector forces {cell.output} to {level}")


def arcs(cell: Cell) -> list[Arc]:
    """Every arc: an input's single change that flips the output from a state the cell holds, whichever way
    the input moves (an inverted input's arcs are negative unate)."""
    out = []
    for (vec, q), nxt in sorted(cell.table.items()):
        if nxt != q:
            continue                    # not a state the cell rests in
        for k, pin in enumerate(cell.inputs):
            changed = list(vec)
            changed[k] = 1 - vec[k]
            if cell.table[(tuple(changed), q)] == 1 - q:
                edge = "rise" if q == 0 else "fall"
                side = tuple((p, vec[i]) for i, p in enumerate(cell.inputs) if i != k)
                out.append(Arc(pin, edge, side, forcing(cell, q), vec[k]))
    if not out:
        raise FlowError(f"{cell.name}: the statetable gives no timing arc")
    return out


def asynchronous(cell: Cell) -> list[tuple[str, int, int]]:
    """Every (input, level, output) where that input at that level forces the output from any state."""
    found = []
    for k, pin in enumerate(cell.inputs):
        for level in (0, 1):
            nexts = {nxt for (vec, _q), nxt in cell.table.items() if vec[k] == level}
            if len(nexts) == 1:
                found.append((pin, level, nexts.pop()))
    return found


def races(cell: Cell) -> list[Race]:
    """Every release of an asynchronous input against one data input's edge whose order sets the output."""

    def flipped(vec: tuple[int, ...], *at: int) -> tuple[int, ...]:
        return tuple(1 - v if i in at else v for i, v in enumerate(vec))

    def after(q: int, *vectors: tuple[int, ...]) -> int:
        for vec in vectors:
            q = cell.table[(vec, q)]
        return q

    controls = asynchronous(cell)
    out = []
    for pin, active, forced in controls:
        k = cell.inputs.index(pin)
        for j, related in enumerate(cell.inputs):
            if j == k or any(related == other for other, _l, _o in controls):
                continue
            for start in sorted({vec for vec, _q in cell.table if vec[k] == active}):
                both = flipped(start, j, k)
                released = after(forced, flipped(start, k), both)
                held = after(forced, flipped(start, j), both)
                if released != held:
                    side = tuple((name, start[i]) for i, name in enumerate(cell.inputs) if i not in (j, k))
                    edge = "rise" if start[j] == 0 else "fall"
                    out.append(Race(pin, active, related, edge, side, start, forced, released, held))
    return out


def held_states(cell: Cell) -> list[tuple[tuple[int, ...], int]]:
    """Every (inputs, output) the cell rests in: a leakage state."""
    return sorted(key for key, nxt in cell.table.items() if nxt == key[1])


def slowest(delays: dict, name: str = "") -> object:
    """The key of the greatest delay; FlowError when there is none or one is not a number."""
    if not delays:
        raise FlowError(f"{name}: no side state measured")
    for key, value in delays.items():
        if not isinstance(value, (int, float)) or value != value:
            raise FlowError(f"{name}: side state {key} has no delay ({value!r})")
    return max(sorted(delays), key=lambda k: delays[k])
