"""Precharge node junction capacitance"""

from __future__ import annotations

import os
import re
from pathlib import Path

from absent_clock.errors import FlowError

# The zero-bias junction capacitance of a node's drawn diffusion, with the kit's PSP junction parameters at
# tt: bottom (cjorbot, per area), STI edge (cjorsti, per length) and gate edge (cjorgat, per length).

MODELS = {"n": "sg13g2_lv_nmos", "p": "sg13g2_lv_pmos"}
PARAMS = ("cjorbot", "cjorsti", "cjorgat")
DIFFUSION = {"n": ("ndiff", "ndc"), "p": ("pdiff", "pdc")}
GATE = {"n": "nmos", "p": "pmos"}


def models_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is unset: the kit's junction parameters are under it")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_junction(folder: Path | None = None) -> dict[str, dict[str, float]]:
    """Each row's cjorbot (F/m2), cjorsti and cjorgat (F/m) at tt, from the kit's model and corner files."""
    folder = models_dir() if folder is None else folder
    parm, corner = folder / "sg13g2_moslv_parm.lib", folder / "cornerMOSlv.lib"
    for path in (parm, corner):
        if not path.is_file():
            raise FlowError(f"{path}: missing (the kit's MOS junction parameters)")

    # the typical corner's multipliers
    tt = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", corner.read_text(), re.S | re.M | re.I)
    if tt is None:
        raise FlowError(f"{corner}: no .LIB mos_tt section")
    text = parm.read_text()
    out = {}
    for row, model in MODELS.items():
        out[row] = {}
        for name in PARAMS:
            scale = re.findall(rf"\.param\s+{model}_{name}\s*=\s*([0-9.eE+-]+)", tt.group(1))
            base = set(re.findall(rf"\b{name}\s*=\s*'([0-9.eE+-]+)\*{model}_{name}'", text))
            if len(scale) != 1:
                raise FlowError(f"{corner}: mos_tt sets {model}_{name} {len(scale)} times, not once")
            if len(base) != 1:
                raise FlowError(f"{parm}: {name} of {model} is given {len(base)} different ways, not one")
            out[row][name] = float(base.pop()) * float(scale[0])
    return out


def diffusion(lay, net: str) -> dict[str, tuple[int, int, int]]:
    """Each row's diffusion of NET in a routed layout: area (nm2), STI edge and gate edge (nm)."""
    import klayout.db as db

    out = {}
    for row, layers in DIFFUSION.items():
        region = db.Region()
        for q in lay.rects:
            if q.layer in layers and q.net == net:
                region.insert(db.Box(q.x0, q.y0, q.x1, q.y1))
        if region.is_empty():
            continue
        region.merge()
        gates = db.Region()
        for q in lay.rects:
            if q.layer == GATE[row]:
                gates.insert(db.Box(q.x0, q.y0, q.x1, q.y1))
        gate_edge = (region.edges() & gates.merged().edges()).length()
        out[row] = (region.area(), region.perimeter() - gate_edge, gate_edge)
    if not out:
        raise FlowError(f"{lay.cell}: net {net} has no diffusion")
    return out


def capacitance(geometry: dict[str, tuple[int, int, int]], params: dict[str, dict[str, float]]) -> float:
    """Zero-bias junction capacitance in fF of a node's diffusion."""
    total = 0.0
    for row, (area, sti, gate) in geometry.items():
        p = params[row]
        total += area * 1e-18 * p["cjorbot"] + sti * 1e-9 * p["cjorsti"] + gate * 1e-9 * p["cjorgat"]
    return total * 1e15


def precharge_nodes(circuit) -> list[str]:
    """The nets that precharge devices pull up, in the circuit's order."""
    nodes = []
    for device in circuit.devices:
        if device.role == "precharge":
            for net in (device.drain, device.source):
                if net not in ("VDD", "VSS") and net not in nodes:
                    nodes.append(net)
    return nodes


def compare(caps: dict[str, float]) -> str:
    """The nodes' capacitances in one line, a group for each rail pair (X_T with X_F), the larger of each
    group named with its excess over the smaller."""
    groups: dict[str, dict[str, float]] = {}
    for net, c in caps.items():
        stem = net[:-2] if net[-2:] in ("_T", "_F") else net
        groups.setdefault(stem, {})[net] = c
    parts = []
    for group in groups.values():
        listed = ", ".join(f"{net} {c:.3f} fF" for net, c in group.items())
        if len(group) < 2:
            parts.append(listed)
            continue
        most = max(group, key=lambda k: (group[k], k))
        least = min(group, key=lambda k: (group[k], k))
        if group[most] == group[least]:
            parts.append(f"{listed}: equal")
        else:
            parts.append(f"{listed}: {most} {100 * (group[most] / group[least] - 1):.1f}% over {least}")
    return "; ".join(parts)


def placed_diffusion(pl, net: str, rules: dict) -> dict[str, tuple[int, int, int]]:
    """Each row's diffusion of NET as the placement lays it, before routing: a rectangle a finger high at
    each junction or row end the net takes, as long as the junction kind gives (rules in um). A precharge
    node always takes a contact. The drawing adds the jogs beside narrower fingers, so `diffusion` of the
    routed layout is the closer figure."""
    g = {k: int(round(v * 1000)) for k, v in rules.items() if isinstance(v, (int, float))}
    contact = 2 * g["Cnt_f"] + g["Cnt_a"]
    end = g["Cnt_f"] + g["Cnt_a"] + g["Cnt_c"]
    out = {}
    for row in ("p", "n"):
        area = sti = gate = 0
        prev = None                         # (column index, right net, finger width) of the row's last finger
        for k, col in enumerate(pl.columns):
            unit = col.unit(row)
            if unit is None:
                continue
            left, right = col.left(row), col.right(row)
            shared = prev is not None and prev[0] == k - 1 and prev[1] == left
            if left == net:
                if shared:
                    length = contact
                    height = max(prev[2], unit.w)
                    area += length * height
                    sti += 2 * length + abs(prev[2] - unit.w)
                    gate += prev[2] + unit.w
                else:
                    area += end * unit.w
                    sti += 2 * end + unit.w
                    gate += unit.w
            if right == net:
                following = next((c for c in pl.columns[k + 1:k + 2] if c.unit(row) is not None), None)
                if following is None or following.left(row) != net:
                    area += end * unit.w
                    sti += 2 * end + unit.w
                    gate += unit.w
            prev = (k, right, unit.w)
        if area:
            out[row] = (area, sti, gate)
    if not out:
        raise FlowError(f"{pl.cell}: net {net} has no diffusion in the placement")
    return out

