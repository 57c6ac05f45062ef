"""Loop budget of the plan's FIFO against the DFF chain"""

from __future__ import annotations

import argparse
import random
import re
import shutil
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from absent_clock import spice
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "prelayout"
C2_CELL = ROOT / "cells" / "async_c2_1.sp"
LIMITS = ROOT / "signoff" / "absent_clock.limits.toml"
BUILD = ROOT / "build" / "loop"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WORKERS = 4

# DFF chain: pattern, timing of the stimulus (seconds), bisection.
DFF_BITS = 16
DFF_SEED = 1
DFF_CHAIN = 8
TCLK0 = 1e-9        # the deck's .param tclk0: the first clock edge starts here
TEDGE = 20e-12      # the deck's .param tedge: clock source rise and fall
DIN_EDGE = 20e-12   # data source rise and fall
DFF_LO = 100e-12
DFF_HI = 1000e-12
DFF_STEPS = 12
DFF_TMAX = 10e-12   # largest time step of the bisection runs
DFF_TMAX_CHECK = 2e-12  # largest time step of the check runs at the bisection's two last periods

# FIFO loop.
VARIANTS = ("inv", "fold")
LOOP_CROSSINGS = 16         # threshold crossings counted per node and direction
LOOP_SKIP = 5               # start-up: CTRL intervals left out before the steady period
LOOP_TMAX = 5e-12
LOOP_STEADY = 0.01          # the steady intervals of a stage may differ by this fraction of their mean
LOOP_STAGES = 8
RING_STAGES = 3
RING_CROSSINGS = 8
RING_SKIP = 2
BUDGET_STAGE = 4            # the loop measured: stage 4 and stage 5 (and their other neighbours 3 and 6)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path: Path | str = LIMITS) -> list[Corner]:
    """The [[corner]] rows of the lock (name, process, vdd, temp); FlowError naming the path and key."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"corner table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: not TOML: {error}") from error
    rows = table.get("corner")
    if not isinstance(rows, list) or not rows:
        raise FlowError(f"{path}: no [[corner]] rows")
    corners = []
    for number, row in enumerate(rows, 1):
        for key, kind in (("name", str), ("process", str), ("vdd", (int, float)), ("temp", (int, float))):
            if not isinstance(row.get(key), kind):
                raise FlowError(f"{path}: [[corner]] row {number} has no {kind} key {key!r}")
        corners.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"])))
    return corners


# ---------------------------------------------------------------------------------------------- decks

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\.inc\s*$", re.I)


def fill(bench: Path, parts: dict[str, str]) -> str:
    """The bench's text with each `.include NAME.inc` line replaced by parts[NAME]; every part used once."""
    if not bench.is_file():
        raise FlowError(f"bench {bench} does not exist")
    return fill_text(bench.read_text(), bench, parts)


def fill_text(text: str, bench: Path | str, parts: dict[str, str]) -> str:
    """fill() on the text of BENCH."""
    out, used = [], []
    for number, line in enumerate(text.splitlines(), 1):
        match = _INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        key = match.group(1)
        if key not in parts:
            raise FlowError(f"{bench}:{number}: .include {key}.inc: the runner writes no part {key!r}")
        if key in used:
            raise FlowError(f"{bench}:{number}: .include {key}.inc a second time")
        used.append(key)
        out.append(f"* ---- {key}.inc, written by absent_clock.loop")
        out.append(parts[key].rstrip("\n"))
    missing = sorted(set(parts) - set(used))
    if missing:
        raise FlowError(f"{bench}: no line `.include {missing[0]}.inc`")
    return "\n".join(out) + "\n"


def kit_part(corner: Corner, seed: int = 0) -> str:
    """The kit's models at the corner (its mismatch section when SEED is not 0) and standard cells."""
    cells = spice.kit_root() / STDCELL_SPICE
    if not cells.is_file():
        raise FlowError(f"the kit's standard-cell netlist {cells} does not exist")
    return spice.models(corner.process, mismatch=bool(seed)) + f".include {cells}\n"


def corner_part(corner: Corner, seed: int = 0) -> str:
    """Temperature and vdd; for a mismatch sample, the seed of its draws."""
    text = f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
    return text + (f".options seed={seed}\n" if seed else "")


