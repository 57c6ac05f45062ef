"""Characterisation decks"""

from __future__ import annotations

import re
from pathlib import Path

from absent_clock import spice
from absent_clock.char.arcs import Arc, Cell, Race, forcing
from absent_clock.errors import FlowError

# Grids: input slew (20-80%, ns) by load (pF), the kit's index points over the range the blocks use
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
LOADS_PF = (0.001, 0.005, 0.012, 0.0234, 0.039)
SLEW_SPAN = 0.6             # 20-80% of a straight ramp
T_SIDE = 0.3e-9             # the side inputs move here
T_EDGE = 20e-12             # their edges
T0 = 1.0e-9                 # the measured input starts here
SETTLE = 2.5e-9             # after the measured input's ramp
TMAX = 1e-12                # largest time step
PIN_SLEW_NS = SLEWS_NS[1]   # input capacitance and input energy are read at this slew
PIN_LOAD_PF = LOADS_PF[1]
# Constraints are read at one point: both edges at 50 ps (20-80%) and the grid's lightest load
RACE_SLEW_NS = 0.05
RACE_LOAD_PF = LOADS_PF[0]


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The port order of CELL in an extracted netlist; FlowError when the file or the line is missing."""
    if not netlist.is_file():
        raise FlowError(f"{netlist}: the extracted netlist is missing (run `signoff extract`)")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist.read_text(), re.I | re.M)
    if not m:
        raise FlowError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def header(title: str, netlist: Path, process: str, temp: float, vdd: float) -> list[str]:
    return [f"* {title}", spice.models(process).rstrip(), f".include {netlist.resolve()}",
            f".temp {temp:g}", f".param vdd={vdd:g}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]


def nodes(cell: Cell) -> dict[str, str]:
    """The deck's node for each port: n_PIN for an input, n_out for the output, vdd and vss."""
    node = {p: f"n_{p.lower()}" for p in cell.inputs}
    node[cell.output] = "n_out"
    node.update(VDD="vdd", VSS="vss")
    return node


def instance(cell: Cell, ports: list[str], node: dict[str, str]) -> str:
    missing = [p for p in ports if p not in node]
    if missing:
        raise FlowError(f"{cell.name}: the extracted subcircuit has port {missing[0]}, which the cell's table lacks")
    return f"xdut {' '.join(node[p] for p in ports)} {cell.name}"


def sources(cell: Cell, arc: Arc, vdd: float) -> list[str]:
    """PWL sources: the inputs at the forcing vector, the side inputs moved at T_SIDE, the measured input
    ramped from T0 over {tr}/SLEW_SPAN."""
    lines = []
    side = dict(arc.side)
    for k, pin in enumerate(cell.inputs):
        first = arc.start[k] * vdd
        if pin == arc.pin:
            level = arc.level * vdd
            end = vdd - level
            lines.append(f"v{pin.lower()} n_{pin.lower()} 0 pwl(0 {first:g} {T_SIDE:.4e} {first:g} "
                         f"{T_SIDE + T_EDGE:.4e} {level:g} {T0:.4e} {level:g} "
                         f"{{{T0:.4e}+tr/{SLEW_SPAN}}} {end:g})")
        else:
            last = side[pin] * vdd
            lines.append(f"v{pin.lower()} n_{pin.lower()} 0 pwl(0 {first:g} {T_SIDE:.4e} {first:g} "
                         f"{T_SIDE + T_EDGE:.4e} {last:g})")
    return lines


def tstop(slew_ns: float) -> float:
    return T0 + slew_ns * 1e-9 / SLEW_SPAN + SETTLE


