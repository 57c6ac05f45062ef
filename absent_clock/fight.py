"""Keeper fight of the C-elements, pre-layout"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from absent_clock import circuit as circuit_mod
from absent_clock import spice
from absent_clock.errors import FlowError

USAGE = """\
    python3 -m absent_clock.fight [--cell async_c2_1] [--circuit FILE] [--load 1] [--jobs N]
                                  [--corners tt:25,sf:25,fs:25,sf:125,fs:125] [--out build/fight]

runs the signoff bench deck benches/fight_c2.sp on the schematic: the deck with the kit's MOS models of the
corner, `.temp`, `.param vdd=1.2` and `.include cells/CELL.sp` (or FILE) added, as signoff adds them after
extraction; --cell puts CELL in the bench's Xdut line, --load N sets the m of its load inverter.
Beside it, at each corner, two more runs:
- the same bench on a copy of the circuit with the keeper cut (role=keeper devices left out), written into
  the run folder, so that the keeper's cost in delay shows; the product has no such switch;
- a DC deck of the cell's own stack and keeper devices (sizes read from the circuit): each half of the stack
  at full gate drive and each keeper device at full gate drive, all into X held at vdd/2. The ratio of
  keeper to stack current is how far the keeper is from winning once an input has arrived.
One ngspice process a worker, each in its own folder under OUT/CELL-loadN/CORNER-TC (emptied first).
Prints Markdown tables.
Exit status: 0 when every fight figure is within FIGHT_MAX and the keeper holds X (HOLD_MIN), 1 when one
is not, 2 when a run fails (absent_clock.errors.FlowError, which names the deck and the line).

    python3 -m absent_clock.fight --signoff --cell CELL

is the command of signoff's [[bench]] rows fight_c2_1 and fight_c2_2: the same bench deck with CELL in its
Xdut line, on the header ($SIGNOFF_HEADER: models, mismatch sample, temperature, vdd) and the extracted
netlist ($SIGNOFF_NETLIST) that signoff writes, run in $SIGNOFF_DIR/fight; prints the deck's figures.
Exit status 2 when a variable, a file or a figure is missing or the run fails; signoff judges the figures.
"""

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "fight_c2.sp"
CELLS = ROOT / "cells"
BENCH_CELL = "async_c2_1"
VDD = 1.2
CORNERS = (("tt", 25), ("sf", 25), ("fs", 25), ("sf", 125), ("fs", 125))

#: The last input may travel at most this share of its swing before the stack flips X against the keeper.
#: The pre-layout runs (doc/circuits.md, section 1) give at most 0.646 (async_c2_1) and 0.565 (async_c2_2),
#: both at fs 25 C, X rising against the keeper's NMOS; the rest keeps the flip out of the last 30% of the
#: swing, where an input edge's tail is.
FIGHT_MAX = 0.7
#: Before each fight the keeper alone must hold X within 10% of its rail (share of vdd from the other rail).
HOLD_MIN = 0.9
FIGHTS = {"xf": ("fight_xf_a", "fight_xf_b"), "xr": ("fight_xr_a", "fight_xr_b")}
DELAYS = {"qr": ("tpd_qr_a", "tpd_qr_b"), "qf": ("tpd_qf_a", "tpd_qf_b"),
          "xf": ("tpd_xf_a", "tpd_xf_b"), "xr": ("tpd_xr_a", "tpd_xr_b")}
HOLD = "hold_x_frac"
#: The greatest of the four fight figures, printed by the deck for signoff's spec rows.
WORST = "fight_worst"
CURRENTS = ("i_stack_n", "i_stack_p", "i_one_n", "i_one_p", "i_keeper_n", "i_keeper_p",
            "keeper_over_stack_xf", "keeper_over_stack_xr")
SUPPLIES = ("VDD", "VSS")


def worst(figures: dict[str, float], names: tuple[str, ...]) -> float:
    """The greatest of the named figures; FlowError naming any that is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"fight bench printed no {', '.join(missing)}")
    return max(figures[name] for name in names)