def fmt(seconds: float) -> str:
    return f"{seconds * 1e12:.4f}p"


# ---------------------------------------------------------------------------------------------- DFF chain

def dff_pattern(seed: int = DFF_SEED, bits: int = DFF_BITS) -> list[int]:
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(bits)]


def dff_edge(j: int, period: float) -> float:
    """The 50 % time of the clock source's J-th rising edge (J = 1, 2, ...)."""
    return TCLK0 + TEDGE / 2 + (j - 1) * period


def dff_stimulus(period: float, bits: list[int], vdd: float) -> str:
    """Bit J (1-based) is on the input between edges J-1 and J (it changes at mid-cycle) and is sampled at
    the chain's end just before edge J+8 (q8_J)."""
    points = [(0.0, bits[0])]
    for j in range(2, len(bits) + 1):
        t = dff_edge(j, period) - period / 2
        points += [(t - DIN_EDGE / 2, bits[j - 2]), (t + DIN_EDGE / 2, bits[j - 1])]
    pwl = " ".join(f"{t:.6e} {b * vdd:g}" for t, b in points)
    lines = [f".param per={period:.6e}", f"vdin din 0 pwl({pwl})"]
    last = dff_edge(len(bits) + DFF_CHAIN, period)
    lines.append(f".param tstop={last + 10e-12:.6e}")
    for j in range(1, len(bits) + 1):
        lines.append(f".meas tran q8_{j} find v(q8) at={dff_edge(j + DFF_CHAIN, period):.6e}")
    return "\n".join(lines) + "\n"


def dff_deck(corner: Corner, period: float, bits: list[int], tmax: float) -> str:
    text = fill(BENCHES / "dff_chain.sp", {
        "kit": kit_part(corner), "corner": corner_part(corner),
        "stimulus": dff_stimulus(period, bits, corner.vdd)})
    lines = text.splitlines()
    tran = [n for n, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(tran) != 1:
        raise FlowError(f"{BENCHES / 'dff_chain.sp'}: {len(tran)} .tran lines, the runner sets one")
    lines[tran[0]] = f".tran 1p {{tstop}} 0 {tmax:.3e}"
    return "\n".join(lines) + "\n"


def dff_works(figures: dict[str, float], bits: list[int], vdd: float) -> tuple[bool, float]:
    """(every bit right at the chain's end, the least margin to vdd/2 on the right side, volts)."""
    margins = []
    for j, bit in enumerate(bits, 1):
        name = f"q8_{j}"
        if name not in figures:
            raise FlowError(f"DFF chain: figure {name} missing from the run")
        value = figures[name]
        margins.append((value - vdd / 2) if bit else (vdd / 2 - value))
    least = min(margins)
    return least > 0, least


def bisect(works: Callable[[float], bool], lo: float, hi: float, steps: int) -> tuple[float, float]:
    """(longest failing, shortest working) period after STEPS halvings; lo must fail and hi must work."""
    if not works(hi):
        raise FlowError(f"bisection: the upper bound {fmt(hi)} does not work")
    if works(lo):
        raise FlowError(f"bisection: the lower bound {fmt(lo)} works; no failing period to bracket")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if works(mid):
            hi = mid
        else:
            lo = mid
    return lo, hi


class Runs:
    """New run folders under one build folder; one ngspice process each, at most WORKERS at once."""

    def __init__(self, build: Path):
        self.build = build
        self.count = 0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(WORKERS)

    def run(self, tag: str, deck: str) -> dict[str, float]:
        with self.lock:
            self.count += 1
            folder = self.build / f"{self.count:03d}_{tag}"
        with self.slots:
            return spice.run(deck, folder)


def dff_task(runs: Runs, corner: Corner) -> dict:
    bits = dff_pattern()
    trail = []

    def works(period: float, tmax: float = DFF_TMAX) -> bool:
        figures = runs.run(f"dff_{corner.name}_{period * 1e12:.3f}ps", dff_deck(corner, period, bits, tmax))
        ok, margin = dff_works(figures, bits, corner.vdd)
        trail.append((period, tmax, ok, margin))
        return ok

    lo, hi = bisect(works, DFF_LO, DFF_HI, DFF_STEPS)
    check_hi = works(hi, DFF_TMAX_CHECK)
    check_lo = works(lo, DFF_TMAX_CHECK)
    return {"corner": corner, "lo": lo, "hi": hi, "check_hi": check_hi, "check_lo": check_lo,
            "trail": trail, "bits": bits}


def dff_failures(dff: dict[str, dict]) -> list[str]:
    """The DFF period is the floor: a shortest working period that fails at the fine step is a failure. The
    longest failing period working there only says that the boundary is known to the fine step."""
    return [f"DFF chain {res['corner'].name}: the shortest working period {res['hi'] * 1e12:.2f} ps fails at "
            f"a {DFF_TMAX_CHECK * 1e12:g} ps step" for res in dff.values() if not res["check_hi"]]


# ---------------------------------------------------------------------------------------------- loop

_DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.I)