def arc_deck(cell: Cell, arc: Arc, netlist: Path, process: str, temp: float, vdd: float,
             slews: tuple[float, ...] = SLEWS_NS, loads: tuple[float, ...] = LOADS_PF) -> str:
    """One ngspice process for one arc: every grid point by alterparam, reset and a transient. Figures:
    d_I_J delay, s_I_J output slew, e_I_J supply charge after T0, q_I_J charge from the input's source."""
    ports = subckt_ports(netlist, cell.name)
    node = nodes(cell)
    lines = header(f"char: {cell.name} {arc.pin}->{cell.output} {arc.edge} when {arc.when or '1'}", netlist,
                   process, temp, vdd)
    lines += [f".param tr={slews[0]}n cl={loads[0]}p"]
    lines += sources(cell, arc, vdd)
    lines += [instance(cell, ports, node), "cload n_out 0 {cl}", ".control", "set noaskquit"]
    out_dir = "rise" if arc.edge == "rise" else "fall"
    in_dir = arc.in_edge
    lo, hi = (0.2, 0.8) if arc.edge == "rise" else (0.8, 0.2)
    pin_node = node[arc.pin]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            stop = tstop(slew)
            ramp_end = T0 + slew * 1e-9 / SLEW_SPAN + 50e-12
            lines += [f"alterparam tr={slew}n", f"alterparam cl={load}p", "reset",
                      f"tran 1p {stop:.4e} 0 {TMAX:.1e}",
                      f"meas tran d_{i}_{j} trig v({pin_node}) val={vdd / 2:g} {in_dir}=1 td={T0:.4e} "
                      f"targ v(n_out) val={vdd / 2:g} {out_dir}=1 td={T0:.4e}",
                      f"meas tran s_{i}_{j} trig v(n_out) val={lo * vdd:g} {out_dir}=1 td={T0:.4e} "
                      f"targ v(n_out) val={hi * vdd:g} {out_dir}=1 td={T0:.4e}",
                      f"meas tran e_{i}_{j} integ i(vvdd) from={T0:.4e} to={stop:.4e}",
                      f"meas tran q_{i}_{j} integ i(v{arc.pin.lower()}) from={T0:.4e} to={ramp_end:.4e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_energy_deck(cell: Cell, pin: str, vec: tuple[int, ...], q: int, netlist: Path, process: str,
                      temp: float, vdd: float) -> str:
    """PIN toggles up then down from the held state (VEC, Q) with the output held: the input's own
    energy. Figures: er (supply charge over its rise), ef (over its fall), qr and qf (the source's charge)."""
    ports = subckt_ports(netlist, cell.name)
    node = nodes(cell)
    k = cell.inputs.index(pin)
    if vec[k] != 0:
        raise FlowError(f"{cell.name}: the input energy of {pin} starts from it low")
    ramp = PIN_SLEW_NS * 1e-9 / SLEW_SPAN
    t_up, t_down, stop = T0, T0 + 2e-9, T0 + 4e-9
    lines = header(f"char: {cell.name} {pin} energy with {cell.output} held at {q}", netlist, process, temp, vdd)
    force = forcing(cell, q)
    for i, p in enumerate(cell.inputs):
        a, b = force[i] * vdd, vec[i] * vdd
        if p == pin:
            lines.append(f"v{p.lower()} n_{p.lower()} 0 pwl(0 {a:g} {T_SIDE:.4e} {a:g} {T_SIDE + T_EDGE:.4e} {b:g} "
                         f"{t_up:.4e} {b:g} {t_up + ramp:.4e} {vdd:g} {t_down:.4e} {vdd:g} "
                         f"{t_down + ramp:.4e} 0)")
        else:
            lines.append(f"v{p.lower()} n_{p.lower()} 0 pwl(0 {a:g} {T_SIDE:.4e} {a:g} {T_SIDE + T_EDGE:.4e} {b:g})")
    lines += [instance(cell, ports, node), f"cload n_out 0 {PIN_LOAD_PF}p",
              f".tran 1p {stop:.4e} 0 {TMAX:.1e}",
              f".meas tran er integ i(vvdd) from={t_up:.4e} to={t_down:.4e}",
              f".meas tran ef integ i(vvdd) from={t_down:.4e} to={stop:.4e}",
              f".meas tran qr integ i(v{pin.lower()}) from={t_up:.4e} to={t_up + ramp + 50e-12:.4e}",
              f".meas tran qf integ i(v{pin.lower()}) from={t_down:.4e} to={t_down + ramp + 50e-12:.4e}",
              f".meas tran out_min min v(n_out) from={t_up:.4e} to={stop:.4e}",
              f".meas tran out_max max v(n_out) from={t_up:.4e} to={stop:.4e}",
              ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell: Cell, vec: tuple[int, ...], q: int, netlist: Path, process: str, temp: float,
                 vdd: float) -> str:
    """The held state (VEC, Q) by an operating point, the output held at Q's rail by a source. A .nodeset on
    the output alone can let a loop of several cells settle in its unstable middle; the source breaks the
    loop, and its power is counted, since it carries what the cell's own driver would. Figures: p_leak (W,
    every source's power), i_hold (A, the holding source's current)."""
    ports = subckt_ports(netlist, cell.name)
    node = nodes(cell)
    lines = header(f"char: {cell.name} leakage, inputs {''.join(map(str, vec))}, {cell.output}={q}", netlist,
                   process, temp, vdd)
    lines += [f"v{p.lower()} n_{p.lower()} 0 {vec[i] * vdd:g}" for i, p in enumerate(cell.inputs)]
    # the power of every source: the supply, each input (a gate leaks into an input held high) and the holder
    power = " + ".join([f"-{vdd:g}*i(vvdd)"] + [f"-{vec[i] * vdd:g}*i(v{p.lower()})" for i, p in enumerate(cell.inputs)]
                       + [f"-{q * vdd:g}*i(vhold)"])
    lines += [instance(cell, ports, node), f"vhold n_out 0 {q * vdd:g}", ".op",
              ".control", "run", f"let p_leak = {power}", "let i_hold = i(vhold)", "print p_leak i_hold",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def race_deck(cell: Cell, race: Race, kind: str, gap: float | None, netlist: Path, process: str, temp: float,
              vdd: float) -> str:
    """One race: the reset held from the start, then its release and the data edge, their 50% points GAP
    apart (s). KIND "recovery" releases first, "removal" moves the data input first; GAP None releases
    alone. Figures: t_away, the time from the release's 50% point until the output crosses vdd/2 towards
    the released level (the rest of the run where it never does); q_max and q_min, the output over the
    run after the first edge; q_end, the output 10 ps before the end."""
    if kind not in ("recovery", "removal"):
        raise FlowError(f"race kind {kind!r}: one of recovery, removal")
    ports = subckt_ports(netlist, cell.name)
    node = nodes(cell)
    ramp = RACE_SLEW_NS * 1e-9 / SLEW_SPAN
    shift = 0.0 if gap is None else gap
    t_release, t_data = (T0, T0 + shift) if kind == "recovery" else (T0 + shift, T0)
    if min(t_release, t_data) < T_SIDE + ramp:
        raise FlowError(f"{cell.name} {kind} of {race.pin} against {race.related}: gap {shift * 1e12:.0f} ps "
                        f"starts an edge before the reset has settled")
    stop = max(t_release, t_data) + SETTLE
    first = t_release if gap is None else min(t_release, t_data)
    lines = header(f"char: {cell.name} {kind} of {race.pin} against {race.related} {race.related_edge} "
                   f"when {race.when or '1'}, gap {'none' if gap is None else f'{shift * 1e12:.2f} ps'}",
                   netlist, process, temp, vdd)

    # Inputs: the reset state from the start, then at most one edge each
    for k, pin in enumerate(cell.inputs):
        level = race.start[k] * vdd
        moves = (pin == race.pin) or (pin == race.related and gap is not None)
        if not moves:
            lines.append(f"v{pin.lower()} n_{pin.lower()} 0 {level:g}")
            continue
        at = t_release if pin == race.pin else t_data
        lines.append(f"v{pin.lower()} n_{pin.lower()} 0 pwl(0 {level:g} {at - ramp / 2:.6e} {level:g} "
                     f"{at + ramp / 2:.6e} {vdd - level:g})")

    # Output: the time spent short of the released level, and its extremes
    away = "<" if race.released == 1 else ">"
    lines += [instance(cell, ports, node), f"cload n_out 0 {RACE_LOAD_PF}p",
              f"bshort n_short 0 v = v(n_out) {away} {vdd / 2:g} ? 1 : 0",
              f".tran 1p {stop:.4e} 0 {TMAX:.1e}",
              f".meas tran t_away integ v(n_short) from={t_release:.6e} to={stop:.6e}",
              f".meas tran q_max max v(n_out) from={first - ramp / 2:.6e} to={stop:.6e}",
              f".meas tran q_min min v(n_out) from={first - ramp / 2:.6e} to={stop:.6e}",
              f".meas tran q_end find v(n_out) at={stop - 10e-12:.6e}",
              ".end"]
    return "\n".join(lines) + "\n"
