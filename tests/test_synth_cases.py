"""Function of the synthesiser's test circuits"""

from __future__ import annotations

import itertools
import re
import shutil
import subprocess
import tomllib
from collections import deque
from pathlib import Path

import pytest

from absent_clock import circuit, spice

CASES = Path(__file__).resolve().parent / "cases" / "synth"
FAULTS = Path(__file__).resolve().parent / "faults"
TABLE = tomllib.loads((CASES / "cells.toml").read_text(encoding="utf-8"))
NAMES = sorted(name for name in TABLE if "statetable" in TABLE[name])
BLOCKS = sorted(name for name in TABLE if "evaluate" in TABLE[name])
VDD = 1.2
STEP_PS = 1000
PHASE_PS = STEP_PS    # a precharge or an evaluation, one step of pwl
EDGE_PS = 20
SETTLED = 0.9  # share of the step after its edge where the output is read
LOAD = "5f"
SUPPLIES = {"VDD": "vdd", "VSS": "0"}


def statetable(cell: str) -> tuple[list[str], dict[tuple[tuple[int, ...], int], int]]:
    """The inputs and the rows {(inputs, Q): Q+} of CELL, checked against its ports."""
    entry = TABLE[cell]
    inputs = [port for port, direction in entry["ports"].items() if direction == "input"]
    columns = entry["statetable"]["columns"]
    assert columns == inputs + ["Q", "Q+"], f"{cell}: columns {columns}, inputs {inputs}"
    rows = {}
    for row in entry["statetable"]["rows"]:
        *vector, present, following = row
        assert (tuple(vector), present) not in rows, f"{cell}: row {row} given twice"
        rows[tuple(vector), present] = following
    every = {(bits[:-1], bits[-1]) for bits in itertools.product((0, 1), repeat=len(inputs) + 1)}
    assert set(rows) == every, f"{cell}: rows missing {sorted(every - set(rows))}"
    return inputs, rows


def settles(rows, vector, present, target) -> bool:
    """Every order of the changed inputs ends in the row's next state, so a joint edge is no race."""
    changed = [i for i, (a, b) in enumerate(zip(vector, target)) if a != b]
    ends = set()
    for order in itertools.permutations(changed):
        bits, state = list(vector), present
        for i in order:
            bits[i] ^= 1
            state = rows[tuple(bits), state]
        ends.add(state)
    return ends == {rows[target, present]}


def moves(rows, vectors, node):
    """The (inputs, Q) reached from NODE by each change of inputs that is no race, fewest changes first."""
    vector, state = node
    near = sorted((v for v in vectors if v != vector), key=lambda v: (sum(a != b for a, b in zip(v, vector)), v))
    return [(v, rows[v, state]) for v in near if settles(rows, vector, state, v)]


def nearest(rows, vectors, node, todo) -> list[tuple[tuple, tuple]]:
    """The shortest path of moves from NODE whose last move passes a row of TODO."""
    came = {node: None}
    queue = deque([node])
    while queue:
        here = queue.popleft()
        for there in moves(rows, vectors, here):
            if (there[0], here[1]) in todo:
                path = [(here, there)]
                while came[here] is not None:
                    path.append((came[here], here))
                    here = came[here]
                return path[::-1]
            if there not in came:
                came[there] = here
                queue.append(there)
    raise AssertionError(f"rows {sorted(todo)} cannot be reached")


def walk(rows, width: int) -> list[tuple[tuple[int, ...], int | None, int]]:
    """Steps (inputs, present Q, next Q) that pass every row, from a vector that sets Q on its own."""
    vectors = sorted(itertools.product((0, 1), repeat=width))
    start = next(v for v in vectors if rows[v, 0] == rows[v, 1])
    steps = [(start, None, rows[start, 0])]
    todo = set(rows)
    node = (start, rows[start, 0])
    while todo:
        for here, there in nearest(rows, vectors, node, todo):
            steps.append((there[0], here[1], there[1]))
            todo.discard((there[0], here[1]))
            node = there
    return steps