def c2_text(path: Path = C2_CELL) -> str:
    if not path.is_file():
        raise FlowError(f"C-element circuit {path} does not exist")
    text = path.read_text()
    if not re.search(r"^\s*\.subckt\s+async_c2_1\s+A\s+B\s+Q\s+VDD\s+VSS\s*$", text, re.I | re.M):
        raise FlowError(f"{path}: no `.subckt async_c2_1 A B Q VDD VSS` line")
    return text


def fold_c2(text: str, source: str = str(C2_CELL)) -> str:
    """async_c2_1 with its two A devices swapped: the NMOS A device (its size) where the PMOS A device was,
    bulk VSS; the PMOS A device where the NMOS A device was, bulk VDD. The subcircuit is named
    async_c2_1_fold. The input A is then taken inverted, with no extra gate level (and no full swing from
    the stack: an NMOS passes a high level and a PMOS a low level only to a threshold from the rail)."""
    lines = text.splitlines()
    on_a = [(n, _DEVICE.match(line.split("$")[0])) for n, line in enumerate(lines)]
    on_a = [(n, m) for n, m in on_a if m and m.group(3).upper() == "A"]
    pmos = [(n, m) for n, m in on_a if m.group(6).lower() == "sg13_lv_pmos"]
    nmos = [(n, m) for n, m in on_a if m.group(6).lower() == "sg13_lv_nmos"]
    if len(pmos) != 1 or len(nmos) != 1:
        raise FlowError(f"{source}: folding needs one PMOS and one NMOS with gate A, found "
                        f"{len(pmos)} and {len(nmos)}")
    (np_, mp), (nn, mn) = pmos[0], nmos[0]
    if mp.group(4).upper() != "VDD" or mn.group(4).upper() != "VSS":
        raise FlowError(f"{source}: the A devices are not at the rails (PMOS source {mp.group(4)}, "
                        f"NMOS source {mn.group(4)}): no stack to fold")
    out = list(lines)
    out[np_] = f"{mn.group(1)} {mp.group(2)} A {mp.group(4)} VSS sg13_lv_nmos{mn.group(7)}"
    out[nn] = f"{mp.group(1)} {mn.group(2)} A {mn.group(4)} VDD sg13_lv_pmos{mp.group(7)}"
    folded = "\n".join(out)
    folded, count = re.subn(r"(?im)^(\s*\.subckt\s+)async_c2_1(\s)", r"\1async_c2_1_fold\2", folded)
    folded = re.sub(r"(?im)^(\s*\.ends)\s+async_c2_1\s*$", r"\1 async_c2_1_fold", folded)
    if count != 1:
        raise FlowError(f"{source}: {count} `.subckt async_c2_1` lines, folding needs one")
    return folded + "\n"


def cells_part(variant: str) -> str:
    c2 = c2_text()
    if variant == "inv":
        cel = ["xinv an DP VDD VSS sg13g2_inv_1", "xc an DN Q VDD VSS async_c2_1"]
        extra = ""
    elif variant == "fold":
        cel = ["xc DP DN Q VDD VSS async_c2_1_fold"]
        extra = fold_c2(c2)
    else:
        raise FlowError(f"unknown loop variant {variant!r}: one of {VARIANTS}")
    return (c2 + "\n" + extra + "\n.subckt loop_cel DP DN Q VDD VSS\n" + "\n".join(cel) + "\n.ends loop_cel\n")


