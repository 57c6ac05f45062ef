"""Routed block benchmark"""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from absent_clock.errors import FlowError

PLATFORM = "ihp-sg13g2"
VARIANT = "base"
# The library's cells: the tables of cells/cells.toml
CELLS_TOML = Path(__file__).resolve().parent.parent / "cells" / "cells.toml"


def library_cells(path: Path = CELLS_TOML) -> tuple[str, ...]:
    import tomllib

    if not path.is_file():
        raise FlowError(f"{path}: the library's cell table is missing")
    names = tuple(sorted(k for k, v in tomllib.loads(path.read_text()).items() if isinstance(v, dict)))
    if not names:
        raise FlowError(f"{path}: no cell")
    return names


FILL_PREFIX = "sg13g2_fill_"

# GNU time's line, as ORFS's TIME_CMD formats it. The time is m:ss.cc, or h:mm:ss past an hour, and the
# CPU share is "?" when the step took no measurable time.
ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user \d+(?:\.\d+)? sys \d+(?:\.\d+)? \((?:\d+|\?)%\)\. "
                     r"Peak memory: (\d+)KB\.$")
THREADS = re.compile(r"\[INFO ORD-0030\] Using (\d+) thread\(s\)")

# Metrics read, by file stem: each is a positive number unless named in COUNTS or ZERO_ALLOWED.
REPORT_KEYS = {
    "6_report": ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                 "finish__design__instance__utilization", "finish__design__core__area",
                 "finish__design__die__area", "finish__design__instance__count__class:fill_cell"),
    "5_2_route": ("detailedroute__route__wirelength",),
}
COUNTS = {"finish__design__instance__count__stdcell", "finish__design__instance__count__class:fill_cell"}
ZERO_ALLOWED = {"finish__design__instance__count__class:fill_cell"}

# The caller times the flow with `date +%s`, whole seconds, so its wall may read up to 1 s short.
WALL_RESOLUTION_CS = 100

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign"}
TOKEN = re.compile(r"\\\S+|//[^\n]*|/\*.*?\*/|[A-Za-z_][A-Za-z0-9_$]*|\S", re.S)


@dataclass
class Step:
    name: str
    centiseconds: int
    peak_kb: int
    source: str


@dataclass
class Figure:
    value: object
    unit: str
    source: str


def relative(path: Path, work: Path) -> str:
    try:
        return str(path.relative_to(work))
    except ValueError:
        return str(path)


# Step logs

def parse_elapsed(line: str, where: str) -> tuple[int, int]:
    """Centiseconds and peak memory (KB) of one Elapsed line."""
    m = ELAPSED.match(line.strip())
    if not m:
        raise FlowError(f"{where}: garbled Elapsed line: {line.strip()!r}")
    hours, minutes, seconds, peak = m.groups()
    if int(minutes) >= 60 or float(seconds) >= 60:
        raise FlowError(f"{where}: Elapsed time out of range: {line.strip()!r}")
    centiseconds = (int(hours or 0) * 3600 + int(minutes) * 60) * 100 + round(float(seconds) * 100)
    return centiseconds, int(peak)


def read_step(path: Path, work: Path) -> tuple[Step, set[int]]:
    """One step's time and memory, and the thread counts its log names."""
    where = relative(path, work)
    found = []
    threads = set()
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        if line.startswith("Elapsed time"):
            found.append((number, line))
        m = THREADS.search(line)
        if m:
            threads.add(int(m.group(1)))
    if not found:
        raise FlowError(f"{where}: no Elapsed line (the step did not finish)")
    if len(found) > 1:
        raise FlowError(f"{where}: {len(found)} Elapsed lines (lines {found[0][0]} and {found[1][0]}): "
                        f"the log holds more than one run")
    number, line = found[0]
    centiseconds, peak = parse_elapsed(line, f"{where}:{number}")
    return Step(path.stem, centiseconds, peak, f"{where}:{number}"), threads


