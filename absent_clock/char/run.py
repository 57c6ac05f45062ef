"""Characterisation runs"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from absent_clock import loop, spice
from absent_clock.char import arcs as arcs_mod
from absent_clock.char import decks, liberty
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parents[2]

# Recovery and removal: the release's delay may grow by PUSH_OUT, a held output may move by GLITCH of vdd;
# the gap is searched between GAP_LO and GAP_HI (s) in BISECTION_STEPS halvings
PUSH_OUT = 0.1
GLITCH = 0.1
GAP_LO, GAP_HI = -0.3e-9, 0.9e-9
BISECTION_STEPS = 8
# A held state's output holder may carry at most this (A): leakage, where a lost state draws microamperes
HOLD_CURRENT = 10e-9


class Pool:
    """Run folders under BUILD, at most WORKERS ngspice processes at once, each counted and timed."""

    def __init__(self, build: Path, workers: int):
        self.build, self.count, self.lock = build, 0, threading.Lock()
        self.slots = threading.Semaphore(workers)
        self.times: list[tuple[str, float, int]] = []     # tag, seconds, transients

    def run(self, tag: str, deck: str, transients: int) -> dict:
        with self.lock:
            self.count += 1
            folder = self.build / f"{self.count:03d}_{tag}"
        with self.slots:
            start = time.monotonic()
            figures = spice.run(deck, folder)
            seconds = time.monotonic() - start
        with self.lock:
            self.times.append((tag, seconds, transients))
        print(f"char: {tag}: {transients} transient(s), {seconds:.1f} s", flush=True)
        return figures


def area_from_lef(lef: Path, cell: str) -> float:
    if not lef.is_file():
        raise FlowError(f"{lef}: the cell's LEF is missing")
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise FlowError(f"{lef}: no SIZE for {cell}")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def area_from_kit_lef(lefs: list[Path], netlist: Path, cell: str) -> float:
    """The sum of the sizes of the cells that CELL's subcircuit instantiates, each from the first of LEFS
    that holds its MACRO."""
    text = netlist.read_text() if netlist.is_file() else ""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise FlowError(f"{netlist}: no .subckt {cell} ... .ends")
    used = [line.split()[-1] for line in m.group(1).splitlines() if line[:1] in "xX" and line.split()]
    if not used:
        raise FlowError(f"{netlist}: {cell} instantiates no cell")
    total = 0.0
    for name in used:
        holding = [lef for lef in lefs if lef.is_file() and re.search(rf"^MACRO {re.escape(name)}\s*$", lef.read_text(), re.M)]
        if not holding:
            raise FlowError(f"{netlist}: {cell} instantiates {name}, which none of {[str(lef) for lef in lefs]} holds")
        total += area_from_lef(holding[0], name)
    return round(total, 4)


def state_when(cell: arcs_mod.Cell, vec: tuple[int, ...], q: int) -> str:
    names = list(cell.inputs) + [cell.output]
    return "&".join(n if v else f"!{n}" for n, v in zip(names, list(vec) + [q]))


def figure(figures: dict, name: str, deck: str) -> float:
    if name not in figures:
        raise FlowError(f"{deck}: no figure {name}")
    return figures[name]


@dataclass(frozen=True)
class Plan:
    """What one cell's characterisation will run, all read from its table before any run starts."""
    cell: arcs_mod.Cell
    netlist: Path
    area: float
    arcs: list
    held: list
    pin_state: dict
    races: list


def plan(cell: arcs_mod.Cell, netlist: Path, area: float) -> Plan:
    """The cell's arcs, leakage states, input-energy states and races; FlowError naming what the
    characteriser cannot take, before a run is made."""
    arc_list = arcs_mod.arcs(cell)
    held = arcs_mod.held_states(cell)
    races = arcs_mod.races(cell)
    for race in races:
        if race.released != 1 - race.forced or race.held != race.forced:
            raise FlowError(f"{cell.name}: the release of {race.pin} against {race.related} {race.related_edge} "
                            f"does not end at the level the reset forced or its opposite")
    pin_state = {}
    for pin in cell.inputs:
        k = cell.inputs.index(pin)
        for vec, q in held:
            up = list(vec)
            up[k] = 1
            if vec[k] == 0 and cell.table[(tuple(up), q)] == q:
                pin_state[pin] = (vec, q)
                break
        else:
            raise FlowError(f"{cell.name}: no held state in which {pin} toggles with {cell.output} held, "
                            f"so its input energy cannot be measured")
    decks.instance(cell, decks.subckt_ports(netlist, cell.name), decks.nodes(cell))
    return Plan(cell, netlist, area, arc_list, held, pin_state, races)