def loop_nodes(stages: int, variant: str) -> dict[str, str]:
    """Short names of the nodes whose crossings are counted -> the deck's node names."""
    nodes = {}
    for i in range(1, stages + 1):
        nodes[f"ctrl{i}"] = f"ctrl{i}"
        nodes[f"done{i}"] = f"done{i}"
    for i in range(1, stages + 1):
        nodes[f"x{i}"] = f"xs{i}.xc.xc.x"
        nodes[f"nt{i}"] = f"xs{i}.nt"
        if variant == "inv":
            nodes[f"an{i}"] = f"xs{i}.xc.an"
    return nodes


def start_part(stages: int, evaluating: list[int], vdd: float) -> str:
    """.ic on each CTRL and C-element stack node: the stages listed evaluate, the others precharge."""
    lines = []
    for i in range(1, stages + 1):
        high = i in evaluating
        lines.append(f".ic v(ctrl{i})={vdd if high else 0:g} v(xs{i}.xc.xc.x)={0 if high else vdd:g}")
    return "\n".join(lines) + "\n"


def measure_part(nodes: dict[str, str], crossings: int, vdd: float, tstop: float, tmax: float) -> str:
    lines = [f".tran 1p {tstop:.6e} 0 {tmax:.3e}"]
    for short, node in nodes.items():
        for direction, word in (("r", "rise"), ("f", "fall")):
            for k in range(1, crossings + 1):
                lines.append(f".meas tran ev_{short}_{direction}_{k} when v({node})={vdd / 2:g} {word}={k}")
    return "\n".join(lines) + "\n"


def loop_deck(bench: str, corner: Corner, variant: str, stages: int, evaluating: list[int],
              crossings: int, tstop: float) -> str:
    return fill(BENCHES / bench, {
        "kit": kit_part(corner), "corner": corner_part(corner), "cells": cells_part(variant),
        "stage": (BENCHES / "loop_stage.sp").read_text(),
        "start": start_part(stages, evaluating, corner.vdd),
        "measure": measure_part(loop_nodes(stages, variant), crossings, corner.vdd, tstop, LOOP_TMAX)})


# ---------------------------------------------------------------------------------------------- arithmetic

Events = dict[tuple[str, str], list[float]]
_EVENT = re.compile(r"^ev_(\w+?)_([rf])_(\d+)$")


def events(figures: dict[str, float], nodes: list[str], crossings: int) -> Events:
    """Crossing times by (node, 'r'|'f'); each must have crossings 1..CROSSINGS, in increasing time."""
    found: Events = {}
    for name, value in figures.items():
        match = _EVENT.match(name)
        if match:
            found.setdefault((match.group(1), match.group(2)), {})[int(match.group(3))] = value
    out: Events = {}
    for node in nodes:
        for direction in ("r", "f"):
            got = found.get((node, direction), {})
            missing = [k for k in range(1, crossings + 1) if k not in got]
            if missing:
                raise FlowError(f"figure ev_{node}_{direction}_{missing[0]} missing from the run")
            times = [got[k] for k in range(1, crossings + 1)]
            for k in range(1, crossings):
                if not times[k] > times[k - 1]:
                    raise FlowError(f"figure ev_{node}_{direction}_{k + 1} = {times[k]!r} is not after "
                                    f"ev_{node}_{direction}_{k} = {times[k - 1]!r}")
            out[(node, direction)] = times
    return out


def steady_period(times: list[float], skip: int, name: str = "") -> tuple[float, float]:
    """(mean, spread) of the intervals between successive crossings, the first SKIP left out."""
    intervals = [b - a for a, b in zip(times, times[1:])][skip:]
    if len(intervals) < 3:
        raise FlowError(f"{name}: {len(intervals)} intervals after the start-up, the period needs 3")
    mean = sum(intervals) / len(intervals)
    spread = max(intervals) - min(intervals)
    if spread > LOOP_STEADY * mean:
        raise FlowError(f"{name}: not steady: intervals {[fmt(i) for i in intervals]} differ by "
                        f"{fmt(spread)}, more than {LOOP_STEADY:.0%} of their mean {fmt(mean)}")
    return mean, spread


