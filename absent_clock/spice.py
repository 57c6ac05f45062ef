"""ngspice runs on the kit"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from absent_clock.errors import FlowError

# Run each deck in a new folder with HOME set to it, so that no user .spiceinit is read (CI's HOME is
# empty), and with the kit's OSDI models loaded by absolute path from the folder's own .spiceinit.

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"

# The kit's MOS corner library and its sections (libs.tech/ngspice/models/cornerMOSlv.lib). Each corner has
# a mismatch section as well, whose draws a deck fixes with `.options seed=N`.
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
KIT_SPICEINIT = "libs.tech/ngspice/.spiceinit"

# A guard against a hung process only: reaching it is a failure, never a pass.
GUARD_S = 900.0

# Output that means the run did not do what the deck asked, wherever ngspice prints it.
ERROR_PATTERNS = [
    re.compile(r"\bError\b"),
    re.compile(r"\bERROR\b"),
    re.compile(r"Unknown model type"),
    re.compile(r"could not find a valid modelname"),
    re.compile(r"Unable to find definition of model"),
    re.compile(r"\bfailed\b"),
    re.compile(r"Timestep too small"),
    re.compile(r"\baborted\b"),
    re.compile(r"no simulations run"),
    re.compile(r"Simulation interrupted"),
    re.compile(r"no such vector"),
    re.compile(r"too few args"),
]

# A figure line: one name, '=', then a number and, for .meas, optional `key= number` pairs
# (`at=`, `targ=`, `trig=`, `from=`, `to=`).
_NAME = r"[A-Za-z_@][^\s=]*"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*({_NAME})\s*=\s*(.*?)\s*$")
FIGURE_VALUE = re.compile(rf"^({_NUMBER})((?:\s+[A-Za-z]+\s*=\s*{_NUMBER})*)$")
# ngspice's own resource report at the end of a batch run, the one single-word line of it.
NGSPICE_REPORT = [re.compile(r"^\s*Stack\s*=\s*\d+\s+bytes\.\s*$")]
# stderr lines that are no error: warnings (with their indented continuation lines) and notes.
STDERR_BENIGN = re.compile(r"^(?:Warning\b|Note\b|\s)")


def kit_root(kit: str = KIT) -> Path:
    """$PDK_ROOT/KIT, or FlowError naming what is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise FlowError("PDK_ROOT is not set: the kit's models are found under $PDK_ROOT/" + kit)
    path = Path(root) / kit
    if not path.is_dir():
        raise FlowError(f"kit folder {path} does not exist ($PDK_ROOT/{kit})")
    return path.resolve()


def models(corner: str, kit: str = KIT, mismatch: bool = False) -> str:
    """The deck lines that load the kit's MOS models at CORNER (tt ss ff sf fs) by absolute path, from the
    corner's mismatch section when MISMATCH is set."""
    if corner not in MOS_SECTIONS:
        raise FlowError(f"unknown MOS corner {corner!r}: the kit's {MOS_LIB} gives {sorted(MOS_SECTIONS)}")
    lib = kit_root(kit) / MOS_LIB
    if not lib.is_file():
        raise FlowError(f"MOS corner library {lib} does not exist")
    if re.search(r"\s", str(lib)):
        raise FlowError(f"MOS corner library path {lib} holds white space, which a .lib line cannot take")
    section = MOS_SECTIONS[corner] + ("_mismatch" if mismatch else "")
    found = re.search(rf"^\s*\.lib\s+{section}\s*$", lib.read_text(errors="replace"), re.I | re.M)
    if not found:
        raise FlowError(f"{lib} has no section .LIB {section} (corner {corner})")
    return f".lib {lib} {section}\n"


def osdi_files(kit: str = KIT) -> list[Path]:
    """The OSDI files that the kit's own .spiceinit loads, as absolute paths that exist."""
    root = kit_root(kit)
    init = root / KIT_SPICEINIT
    if not init.is_file():
        raise FlowError(f"the kit's ngspice init file {init} does not exist")
    files = []
    for number, line in enumerate(init.read_text(errors="replace").splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0] != "osdi":
            continue
        if len(words) != 2:
            raise FlowError(f"{init}:{number}: osdi line without a file: {line!r}")
        text = words[1].strip().strip("'\"")
        text = text.replace("$PDK_ROOT/$PDK", str(root)).replace("${PDK_ROOT}/${PDK}", str(root))
        if "$" in text:
            raise FlowError(f"{init}:{number}: osdi path {text!r} holds a variable other than $PDK_ROOT/$PDK")
        path = Path(text)
        if not path.is_file():
            raise FlowError(f"{init}:{number}: OSDI file {path} does not exist")
        files.append(path)
    if not files:
        raise FlowError(f"{init} names no osdi file: the kit's MOS models (psp103va) would not load")
    return files


