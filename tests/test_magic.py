"""absent_clock.magic.run_magic: Magic in batch with the kit's rcfile, failing loudly on each cause (the
project's architecture, section 4, "Output"). Every run is in tmp_path; build/ is not touched."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from absent_clock import magic
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
WRITE = "set f [open {out} w]\nputs $f ok\nclose $f\n"


def probe(tmp_path, body):
    """A Magic Tcl script in tmp_path, and the output file it may write."""
    out = tmp_path / "out.txt"
    script = tmp_path / "probe.tcl"
    script.write_text(body.format(out=out))
    return script, out


def fails(script, cwd, out, pattern):
    with pytest.raises(FlowError, match=pattern) as caught:
        magic.run_magic(script, cwd, [out])
    return str(caught.value)


def test_a_script_that_writes_its_output_passes(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is unset: run_magic needs the kit's rcfile"
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    magic.run_magic(script, tmp_path, [out])
    assert out.read_text() == "ok\n"
    assert (tmp_path / "probe.magic.txt").is_file()


def test_pdk_root_unset_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(script, tmp_path, out, r"^PDK_ROOT is not set")
    assert not out.exists()


def test_rcfile_of_a_wrong_kit_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    monkeypatch.setattr(magic, "KIT", "nokit")
    fails(script, tmp_path, out, r"nokit/libs\.tech/magic/nokit\.magicrc: the kit's Magic rcfile is missing")
    assert not out.exists()


def test_magic_missing_from_path_fails(tmp_path, monkeypatch):
    script, out = probe(tmp_path, WRITE + "quit -noprompt\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    fails(script, tmp_path, out, r"^magic: the Magic binary is not on PATH")
    assert not out.exists()


def test_a_script_that_exits_non_zero_fails(tmp_path):
    script, out = probe(tmp_path, WRITE + "exit 3\n")
    message = fails(script, tmp_path, out, r"probe\.tcl: magic exited with 3")
    assert "Magic" in message  # the tail of Magic's log is in the message


def test_an_output_not_written_fails_and_a_stale_copy_does_not_count(tmp_path):
    script, out = probe(tmp_path, "quit -noprompt\n")
    out.write_text("from an earlier run\n")
    fails(script, tmp_path, out, r"probe\.tcl: magic did not write .*out\.txt")
    assert not out.exists()


def test_an_output_older_than_the_script_fails(tmp_path):
    script, out = probe(tmp_path, WRITE + "file mtime {out} 0\nquit -noprompt\n")
    fails(script, tmp_path, out, r"probe\.tcl: .*out\.txt is older than the script")


# --- Magic's error lines -------------------------------------------------------------------------------

PAINTED = "load probe_cell\nbox 0um 0um 1um 1um\npaint m1\nlabel A c m1\nport make 1\n"


@pytest.mark.parametrize("line,error", [
    ("paint nosuchlayer", r"Unrecognized layer: nosuchlayer"),
    ("label B c nosuchlayer", r"Unknown layer: nosuchlayer"),
    ("box 0um 0um zz 1um", r"Coordinate value cannot be parsed:  assuming 0"),
    ("port class nosuchclass", r"Usage:  port class <type>, where <type> is one of:"),
    ("nosuchcommand", r'Error parsing ".*probe\.tcl": invalid command name "nosuchcommand"'),
], ids=["paint", "label", "box", "port", "command"])
def test_a_script_line_magic_refuses_fails_naming_the_error(tmp_path, line, error):
    script, out = probe(tmp_path, PAINTED + line + "\n" + WRITE + "quit -noprompt\n")
    message = fails(script, tmp_path, out, rf"probe\.tcl: magic reported an error: {error}$")
    print(f"{line}: {message}")


def test_a_good_script_passes_with_the_new_cell_note(tmp_path):
    script, out = probe(tmp_path, PAINTED + WRITE + "quit -noprompt\n")
    log = magic.run_magic(script, tmp_path, [out])
    assert "Cell probe_cell couldn't be read\nNo such file or directory\n" in log


@pytest.mark.parametrize("stderr,errors", [
    ("Cell async_c2_1 couldn't be read\nNo such file or directory\n", []),
    ("", []),
    ("Cell c couldn't be read\nPermission denied\n", ["Cell c couldn't be read", "Permission denied"]),
    ("Unrecognized layer: nosuchlayer\n    $\n    errors\n", ["Unrecognized layer: nosuchlayer"]),
    ("    errors\n", ["    errors"]),
], ids=["new_cell_note", "empty", "unreadable_cell", "listed_choices", "indented_alone"])
def test_error_lines_pass_only_the_new_cell_note(stderr, errors):
    assert magic.error_lines(stderr) == errors


def test_a_real_cells_build_passes(tmp_path):
    cell = "async_c2_1"
    (tmp_path / "cells").mkdir()
    for name in ("cells.toml", f"{cell}.sp"):
        shutil.copy(REPO / "cells" / name, tmp_path / "cells" / name)
    env = dict(os.environ, PYTHONPATH=str(REPO))
    run = subprocess.run([sys.executable, "-m", "absent_clock.build", cell, "--root", str(tmp_path),
                          "--rules", str(REPO / "tech" / "sg13g2_rules.json"),
                          "--template", str(REPO / "tech" / "template.toml")],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    log = (tmp_path / "build" / "mag" / f"{cell}.magic.txt").read_text()
    assert f"Cell {cell} couldn't be read" in log and "Generating LEF output" in log
    print(f"{cell}: built, its Magic log of {len(log.splitlines())} lines passed")




# --- Via1 cuts in the LEF ------------------------------------------------------------------------------

LEF = """MACRO c
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.400 0.400 ;
      LAYER Metal2 ;
        RECT 0.100 0.100 2.000 0.300 ;
    END
  END A