def token_period(ev: Events, stages: int, skip: int) -> tuple[float, str, dict[str, float]]:
    """(the longest steady CTRL period over the stages, its stage, every stage's period)."""
    periods = {f"ctrl{i}": steady_period(ev[(f"ctrl{i}", "r")], skip, f"ctrl{i} rises")[0]
               for i in range(1, stages + 1)}
    worst = max(periods, key=lambda k: periods[k])
    return periods[worst], worst, periods


def loop_chain(a: int, variant: str) -> list[tuple[str, str]]:
    """The plan's loop through stages A and B = A + 1, DONE_A up back to DONE_A up, level by level."""
    b = a + 1
    inv = variant == "inv"
    chain = [(f"done{a}", "r")]
    chain += [(f"an{b}", "f")] if inv else []
    chain += [(f"x{b}", "r"), (f"ctrl{b}", "f"), (f"nt{b}", "r"), (f"done{b}", "f"),
              (f"x{a}", "r"), (f"ctrl{a}", "f"), (f"nt{a}", "r"), (f"done{a}", "f")]
    chain += [(f"an{b}", "r")] if inv else []
    chain += [(f"x{b}", "f"), (f"ctrl{b}", "r"), (f"nt{b}", "f"), (f"done{b}", "r"),
              (f"x{a}", "f"), (f"ctrl{a}", "r"), (f"nt{a}", "f"), (f"done{a}", "r")]
    return chain


def other_inputs(a: int, variant: str) -> dict[tuple[str, str], tuple[str, str]]:
    """For each C-element stack transition of the loop: the other input's crossing that must come first."""
    b = a + 1
    inv = variant == "inv"
    return {
        (f"x{b}", "r"): (f"done{b + 1}", "f"),
        (f"x{b}", "f"): (f"done{b + 1}", "r"),
        (f"x{a}", "r"): (f"an{a}", "f") if inv else (f"done{a - 1}", "r"),
        (f"x{a}", "f"): (f"an{a}", "r") if inv else (f"done{a - 1}", "f"),
    }


def first_after(ev: Events, key: tuple[str, str], t: float) -> float:
    if key not in ev:
        raise FlowError(f"no crossings of {key[0]} ({'rise' if key[1] == 'r' else 'fall'}) in the run")
    for time in ev[key]:
        if time > t:
            return time
    raise FlowError(f"no {'rise' if key[1] == 'r' else 'fall'} of {key[0]} after {fmt(t)}: run too short")


def last_before(ev: Events, key: tuple[str, str], t: float) -> float:
    if key not in ev:
        raise FlowError(f"no crossings of {key[0]} ({'rise' if key[1] == 'r' else 'fall'}) in the run")
    before = [time for time in ev[key] if time <= t]
    if not before:
        raise FlowError(f"no {'rise' if key[1] == 'r' else 'fall'} of {key[0]} before {fmt(t)}")
    return before[-1]


def budget(ev: Events, chain: list[tuple[str, str]], others: dict, t_from: float) -> dict:
    """Walk CHAIN from its first event after T_FROM. Each level: (from, to, delay). At a C-element stack
    transition the other input's last crossing before it is compared: slack = loop input time minus
    other input time (> 0: the loop's input came last, the level's delay is the gate's own)."""
    t = first_after(ev, chain[0], t_from)
    start = t
    levels, waits = [], []
    previous = chain[0]
    for key in chain[1:]:
        t_next = first_after(ev, key, t)
        gate_from = t
        slack = None
        if key in others:
            t_other = last_before(ev, others[key], t_next)
            slack = t - t_other
            gate_from = max(t, t_other)
        levels.append({"from": previous, "to": key, "delay": t_next - t, "gate": t_next - gate_from,
                       "slack": slack})
        previous, t = key, t_next
    total = t - start
    return {"levels": levels, "sum": sum(level["delay"] for level in levels),
            "gate_sum": sum(level["gate"] for level in levels), "period": total, "start": start}