def read_steps(log_dir: Path, work: Path) -> tuple[list[Step], int]:
    """Every step log of the run, and the run's thread count."""
    if not log_dir.is_dir():
        raise FlowError(f"{log_dir}: no such log folder (has the flow run?)")
    paths = sorted(log_dir.glob("*.log"))
    if not paths:
        raise FlowError(f"{log_dir}: no step logs")
    steps = []
    threads = {}
    for path in paths:
        step, counts = read_step(path, work)
        steps.append(step)
        for count in counts:
            threads.setdefault(count, step.source.split(":")[0])
    for stem in REPORT_KEYS:
        if not (log_dir / f"{stem}.log").is_file():
            raise FlowError(f"{log_dir / (stem + '.log')}: missing, but its metrics are read")
    if not threads:
        raise FlowError(f"{log_dir}: no log names its thread count ([INFO ORD-0030])")
    if len(threads) > 1:
        named = ", ".join(f"{count} in {where}" for count, where in sorted(threads.items()))
        raise FlowError(f"{log_dir}: logs of different runs: thread counts {named}")
    return steps, next(iter(threads))


# Metrics

def read_metrics(path: Path, keys: tuple[str, ...], work: Path) -> dict[str, float]:
    where = relative(path, work)
    if not path.is_file():
        raise FlowError(f"{where}: missing")
    try:
        doc = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{where}: not JSON: {error}") from None
    if not isinstance(doc, dict):
        raise FlowError(f"{where}: not a JSON object of metrics")
    out = {}
    for key in keys:
        if key not in doc:
            raise FlowError(f"{where}: no metric {key}")
        value = doc[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{where}: {key} is {value!r}, not a number")
        least = "at least 0" if key in ZERO_ALLOWED else "above 0"
        if value < 0 or (value == 0 and key not in ZERO_ALLOWED):
            raise FlowError(f"{where}: {key} is {value}, must be {least}")
        if key in COUNTS and value != int(value):
            raise FlowError(f"{where}: {key} is {value}, not a whole count")
        out[key] = int(value) if key in COUNTS else value
    return out


# Routed netlist

def tokens(text: str):
    """(token, line) pairs of a Verilog text, comments dropped."""
    line = 1
    last = 0
    for m in TOKEN.finditer(text):
        line += text.count("\n", last, m.start())
        last = m.start()
        token = m.group()
        if token.startswith("//") or token.startswith("/*"):
            continue
        yield token, line


def is_name(token: str) -> bool:
    return token.startswith("\\") or re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token) is not None


def skip_past(items: list, i: int, token: str, where: str) -> int:
    """Index after the next TOKEN from I."""
    while i < len(items) and items[i][0] != token:
        i += 1
    if i == len(items):
        raise FlowError(f"{where}: ends before '{token}'")
    return i + 1


def instance_end(items: list, i: int, where: str) -> int:
    """Index after the instance whose master is at I: its name, its bracketed pins and ';'."""
    master, line = items[i]
    if not (i + 2 < len(items) and is_name(items[i + 1][0]) and items[i + 2][0] == "("):
        raise FlowError(f"{where}:{line}: cannot read the statement at {master!r}")
    depth = 0
    for j in range(i + 2, len(items)):
        depth += {"(": 1, ")": -1}.get(items[j][0], 0)
        if depth == 0:
            if j + 1 < len(items) and items[j + 1][0] == ";":
                return j + 2
            break
    raise FlowError(f"{where}:{line}: instance of {master} does not end with ');'")


