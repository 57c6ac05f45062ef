"""Rule table from the kit's DRC deck"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from absent_clock.errors import FlowError

GENERATOR = "python3 -m absent_clock.rules"
NOTE = "generated, do not edit"
KIT = "ihp-sg13g2"
DECK_SUBDIR = "libs.tech/klayout/tech/drc/rule_decks"
VALUES_FILE = "sg13g2_tech_default.json"
MAXIMAL_FILE = "sg13g2_maximal.drc"
GRID_KEY = "grid"
DEFAULT_OUT = "tech/sg13g2_rules.json"

# The keys the layout generator uses (values in um). The grid is handled apart (see the module text).
NEEDED: tuple[str, ...] = (
    "NW_c", "NW_d", "NW_e", "NW_f",
    "Act_a", "Act_b", "Act_c",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "CntB_a1",
    "pSD_a", "pSD_b", "pSD_c", "pSD_d", "pSD_e", "pSD_f", "pSD_g", "pSD_i", "pSD_j",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "M2_c", "M2_c1", "M2_d",
)

_READ_RE = re.compile(r"""drc_rules\[\s*(['"])(?P<key>[^'"]+)\1\s*\]""")
_COMMENT_RE = re.compile(r"^\s*#\s*Rule\s+(?P<name>[^\s:]+)\s*:\s*(?P<text>.*?)\s*$")
_CONTINUATION_RE = re.compile(r"^\s*#\s?(?P<text>.*?)\s*$")
_OUTPUT_RE = re.compile(r"""\.output\(\s*"(?P<name>[^"]+)"\s*,\s*"(?P<text>[^"]*)"\s*\)""")
_STATED_RE = re.compile(r"=\s*(?P<value>[0-9]+(?:\.[0-9]+)?)\s*$")
_AREA_RE = re.compile(r"(µm²|um²|µm2|um2)")


def unit_of(text: str) -> str:
    """`um2` where the rule's own text states an area unit (`Min. Metal1 area (µm²) = 0.09`), else `um`."""
    return "um2" if _AREA_RE.search(text or "") else "um"


def rule_name_to_key(name: str) -> str:
    """`Cnt.g1` -> `Cnt_g1`; the whole name maps, so `NW.c1.dig` is `NW_c1_dig`, never `NW_c1`."""
    return name.replace(".", "_")


def _number(value, where: str) -> Decimal:
    """A finite JSON number as an exact Decimal; anything else raises naming `where`."""
    if isinstance(value, bool):
        raise FlowError(f"{where}: {value!r} is not a number")
    if isinstance(value, Decimal):
        number = value
    elif isinstance(value, int):
        number = Decimal(value)
    elif isinstance(value, float):
        if not math.isfinite(value):
            raise FlowError(f"{where}: {value!r} is not a finite number")
        number = Decimal(repr(value))
    else:
        raise FlowError(f"{where}: {value!r} is not a number")
    if not number.is_finite():
        raise FlowError(f"{where}: {value!r} is not a finite number")
    return number


def _check_grid(grid: Decimal, where: str) -> None:
    if grid <= 0:
        raise FlowError(f"{where}: grid {grid} is not positive")


def _check_value(key: str, value: Decimal, grid: Decimal, where: str) -> None:
    if value <= 0:
        raise FlowError(f"{where}: key {key} = {value} is not positive")
    if value % grid != 0:
        raise FlowError(f"{where}: key {key} = {value} is off the {grid} um grid")


def check(table: dict, needed: tuple[str, ...] | None = None, source: str = "rule table",
          area_keys: frozenset[str] = frozenset()) -> None:
    """Validate {key: value}: `grid` and every needed key present, numbers, positive, on the grid (an area
    in AREA_KEYS on the grid squared)."""
    needed = NEEDED if needed is None else needed
    if not isinstance(table, dict):
        raise FlowError(f"{source}: not a table of rules")
    if GRID_KEY not in table:
        raise FlowError(f"{source}: key {GRID_KEY} missing")
    grid = _number(table[GRID_KEY], f"{source}: key {GRID_KEY}")
    _check_grid(grid, source)
    for key in needed:
        if key not in table:
            raise FlowError(f"{source}: needed key {key} missing")
        _check_value(key, _number(table[key], f"{source}: key {key}"), grid * grid if key in area_keys else grid,
                     source)


def deck_dir(decks: str | os.PathLike | None = None) -> Path:
    """The deck folder: `decks`, or the kit's under $PDK_ROOT; raises if unset or missing."""
    if decks is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise FlowError("PDK_ROOT is unset: cannot find the DRC rule deck "
                            f"$PDK_ROOT/{KIT}/{DECK_SUBDIR}")
        path = Path(root) / KIT / DECK_SUBDIR
    else:
        path = Path(decks)
    if not path.is_dir():
        raise FlowError(f"{path}: DRC rule deck folder missing")
    return path


def read_json(path: Path, missing: str, **options):
    """The JSON document at `path`; FlowError naming the path on a missing, unreadable or garbled file."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FlowError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path}: cannot read: {exc}") from None
    try:
        return json.loads(text, **options)
    except json.JSONDecodeError as exc:
        raise FlowError(f"{path}: not valid JSON: line {exc.lineno} column {exc.colno}: {exc.msg}") from None


def read_values(path: Path) -> dict:
    """`drc_rules` of the deck's JSON, floats as exact Decimals; raises on a missing or garbled file."""
    data = read_json(path, "rule value file missing", parse_float=Decimal)
    if not isinstance(data, dict) or "drc_rules" not in data:
        raise FlowError(f"{path}: no drc_rules object")
    rules = data["drc_rules"]
    if not isinstance(rules, dict):
        raise FlowError(f"{path}: drc_rules is not an object")
    return rules


def _read_text(path: Path, deck: Path) -> list[str]:
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path.relative_to(deck).as_posix()}: cannot read: {exc}") from None


def _rule_comment(lines: list[str], index: int) -> tuple[str, str] | None:
    """The nearest `# Rule NAME: TEXT` above line `index`, with its continuation comment lines."""
    for start in range(index, -1, -1):
        match = _COMMENT_RE.match(lines[start])
        if match:
            parts = [match["text"]]
            for line in lines[start + 1:index]:
                more = _CONTINUATION_RE.match(line)
                if not more or _COMMENT_RE.match(line):
                    break
                if more["text"]:
                    parts.append(more["text"])
            text = " ".join(parts)
            return match["name"], f"Rule {match['name']}: {text}".rstrip()
    return None


def _scan_reads(deck: Path) -> dict[str, list[dict]]:
    """key -> every place a `*.drc` file under the deck reads drc_rules['key'], with its rule comment."""
    reads: dict[str, list[dict]] = {}
    for path in sorted(deck.rglob("*.drc")):
        if not path.is_file():
            continue
        rel = path.relative_to(deck).as_posix()
        lines = _read_text(path, deck)
        for index, line in enumerate(lines):
            for match in _READ_RE.finditer(line):
                comment = _rule_comment(lines, index)
                reads.setdefault(match["key"], []).append({
                    "file": rel,
                    "line": index + 1,
                    "rule": comment[0] if comment else None,
                    "text": comment[1] if comment else None,
                })
    return reads


def _scan_maximal(deck: Path) -> dict[str, list[dict]]:
    """key -> every `.output("NAME", "TEXT")` of the extra rules whose whole NAME maps to the key."""
    path = deck / MAXIMAL_FILE
    if not path.is_file():
        raise FlowError(f"{path}: extra rule deck missing")
    outputs: dict[str, list[dict]] = {}
    for index, line in enumerate(_read_text(path, deck)):
        for match in _OUTPUT_RE.finditer(line):
            outputs.setdefault(rule_name_to_key(match["name"]), []).append({
                "file": MAXIMAL_FILE,
                "line": index + 1,
                "rule": match["name"],
                "text": match["text"],
            })
    return outputs


def _stated_value(entry: dict) -> Decimal:
    """The number after the last '=' of an extra rule's output text."""
    where = f"{entry['file']}:{entry['line']}"
    match = _STATED_RE.search(entry["text"])
    if not match:
        raise FlowError(f"{where}: output {entry['rule']!r} states no '= value': {entry['text']!r}")
    try:
        return Decimal(match["value"])
    except InvalidOperation:
        raise FlowError(f"{where}: cannot read the value in {entry['text']!r}") from None


# DIR defaults to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks. For each key in NEEDED:
#
# - the value is `drc_rules[KEY]` of the deck's sg13g2_tech_default.json (um);
# - route 1, a rule file: a `*.drc` file under DIR that reads `drc_rules['KEY']` below its own rule comment
#   (`# Rule M1.b: Min. Metal1 space or notch is 0.18µm`, whose rule name maps to the key by '.' <-> '_');
#   the file (relative to DIR), the rule name and the comment text are recorded;
# - route 2, the deck's extra rules: sg13g2_maximal.drc has `.output("NAME", "TEXT = VALUE")` with NAME
#   mapping to the key as a whole name; the file, the rule name and TEXT are recorded, and VALUE must equal
#   the JSON value. This check also runs for a key found by route 1 when the extra rules output its name.
# - a key found by neither route is an error.
#
# A key that the JSON lacks takes the VALUE its extra rule states (M2.c and M2.c1, Metal2's enclosures of
# Via1, exist only there).
#
# Each entry also records `unit`: `um2` where the rule's text states an area unit (Gat.e, M1.d, pSD.g), else
# `um`. An area must not be converted to nm as a length.
#
# The grid is the JSON's own `drc_rules['grid']` (0.005 um in the kit); no rule file reads that key and the
# extra rules output no rule of that name, so it is not in NEEDED: it is written as the table's top-level
# `grid` and every value in NEEDED must be a positive whole multiple of it.
#
# Every failure raises FlowError naming the path, line or key. `load()` reads the generated table back;
# `check()` validates a table {key: value} that includes `grid`.
def parse(decks: str | os.PathLike | None = None, needed: tuple[str, ...] | None = None) -> dict:
    """Parse the deck into the table document that `main` writes."""
    needed = NEEDED if needed is None else needed
    deck = deck_dir(decks)
    values_path = deck / VALUES_FILE
    values = read_values(values_path)
    source = str(values_path)

    if GRID_KEY not in values:
        raise FlowError(f"{source}: key {GRID_KEY} missing from drc_rules")
    grid = _number(values[GRID_KEY], f"{source}: key {GRID_KEY}")
    _check_grid(grid, source)

    reads = _scan_reads(deck)
    outputs = _scan_maximal(deck)
    rules: dict[str, dict] = {}
    for key in needed:
        extra = outputs.get(key, [])
        if len(extra) > 1:
            places = ", ".join(f"{e['file']}:{e['line']}" for e in extra)
            raise FlowError(f"key {key}: {MAXIMAL_FILE} outputs its rule more than once ({places})")
        if key in values:
            value = _number(values[key], f"{source}: key {key}")
        elif extra:
            # only the extra rules state this value (Metal2's enclosures of Via1)
            value = _stated_value(extra[0])
        else:
            raise FlowError(f"{source}: needed key {key} missing from drc_rules, and {MAXIMAL_FILE} outputs "
                            f"no rule named {key.replace('_', '.')}")
        for entry in extra:
            stated = _stated_value(entry)
            if stated != value:
                raise FlowError(
                    f"key {key}: {entry['file']}:{entry['line']} states {stated} for {entry['rule']}, "
                    f"{VALUES_FILE} has {value}")

        own = [r for r in reads.get(key, []) if r["rule"] is not None and rule_name_to_key(r["rule"]) == key]
        if len(own) > 1:
            places = ", ".join(f"{r['file']}:{r['line']}" for r in own)
            raise FlowError(f"key {key}: read under its own rule comment in more than one place ({places})")
        if own:
            found = own[0]
        elif extra:
            found = extra[0]
        else:
            others = "; ".join(
                f"{r['file']}:{r['line']} reads it under "
                + (f"rule {r['rule']}" if r["rule"] else "no rule comment")
                for r in reads.get(key, []))
            raise FlowError(
                f"key {key}: no rule file under {deck} reads drc_rules['{key}'] under its own rule comment "
                f"and {MAXIMAL_FILE} outputs no rule named {key.replace('_', '.')}"
                + (f" ({others})" if others else ""))
        # an area lies on the grid squared
        _check_value(key, value, grid * grid if unit_of(found["text"]) == "um2" else grid, source)
        rules[key] = {
            "value": float(value),
            "file": found["file"],
            "line": found["line"],
            "rule": found["rule"],
            "text": found["text"],
            "unit": unit_of(found["text"]),
        }

    root = os.environ.get("PDK_ROOT")
    deck_abs = Path(os.path.abspath(deck))
    deck_field = deck_abs.as_posix()
    if root:
        try:
            deck_field = deck_abs.relative_to(os.path.abspath(root)).as_posix()
        except ValueError:
            pass
    return {
        "generator": GENERATOR,
        "note": NOTE,
        "deck": deck_field,
        "grid": float(grid),
        "rules": rules,
    }


def dumps(document: dict) -> str:
    """Sorted keys, two-space indent, UTF-8 text, one trailing newline: a rerun gives the same bytes."""
    return json.dumps(document, sort_keys=True, indent=2, ensure_ascii=False) + "\n"


def load(path: str | os.PathLike = DEFAULT_OUT, needed: tuple[str, ...] | None = None) -> dict[str, float]:
    """key -> value in um from the generated table, `grid` included; raises on any fault."""
    path = Path(path)
    document = read_json(path, f"rule table missing (run `{GENERATOR}`)")
    if not isinstance(document, dict) or not isinstance(document.get("rules"), dict):
        raise FlowError(f"{path}: no rules object")
    if GRID_KEY not in document:
        raise FlowError(f"{path}: key {GRID_KEY} missing")
    table: dict = {GRID_KEY: document[GRID_KEY]}
    for key, entry in document["rules"].items():
        if not isinstance(entry, dict) or "value" not in entry:
            raise FlowError(f"{path}: rules.{key} has no value")
        table[key] = entry["value"]
    check(table, needed, str(path), frozenset(k for k, e in document["rules"].items() if e.get("unit") == "um2"))
    return {key: float(_number(value, f"{path}: key {key}")) for key, value in table.items()}


def areas(path: str | os.PathLike = DEFAULT_OUT) -> set[str]:
    """The keys of the generated table whose rule states an area (um2), not a length."""
    load(path)
    document = json.loads(Path(path).read_text(encoding="utf-8"))
    return {key for key, entry in document["rules"].items() if entry.get("unit") == "um2"}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.split("\n\n")[0])
    parser.add_argument("--decks", help=f"deck folder (default $PDK_ROOT/{KIT}/{DECK_SUBDIR})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"table to write (default {DEFAULT_OUT})")
    args = parser.parse_args(argv)
    text = dumps(parse(args.decks))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as exc:
        print(f"absent_clock.rules: error: {exc}", file=sys.stderr)
        sys.exit(1)