def stuck_part(stages: int, variant: str, vdd: float, tstop: float) -> str:
    """The diagnosis of a run without tokens: every CTRL and stack node at the end, and CTRL's extremes."""
    lines = [f".tran 1p {tstop:.6e} 0 {LOOP_TMAX:.3e}"]
    for i in range(1, stages + 1):
        lines.append(f".meas tran end_ctrl{i} find v(ctrl{i}) at={tstop:.6e}")
        lines.append(f".meas tran end_x{i} find v(xs{i}.xc.xc.x) at={tstop:.6e}")
        lines.append(f".meas tran min_ctrl{i} min v(ctrl{i})")
        lines.append(f".meas tran max_ctrl{i} max v(ctrl{i})")
    return "\n".join(lines) + "\n"


def loop_task(runs: Runs, corner: Corner, variant: str, tstop: float) -> dict:
    """The FIFO's steady token period and the loop's budget; a run without the crossings the measurement
    needs is a failure, recorded with a diagnosis run of the same circuit (the state at STUCK_TSTOP)."""
    evaluating = [i for i in range(1, LOOP_STAGES + 1) if i % 2 == 1]
    result = {"corner": corner, "variant": variant}
    try:
        figures = runs.run(f"loop_{variant}_{corner.process}", loop_deck(
            "loop_fifo8.sp", corner, variant, LOOP_STAGES, evaluating, LOOP_CROSSINGS, tstop))
    except FlowError as error:
        result["error"] = str(error)
        parts = {"kit": kit_part(corner), "corner": corner_part(corner), "cells": cells_part(variant),
                 "stage": (BENCHES / "loop_stage.sp").read_text(),
                 "start": start_part(LOOP_STAGES, evaluating, corner.vdd),
                 "measure": stuck_part(LOOP_STAGES, variant, corner.vdd, STUCK_TSTOP)}
        result["stuck"] = runs.run(f"stuck_{variant}_{corner.process}", fill(BENCHES / "loop_fifo8.sp", parts))
        return result
    ev = events(figures, list(loop_nodes(LOOP_STAGES, variant)), LOOP_CROSSINGS)
    period, worst, periods = token_period(ev, LOOP_STAGES, LOOP_SKIP)
    t_from = ev[("ctrl1", "r")][LOOP_SKIP]
    result.update(period=period, worst=worst, periods=periods, budget=budget(
        ev, loop_chain(BUDGET_STAGE, variant), other_inputs(BUDGET_STAGE, variant), t_from))
    return result


STUCK_TSTOP = 8e-9


FO1_STAGES = 11
FO1_CROSSINGS = 10
FO1_SKIP = 2
FO1_TSTOP = 14e-9
FO1_TMAX = 1e-12


def fo1_task(runs: Runs, corner: Corner) -> dict:
    """One gate level's floor: the period of a ring of FO1_STAGES sg13g2_inv_1 over 2 * FO1_STAGES."""
    measure = [f".tran 1p {FO1_TSTOP:.6e} 0 {FO1_TMAX:.3e}"]
    measure += [f".meas tran ev_n1_r_{k} when v(n1)={corner.vdd / 2:g} rise={k}" for k in range(1, FO1_CROSSINGS + 1)]
    measure += [f".meas tran ev_n1_f_{k} when v(n1)={corner.vdd / 2:g} fall={k}" for k in range(1, FO1_CROSSINGS + 1)]
    deck = fill(BENCHES / "inv_ring.sp", {"kit": kit_part(corner), "corner": corner_part(corner),
                                           "measure": "\n".join(measure) + "\n"})
    ev = events(runs.run(f"inv_ring_{corner.process}", deck), ["n1"], FO1_CROSSINGS)
    period, _ = steady_period(ev[("n1", "r")], FO1_SKIP, "inverter ring n1 rises")
    return {"corner": corner, "period": period, "level": period / (2 * FO1_STAGES)}


RING_TSTOP = {"tt": 14e-9, "ss": 24e-9}


