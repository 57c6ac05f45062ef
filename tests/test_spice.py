"""absent_clock.spice: the kit's models by absolute path, the run folder, and every way a run fails (DR7)."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from absent_clock import spice
from absent_clock.errors import FlowError

NMOS_DECK = """dr7: one sg13_lv_nmos, w=1u l=0.13u, Vgs = Vds = 1.2 V
{models}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
VD d 0 1.2
VG g 0 1.2
.control
op
print i(vd)
.endc
.end
"""


def nmos_deck(models: str) -> str:
    return NMOS_DECK.format(models=models.rstrip("\n"))


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def kit_reading(folder: Path) -> float:
    """The same deck run as the kit's own set-up runs it: the kit's .spiceinit beside the deck, PDK set."""
    kit = spice.kit_root()
    folder.mkdir()
    shutil.copy(kit / spice.KIT_SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(nmos_deck(".lib cornerMOSlv.lib mos_tt"))
    env = dict(os.environ, HOME=str(folder), PDK=spice.KIT)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    values = re.findall(r"^i\(vd\)\s*=\s*(\S+)$", done.stdout, re.M)
    assert len(values) == 1, done.stdout
    return abs(float(values[0]))


def test_device_current_with_empty_home(tmp_path, empty_home):
    """DR7: a new run folder and an empty HOME still load the kit's PSP models and give the device current.

    Hand estimate. The kit documents its transistors' saturation current only in its process specification
    (libs.doc/doc, a PDF that no tool on this machine turns into text), so the estimate is the second reading
    the plan allows: the same deck in another folder, run as the kit's own set-up runs it (the kit's
    .spiceinit copied beside the deck, which loads the OSDI files from $PDK_ROOT/$PDK with PDK=ihp-sg13g2,
    and the model library found through the kit's sourcepath, not by absolute path). Both readings must be
    the saturation current of a 1 um wide minimum-length device, of the order of a few hundred microamps:
    the test holds our reading within a factor of 2 of the kit's and above 10 uA (far above any leakage or
    gate current, which is all a deck with no model loaded could show if it ran at all).
    """
    assert not any(empty_home.iterdir())
    ours = spice.run(nmos_deck(spice.models("tt")), tmp_path / "run")
    current = abs(ours["i(vd)"])
    reference = kit_reading(tmp_path / "kit")
    assert current > 10e-6
    assert 0.5 < current / reference < 2.0
    assert (tmp_path / "run" / ".spiceinit").read_text().count("osdi '") >= 1
    assert not any(empty_home.iterdir())


def test_models_line_is_absolute():
    line = spice.models("sf")
    path, section = line.split()[1:]
    assert line.startswith(".lib ") and Path(path).is_absolute() and Path(path).is_file()
    assert section == "mos_sf"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_every_corner_has_its_section(corner):
    assert spice.models(corner).split()[2] == f"mos_{corner}"


def test_unknown_corner_fails():
    with pytest.raises(FlowError, match="unknown MOS corner 'tf'"):
        spice.models("tf")


def test_wrong_kit_name_fails():
    with pytest.raises(FlowError, match="nokit"):
        spice.models("tt", kit="nokit")
    with pytest.raises(FlowError, match="nokit"):
        spice.write_spiceinit(Path("."), kit="nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT is not set"):
        spice.models("tt")
    with pytest.raises(FlowError, match="PDK_ROOT is not set"):
        spice.run("t\n.end\n", tmp_path / "run")


def fake_kit(root: Path, spiceinit: str, lib: str | None) -> None:
    kit = root / spice.KIT
    (kit / spice.KIT_SPICEINIT).parent.mkdir(parents=True)
    (kit / spice.KIT_SPICEINIT).write_text(spiceinit)
    if lib is not None:
        (kit / spice.MOS_LIB).parent.mkdir(parents=True)
        (kit / spice.MOS_LIB).write_text(lib)


def test_missing_library_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="cornerMOSlv.lib does not exist"):
        spice.models("tt")


def test_missing_section_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "", ".LIB mos_tt\n.ENDL mos_tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spice.models("tt").split()[2] == "mos_tt"
    with pytest.raises(FlowError, match="no section .LIB mos_ss"):
        spice.models("ss")


def test_spiceinit_without_osdi_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "* nothing here\nsetcs sourcepath = ( . )\n", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="names no osdi file"):
        spice.write_spiceinit(tmp_path)


def test_spiceinit_naming_a_missing_osdi_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n", None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match=r"\.spiceinit:1: OSDI file .*psp103.osdi does not exist"):
        spice.write_spiceinit(tmp_path)


def test_spiceinit_loads_the_kits_osdi_files_by_absolute_path(tmp_path):
    text = spice.write_spiceinit(tmp_path).read_text()
    assert "set num_threads=1" in text.splitlines()
    named = re.findall(r"osdi\s+'\$PDK_ROOT/\$PDK/(\S+)'", (spice.kit_root() / spice.KIT_SPICEINIT).read_text())
    written = re.findall(r"^osdi '(\S+)'$", text, re.M)
    assert named and written == [str(spice.kit_root() / name) for name in named]


def test_unknown_model_fails(tmp_path):
    deck = nmos_deck(spice.models("tt")).replace("sg13_lv_nmos w=1u", "sg13_lv_nmosx w=1u")
    with pytest.raises(FlowError, match=r"deck .*deck\.sp.*unknown subckt: xm1 .*sg13_lv_nmosx"):
        spice.run(deck, tmp_path / "run")


def test_model_library_not_loaded_fails(tmp_path):
    """No .lib line: the kit's device subcircuit is unknown and ngspice stops; never a pass."""
    with pytest.raises(FlowError, match="dr7.*unknown subckt: xm1 .*sg13_lv_nmos "):
        spice.run(nmos_deck("* no models"), tmp_path / "run")