def count_cells(path: Path, design: str, work: Path) -> Counter:
    """Instances by master in the flat module DESIGN."""
    where = relative(path, work)
    if not path.is_file():
        raise FlowError(f"{where}: missing")
    items = list(tokens(path.read_text(encoding="utf-8")))
    modules = [items[i + 1][0] for i, (t, _) in enumerate(items[:-1]) if t == "module"]
    if modules != [design]:
        raise FlowError(f"{where}: holds module(s) {modules}, not the one flat module {design}")

    # walk the statements after the port list
    cells = Counter()
    i = skip_past(items, skip_past(items, 0, "module", where), ";", where)
    while i < len(items) and items[i][0] != "endmodule":
        token, line = items[i]
        if token in DECLARATIONS:
            i = skip_past(items, i, ";", where)
        elif is_name(token):
            i = instance_end(items, i, where)
            cells[token] += 1
        else:
            raise FlowError(f"{where}:{line}: cannot read the statement at {token!r}")
    if i == len(items):
        raise FlowError(f"{where}: no endmodule")
    return cells


# Benchmark

def check_wall(wall: float, steps_cs: int, logs: str) -> None:
    """Refuse a caller's wall time that cannot be of the run whose steps add up to STEPS_CS."""
    if not math.isfinite(wall) or wall < 0:
        raise FlowError(f"--wall {wall}: not a time in seconds")
    if round(wall * 100) + WALL_RESOLUTION_CS < steps_cs:
        raise FlowError(f"--wall {wall:g} s is shorter than the {steps_cs / 100:.2f} s that the step logs "
                        f"in {logs} add up to: the logs are not of the timed run")


def bench(work: Path, design: str, wall: float | None = None, library: tuple[str, ...] | None = None) -> dict:
    """The figures of one ORFS run, each with its unit and where it was read."""
    library = library_cells() if library is None else library
    log_dir = work / "logs" / PLATFORM / design / VARIANT
    netlist = work / "results" / PLATFORM / design / VARIANT / "6_final.v"

    # read the steps
    steps, threads = read_steps(log_dir, work)
    total_cs = sum(s.centiseconds for s in steps)
    peak = max(steps, key=lambda s: s.peak_kb)
    logs = relative(log_dir, work) + "/*.log"

    # read the metrics
    metrics = {}
    sources = {}
    for stem, keys in REPORT_KEYS.items():
        path = log_dir / f"{stem}.json"
        for key, value in read_metrics(path, keys, work).items():
            metrics[key] = value
            sources[key] = f"{relative(path, work)} {key}"

    # count the cells
    cells = count_cells(netlist, design, work)
    placed = {m: n for m, n in cells.items() if not m.startswith(FILL_PREFIX)}
    fill_listed = sum(n for m, n in cells.items() if m.startswith(FILL_PREFIX))
    ours = {m: cells.get(m, 0) for m in library}
    where = relative(netlist, work)
    if not sum(ours.values()):
        raise FlowError(f"{where}: no cell of the library ({', '.join(library)})")
    count_key = "finish__design__instance__count__stdcell"
    if sum(placed.values()) != metrics[count_key]:
        raise FlowError(f"{where}: {sum(placed.values())} cells, but {sources[count_key]} is "
                        f"{metrics[count_key]}: the netlist and the report are of different runs")

    if wall is not None:
        check_wall(wall, total_cs, logs)

    figures = {
        "wall": Figure(wall, "s", "--wall (the caller's clock round the ORFS make)" if wall is not None
                       else "not measured (no --wall)"),
        "steps_elapsed": Figure(total_cs / 100, "s", f"{logs}, Elapsed lines of {len(steps)} logs"),
        "peak_memory": Figure(peak.peak_kb / 1024, "MiB", f"{peak.source} ({peak.name}, the greatest "
                              f"of {len(steps)} steps)"),
        "threads": Figure(threads, "", f"{logs}, [INFO ORD-0030]"),
        "cells": Figure(sum(placed.values()), "", f"{where}, fill cells apart"),
        "library_cells": Figure(sum(ours.values()), "", f"{where}, {' and '.join(library)}"),
        "fill_cells": Figure(metrics["finish__design__instance__count__class:fill_cell"], "",
                             sources["finish__design__instance__count__class:fill_cell"]),
        "cell_area": Figure(metrics["finish__design__instance__area__stdcell"], "um2",
                            sources["finish__design__instance__area__stdcell"]),
        "utilisation": Figure(metrics["finish__design__instance__utilization"] * 100, "%",
                              sources["finish__design__instance__utilization"]),
        "wire_length": Figure(metrics["detailedroute__route__wirelength"], "um",
                              sources["detailedroute__route__wirelength"]),
        "die_area": Figure(metrics["finish__design__die__area"], "um2", sources["finish__design__die__area"]),
        "core_area": Figure(metrics["finish__design__core__area"], "um2", sources["finish__design__core__area"]),
    }
    return {
        "design": design,
        "work": str(work),
        "netlist": where,
        "figures": {name: vars(f) for name, f in figures.items()},
        "cells_by_master": dict(sorted(placed.items())),
        "library_cells_by_master": ours,
        "fill_cells_in_netlist": fill_listed,
        "steps": [{"step": s.name, "seconds": s.centiseconds / 100, "peak_memory_kb": s.peak_kb,
                   "source": s.source} for s in steps],
        "peak_step": peak.name,
    }