def pwl(values: list[int]) -> str:
    points = [f"0 {values[0] * VDD:g}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * STEP_PS
            points += [f"{t}p {values[k - 1] * VDD:g}", f"{t + EDGE_PS}p {values[k] * VDD:g}"]
    return "PWL(" + " ".join(points) + ")"


def header(cell: str, title: str, path: Path | None = None) -> tuple[list[str], list[str]]:
    """The cell's ports, and a deck's first lines: title, models, the circuit (PATH, or the case's own) and
    the supply."""
    path = CASES / f"{cell}.sp" if path is None else path
    lines = [f"{cell}: {title}", ".temp 25", spice.models("tt").rstrip("\n"), f".include {path}",
             f"VDD vdd 0 {VDD:g}"]
    return circuit.read(path).ports, lines


def deck(cell: str, inputs: list[str], steps) -> str:
    ports, lines = header(cell, f"statetable walk, {len(steps)} steps of {STEP_PS} ps")
    for i, name in enumerate(inputs):
        lines.append(f"V{name} {name.lower()} 0 {pwl([vector[i] for vector, _, _ in steps])}")
    lines.append("Xdut " + " ".join(SUPPLIES.get(port, port.lower()) for port in ports) + f" {cell}")
    lines.append(f"CQ q 0 {LOAD}")
    lines.append(f".tran 5p {len(steps) * STEP_PS}p")
    for k in range(len(steps)):
        at = k * STEP_PS + EDGE_PS + round(SETTLED * (STEP_PS - EDGE_PS))
        lines.append(f".meas tran q_{k} find v(q) at={at}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", NAMES)
def test_statetable_walk(cell, tmp_path):
    inputs, rows = statetable(cell)
    assert set(circuit.read(CASES / f"{cell}.sp").ports) == set(TABLE[cell]["ports"])
    steps = walk(rows, len(inputs))
    print(f"{cell}: {len(steps)} steps over {len(rows)} rows")
    figures = spice.run(deck(cell, inputs, steps), tmp_path / "run")

    # Read Q after every step
    wrong = []
    for k, (vector, present, following) in enumerate(steps):
        level = figures[f"q_{k}"] / VDD
        seen = 1 if level > 0.9 else 0 if level < 0.1 else None
        if seen != following:
            wrong.append(f"step {k}: {dict(zip(inputs, vector))} Q={present} wants Q+={following}, "
                         f"Q at {level:.2f} vdd")
    assert not wrong, f"{cell}:\n" + "\n".join(wrong)


# --- Dual-rail N-blocks ----------------------------------------------------------------------------------

def evaluate_deck(cell: str, inputs: list[str], outputs: list[str], codes: list[tuple[int, ...]],
                  path: Path | None = None) -> str:
    """Each code in turn: precharge with CTRL low and every rail low, then the code's rails and CTRL high.
    Every output is read at the end of each phase."""
    ports, lines = header(cell, f"evaluate every input code, {len(codes)} cycles of {2 * PHASE_PS} ps", path)
    phases = [value for code in codes for value in (0, 1)]
    lines.append(f"VCTRL ctrl 0 {pwl(phases)}")
    for i, name in enumerate(inputs):
        for rail, level in (("T", 1), ("F", 0)):
            values = [int(phase and code[i] == level) for code in codes for phase in (0, 1)]
            lines.append(f"V{name}_{rail} {name.lower()}_{rail.lower()} 0 {pwl(values)}")
    lines.append("Xdut " + " ".join(SUPPLIES.get(port, port.lower()) for port in ports) + f" {cell}")
    for out in outputs:
        lines.append(f"C{out} {out.lower()} 0 {LOAD}")
    lines.append(f".tran 5p {len(codes) * 2 * PHASE_PS}p")
    for k in range(len(codes)):
        precharged = (2 * k + 1) * PHASE_PS - EDGE_PS
        evaluated = (2 * k + 2) * PHASE_PS - EDGE_PS
        for out in outputs:
            lines.append(f".meas tran pre_{out.lower()}_{k} find v({out.lower()}) at={precharged}p")
            lines.append(f".meas tran {out.lower()}_{k} find v({out.lower()}) at={evaluated}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def evaluate_table(cell: str) -> tuple[list[str], list[str], list[int], list[list[int]]]:
    """The inputs, outputs, precharge levels and rows of CELL's evaluate table, checked for every code."""
    entry = TABLE[cell]["evaluate"]
    inputs, outputs = entry["inputs"], entry["outputs"]
    assert "precharge" in entry, f"{cell}: the evaluate table gives no precharge levels"
    precharge = entry["precharge"]
    assert len(precharge) == len(outputs) and set(precharge) <= {0, 1}, \
        f"{cell}: precharge {precharge} is not one level 0 or 1 per output of {outputs}"
    codes = [tuple(row[:len(inputs)]) for row in entry["rows"]]
    assert sorted(codes) == sorted(itertools.product((0, 1), repeat=len(inputs))), f"{cell}: codes missing"
    assert all(len(row) == len(inputs) + len(outputs) for row in entry["rows"]), f"{cell}: a row's length"
    return inputs, outputs, precharge, entry["rows"]


def evaluate_misses(cell: str, folder: Path, path: Path | None = None) -> list[str]:
    """Each output that misses its level at the end of a precharge or an evaluation of CELL's table, run on
    the circuit at PATH (the case's own by default)."""
    inputs, outputs, precharge, rows = evaluate_table(cell)
    codes = [tuple(row[:len(inputs)]) for row in rows]
    print(f"{cell}: {len(codes)} codes, {len(outputs)} outputs read after each phase")
    figures = spice.run(evaluate_deck(cell, inputs, outputs, codes, path), folder)

    # Read every output at the end of each phase
    misses = []
    for k, row in enumerate(rows):
        code = row[:len(inputs)]
        phases = (("precharge", "pre_", precharge), ("evaluation", "", row[len(inputs):]))
        for phase, prefix, wants in phases:
            for out, want in zip(outputs, wants):
                level = figures[f"{prefix}{out.lower()}_{k}"] / VDD
                seen = 1 if level > 0.9 else 0 if level < 0.1 else None
                if seen != want:
                    misses.append(f"code {code}: {out} wants {want} at the end of {phase}, "
                                  f"at {level:.2f} vdd")
    return misses


@pytest.mark.parametrize("cell", BLOCKS)
def test_n_block_evaluates_every_code(cell, tmp_path):
    misses = evaluate_misses(cell, tmp_path / "run")
    assert not misses, f"{cell}:\n" + "\n".join(misses)


def plant(name: str, cell: str, tmp_path: Path) -> Path:
    """Apply a deliberate bug to a copy of CELL's circuit and return the copy."""
    fault = FAULTS / name
    assert fault.read_text().startswith("deliberate test bug")
    folder = tmp_path / "tests" / "cases" / "synth"
    folder.mkdir(parents=True)
    faulty = folder / f"{cell}.sp"
    shutil.copy(CASES / f"{cell}.sp", faulty)
    subprocess.run(["patch", "-p1", "--batch", "-d", str(tmp_path), "-i", str(fault)],
                   check=True, capture_output=True, text=True)
    assert faulty.read_text() != (CASES / f"{cell}.sp").read_text()
    print(f"{cell}: planted {name}")
    return faulty


def test_done_stuck_high_is_caught(tmp_path):
    faulty = plant("or2_done_stuck.patch", "case_dcvsl_or2", tmp_path)
    misses = evaluate_misses("case_dcvsl_or2", tmp_path / "run", faulty)
    print("\n".join(misses))

    # Check every miss is DONE high in a precharge
    codes = len(TABLE["case_dcvsl_or2"]["evaluate"]["rows"])
    high = [line for line in misses if (found := re.fullmatch(
        r"code \[[01, ]+\]: DONE wants 0 at the end of precharge, at (\d+\.\d+) vdd", line))
        and float(found[1]) > 0.9]
    assert high == misses and len(high) == codes, "\n".join(misses)
    print(f"case_dcvsl_or2: DONE high at the end of {len(high)} of {codes} precharges")