TRAN_DECK = """meas: one nmos switched on
{models}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
VD d 0 1.2
VG g 0 PWL(0 0 1n 0 1.1n 1.2)
.tran 10p 2n
.meas tran ton WHEN v(g)=0.6 RISE=1
{extra}
.end
"""


def test_meas_figures_are_read(tmp_path):
    figures = spice.run(TRAN_DECK.format(models=spice.models("tt"), extra=""), tmp_path / "run")
    assert figures == {"ton": pytest.approx(1.05e-9, rel=1e-3)}


def test_failed_meas_fails(tmp_path):
    deck = TRAN_DECK.format(models=spice.models("tt"), extra=".meas tran tnever WHEN v(g)=5 RISE=1")
    with pytest.raises(FlowError, match=r"meas: one nmos.*tnever"):
        spice.run(deck, tmp_path / "run")


def test_garbled_figure_fails(tmp_path):
    deck = nmos_deck(spice.models("tt")).replace("print i(vd)", "print i(vd)\necho idsat = 4.0e-4x")
    with pytest.raises(FlowError, match=r"not `name = number`: 'idsat = 4.0e-4x'"):
        spice.run(deck, tmp_path / "run")


def test_no_figures_fails(tmp_path):
    deck = nmos_deck(spice.models("tt")).replace("print i(vd)", "")
    with pytest.raises(FlowError, match="no `name = number` figure"):
        spice.run(deck, tmp_path / "run")


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with"):
        spice.run("empty deck\n.end\n", tmp_path / "run")


def test_control_command_error_fails(tmp_path):
    deck = nmos_deck(spice.models("tt")).replace("print i(vd)", "print i(vd)\nmeas")
    with pytest.raises(FlowError, match="too few args"):
        spice.run(deck, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match="ngspice is not on PATH"):
        spice.run(nmos_deck(spice.models("tt")), tmp_path / "run")


def test_time_out_fails(tmp_path):
    with pytest.raises(FlowError, match="guard; a time-out is a failure"):
        spice.run(nmos_deck(spice.models("tt")), tmp_path / "run", guard_s=0.001)


def test_existing_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(FlowError, match="exists already"):
        spice.run(nmos_deck(spice.models("tt")), tmp_path / "run")


def test_parse_figures_takes_meas_and_print_lines():
    out = ("tdel                =  1.23000e-10 targ=  2.1e-09 trig=  1.9e-09\n"
           "imax = 6.9e-06 at=  1.0e-09\n"
           "@n.xm1.nsg13_lv_nmos[ids] = 2.9e-04\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Total elapsed time (seconds) = 0.273\n"
           "Stack = 0 bytes.\n")
    assert spice.parse_figures(out, "d") == {"tdel": 1.23e-10, "imax": 6.9e-06,
                                             "@n.xm1.nsg13_lv_nmos[ids]": 2.9e-04}


@pytest.mark.parametrize("line", ["x = nan", "x = 1.2e-9 ns", "x = failed", "x =", "x = 1,2"])
def test_parse_figures_refuses_garbled_values(line):
    with pytest.raises(FlowError, match="output line 1"):
        spice.parse_figures(line + "\n", "d")


def test_same_figure_twice_with_different_values_fails():
    assert spice.parse_figures("a = 1\na = 1\n", "d") == {"a": 1.0}
    with pytest.raises(FlowError, match="printed twice"):
        spice.parse_figures("a = 1\na = 2\n", "d")


@pytest.mark.parametrize("stderr", ["Error: measure  t  when(WHEN) : out of interval",
                                    "Unknown model type psp103va - ignored",
                                    "could not find a valid modelname",
                                    " .meas tran t when v(g)=5 rise=1 failed!",
                                    "doAnalyses: TRAN:  Timestep too small",
                                    "print: something odd"])
def test_error_lines_fail(stderr):
    with pytest.raises(FlowError, match="ngspice stderr line 1"):
        spice.check_output("", stderr + "\n", "d")


def test_warnings_pass():
    spice.check_output("", "Warning: something mild\n  with a continuation\n\nNote: a note\n", "d")


def test_run_without_osdi_fails(tmp_path, monkeypatch):
    """DR7's failing case: a run folder whose .spiceinit loads no OSDI file gives psp103va as unknown."""
    def bare_spiceinit(folder, kit=spice.KIT):
        target = Path(folder) / ".spiceinit"
        target.write_text("set num_threads=1\n")
        return target

    monkeypatch.setattr(spice, "write_spiceinit", bare_spiceinit)
    with pytest.raises(FlowError, match="Unknown model type psp103va|Unable to find definition of model"):
        spice.run(nmos_deck(spice.models("tt")), tmp_path / "run")
