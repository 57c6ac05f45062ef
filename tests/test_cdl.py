"""absent_clock.views.cdl: the CDL view written from the circuit (DR5: a changed circuit changes build/cdl)."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from absent_clock import circuit
from absent_clock.errors import FlowError
from absent_clock.views import cdl

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "circuit"

GOOD_C2 = """\
.SUBCKT good_c2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 X B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X B n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Q X VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP3 Q X VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN4 X Q VSS VSS sg13_lv_nmos m=1 w=150.00n l=520.00n ng=1
MP4 X Q VDD VDD sg13_lv_pmos m=1 w=150.00n l=520.00n ng=1
.ENDS
"""


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("good_c2.sp", "good_xor2_pairs.sp"):
        shutil.copy(CASES / name, folder / name)
    return folder


def test_cdl_carries_ports_pininfo_and_sizes(cells, tmp_path):
    out = tmp_path / "build" / "cdl"
    target = cdl.write("good_c2", cells, out)
    assert target == out / "good_c2.cdl"
    text = target.read_text()
    first = text.splitlines()[0]
    assert first == (f"* Generated from {cells.as_posix()}/good_c2.sp by `python3 -m absent_clock.views.cdl "
                     f"good_c2 --cells {cells.as_posix()} --out {out.as_posix()}`; do not edit.")
    assert text.endswith(GOOD_C2)
    assert "$" not in text and "role" not in text


def test_rerun_is_byte_identical(cells, tmp_path):
    out = tmp_path / "out"
    first = cdl.write("good_xor2_pairs", cells, out).read_bytes()
    second = cdl.write("good_xor2_pairs", cells, out).read_bytes()
    assert first == second
    assert b"*.PININFO A_T:I A_F:I B_T:I B_F:I CTRL:I Y_T:O Y_F:O DONE:O VDD:B VSS:B\n" in first
    assert sorted(p.name for p in out.iterdir()) == ["good_xor2_pairs.cdl"]


def test_dr5_changed_circuit_changes_build_cdl(cells, tmp_path):
    out = tmp_path / "out"
    before = cdl.write("good_c2", cells, out).read_text()
    source = cells / "good_c2.sp"
    text = source.read_text()
    assert text.count("XMN3 Q X VSS VSS sg13_lv_nmos w=1.48u") == 1
    source.write_text(text.replace("XMN3 Q X VSS VSS sg13_lv_nmos w=1.48u", "XMN3 Q X VSS VSS sg13_lv_nmos w=1.2u"))
    after = cdl.write("good_c2", cells, out).read_text()
    assert before != after
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert changed == [("MN3 Q X VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2",
                        "MN3 Q X VSS VSS sg13_lv_nmos m=1 w=1.20u l=130.00n ng=2")]


def test_missing_circuit_fails(cells, tmp_path):
    with pytest.raises(FlowError, match=re.escape(f"{cells / 'absent_cell.sp'}: circuit file not found")):
        cdl.write("absent_cell", cells, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_faulty_circuit_fails_and_writes_nothing(cells, tmp_path):
    shutil.copy(CASES / "no_role.sp", cells / "no_role.sp")
    with pytest.raises(FlowError, match=r"no_role\.sp:4: XMP1: device without a role"):
        cdl.write("no_role", cells, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_cell_name_must_match_the_subckt(cells, tmp_path):
    shutil.copy(cells / "good_c2.sp", cells / "other.sp")
    with pytest.raises(FlowError, match=r"other\.sp:4: \.subckt good_c2 does not match the cell name other"):
        cdl.write("other", cells, tmp_path / "out")


# --- pin directions from cells.toml ----------------------------------------------------------------------

TOML = """\
[good_c2]
function = "Q = C(A,B)"
ports = { A = "input", B = "input", Q = "output", VDD = "inout", VSS = "inout" }
"""


def test_directions_from_cells_toml(cells, tmp_path):
    (cells / "cells.toml").write_text(TOML.replace('B = "input"', 'B = "inout"'))
    text = cdl.write("good_c2", cells, tmp_path / "out").read_text()
    assert "*.PININFO A:I B:B Q:O VDD:B VSS:B\n" in text


def test_directions_from_a_ports_subtable(cells, tmp_path):
    (cells / "cells.toml").write_text('[good_c2.ports]\nA = "input"\nB = "input"\nQ = "output"\n'
                                      'VDD = "inout"\nVSS = "inout"\n')
    assert "*.PININFO A:I B:I Q:O VDD:B VSS:B\n" in cdl.write("good_c2", cells, tmp_path / "out").read_text()


@pytest.mark.parametrize("toml, message", [
    (TOML.replace("[good_c2]", "[other_cell]"), "no [good_c2] table"),
    (TOML.replace("ports = ", "pins = "), "[good_c2] has no ports table"),
    (TOML.replace(' Q = "output",', ""), "[good_c2] ports.Q missing"),
    (TOML.replace('Q = "output"', 'Q = "out"'), "ports.Q = 'out' is not one of input, output, inout"),
    (TOML.replace('A = "input"', 'A = "input", EN = "input"'), "ports.EN is not a port of"),
    (TOML.replace("ports = {", "ports = {{"), "cannot parse"),
])
def test_faulty_cells_toml_fails(cells, tmp_path, toml, message):
    (cells / "cells.toml").write_text(toml)
    with pytest.raises(FlowError) as caught:
        cdl.write("good_c2", cells, tmp_path / "out")
    assert str(caught.value).startswith(f"{cells / 'cells.toml'}: ")
    assert message in str(caught.value)


# --- the kit's CDL style -------------------------------------------------------------------------------

KIT_LINE = re.compile(r"M\S* \S+ \S+ \S+ (VDD|VSS) sg13_lv_[np]mos m=\d+ w=(\S+) l=(\S+) ng=\d+")


def kit_cdl() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit's CDL is needed for this test"
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    assert path.is_file(), f"{path}: the kit's CDL is missing"
    return path


def test_device_lines_follow_the_kit_cdl(cells, tmp_path):
    """Every transistor line of the kit's sg13g2_stdcell.cdl and of ours has the same shape; every kit size
    token comes back as the kit wrote it, except the few the kit writes with fewer than two decimals in nm
    (e.g. 300n, 500.0n), whose value comes back."""
    kit = [line.strip() for line in kit_cdl().read_text().splitlines() if line.startswith("M")]
    assert len(kit) > 100
    tokens = []
    for line in kit:
        match = KIT_LINE.fullmatch(line)
        assert match, line
        tokens += [match.group(2), match.group(3)]
    other_form = []
    for token in tokens:
        written = cdl.kit_size(float(circuit.parse_number(token)))
        if written != token:
            assert re.fullmatch(r"\d+(\.\d)?n", token), (token, written)
            assert circuit.parse_number(written) == circuit.parse_number(token)
            other_form.append(token)
    assert len(other_form) < len(tokens) / 50, other_form
    ours = [line for line in cdl.write("good_xor2_pairs", cells, tmp_path / "out").read_text().splitlines()
            if line.startswith("M")]
    assert len(ours) == 19 and all(KIT_LINE.fullmatch(line) for line in ours)


@pytest.mark.parametrize("metres, text", [
    (0.74e-6, "740.00n"), (0.13e-6, "130.00n"), (0.99999e-6, "999.99n"), (1e-6, "1.000u"), (1.001e-6, "1.001u"),
    (1.12e-6, "1.12u"), (1.155e-6, "1.155u"), (11.84e-6, "11.84u"), (2e-6, "2.000u"),
])
def test_kit_size(metres, text):
    assert cdl.kit_size(metres) == text


@pytest.mark.parametrize("metres", [0.999995e-6, 1.0005e-6, 0.0, 1.5e-16])
def test_kit_size_just_past_its_digits_fails(metres):
    with pytest.raises(ValueError):
        cdl.kit_size(metres)


def test_size_the_kit_form_cannot_hold_fails_naming_the_line(cells, tmp_path):
    source = cells / "good_c2.sp"
    source.write_text(source.read_text().replace("w=1.48u", "w=1.4805u"))
    with pytest.raises(FlowError, match=r"good_c2\.sp:12: XMN3: size cannot be written"):
        cdl.write("good_c2", cells, tmp_path / "out")


def test_instance_names_that_collide_fail(cells, tmp_path):
    source = cells / "good_c2.sp"
    source.write_text(source.read_text().replace("XMP4 X Q", "XP1 X Q"))
    with pytest.raises(FlowError, match=r"good_c2\.sp:16: XP1 and XMP1 \(line 6\) would both be MP1"):
        cdl.write("good_c2", cells, tmp_path / "out")


# --- the command ---------------------------------------------------------------------------------------


def run(*args, cwd):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "absent_clock.views.cdl", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_writes_build_cdl_with_defaults(cells, tmp_path):
    done = run("good_c2", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "build" / "cdl" / "good_c2.cdl").read_text()
    assert text.splitlines()[0] == ("* Generated from cells/good_c2.sp by `python3 -m absent_clock.views.cdl "
                                    "good_c2 --cells cells --out build/cdl`; do not edit.")
    assert text.endswith(GOOD_C2)


def test_command_fails_loudly_on_a_missing_circuit(cells, tmp_path):
    done = run("absent_cell", cwd=tmp_path)
    assert done.returncode == 1
    assert "error: cells/absent_cell.sp: circuit file not found" in done.stderr
    assert not (tmp_path / "build").exists()