def ring_task(runs: Runs, corner: Corner, variant: str = "inv") -> dict:
    if corner.process not in RING_TSTOP:
        raise FlowError(f"corner {corner.name}: no ring run length for process {corner.process!r}")
    tstop = RING_TSTOP[corner.process]
    figures = runs.run(f"ring3_{variant}_{corner.process}", loop_deck(
        "loop_ring3.sp", corner, variant, RING_STAGES, [1], RING_CROSSINGS, tstop))
    ev = events(figures, list(loop_nodes(RING_STAGES, variant)), RING_CROSSINGS)
    period, worst, periods = token_period(ev, RING_STAGES, RING_SKIP)
    return {"corner": corner, "variant": variant, "period": period, "worst": worst, "periods": periods}


# ---------------------------------------------------------------------------------------------- report

def inverter_levels(res: dict) -> float:
    """The delay of the two inverter levels of the inv variant's loop (an_B down and up)."""
    return sum(level["delay"] for level in res["budget"]["levels"] if level["to"][0].startswith("an"))


def report(dff: dict[str, dict], loops: dict[tuple[str, str], dict], fo1: dict[str, dict]) -> str:
    out = []
    for process, res in fo1.items():
        out.append(f"fo1_{process}_level = {res['level'] * 1e12:.2f}  * ps, {res['corner'].name}: ring of "
                   f"{FO1_STAGES} sg13g2_inv_1, period {res['period'] * 1e12:.2f} ps over {2 * FO1_STAGES}")
        for variant in VARIANTS:
            levels = len(loop_chain(BUDGET_STAGE, variant)) - 1
            out.append(f"fo1_{process}_loop_{levels}_levels = {levels * res['level'] * 1e12:.2f}  * ps, "
                       f"{levels} levels each at the FO1 inverter's delay"
                       + (f"; DFF period / this = {dff[process]['hi'] / (levels * res['level']):.3f}"
                          if process in dff else ""))
    for process, res in dff.items():
        c = res["corner"]
        out.append(f"dff_{process}_period = {res['hi'] * 1e12:.2f}  * ps, {c.name}: shortest working period "
                   f"after {DFF_STEPS} halvings of {fmt(DFF_LO)}..{fmt(DFF_HI)} at a {DFF_TMAX * 1e12:g} ps "
                   f"step; longest failing {res['lo'] * 1e12:.2f} ps")
        out.append(f"*   check at a {DFF_TMAX_CHECK * 1e12:g} ps step: {res['hi'] * 1e12:.2f} ps "
                   f"{'works' if res['check_hi'] else 'FAILS'}, {res['lo'] * 1e12:.2f} ps "
                   f"{'works' if res['check_lo'] else 'fails'}")
        for period, tmax, ok, margin in res["trail"]:
            out.append(f"*   period {period * 1e12:9.3f} ps, step {tmax * 1e12:g} ps: "
                       f"{'works' if ok else 'fails'} (least margin {margin * 1e3:+.0f} mV)")
    for (variant, process), res in loops.items():
        c = res["corner"]
        if "error" in res:
            stuck = res["stuck"]
            ctrl = "".join("1" if stuck[f"end_ctrl{i}"] > c.vdd / 2 else "0" for i in range(1, LOOP_STAGES + 1))
            moved = [i for i in range(1, LOOP_STAGES + 1)
                     if stuck[f"max_ctrl{i}"] > c.vdd / 2 and stuck[f"min_ctrl{i}"] < c.vdd / 2]
            out.append(f"* loop_{variant}_{process}: NO TOKEN PERIOD, {c.name}: {res['error']}")
            out.append(f"*   diagnosis run, {STUCK_TSTOP * 1e9:g} ns: CTRL 1..8 = {ctrl}; stages whose CTRL "
                       f"crossed vdd/2: {moved or 'none'}; stack nodes: " + " ".join(
                           f"x{i}={stuck[f'end_x{i}']:.3f}" for i in range(1, LOOP_STAGES + 1)) + " V")
            continue
        out.append(f"loop_{variant}_{process}_period = {res['period'] * 1e12:.2f}  * ps, {c.name}: the longest "
                   f"steady CTRL period of the 8 stages ({res['worst']}), intervals {LOOP_SKIP + 1} to "
                   f"{LOOP_CROSSINGS - 1}")
        out.append("*   stage periods, ps: " + " ".join(f"{k}={v * 1e12:.2f}" for k, v in res["periods"].items()))
        b = res["budget"]
        out.append(f"loop_{variant}_{process}_budget_sum = {b['sum'] * 1e12:.2f}  * ps, the {len(b['levels'])} "
                   f"levels of one token through stages {BUDGET_STAGE} and {BUDGET_STAGE + 1} from "
                   f"t = {b['start'] * 1e9:.3f} ns")
        out.append(f"loop_{variant}_{process}_gate_sum = {b['gate_sum'] * 1e12:.2f}  * ps, the same levels, "
                   f"each C-element level timed from its last-arriving input")
        for level in b["levels"]:
            (n0, d0), (n1, d1) = level["from"], level["to"]
            slack = "" if level["slack"] is None else \
                f"   loop input {level['slack'] * 1e12:+.1f} ps after the other input"
            out.append(f"*   {n0}{'+' if d0 == 'r' else '-'} -> {n1}{'+' if d1 == 'r' else '-'}: "
                       f"{level['delay'] * 1e12:7.2f} ps{slack}")
        if variant == "inv":
            out.append(f"loop_inv_{process}_without_inverter = {(b['sum'] - inverter_levels(res)) * 1e12:.2f}"
                       f"  * ps, the budget sum less its two inverter levels (an estimate, not a run)")
        if process in dff:
            ratio = dff[process]["hi"] / res["period"]
            out.append(f"ratio_dff_over_loop_{variant}_{process} = {ratio:.3f}  * DFF period / token period "
                       f"(the floor asks >= 1)")
    return "\n".join(out) + "\n"