def write_spiceinit(folder: Path | str, kit: str = KIT) -> Path:
    """Write FOLDER/.spiceinit: the kit's OSDI files by absolute path, one thread."""
    folder = Path(folder)
    # No `set rndseed` here: it does not fix the kit's mismatch draws, which `.options seed=N` in a deck does.
    lines = [
        f"* written by absent_clock.spice.write_spiceinit from $PDK_ROOT/{kit}/{KIT_SPICEINIT}",
        "set num_threads=1",
    ]
    lines += [f"osdi '{path}'" for path in osdi_files(kit)]
    target = folder / ".spiceinit"
    target.write_text("\n".join(lines) + "\n")
    return target


def parse_figures(output: str, deck: str) -> dict[str, float]:
    """Every `name = number` line of ngspice's standard output; FlowError on a garbled one."""
    figures: dict[str, float] = {}
    for number, line in enumerate(output.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or any(p.match(line) for p in NGSPICE_REPORT):
            continue
        name, value = match.groups()
        parsed = FIGURE_VALUE.match(value)
        if not parsed:
            raise FlowError(f"{deck}: output line {number} is not `name = number`: {line.strip()!r}")
        figure = float(parsed.group(1))
        if name in figures and figures[name] != figure:
            raise FlowError(f"{deck}: figure {name} printed twice with different values "
                            f"({figures[name]!r} and {figure!r}, output line {number})")
        figures[name] = figure
    return figures


def check_output(stdout: str, stderr: str, deck: str) -> None:
    """FlowError naming the deck and the first line that shows an error."""
    for stream, text in (("stdout", stdout), ("stderr", stderr)):
        for number, line in enumerate(text.splitlines(), 1):
            if any(p.search(line) for p in ERROR_PATTERNS):
                raise FlowError(f"{deck}: ngspice {stream} line {number}: {line.strip()}")
    for number, line in enumerate(stderr.splitlines(), 1):
        if line.strip() and not STDERR_BENIGN.match(line):
            raise FlowError(f"{deck}: ngspice stderr line {number} is neither a warning nor a note: "
                            f"{line.strip()}")


def run(deck_text: str, folder: Path | str, kit: str = KIT, guard_s: float = GUARD_S,
        files: dict[str, str] | None = None) -> dict[str, float]:
    """Run DECK_TEXT in the new folder FOLDER, with FILES (name: text) beside it; return its figures."""
    folder = Path(folder)
    exe = shutil.which(NGSPICE)
    if exe is None:
        raise FlowError(f"{NGSPICE} is not on PATH")
    if folder.exists():
        raise FlowError(f"run folder {folder} exists already: every run needs a new one")
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    for name, text in (files or {}).items():
        if "/" in name or name in (deck.name, ".spiceinit", "ngspice.log"):
            raise FlowError(f"run folder {folder}: file name {name!r} is not a plain new name")
        (folder / name).write_text(text)
    title = deck_text.splitlines()[0].strip() if deck_text.strip() else ""
    name = f"deck {deck} ({title!r})"
    write_spiceinit(folder, kit)
    env = dict(os.environ)
    env.update(HOME=str(folder.resolve()), PDK=kit, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([exe, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              errors="replace", timeout=guard_s)
    except subprocess.TimeoutExpired as timeout:
        raise FlowError(f"{name}: ngspice ran past the {guard_s:g} s guard; a time-out is a failure") from timeout
    (folder / "ngspice.log").write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    if done.returncode != 0:
        lines = done.stderr.splitlines() + done.stdout.splitlines()
        first = [line.strip() for line in lines if any(p.search(line) for p in ERROR_PATTERNS)][:1]
        raise FlowError(f"{name}: ngspice exited with {done.returncode}: "
                        f"{first[0] if first else ' | '.join(l.strip() for l in lines[-3:])}")
    check_output(done.stdout, done.stderr, name)
    figures = parse_figures(done.stdout, name)
    if not figures:
        raise FlowError(f"{name}: ngspice printed no `name = number` figure")
    return figures