def held_leakage(figures: dict, where: str) -> float:
    """The leakage power (W) of a held state; FlowError when the source holding the output carries more
    than HOLD_CURRENT, which a state that the cell does not hold by itself would make it do."""
    i_hold = figure(figures, "i_hold", where)
    if abs(i_hold) > HOLD_CURRENT:
        raise FlowError(f"{where}: the cell does not hold the state (the output's holder carries "
                        f"{i_hold * 1e9:.3g} nA)")
    return figure(figures, "p_leak", where)


def works(kind: str, race: arcs_mod.Race, figures: dict, reference: float, vdd: float, where: str) -> bool:
    """Whether the order of KIND held: recovery, the output reached the released level, its delay grown by
    at most PUSH_OUT; removal, the output stayed within GLITCH of the forced level."""
    end = figure(figures, "q_end", where)
    if kind == "recovery":
        reached = abs(end - race.released * vdd) <= 0.1 * vdd
        return reached and figure(figures, "t_away", where) <= (1 + PUSH_OUT) * reference
    if race.held == 0:
        moved = figure(figures, "q_max", where)
    else:
        moved = vdd - figure(figures, "q_min", where)
    return abs(end - race.held * vdd) <= 0.1 * vdd and moved <= GLITCH * vdd


def constraint(pool: Pool, cell: arcs_mod.Cell, race: arcs_mod.Race, kind: str, netlist: Path,
               corner: loop.Corner) -> float:
    """The least gap (ns) at which KIND's order holds, by bisection between GAP_LO and GAP_HI."""
    vdd, tag = corner.vdd, f"{corner.process}_{cell.name}_{kind}_{race.related}"
    where = f"{cell.name} {kind} of {race.pin} against {race.related} {race.related_edge} {corner.name}"

    def run(gap: float | None) -> dict:
        deck = decks.race_deck(cell, race, kind, gap, netlist, corner.process, corner.temp, vdd)
        return pool.run(tag, deck, 1)

    reference = figure(run(None), "t_away", where) if kind == "recovery" else 0.0
    low, high = GAP_LO, GAP_HI
    if not works(kind, race, run(high), reference, vdd, where):
        raise FlowError(f"{where}: the order does not hold even {high * 1e12:.0f} ps apart")
    if works(kind, race, run(low), reference, vdd, where):
        raise FlowError(f"{where}: the order holds at {low * 1e12:.0f} ps already; the search range is too short")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if works(kind, race, run(middle), reference, vdd, where):
            high = middle
        else:
            low = middle
    return high * 1e9