"""
CUTS = {"A": [(155, 105, 345, 295)], "X": [(1005, 1005, 1195, 1195), (2005, 1005, 2195, 1195)]}
VIA1_A = "      LAYER Via1 ;\n        RECT 0.155 0.105 0.345 0.295 ;\n"
VIA1_X = "      LAYER Via1 ;\n        RECT 1.005 1.005 1.195 1.195 ;\n        RECT 2.005 1.005 2.195 1.195 ;\n"


def test_a_pins_cuts_go_in_its_port_and_other_nets_cuts_in_the_obs(tmp_path):
    src, dst = tmp_path / "a.lef", tmp_path / "b.lef"
    src.write_text(LEF + "  OBS\n      LAYER Metal1 ;\n        RECT 1 1 2 2 ;\n  END\nEND c\nEND LIBRARY\n")
    magic.add_cuts(src, dst, CUTS, {"A"})
    pin, obs = dst.read_text().split("  OBS")
    assert pin.endswith("RECT 0.100 0.100 2.000 0.300 ;\n" + VIA1_A + "    END\n  END A\n")
    assert obs == "\n      LAYER Metal1 ;\n        RECT 1 1 2 2 ;\n" + VIA1_X + "  END\nEND c\nEND LIBRARY\n"


def test_an_obs_is_written_for_the_cuts_where_magic_wrote_none(tmp_path):
    src, dst = tmp_path / "a.lef", tmp_path / "b.lef"
    src.write_text(LEF + "END c\nEND LIBRARY\n")
    magic.add_cuts(src, dst, CUTS, {"A"})
    assert dst.read_text().endswith("  END A\n  OBS\n" + VIA1_X + "  END\nEND c\nEND LIBRARY\n")


def test_a_cell_without_cuts_keeps_magics_lef(tmp_path):
    src, dst = tmp_path / "a.lef", tmp_path / "b.lef"
    src.write_text(LEF + "END c\nEND LIBRARY\n")
    magic.add_cuts(src, dst, {}, {"A"})
    assert dst.read_text() == src.read_text()


@pytest.mark.parametrize("text,pattern", [
    (LEF.split("    END")[0], r"ends inside a port"),
    (LEF.replace("RECT 0.100 0.100 2.000", "WIDTH 0.2 ;\n        RECT 0.100 0.100 2.000"), r"unexpected line in a pin port"),
    (LEF.replace("PIN A", "PIN B").replace("END A", "END B") + "END c\nEND LIBRARY\n", r"cuts found no place: \['A'\]"),
], ids=["cut short", "garbled port", "pin missing"])
def test_a_lef_the_cuts_cannot_go_into_fails(tmp_path, text, pattern):
    src = tmp_path / "a.lef"
    src.write_text(text)
    with pytest.raises(FlowError, match=pattern):
        magic.add_cuts(src, tmp_path / "b.lef", CUTS, {"A"})


def test_add_cuts_needs_magics_lef(tmp_path):
    with pytest.raises(FlowError, match=r"Magic's LEF is missing$"):
        magic.add_cuts(tmp_path / "none.lef", tmp_path / "b.lef", CUTS, {"A"})


def gds_with_cuts(path, boxes_nm):
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    li = ly.layer(*magic.VIA1_GDS)
    for box in boxes_nm:
        top.shapes(li).insert(db.Box(*box))
    ly.write(str(path))


def test_via1_cuts_reads_the_cuts_lowest_then_leftmost(tmp_path):
    gds = tmp_path / "c.gds"
    gds_with_cuts(gds, [(2005, 1005, 2195, 1195), (155, 105, 345, 295), (1005, 1005, 1195, 1195)])
    assert magic.via1_cuts(gds, "c") == [(155, 105, 345, 295), (1005, 1005, 1195, 1195), (2005, 1005, 2195, 1195)]


def test_via1_cuts_fails_on_a_missing_gds_or_cell(tmp_path):
    with pytest.raises(FlowError, match=r"the cell's GDS is missing$"):
        magic.via1_cuts(tmp_path / "none.gds", "c")
    gds = tmp_path / "c.gds"
    gds_with_cuts(gds, [])
    with pytest.raises(FlowError, match=r"no cell d$"):
        magic.via1_cuts(gds, "d")