# Report

LABELS = {
    "wall": "wall time, whole flow",
    "steps_elapsed": "steps' elapsed, summed",
    "peak_memory": "peak memory",
    "threads": "threads",
    "cells": "cells placed",
    "library_cells": "cells of the library",
    "fill_cells": "fill cells",
    "cell_area": "cell area",
    "utilisation": "utilisation",
    "wire_length": "wire length",
    "die_area": "die area",
    "core_area": "core area",
}


def value_text(figure: dict) -> str:
    if figure["value"] is None:
        return "-"
    return f"{figure['value']:.6g} {figure['unit']}".strip()


def table(result: dict) -> str:
    rows = []
    for name, label in LABELS.items():
        rows.append((label, value_text(result["figures"][name]), result["figures"][name]["source"]))
        if name == "library_cells":
            rows += [(f"  {master}", str(count), result["netlist"])
                     for master, count in result["cells_by_master"].items()]
    widths = [max(len(r[k]) for r in rows + [("figure", "value", "read from")]) for k in range(2)]
    lines = [f"{result['design']} through ORFS, files under {result['work']}",
             f"{'figure':<{widths[0]}}  {'value':>{widths[1]}}  read from"]
    lines += [f"{a:<{widths[0]}}  {b:>{widths[1]}}  {c}" for a, b, c in rows]
    return "\n".join(lines)


def headline(result: dict) -> str:
    f = {name: value_text(fig) for name, fig in result["figures"].items()}
    wall = f"wall {f['wall']}" if result["figures"]["wall"]["value"] is not None else "wall not measured"
    return (f"bench-block: {result['design']}: {wall} (steps {f['steps_elapsed']}) on {f['threads']} threads, "
            f"peak memory {f['peak_memory']} ({result['peak_step']}), {f['cells']} cells "
            f"({f['library_cells']} of the library), utilisation {f['utilisation']}, "
            f"wire length {f['wire_length']}, die {f['die_area']}, core {f['core_area']}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m absent_clock.blockbench", description=__doc__)
    ap.add_argument("--work", required=True, help="the ORFS run's WORK_HOME")
    ap.add_argument("--design", default="async_top")
    ap.add_argument("--wall", type=float, help="the whole flow's wall time in seconds, timed by the caller")
    ap.add_argument("--out", help="where to write the figures (default WORK/bench.json)")
    args = ap.parse_args(argv)
    work = Path(args.work).resolve()
    out = Path(args.out) if args.out else work / "bench.json"
    try:
        result = bench(work, args.design, args.wall)
    except FlowError as error:
        print(f"bench-block: refused: {error}", file=sys.stderr)
        return 1
    print(table(result))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2) + "\n", encoding="utf-8")
    print(f"wrote {out}")
    print(headline(result), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