def characterise(pool: Pool, plan: Plan, corner: loop.Corner, jobs: ThreadPoolExecutor) -> dict:
    """Every figure of one cell at one corner, as liberty.cell_group takes it."""
    cell, netlist, area = plan.cell, plan.netlist, plan.area
    vdd, proc, temp = corner.vdd, corner.process, corner.temp
    slews, loads = decks.SLEWS_NS, decks.LOADS_PF
    arc_list, held, pin_state = plan.arcs, plan.held, plan.pin_state
    tag = f"{corner.process}_{cell.name}"
    leak_jobs = {(vec, q): jobs.submit(pool.run, f"{tag}_leak_{''.join(map(str, vec))}{q}",
                                       decks.leakage_deck(cell, vec, q, netlist, proc, temp, vdd), 0)
                 for vec, q in held}
    arc_jobs = [jobs.submit(pool.run, f"{tag}_{a.pin}_{a.edge}",
                            decks.arc_deck(cell, a, netlist, proc, temp, vdd), len(slews) * len(loads))
                for a in arc_list]
    pin_jobs = {pin: jobs.submit(pool.run, f"{tag}_{pin}_energy",
                                 decks.input_energy_deck(cell, pin, vec, q, netlist, proc, temp, vdd), 1)
                for pin, (vec, q) in pin_state.items()}
    race_jobs = [(race, kind, jobs.submit(constraint, pool, cell, race, kind, netlist, corner))
                 for race in plan.races for kind in ("recovery", "removal")]

    # leakage: supply current at each held state, the output where the state says
    leakage = {}
    for (vec, q), job in leak_jobs.items():
        where = f"{cell.name} {corner.name} state {vec} {cell.output}={q}"
        leakage[state_when(cell, vec, q)] = held_leakage(job.result(), where) * 1e12   # pW
    leak_w = sum(leakage.values()) / len(leakage) * 1e-12

    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in cell.inputs}
    out_arcs = []
    for a, job in zip(arc_list, arc_jobs):
        f = job.result()
        name = f"{cell.name} {a.pin}->{cell.output} {a.edge} {corner.name}"
        delay = [[figure(f, f"d_{i}_{j}", name) * 1e9 for j in range(len(loads))] for i in range(len(slews))]
        slew = [[figure(f, f"s_{i}_{j}", name) * 1e9 for j in range(len(loads))] for i in range(len(slews))]
        energy = []
        for i, s in enumerate(slews):
            row = []
            for j, cl in enumerate(loads):
                window = decks.tstop(s) - decks.T0
                e = -figure(f, f"e_{i}_{j}", name) * vdd - leak_w * window
                if a.edge == "rise":
                    e -= cl * 1e-12 * vdd * vdd          # the load's CV2, charged from the supply
                row.append(e * 1e12)                     # pJ
            energy.append(row)
        q_in = abs(figure(f, "q_1_1", name))
        caps[a.pin][a.in_edge].append(q_in / vdd * 1e12)  # pF
        out_arcs.append({"pin": a.pin, "edge": a.edge, "when": a.when, "sense": "positive_unate"
                         if a.in_edge == a.edge else "negative_unate", "delay": delay, "slew": slew,
                         "energy": energy, "side": a.side})
    pins = {}
    for pin in cell.inputs:
        f = pin_jobs[pin].result()
        vec, q = pin_state[pin]
        lo, hi = figure(f, "out_min", pin), figure(f, "out_max", pin)
        if (q == 0 and hi > 0.1 * vdd) or (q == 1 and lo < 0.9 * vdd):
            raise FlowError(f"{cell.name} {corner.name}: {cell.output} moved while {pin} toggled alone")
        window = 2e-9
        rise_e = (-figure(f, "er", pin) * vdd - leak_w * window) * 1e12
        fall_e = (-figure(f, "ef", pin) * vdd - leak_w * window) * 1e12
        caps[pin]["rise"].append(abs(figure(f, "qr", pin)) / vdd * 1e12)
        caps[pin]["fall"].append(abs(figure(f, "qf", pin)) / vdd * 1e12)
        others = [(n, v) for n, v in zip(cell.inputs, vec) if n != pin] + [(cell.output, q)]
        pins[pin] = {"rise_cap": max(caps[pin]["rise"]), "fall_cap": max(caps[pin]["fall"]),
                     "max_transition": decks.SLEWS_NS[-1], "rise_energy": rise_e, "fall_energy": fall_e,
                     "when": "&".join(n if v else f"!{n}" for n, v in others)}
    constraints = [{"pin": race.pin, "related": race.related, "kind": kind, "edge": race.release_edge,
                    "related_edge": race.related_edge, "when": race.when, "value": job.result()}
                   for race, kind, job in race_jobs]
    return {"name": cell.name, "area": area, "inputs": list(cell.inputs),
            "output": cell.output, "table": cell.table, "leakage": leakage, "pins": pins, "arcs": out_arcs,
            "constraints": constraints, "max_cap": decks.LOADS_PF[-1]}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.char", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-toml", default=str(ROOT / "cells" / "cells.toml"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"), help="folder of CELL.lef, for the area")
    parser.add_argument("--kit-lef", nargs="+", help="LEF files: the area is the sum of the cells each cell instantiates")
    parser.add_argument("--library", default=liberty.LIBRARY, help="the library's name before the corner's")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "absent_clock.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--build", default=str(ROOT / "build" / "char"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--project-cells", type=int, default=0, help="print the time for this many cells")
    args = parser.parse_args(argv)
    corners = loop.read_corners(args.limits)
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    pool = Pool(build, args.workers)
    cells = [arcs_mod.read_cell(Path(args.cells_toml), name) for name in args.cells]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    netlists = {cell.name: Path(args.extracted) / f"{cell.name}.spice" for cell in cells}
    if args.kit_lef:
        areas = {name: area_from_kit_lef([Path(lef) for lef in args.kit_lef], netlist, name)
                 for name, netlist in netlists.items()}
    else:
        areas = {name: area_from_lef(Path(args.lef) / f"{name}.lef", name) for name in netlists}
    plans = [plan(cell, netlists[cell.name], areas[cell.name]) for cell in cells]
    with ThreadPoolExecutor(max_workers=64) as jobs:
        per_corner = {c.name: [jobs.submit(characterise, pool, one, c, jobs) for one in plans]
                      for c in corners}
        for c in corners:
            figures = [j.result() for j in per_corner[c.name]]
            name = f"{args.library}_{c.name}"
            text = liberty.library(name, {"name": c.name, "vdd": c.vdd, "temp": c.temp}, figures,
                                   decks.SLEWS_NS, decks.LOADS_PF)
            (out / f"{name}.lib").write_text(text)
            print(f"char: wrote {out / (name + '.lib')}", flush=True)
    runs = len(pool.times)
    transients = sum(n for _, _, n in pool.times)
    seconds = sum(s for _, s, _ in pool.times)
    print(f"char: {runs} ngspice runs, {transients} transients, {seconds:.1f} s of ngspice time, "
          f"{seconds / max(1, transients):.3f} s a transient, {time.monotonic() - start:.1f} s on "
          f"{args.workers} workers; on 2 workers about {seconds / 2:.0f} s", flush=True)
    if args.project_cells:
        each = seconds / len(cells)
        print(f"char: projection for {args.project_cells} cells like these on 2 workers: "
              f"{each * args.project_cells / 2 / 60:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.char: {error}\n")
        sys.exit(1)