def problems(figures: dict[str, float]) -> list[str]:
    """Every fight figure past FIGHT_MAX and a hold under HOLD_MIN, in words; empty when all hold."""
    found = []
    for names in FIGHTS.values():
        for name in names:
            value = worst(figures, (name,))
            if value > FIGHT_MAX:
                found.append(f"{name} = {value:.3f} > {FIGHT_MAX}")
    hold = worst(figures, (HOLD,))
    if hold < HOLD_MIN:
        found.append(f"{HOLD} = {hold:.3f} < {HOLD_MIN}")
    return found


def dut_lines(cell: str, cells_toml: Path = CELLS / "cells.toml") -> list[str]:
    """The bench's Xdut line for CELL by its ports in cells.toml: A and B on the bench's inputs, an inverted
    input B_N on the inverse of B (so that its share of the swing is B's), RESET_B held at VDD."""
    ports = list(circuit_mod.cell_table(cells_toml, cell)["ports"])
    nodes = {"A": "A", "B": "B", "B_N": "BN", "RESET_B": "VDD", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise FlowError(f"{cell}: the fight bench has no node for port {unknown[0]}")
    if not {"A", "Q", "VDD", "VSS"} <= set(ports) or len({"B", "B_N"} & set(ports)) != 1:
        raise FlowError(f"{cell}: the fight bench takes A, one of B and B_N, Q, VDD and VSS; the cell has {ports}")
    lines = [f"Xdut {' '.join(nodes[port] for port in ports)} {cell}"]
    if "B_N" in ports:
        lines.append("BBN BN 0 V={vdd}-v(B)")
    return lines


def bench_lines(bench_text: str, cell: str | None = None, load: int = 1) -> list[str]:
    """The bench's lines with CELL in its Xdut line and LOAD as the m of its load inverter."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise FlowError(f"{BENCH}: the first line must be the deck's title")
    duts = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == "xdut"]
    if len(duts) != 1:
        raise FlowError(f"{BENCH}: needs one Xdut line, has {len(duts)}")
    words = lines[duts[0]].split()
    if words[-1] != BENCH_CELL:
        raise FlowError(f"{BENCH}:{duts[0] + 1}: Xdut instantiates {words[-1]}, not {BENCH_CELL}")
    if cell is not None:
        lines[duts[0]:duts[0] + 1] = dut_lines(cell)
    if load != 1:
        if load < 1:
            raise FlowError(f"load {load}: the bench's load is a count of inv_1-sized inverters, at least 1")
        hits = 0
        for i, line in enumerate(lines):
            if re.match(r"XL[PN]\s", line) and re.search(r"\sm=1\b", line):
                lines[i] = re.sub(r"\sm=1\b", f" m={load}", line)
                hits += 1
        if hits != 2:
            raise FlowError(f"{BENCH}: --load needs the two load devices XLP, XLN with m=1, found {hits}")
    return lines


def bench_deck(bench_text: str, circuit: Path, corner: str, temp: float, vdd: float = VDD,
               cell: str | None = None, load: int = 1) -> str:
    """The bench with what signoff adds after extraction, here from the schematic CIRCUIT."""
    lines = bench_lines(bench_text, cell, load)
    circuit = Path(circuit).resolve()
    if not circuit.is_file():
        raise FlowError(f"circuit file {circuit} does not exist")
    header = [
        f"* pre-layout run by absent_clock.fight: corner {corner}, {temp:g} C, vdd {vdd:g} V, {circuit.name}",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        spice.models(corner).rstrip("\n"),
        f".include {circuit}",
    ]
    return "\n".join([lines[0]] + header + lines[1:]) + "\n"


def signoff_deck(bench_text: str, header: Path, netlist: Path, cell: str) -> str:
    """The bench with CELL in its Xdut line on signoff's HEADER and extracted NETLIST."""
    lines = bench_lines(bench_text, cell)
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise FlowError(f"signoff's {what} {path} does not exist")
    added = [
        f"* run by absent_clock.fight --signoff: signoff's header and {cell}'s extracted netlist",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
    ]
    return "\n".join([lines[0]] + added + lines[1:]) + "\n"


def signoff_run(cell: str, environ: dict[str, str]) -> dict[str, float]:
    """The bench's figures for CELL in the run that signoff set up in ENVIRON (SIGNOFF_HEADER, _NETLIST, _DIR)."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise FlowError(f"--signoff runs as signoff's [[bench]] command; {', '.join(missing)} is not set")
    if not BENCH.is_file():
        raise FlowError(f"bench deck {BENCH} does not exist")
    deck = signoff_deck(BENCH.read_text(), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]), cell)
    figures = spice.run(deck, Path(environ["SIGNOFF_DIR"]) / "fight")
    for names in list(FIGHTS.values()) + list(DELAYS.values()) + [(HOLD,), (WORST,)]:
        worst(figures, names)
    return figures


def cut_keeper(circuit_text: str, source: str = "circuit") -> str:
    """CIRCUIT_TEXT without its role=keeper devices (and their + continuation lines)."""
    lines = circuit_text.splitlines()
    out: list[str] = []
    cut = 0
    i = 0
    while i < len(lines):
        group = [lines[i]]
        while i + len(group) < len(lines) and lines[i + len(group)].startswith("+"):
            group.append(lines[i + len(group)])
        text = " ".join(group)
        if not text.lstrip().startswith("*") and re.search(r"\$.*\brole\s*=\s*keeper\b", text):
            cut += 1
        else:
            out.extend(group)
        i += len(group)
    if cut == 0:
        raise FlowError(f"{source}: no role=keeper device to cut")
    return "\n".join(out) + "\n"


def inner_net(cell: circuit_mod.Circuit) -> str:
    """The net the keeper drives: the one non-supply terminal its devices share."""
    nets = {net for device in cell.devices if device.role == "keeper"
            for net in (device.drain, device.source) if net not in SUPPLIES}
    if len(nets) != 1:
        raise FlowError(f"{cell.path}: the keeper devices must drive one inner net, drive {sorted(nets) or 'none'}")
    return nets.pop()


def _rail(device: circuit_mod.Device) -> str | None:
    """The supply the device's drain or source sits on, if exactly one does."""
    ends = {device.drain, device.source} & set(SUPPLIES)
    return ends.pop() if len(ends) == 1 else None


def _instance(name: str, drain: str, gate: str, source: str, bulk: str, device: circuit_mod.Device) -> str:
    return (f"{name} {drain} {gate} {source} {bulk} {device.model} w={device.w * 1e6:.4g}u "
            f"l={device.l * 1e6:.4g}u ng={device.ng} m={device.m}")


def device_deck(circuit: Path, corner: str, temp: float, vdd: float = VDD) -> str:
    """A DC deck of CIRCUIT's stack and keeper devices into its inner net held at vdd/2."""
    cell = circuit_mod.read(circuit)
    x = inner_net(cell)
    groups = {("stack", "n"): "hsn", ("stack", "p"): "hsp", ("keeper", "n"): "hkn", ("keeper", "p"): "hkp"}
    body = []
    for (role, kind), node in groups.items():
        # A reset device in series with the stack (its foot) conducts while the reset is released
        devices = [d for d in cell.devices if circuit_mod.MODELS[d.model] == kind and (d.role == role or (
            role == "stack" and d.role == "reset" and x not in (d.drain, d.source)))]
        if not devices:
            raise FlowError(f"{circuit}: no {kind}mos device with role={role}")
        rail, gate = ("0", "vdd") if kind == "n" else ("vdd", "0")

        def net(name: str) -> str:
            if name == x:
                return node
            if name in SUPPLIES:
                return "0" if name == "VSS" else "vdd"
            return f"{node}_{name}"

        body += [_instance(f"X{node}_{d.name}", net(d.drain), gate, net(d.source), rail, d) for d in devices]
        if role == "stack":
            # One device of the stack alone, the one on the rail, from vdd/2 to its rail.
            one = "hon" if kind == "n" else "hop"
            on_rail = [d for d in devices if _rail(d) is not None]
            if not on_rail:
                raise FlowError(f"{circuit}: no {kind}mos stack device on a supply")
            body.append(_instance(f"X{one}_{on_rail[0].name}", one, gate, rail, rail, on_rail[0]))
    title = f"fight_c2 devices: {cell.name} stack and keeper currents into {x} at vdd/2"
    lines = [
        title,
        f"* run by absent_clock.fight: corner {corner}, {temp:g} C, vdd {vdd:g} V, devices of {Path(circuit).name}",
        f".param vdd={vdd:g}",
        f".temp {temp:g}",
        spice.models(corner).rstrip("\n"),
        "VDD vdd 0 {vdd}",
    ]
    lines += [f"V{node} {node} 0 {{vdd/2}}" for node in list(groups.values()) + ["hon", "hop"]]
    lines += body
    lines += [
        ".control",
        "op",
        "let i_stack_n = abs(i(vhsn))",
        "let i_stack_p = abs(i(vhsp))",
        "let i_one_n = abs(i(vhon))",
        "let i_one_p = abs(i(vhop))",
        "let i_keeper_n = abs(i(vhkn))",
        "let i_keeper_p = abs(i(vhkp))",
        "let keeper_over_stack_xf = i_keeper_p / i_stack_n",
        "let keeper_over_stack_xr = i_keeper_n / i_stack_p",
        "print " + " ".join(CURRENTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(circuit: Path, corner: str, temp: float, folder: Path, cell: str | None = None,
            load: int = 1, vdd: float = VDD) -> dict[str, float]:
    """The bench's figures for CIRCUIT at one corner, run in the new folder FOLDER."""
    if not BENCH.is_file():
        raise FlowError(f"bench deck {BENCH} does not exist")
    deck = bench_deck(BENCH.read_text(), circuit, corner, temp, vdd, cell, load)
    figures = spice.run(deck, folder)
    for names in list(FIGHTS.values()) + list(DELAYS.values()):
        worst(figures, names)
    worst(figures, (HOLD,))
    return figures


def currents(circuit: Path, corner: str, temp: float, folder: Path, vdd: float = VDD) -> dict[str, float]:
    """The device deck's currents and ratios for CIRCUIT at one corner."""
    figures = spice.run(device_deck(circuit, corner, temp, vdd), folder)
    worst(figures, CURRENTS)
    return figures


def corner_runs(circuit: Path, corner: str, temp: float, folder: Path, cell: str, load: int) -> dict:
    """Every run of one corner: the cell, the keeper-cut copy, the devices."""
    folder.mkdir(parents=True)
    cut = folder / "nokeeper" / circuit.name
    cut.parent.mkdir()
    cut.write_text(cut_keeper(circuit.read_text(), str(circuit)))
    return {
        "cell": (measure, (circuit, corner, temp, folder / "cell", cell, load)),
        "cut": (measure, (cut, corner, temp, folder / "nokeeper" / "run", cell, load)),
        "dev": (currents, (circuit, corner, temp, folder / "devices")),
    }


def table(results: list[tuple[str, float, dict]], command: str) -> str:
    """The Markdown tables of every corner's figures."""
    ps, ua = 1e12, 1e6
    rows = [
        f"`{command}`",
        "",
        "| corner | T (C) | fight xf A / B | fight xr A / B | worst | hold | tpd Q rise / fall (ps) "
        "| keeper cut (ps) | keeper cost (ps) | tpd X fall / rise (ps) | keeper cut (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, temp, runs in results:
        c, n = runs["cell"], runs["cut"]
        fight = max(worst(c, names) for names in FIGHTS.values())
        qr, qf, xf, xr = (worst(c, DELAYS[k]) for k in ("qr", "qf", "xf", "xr"))
        nqr, nqf, nxf, nxr = (worst(n, DELAYS[k]) for k in ("qr", "qf", "xf", "xr"))
        rows.append(
            f"| {corner} | {temp:g} | {c['fight_xf_a']:.3f} / {c['fight_xf_b']:.3f} "
            f"| {c['fight_xr_a']:.3f} / {c['fight_xr_b']:.3f} | {fight:.3f} | {c[HOLD]:.3f} "
            f"| {qr * ps:.1f} / {qf * ps:.1f} | {nqr * ps:.1f} / {nqf * ps:.1f} "
            f"| {(qr - nqr) * ps:+.1f} / {(qf - nqf) * ps:+.1f} "
            f"| {xf * ps:.1f} / {xr * ps:.1f} | {nxf * ps:.1f} / {nxr * ps:.1f} |")
    rows += [
        "",
        f"fight: share of the last input's swing at which X crosses vdd/2 against the keeper (bound {FIGHT_MAX}); "
        f"hold: X's distance from the rail it leaves, as a share of vdd, before each fight (bound {HOLD_MIN}); "
        "tpd: last input 50% to Q 50% (to X 50%), worst of A last and B last; keeper cut: the same circuit "
        "without its keeper.",
        "",
        "| corner | T (C) | one stack device N / P (uA) | stack N / P (uA) | keeper N / P (uA) "
        "| keeper over stack, X falling / rising |",
        "|---|---|---|---|---|---|",
    ]
    for corner, temp, runs in results:
        d = runs["dev"]
        rows.append(
            f"| {corner} | {temp:g} | {d['i_one_n'] * ua:.1f} / {d['i_one_p'] * ua:.1f} "
            f"| {d['i_stack_n'] * ua:.1f} / {d['i_stack_p'] * ua:.1f} "
            f"| {d['i_keeper_n'] * ua:.2f} / {d['i_keeper_p'] * ua:.2f} "
            f"| {d['keeper_over_stack_xf']:.3f} / {d['keeper_over_stack_xr']:.3f} |")
    rows += [
        "",
        "Currents into X held at vdd/2, gates at the rails: one stack device alone (the one on the rail), each "
        "half of the stack, each keeper device. X falling: NMOS stack against the keeper's PMOS; X rising: "
        "PMOS stack against the keeper's NMOS.",
    ]
    return "\n".join(rows)


def parse_corners(text: str) -> list[tuple[str, float]]:
    """'tt:25,fs:125' -> [('tt', 25.0), ('fs', 125.0)]."""
    out = []
    for item in text.split(","):
        corner, _, temp = item.strip().partition(":")
        try:
            out.append((corner, float(temp)))
        except ValueError:
            raise FlowError(f"--corners item {item!r} is not CORNER:TEMP") from None
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.fight", description=__doc__,
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cell", default=BENCH_CELL)
    parser.add_argument("--corners", default=",".join(f"{c}:{t}" for c, t in CORNERS))
    parser.add_argument("--circuit", help="circuit file to run (default cells/CELL.sp), e.g. a variant in build/")
    parser.add_argument("--load", type=int, default=1, help="inv_1-sized inverters on Q (the bench has 1)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(ROOT / "build" / "fight"))
    parser.add_argument("--signoff", action="store_true",
                        help="run as signoff's [[bench]] command on its header and extracted netlist")
    args = parser.parse_args(argv)
    if args.signoff:
        try:
            figures = signoff_run(args.cell, dict(os.environ))
        except FlowError as error:
            print(f"fight: error: {error}", file=sys.stderr)
            return 2
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    command = "python3 -m absent_clock.fight" + "".join(
        f" {a}" for a in (argv if argv is not None else sys.argv[1:]))
    try:
        corners = parse_corners(args.corners)
        circuit = Path(args.circuit).resolve() if args.circuit else CELLS / f"{args.cell}.sp"
        if not circuit.is_file():
            raise FlowError(f"circuit file {circuit} does not exist")
        top = Path(args.out) / f"{args.cell}-load{args.load}"
        if top.exists():
            shutil.rmtree(top)
        plans = [(corner, temp, corner_runs(circuit, corner, temp, top / f"{corner}-{temp:g}C",
                                            args.cell, args.load)) for corner, temp in corners]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [(corner, temp, {key: pool.submit(fn, *fargs) for key, (fn, fargs) in plan.items()})
                       for corner, temp, plan in plans]
            results = [(corner, temp, {key: f.result() for key, f in runs.items()})
                       for corner, temp, runs in futures]
        print(table(results, command))
        misses = [f"{corner} {temp:g} C: {p}" for corner, temp, runs in results for p in problems(runs["cell"])]
    except FlowError as error:
        print(f"fight: error: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"fight: out of bound: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
