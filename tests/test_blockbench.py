"""Routed block benchmark"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from absent_clock import blockbench
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "blockbench"
LOGS = Path("logs/ihp-sg13g2/async_top/base")
RESULTS = Path("results/ihp-sg13g2/async_top/base")
RUN = REPO / "build" / "blocks" / "async_top"

# The fixture by hand: its two Elapsed lines read 1:02.86 and 0:01.10, and 5_2_route's peak is the greater.
STEPS_S = 62.86 + 1.10
PEAK_MIB = 603612 / 1024
CELLS = {"sg13g2_buf_1": 2, "sg13g2_nor2_1": 1, "async_c2_1": 1, "async_c2_2": 1}
ROW_HEIGHT = 3.78
WIDTHS = {"sg13g2_buf_1": 1.92, "sg13g2_nor2_1": 1.92, "async_c2_1": 3.84, "async_c2_2": 5.28}

# The router's tally and the DEF's centrelines are the same segments, but the tally is a whole micron and
# may leave out the pin-access stubs: 3% holds both, and a factor of 2 is far outside it.
WIRE_TOLERANCE = 0.03


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "work")
    return tmp_path / "work"


def edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert old in text, f"{path} has no {old!r}"
    path.write_text(text.replace(old, new), encoding="utf-8")


def edit_metrics(path, key, value):
    doc = json.loads(path.read_text(encoding="utf-8"))
    if value is None:
        del doc[key]
    else:
        doc[key] = value
    path.write_text(json.dumps(doc), encoding="utf-8")


def refused(work, *parts, **options):
    with pytest.raises(FlowError) as error:
        blockbench.bench(work, "async_top", **options)
    message = str(error.value)
    for part in parts:
        assert part in message, message
    return message


def elapsed_line(time="0:01.10", peak="151156"):
    return f"Elapsed time: {time}[h:]min:sec. CPU time: user 1.04 sys 0.06 (100%). Peak memory: {peak}KB."


# Figures of the fixture

def test_fixture_figures_equal_hand_values(work):
    result = blockbench.bench(work, "async_top", wall=70)
    f = {name: fig["value"] for name, fig in result["figures"].items()}
    area = sum(n * WIDTHS[m] * ROW_HEIGHT for m, n in CELLS.items())
    assert f["wall"] == 70
    assert f["steps_elapsed"] == pytest.approx(STEPS_S, abs=1e-9)
    assert f["peak_memory"] == pytest.approx(PEAK_MIB)
    assert result["peak_step"] == "5_2_route"
    assert f["threads"] == 8
    assert result["cells_by_master"] == CELLS
    assert f["cells"] == 5 and f["library_cells"] == 2
    assert result["library_cells_by_master"] == {"async_c2_1": 1, "async_c2_2": 1, "async_c2n_1": 0, "async_c2r_1": 0}
    assert result["fill_cells_in_netlist"] == 1
    assert f["fill_cells"] == 874
    assert f["cell_area"] == pytest.approx(area, rel=1e-6)
    assert f["utilisation"] == pytest.approx(100 * area / 3374.78, rel=1e-4)
    assert (f["wire_length"], f["die_area"], f["core_area"]) == (41, 10000, 3374.78)
    for name, fig in result["figures"].items():
        assert fig["source"], name
    assert result["figures"]["wire_length"]["source"].endswith("5_2_route.json detailedroute__route__wirelength")


@pytest.mark.parametrize("route_kb, report_kb", [(603612, 151156), (151156, 603612)])
def test_peak_memory_is_the_greatest_step(work, route_kb, report_kb):
    edit(work / LOGS / "5_2_route.log", "603612KB", f"{route_kb}KB")
    edit(work / LOGS / "6_report.log", "151156KB", f"{report_kb}KB")
    result = blockbench.bench(work, "async_top")
    assert result["figures"]["peak_memory"]["value"] == pytest.approx(603612 / 1024)
    assert result["peak_step"] == ("5_2_route" if route_kb > report_kb else "6_report")


# Elapsed lines

@pytest.mark.parametrize("time, centiseconds", [
    ("0:02.42", 242), ("1:02.86", 6286), ("0:59.99", 5999), ("59:59.99", 359999),
    ("1:00:00", 360000), ("2:03:04", 738400), ("1:59:59", 719900),
])
def test_elapsed_times_read(time, centiseconds):
    assert blockbench.parse_elapsed(elapsed_line(time), "x.log:1") == (centiseconds, 151156)


def test_elapsed_line_with_unknown_cpu_share_is_read():
    line = "Elapsed time: 0:00.00[h:]min:sec. CPU time: user 0.00 sys 0.00 (?%). Peak memory: 3072KB."
    assert blockbench.parse_elapsed(line, "x.log:1") == (0, 3072)


@pytest.mark.parametrize("line", [
    elapsed_line("0:60.00"), elapsed_line("60:00.00"), elapsed_line("1:60:00"), elapsed_line("0:0x.42"),
    elapsed_line(peak=""), elapsed_line(peak="385.5"), elapsed_line().replace(" Peak memory: 151156KB.", ""),
    "Elapsed time: 0:02.42",
])
def test_garbled_elapsed_refused(line):
    with pytest.raises(FlowError, match="x.log:7"):
        blockbench.parse_elapsed(line, "x.log:7")


# Step logs

def test_missing_log_folder_refused(work):
    shutil.rmtree(work / LOGS)
    refused(work, str(work / LOGS), "no such log folder")


def test_empty_log_folder_refused(work):
    for path in (work / LOGS).glob("*.log"):
        path.unlink()
    refused(work, str(work / LOGS), "no step logs")


def test_log_without_elapsed_refused(work):
    edit(work / LOGS / "6_report.log", elapsed_line() + "\n", "")
    refused(work, "6_report.log", "no Elapsed line")


def test_garbled_elapsed_in_log_refused(work):
    edit(work / LOGS / "5_2_route.log", "1:02.86", "1:02,86")
    refused(work, "5_2_route.log:6", "garbled")


def test_log_of_two_runs_refused(work):
    edit(work / LOGS / "6_report.log", elapsed_line(), elapsed_line() + "\n" + elapsed_line())
    refused(work, "6_report.log", "2 Elapsed lines")


def test_log_missing_beside_its_metrics_refused(work):
    (work / LOGS / "5_2_route.log").unlink()
    refused(work, "5_2_route.log", "missing")


def test_thread_count_missing_refused(work):
    for name in ("5_2_route.log", "6_report.log"):
        edit(work / LOGS / name, "[INFO ORD-0030] Using 8 thread(s).\n", "")
    refused(work, "ORD-0030")


def test_thread_counts_of_two_runs_refused(work):
    edit(work / LOGS / "6_report.log", "Using 8 thread(s)", "Using 2 thread(s)")
    refused(work, "2 in", "8 in", "different runs")


# Metrics

@pytest.mark.parametrize("stem, key", [(s, k) for s, keys in blockbench.REPORT_KEYS.items() for k in keys])
def test_missing_metric_key_refused(work, stem, key):
    edit_metrics(work / LOGS / f"{stem}.json", key, None)
    refused(work, f"{stem}.json", key)


@pytest.mark.parametrize("stem, key, value, accepted", [
    ("5_2_route", "detailedroute__route__wirelength", 0, False),
    ("5_2_route", "detailedroute__route__wirelength", 0.001, True),
    ("5_2_route", "detailedroute__route__wirelength", "41", False),
    ("5_2_route", "detailedroute__route__wirelength", True, False),
    ("6_report", "finish__design__instance__count__class:fill_cell", -1, False),
    ("6_report", "finish__design__instance__count__class:fill_cell", 0, True),
    ("6_report", "finish__design__instance__count__stdcell", 5.5, False),
    ("6_report", "finish__design__core__area", float("nan"), False),
])
def test_metric_values_checked(work, stem, key, value, accepted):
    edit_metrics(work / LOGS / f"{stem}.json", key, value)
    if accepted:
        assert blockbench.bench(work, "async_top")["figures"]
    else:
        refused(work, f"{stem}.json", key)


def test_garbled_metrics_refused(work):
    edit(work / LOGS / "6_report.json", '"finish__design__io": 7,', '"finish__design__io": 7')
    refused(work, "6_report.json", "not JSON")


def test_missing_metrics_file_refused(work):
    (work / LOGS / "5_2_route.json").unlink()
    refused(work, "5_2_route.json", "missing")


# Routed netlist

def test_netlist_without_library_cell_refused(work):
    netlist = work / RESULTS / "6_final.v"
    edit(netlist, "async_c2_1 \\stage[2].u_c ", "sg13g2_nor2_1 \\stage[2].u_c ")
    edit(netlist, "async_c2_2 u_c1", "sg13g2_nor2_1 u_c1")
    refused(work, "6_final.v", "no cell of the library")


@pytest.mark.parametrize("count", [4, 6])
def test_netlist_and_report_of_different_runs_refused(work, count):
    edit_metrics(work / LOGS / "6_report.json", "finish__design__instance__count__stdcell", count)
    refused(work, "6_final.v", "5 cells", f"is {count}")


@pytest.mark.parametrize("old, new, message", [
    (" sg13g2_nor2_1 u_ab1 (", " sg13g2_nor2_1 (", "6_final.v:22"),
    ("    .Q(rout));", "    .Q(rout))", "6_final.v:28"),
    ("endmodule", "", "no endmodule"),
    ("endmodule", "endmodule\nmodule other (a);\nendmodule", "not the one flat module async_top"),
])
def test_garbled_netlist_refused(work, old, new, message):
    edit(work / RESULTS / "6_final.v", old, new)
    refused(work, message)


def test_missing_netlist_refused(work):
    (work / RESULTS / "6_final.v").unlink()
    refused(work, "6_final.v", "missing")


# Caller's wall

def test_wall_at_the_limit_accepted(work):
    # the logs add up to 63.96 s, and the caller's whole seconds may read 1 s short
    assert blockbench.bench(work, "async_top", wall=62.96)["figures"]["wall"]["value"] == 62.96


@pytest.mark.parametrize("wall", [62.95, -1.0, float("nan"), float("inf")])
def test_wall_past_the_limit_refused(work, wall):
    refused(work, "--wall", wall=wall)


# Command line

def command(work, *extra):
    return subprocess.run([sys.executable, "-m", "absent_clock.blockbench", "--work", str(work), *extra],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def test_command_prints_table_and_headline(work):
    run = command(work, "--wall", "70")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    for label in blockbench.LABELS.values():
        assert any(line.startswith(label) for line in lines), label
    assert lines[-1].startswith("bench-block: async_top: wall 70 s (steps 63.96 s) on 8 threads, peak memory")
    assert "5 cells (2 of the library)" in lines[-1]
    written = json.loads((work / "bench.json").read_text(encoding="utf-8"))
    assert written["figures"]["wire_length"]["value"] == 41


def test_command_refuses_with_the_file_named(work):
    (work / LOGS / "6_report.json").unlink()
    run = command(work)
    assert run.returncode == 1
    assert "6_report.json" in run.stderr
    assert not (work / "bench.json").exists()


# Second readings of the routed async_top (marked block: they need its ORFS run)

@pytest.fixture(scope="module")
def block():
    if not (RUN / LOGS).is_dir():
        pytest.fail(f"{RUN / LOGS}: no ORFS run of async_top")
    print(f"block: reading {RUN}")
    return blockbench.bench(RUN, "async_top")


def read_def(path):
    """Units, die, core rows, components by master and signal wire centreline length of a DEF."""
    text = path.read_text(encoding="utf-8")
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    die = [int(v) for v in re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M).groups()]
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY (\d+) STEP", text, re.M)
    assert rows, f"{path}: no ROW"

    # masters of the components
    section = text[text.index("\nCOMPONENTS "):text.index("\nEND COMPONENTS")]
    masters = Counter(line.split()[2] for line in section.splitlines() if line.strip().startswith("- "))

    # centrelines of the signal nets' routed segments
    section = text[text.index("\nNETS "):text.index("\nEND NETS")]
    length = 0
    for statement in section.split(";")[1:]:
        words = statement.split()
        if not words or words[0] != "-":
            continue
        if "USE" in words and words[words.index("USE") + 1] in ("POWER", "GROUND"):
            continue
        i = 0
        while i < len(words):
            if words[i] not in ("ROUTED", "FIXED", "COVER", "NEW"):
                i += 1
                continue
            i += 2
            points = []
            while i < len(words) and words[i] == "(":
                end = words.index(")", i)
                x, y = words[i + 1:i + 3]
                points.append((points[-1][0] if x == "*" else int(x), points[-1][1] if y == "*" else int(y)))
                i = end + 1
            length += sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))
    return {"units": units, "die": die, "rows": rows, "masters": masters, "wire_um": length / units}


@pytest.fixture(scope="module")
def final_def(tmp_path_factory):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH: the DEF of 6_final.odb cannot be written")
    folder = tmp_path_factory.mktemp("blockbench_def")
    script = folder / "write_def.tcl"
    script.write_text(f"read_db {RUN / RESULTS / '6_final.odb'}\nwrite_def {folder / '6_final.def'}\n")
    print(f"block: openroad writes {folder / '6_final.def'}")
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and (folder / "6_final.def").is_file(), run.stdout + run.stderr
    return read_def(folder / "6_final.def")


def kit_lef():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def lef_sizes():
    """Width and height of each macro, from the SIZE lines of the kit's LEF and the project's."""
    sizes = {}
    for path in [kit_lef(), *sorted((REPO / "views" / "lef").glob("*.lef"))]:
        macro = None
        for line in path.read_text(encoding="utf-8").splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
    return sizes


def core_um2(final_def):
    """Sites of the DEF's rows times the kit LEF's site size."""
    found = re.findall(r"^SITE\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", kit_lef().read_text(encoding="utf-8"),
                       re.M | re.S)
    sites = {name: float(w) * float(h) for name, w, h in found}
    missing = sorted({site for site, _, _ in final_def["rows"]} - set(sites))
    assert not missing, f"{kit_lef()}: no SITE {missing}"
    return sum(int(nx) * int(ny) * sites[site] for site, nx, ny in final_def["rows"])


@pytest.mark.block
def test_block_utilisation_against_lef_hand_sum(block, final_def):
    sizes = lef_sizes()
    placed = {m: n for m, n in final_def["masters"].items() if not m.startswith(blockbench.FILL_PREFIX)}
    missing = sorted(set(placed) - set(sizes))
    assert not missing, f"no LEF SIZE for {missing}"
    area = sum(n * sizes[m][0] * sizes[m][1] for m, n in placed.items())
    core = core_um2(final_def)
    hand = 100 * area / core
    figure = block["figures"]["utilisation"]["value"]
    print(f"block: utilisation {figure:.4f} %, by hand {area:.4f} um2 / {core:.4f} um2 = {hand:.4f} %")
    assert figure == pytest.approx(hand, rel=1e-3)


@pytest.mark.block
def test_block_wire_length_against_def(block, final_def):
    figure = block["figures"]["wire_length"]["value"]
    print(f"block: wire length {figure} um, DEF signal centrelines {final_def['wire_um']:.3f} um")
    assert figure == pytest.approx(final_def["wire_um"], rel=WIRE_TOLERANCE)


@pytest.mark.block
def test_block_cells_against_def(block, final_def):
    fill = {m: n for m, n in final_def["masters"].items() if m.startswith(blockbench.FILL_PREFIX)}
    placed = {m: n for m, n in final_def["masters"].items() if m not in fill}
    print(f"block: DEF components {placed}, fill {fill}")
    assert block["cells_by_master"] == placed
    assert block["figures"]["fill_cells"]["value"] == sum(fill.values())


@pytest.mark.block
def test_block_die_and_core_against_def(block, final_def):
    x0, y0, x1, y1 = final_def["die"]
    die = (x1 - x0) * (y1 - y0) / final_def["units"] ** 2
    core = core_um2(final_def)
    print(f"block: die {die} um2, core {core:.4f} um2 from the DEF's DIEAREA and ROWs")
    assert block["figures"]["die_area"]["value"] == pytest.approx(die, rel=1e-4)
    assert block["figures"]["core_area"]["value"] == pytest.approx(core, rel=1e-4)


@pytest.mark.block
def test_block_steps_against_orfs_table(block):
    # ORFS's genElapsedTime appends a row to each OpenROAD step's log: whole seconds and MB, both truncated
    table = {}
    ours = {}
    for step in block["steps"]:
        path = RUN / step["source"].rsplit(":", 1)[0]
        rows = re.findall(rf"^{re.escape(step['step'])}\s+(\d+)\s+(\d+)\s", path.read_text(encoding="utf-8"), re.M)
        if rows:
            table[step["step"]] = (int(rows[0][0]), int(rows[0][1]))
            ours[step["step"]] = (step["seconds"], step["peak_memory_kb"] / 1024)
    assert block["peak_step"] in table, f"{block['peak_step']}: no ORFS table row"
    seconds = sum(s for s, _ in table.values())
    mine = sum(s for s, _ in ours.values())
    peak = max(mb for _, mb in table.values())
    figure = block["figures"]["peak_memory"]["value"]
    print(f"block: {len(table)} steps with ORFS's row: {mine:.2f} s against its {seconds} s; "
          f"peak {figure:.1f} MiB against its {peak} MB")
    assert math.floor(figure) == peak
    assert seconds <= mine < seconds + len(table)


def test_the_library_is_the_cells_of_cells_toml(tmp_path):
    assert blockbench.library_cells() == ("async_c2_1", "async_c2_2", "async_c2n_1", "async_c2r_1")
    path = tmp_path / "cells.toml"
    path.write_text('title = "no table"\n')
    with pytest.raises(FlowError, match=r"cells\.toml: no cell$"):
        blockbench.library_cells(path)
    with pytest.raises(FlowError, match=r"the library's cell table is missing$"):
        blockbench.library_cells(tmp_path / "none.toml")