LOOP_TSTOP = {"tt": 22e-9, "ss": 34e-9}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.loop", description=__doc__.split("\n")[0])
    parser.add_argument("--limits", default=str(LIMITS), help="the lock's corner table")
    parser.add_argument("--build", default=str(BUILD), help="build folder (emptied first)")
    parser.add_argument("--only", choices=("dff", "loop", "ring"), default=None)
    args = parser.parse_args(argv)
    corners = read_corners(args.limits)
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runs = Runs(build)
    with ThreadPoolExecutor(max_workers=(3 + len(VARIANTS)) * len(corners)) as pool:
        dff_jobs, loop_jobs, ring_jobs, fo1_jobs = {}, {}, {}, {}
        for corner in corners:
            if corner.process not in LOOP_TSTOP:
                raise FlowError(f"{args.limits}: corner {corner.name}: no loop run length for process "
                                f"{corner.process!r} (absent_clock.loop.LOOP_TSTOP)")
            if args.only in (None, "dff"):
                dff_jobs[corner.process] = pool.submit(dff_task, runs, corner)
            if args.only in (None, "loop"):
                for variant in VARIANTS:
                    loop_jobs[(variant, corner.process)] = pool.submit(
                        loop_task, runs, corner, variant, LOOP_TSTOP[corner.process])
            if args.only in (None, "loop"):
                fo1_jobs[corner.process] = pool.submit(fo1_task, runs, corner)
            if args.only == "ring":
                ring_jobs[corner.process] = pool.submit(ring_task, runs, corner)
        dff = {k: job.result() for k, job in dff_jobs.items()}
        loops = {k: job.result() for k, job in loop_jobs.items()}
        rings = {k: job.result() for k, job in ring_jobs.items()}
        fo1 = {k: job.result() for k, job in fo1_jobs.items()}
    text = report(dff, loops, fo1)
    for process, res in rings.items():
        text += f"ring3_{res['variant']}_{process}_period = {res['period'] * 1e12:.2f}  * ps\n"
    (build / "report.txt").write_text(text)
    sys.stdout.write(text)
    failed = [f"loop_{v}_{p}" for (v, p), res in loops.items() if "error" in res]
    if failed:
        sys.stderr.write(f"absent_clock.loop: no token period from {', '.join(failed)} (see the report)\n")
    for failure in dff_failures(dff):
        sys.stderr.write(f"absent_clock.loop: {failure}\n")
    return 1 if failed or dff_failures(dff) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.loop: {error}\n")
        sys.exit(1)
