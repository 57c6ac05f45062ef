"""Cell synthesis"""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from absent_clock import circuit as circuit_mod
from absent_clock import junction, magic, place, route, rules as rules_mod, stored, template as template_mod
from absent_clock.errors import FlowError

# A placement that the router refuses is excluded by its column order and the placer asked for the next,
# up to MAX_TRIES placements (a count).

MAX_TRIES = 20
USE = {"VDD": "power", "VSS": "ground"}
CLASS = {"input": "input", "output": "output", "inout": "inout"}


def directions(path: Path, cell: str, ports: list[str]) -> dict[str, tuple[str, str]]:
    given = circuit_mod.cell_table(path, cell)["ports"]
    out = {}
    for p in ports:
        if p not in given:
            raise FlowError(f"{path}: [{cell}] has no direction for port {p}")
        if given[p] not in CLASS:
            raise FlowError(f"{path}: [{cell}] port {p}: unknown direction {given[p]!r}")
        out[p] = (CLASS[given[p]], USE.get(p, "signal"))
    extra = set(given) - set(ports)
    if extra:
        raise FlowError(f"{path}: [{cell}] names ports the circuit lacks: {sorted(extra)}")
    return out


def synthesise(cell: str, root: Path, rules_path: Path, template_path: Path, cells: Path | None = None,
               placement: str = "load", tries: int = MAX_TRIES):
    """Place and route one cell of the folder CELLS (default ROOT/cells); returns (circuit, placement,
    layout, tries, seconds per step). PLACEMENT is "load" (the stored placement CELL.place where there is
    one), "fresh" (the placer) or "store" (the placer, then CELL.place written)."""
    if placement not in ("load", "fresh", "store"):
        raise FlowError(f"placement {placement!r}: one of load, fresh, store")
    t0 = time.perf_counter()
    cells = root / "cells" if cells is None else cells
    circ = circuit_mod.read(cells / f"{cell}.sp")
    if circ.name != cell:
        raise FlowError(f"{cells / cell}.sp: its .subckt is {circ.name}, not {cell}")
    table = rules_mod.load(rules_path)
    areas = rules_mod.areas(rules_path)
    tmpl = template_mod.load(template_path)
    limits = route.Frame.build(table, tmpl, areas).finger_limits
    t_read = time.perf_counter() - t0

    # a stored placement is routed as it is, or the build stops
    store = stored.path_of(cells, cell)
    if placement == "load" and store.is_file():
        a = time.perf_counter()
        pl = stored.read(store, circ, limits)
        b = time.perf_counter()
        try:
            lay = route.route(pl, circ, table, tmpl, areas)
        except route.RouteError as error:
            raise FlowError(f"{store}: the router refuses the stored placement: {error}") from None
        print(f"{cell}: placement stored in {store}: routed in {lay.routing['rounds']} rounds, "
              f"spread {lay.routing['spread_nm']} nm a junction", flush=True)
        return circ, pl, lay, 0, {"read": t_read, "place": b - a, "route": time.perf_counter() - b}

    nodes = junction.precharge_nodes(circ)
    params = junction.kit_junction() if nodes else None
    refused = []
    t_place = t_route = 0.0
    for attempt_no in range(1, tries + 1):
        a = time.perf_counter()
        pl = place.place(circ, table, exclude=[p.columns for p in refused], limits=limits)
        b = time.perf_counter()
        t_place += b - a
        attempt = (f"{cell}: placement {attempt_no} ({b - a:.1f} s): CP-SAT {pl.status}, objective {pl.objective}, "
                   f"bound {pl.bound}, channel density {pl.cost.get('tracks', '?')} tracks")
        if nodes:
            caps = {net: junction.capacitance(junction.placed_diffusion(pl, net, table), params) for net in nodes}
            attempt += f", precharge nodes as placed {junction.compare(caps)}"
        try:
            lay = route.route(pl, circ, table, tmpl, areas)
        except route.RouteError as error:
            t_route += time.perf_counter() - b
            print(f"{attempt}: refused: {error}", flush=True)
            refused.append(pl)
            continue
        t_route += time.perf_counter() - b
        print(f"{attempt}: routed in {lay.routing['rounds']} rounds, spread {lay.routing['spread_nm']} nm a "
              f"junction", flush=True)
        if placement == "store":
            stored.write(pl, store, f"python3 -m absent_clock.build {cell} --store")
            print(f"{cell}: wrote {store}", flush=True)
        return circ, pl, lay, attempt_no, {"read": t_read, "place": t_place, "route": t_route}
    raise FlowError(f"{cell}: none of {tries} placements routes")


