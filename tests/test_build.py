"""absent_clock.build: the same circuit gives byte-identical GDS and LEF from two roots (and two hash seeds), a
changed circuit changes the GDS, and cells.toml port directions fail loudly. Builds run in tmp roots with the
repository's rule table and template; build/ is not touched."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from absent_clock import build, circuit
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tech" / "sg13g2_rules.json"
TEMPLATE = REPO / "tech" / "template.toml"
CELL = "async_c2_1"
ACTIV = (1, 0)  # the kit's Activ layer in GDS


def make_root(root: Path, sp_text: str | None = None) -> Path:
    (root / "cells").mkdir(parents=True)
    shutil.copy(REPO / "cells" / "cells.toml", root / "cells" / "cells.toml")
    (root / "cells" / f"{CELL}.sp").write_text(sp_text or (REPO / "cells" / f"{CELL}.sp").read_text())
    return root


def run_build(root: Path, hash_seed: int) -> dict:
    env = dict(os.environ, PYTHONPATH=str(REPO), PDK="ihp-sg13g2", PYTHONHASHSEED=str(hash_seed))
    report = root / "report.jsonl"
    run = subprocess.run([sys.executable, "-m", "absent_clock.build", CELL, "--root", str(root),
                          "--rules", str(RULES), "--template", str(TEMPLATE), "--report", str(report)],
                         cwd=root, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return json.loads(report.read_text())


def activ(gds: Path) -> list[str]:
    """The cell's merged Activ polygons, as text."""
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = kdb.Region(ly.cell(CELL).begin_shapes_rec(ly.layer(*ACTIV)))
    return sorted(str(p) for p in reg.merged().each())


@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    a = make_root(tmp_path_factory.mktemp("root_a"))
    b = make_root(tmp_path_factory.mktemp("root_b"))
    return (a, run_build(a, 1)), (b, run_build(b, 2))


@pytest.mark.parametrize("out", [f"build/gds/{CELL}.gds", f"build/lef/{CELL}.lef"])
def test_two_roots_give_identical_bytes(two_builds, out):
    (a, _), (b, _) = two_builds
    assert (a / out).read_bytes() == (b / out).read_bytes()


def test_two_roots_give_the_same_placement_and_routing(two_builds):
    (_, ra), (_, rb) = two_builds
    ra.pop("seconds")
    rb.pop("seconds")
    assert ra == rb


def test_a_wider_device_changes_the_gds(two_builds, tmp_path):
    (a, _), _ = two_builds
    text = (REPO / "cells" / f"{CELL}.sp").read_text()
    old = "XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u"
    assert text.count(old) == 1
    c = make_root(tmp_path / "root_c", text.replace(old, "XMN3 Q X VSS VSS sg13_lv_nmos w=0.76u"))
    run_build(c, 1)
    gds = f"build/gds/{CELL}.gds"
    assert (c / gds).read_bytes() != (a / gds).read_bytes()
    assert activ(a / gds) and activ(c / gds) != activ(a / gds)


# --- port directions from cells/cells.toml ----------------------------------------------------------------

PORTS = circuit.read(REPO / "cells" / f"{CELL}.sp").ports


def directions_with(tmp_path, ports_line):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "cells.toml").write_text(f"[{CELL}]\nports = {{ {ports_line} }}\n")
    return build.directions(tmp_path / "cells" / "cells.toml", CELL, PORTS)


def test_directions_of_the_committed_table():
    assert build.directions(REPO / "cells" / "cells.toml", CELL, PORTS) == {
        "A": ("input", "signal"), "B": ("input", "signal"), "Q": ("output", "signal"),
        "VDD": ("inout", "power"), "VSS": ("inout", "ground")}


def test_a_port_missing_from_cells_toml_fails(tmp_path):
    with pytest.raises(FlowError, match=r"cells\.toml: \[async_c2_1\] has no direction for port VSS"):
        directions_with(tmp_path, 'A = "input", B = "input", Q = "output", VDD = "inout"')


def test_an_unknown_direction_fails(tmp_path):
    with pytest.raises(FlowError, match=r"cells\.toml: \[async_c2_1\] port A: unknown direction 'sideways'"):
        directions_with(tmp_path, 'A = "sideways", B = "input", Q = "output", VDD = "inout", VSS = "inout"')


def test_an_extra_port_fails(tmp_path):
    with pytest.raises(FlowError, match=r"cells\.toml: \[async_c2_1\] names ports the circuit lacks: \['C'\]"):
        directions_with(tmp_path, 'A = "input", B = "input", C = "input", Q = "output", VDD = "inout", '
                                  'VSS = "inout"')