def draw(cell: str, root: Path, circ, lay, build: Path | None = None, table: Path | None = None) -> dict:
    build = root / "build" if build is None else build
    table = root / "cells" / "cells.toml" if table is None else table
    folders = {k: build / k for k in ("magic", "mag", "gds", "lef")}
    for f in folders.values():
        f.mkdir(parents=True, exist_ok=True)
    raw_gds = folders["magic"] / f"{cell}.gds"
    raw_lef = folders["magic"] / f"{cell}.lef"
    out = {"mag": folders["mag"].resolve(), "gds": raw_gds.resolve(), "lef": raw_lef.resolve()}
    script = folders["magic"] / f"{cell}.tcl"
    script.write_text(magic.tcl(lay, out, directions(table, cell, list(circ.ports))))
    t = time.perf_counter()
    magic.run_magic(script.resolve(), folders["mag"].resolve(),
                    [folders["mag"].resolve() / f"{cell}.mag", out["gds"], out["lef"]])
    fr = lay.frame
    bands = [(-fr.psd_over, fr.psd_tie[0], lay.width + fr.psd_over, fr.psd_tie[1]),
             (-fr.psd_over, fr.psd_pmos[0], lay.width + fr.psd_over, fr.psd_pmos[1])]
    magic.add_psd_bands(raw_gds, folders["gds"] / f"{cell}.gds", cell, bands)
    # Magic's LEF holds a pin's own Metal2 in the pin and other nets' Metal2 in the OBS; the Via1 cuts are
    # added, each on the net of the router's Via1 tile that holds it
    gds = folders["gds"] / f"{cell}.gds"
    cuts = {}
    for c in magic.via1_cuts(gds, cell):
        nets = {q.net for q in lay.rects if q.layer == "via1" and q.x0 <= c[0] and c[2] <= q.x1 and q.y0 <= c[1]
                and c[3] <= q.y1}
        if len(nets) != 1:
            raise FlowError(f"{gds}: the Via1 cut at {c} nm lies in Via1 tiles of {len(nets)} nets")
        cuts.setdefault(nets.pop(), []).append(c)
    magic.add_cuts(raw_lef, folders["lef"] / f"{cell}.lef", cuts, set(circ.ports) - set(route.SUPPLIES))
    return {"magic": time.perf_counter() - t}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m absent_clock.build", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--root", default=".")
    ap.add_argument("--rules", default="tech/sg13g2_rules.json")
    ap.add_argument("--template", default="tech/template.toml")
    ap.add_argument("--report", help="write a JSON line per cell: sizes, solver status and seconds")
    ap.add_argument("--circuits", help="folder of the circuits and their cells.toml (default ROOT/cells)")
    ap.add_argument("--build", help="build folder (default ROOT/build)")
    how = ap.add_mutually_exclusive_group()
    how.add_argument("--fresh", action="store_true", help="place afresh, leaving a stored CELL.place unread")
    how.add_argument("--store", action="store_true", help="place afresh and write CELL.place beside the circuit")
    ap.add_argument("--tries", type=int, default=MAX_TRIES, help=f"placements to try at most (default {MAX_TRIES})")
    args = ap.parse_args(argv)
    placement = "store" if args.store else "fresh" if args.fresh else "load"
    if args.tries < 1:
        ap.error(f"--tries {args.tries}: at least one placement")
    root = Path(args.root)
    rows = []
    try:
        for cell in args.cells:
            cells = Path(args.circuits) if args.circuits else root / "cells"
            circ, pl, lay, tries, secs = synthesise(cell, root, root / args.rules, root / args.template, cells,
                                                    placement, args.tries)
            secs.update(draw(cell, root, circ, lay, Path(args.build) if args.build else None,
                             cells / "cells.toml"))
            row = {"cell": cell, "width_um": lay.width / 1000, "height_um": lay.height / 1000,
                   "area_um2": round(lay.width * lay.height / 1e6, 4), "placements_tried": tries,
                   "cp_sat_status": pl.status, "objective": pl.objective, "bound": pl.bound,
                   "euler_trails": pl.euler_trails, "diffusion_breaks": pl.breaks, "routing": lay.routing,
                   "seconds": {k: round(v, 3) for k, v in secs.items()}}
            nodes = junction.precharge_nodes(circ)
            if nodes:
                params = junction.kit_junction()
                caps = {net: junction.capacitance(junction.diffusion(lay, net), params) for net in nodes}
                row["precharge_fF"] = {net: round(c, 4) for net, c in caps.items()}
                print(f"{cell}: precharge nodes as drawn, zero-bias junction capacitance at tt: "
                      f"{junction.compare(caps)}")
            rows.append(row)
            how = (f"placement {pl.status.lower()}" if pl.status == stored.STATUS else
                   f"CP-SAT {pl.status} (objective {pl.objective}, bound {pl.bound}), {tries} placement(s)")
            print(f"{cell}: {row['width_um']:.2f} x {row['height_um']:.2f} um, {how}, "
                  f"place {secs['place']:.2f} s, route {secs['route']:.2f} s, magic {secs['magic']:.2f} s, "
                  f"total {sum(secs.values()):.2f} s")
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("".join(json.dumps(r, sort_keys=True) + "\n" for r in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
