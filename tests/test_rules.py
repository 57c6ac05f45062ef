"""Tests of absent_clock.rules: the committed table, a second reading, and every loud failure.

Failure cases run on a copy of the kit's rule deck under tmp_path (PDK_ROOT pointed at the copy); the kit
itself is only read.
"""

import json
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from absent_clock import rules
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]
COMMITTED = REPO / "tech" / "sg13g2_rules.json"
GAT_C_TEXT = 'output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18")'


def kit_deck() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is unset: the rule tests read the kit's DRC deck")
    return Path(root) / rules.KIT / rules.DECK_SUBDIR


@pytest.fixture
def deck(tmp_path, monkeypatch):
    """A copy of the kit's deck at the kit's place under a PDK_ROOT in tmp_path."""
    root = tmp_path / "pdk"
    copy = root / rules.KIT / rules.DECK_SUBDIR
    shutil.copytree(kit_deck(), copy)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return copy


def edit_values(deck: Path, change) -> None:
    path = deck / rules.VALUES_FILE
    data = json.loads(path.read_text(encoding="utf-8"))
    change(data["drc_rules"])
    path.write_text(json.dumps(data, indent=2), encoding="utf-8")


def replace_in(path: Path, old: str, new: str) -> None:
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{path}: expected one {old!r}"
    path.write_text(text.replace(old, new), encoding="utf-8")


# --- the committed table -------------------------------------------------------------------------------

def test_committed_table_equals_fresh_parse():
    assert COMMITTED.read_text(encoding="utf-8") == rules.dumps(rules.parse())


def test_rerun_gives_identical_bytes(tmp_path):
    first, second = tmp_path / "a.json", tmp_path / "b.json"
    assert rules.main(["--out", str(first)]) == 0
    assert rules.main(["--out", str(second)]) == 0
    assert first.read_bytes() == second.read_bytes()
    header = json.loads(first.read_text(encoding="utf-8"))
    assert header["generator"] == "python3 -m absent_clock.rules"
    assert header["deck"] == f"{rules.KIT}/{rules.DECK_SUBDIR}"


def test_load_committed_table_has_every_needed_key_and_grid():
    table = rules.load(COMMITTED)
    assert set(table) == set(rules.NEEDED) | {"grid"}
    assert table["grid"] == 0.005
    assert all(isinstance(v, float) and v > 0 for v in table.values())


def test_routes_recorded_for_a_rule_file_key_and_an_extra_rule_key():
    document = json.loads(COMMITTED.read_text(encoding="utf-8"))["rules"]
    assert document["M1_b"]["file"] == "beol/5_16_metal1.drc"
    assert document["M1_b"]["rule"] == "M1.b"
    assert document["Gat_c"]["file"] == "sg13g2_maximal.drc"
    assert document["Gat_c"]["rule"] == "Gat.c"
    assert document["M1_d"]["unit"] == "um2"
    assert document["M1_b"]["unit"] == "um"


# --- second reading: the number stated in the rule's own text, parsed apart from the value route ------

def stated_number(text: str, before: str) -> Decimal:
    """The last number in `text` that ends right before `before` (plain string scanning, no regex)."""
    head = text[: text.rindex(before)].rstrip()
    start = len(head)
    while start > 0 and (head[start - 1].isdigit() or head[start - 1] == "."):
        start -= 1
    return Decimal(head[start:])


def test_second_reading_m1_b_from_rule_comment():
    lines = (kit_deck() / "beol" / "5_16_metal1.drc").read_text(encoding="utf-8").splitlines()
    comment = [line for line in lines if line.strip().startswith("# Rule M1.b:")]
    assert len(comment) == 1
    stated = stated_number(comment[0], "µm")
    assert stated == Decimal("0.18")
    assert Decimal(repr(rules.load(COMMITTED)["M1_b"])) == stated


def test_second_reading_gat_c_from_extra_rule_output():
    text = (kit_deck() / "sg13g2_maximal.drc").read_text(encoding="utf-8")
    lines = [line for line in text.splitlines() if 'output("Gat.c",' in line]
    assert len(lines) == 1
    said = lines[0].split('output("Gat.c",', 1)[1]
    stated = Decimal(said.split("=")[-1].split('"')[0].strip())
    assert stated == Decimal("0.18")
    assert Decimal(repr(rules.load(COMMITTED)["Gat_c"])) == stated


def test_a_key_only_the_extra_rules_state_takes_their_value():
    # the values file has no M2_c; the extra rules output M2.c "... = 0.005" and M2.c1 "... = 0.05"
    document = rules.parse(needed=("M2_c", "M2_c1"))["rules"]
    assert (document["M2_c"]["value"], document["M2_c1"]["value"]) == (0.005, 0.05)
    assert document["M2_c"]["file"] == "sg13g2_maximal.drc"


def test_a_key_in_neither_the_values_nor_the_extra_rules_fails(deck):
    with pytest.raises(FlowError, match="needed key M9_c missing from drc_rules, and sg13g2_maximal.drc "
                                        "outputs no rule named M9.c"):
        rules.parse(needed=("M9_c",))


def test_whole_rule_name_matches_nw_c1_not_nw_c1_dig(deck):
    assert rules.rule_name_to_key("NW.c1.dig") == "NW_c1_dig"
    entry = rules.parse(needed=("NW_c1",))["rules"]["NW_c1"]
    assert entry["rule"] == "NW.c1"


# --- deck folder and PDK_ROOT --------------------------------------------------------------------------

def test_missing_deck_folder_fails_naming_it(tmp_path):
    missing = tmp_path / "rule_decks"
    with pytest.raises(FlowError, match="rule_decks: DRC rule deck folder missing"):
        rules.parse(missing)


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT is unset"):
        rules.parse()


def test_pdk_root_unset_cli_exit_status(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["PYTHONPATH"] = str(REPO)
    out = tmp_path / "t.json"
    run = subprocess.run([sys.executable, "-m", "absent_clock.rules", "--out", str(out)],
                         env=env, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "PDK_ROOT is unset" in run.stderr
    assert not out.exists()


def test_decks_under_nokit_fails_naming_it(tmp_path):
    nokit = Path(os.environ["PDK_ROOT"]) / "nokit" / rules.DECK_SUBDIR
    out = tmp_path / "t.json"
    with pytest.raises(FlowError, match="nokit/libs.tech/klayout/tech/drc/rule_decks"):
        rules.main(["--decks", str(nokit), "--out", str(out)])
    assert not out.exists()


# --- the value file ------------------------------------------------------------------------------------

def test_missing_value_file(deck):
    (deck / rules.VALUES_FILE).unlink()
    with pytest.raises(FlowError, match="sg13g2_tech_default.json: rule value file missing"):
        rules.parse()


@pytest.mark.parametrize("text, message", [
    ('{ "drc_rules": { "grid": 0.005, "M1_b": 0.18', "not valid JSON"),
    ('{ "rules": { "grid": 0.005 } }', "no drc_rules object"),
    ('{ "drc_rules": [0.005] }', "drc_rules is not an object"),
])
def test_garbled_value_file(deck, text, message):
    (deck / rules.VALUES_FILE).write_text(text, encoding="utf-8")
    with pytest.raises(FlowError, match=f"sg13g2_tech_default.json: {message}"):
        rules.parse()


@pytest.mark.parametrize("bad", ["0.18", None, True, [0.18]])
def test_value_not_a_number(deck, bad):
    edit_values(deck, lambda r: r.__setitem__("M1_b", bad))
    with pytest.raises(FlowError, match="key M1_b: .* is not a number"):
        rules.parse()


def test_needed_key_missing(deck):
    edit_values(deck, lambda r: r.pop("M1_b"))
    with pytest.raises(FlowError, match="needed key M1_b missing"):
        rules.parse()


def test_grid_missing(deck):
    edit_values(deck, lambda r: r.pop("grid"))
    with pytest.raises(FlowError, match="key grid missing"):
        rules.parse()


@pytest.mark.parametrize("bad", [0, 0.0, -0.18])
def test_value_zero_or_negative(deck, bad):
    edit_values(deck, lambda r: r.__setitem__("M1_b", bad))
    with pytest.raises(FlowError, match="key M1_b = .* is not positive"):
        rules.parse()


def test_value_off_grid_by_0_001(deck):
    edit_values(deck, lambda r: r.__setitem__("M1_b", 0.181))
    with pytest.raises(FlowError, match="key M1_b = 0.181 is off the 0.005 um grid"):
        rules.parse()


def test_value_exactly_on_grid_passes(deck):
    edit_values(deck, lambda r: r.__setitem__("M1_b", 0.185))
    assert rules.parse()["rules"]["M1_b"]["value"] == 0.185


# --- the extra rules (sg13g2_maximal.drc) --------------------------------------------------------------

@pytest.mark.parametrize("json_value", [0.19, 0.17])
def test_json_differs_from_extra_rule_both_orders(deck, json_value):
    edit_values(deck, lambda r: r.__setitem__("Gat_c", json_value))
    with pytest.raises(FlowError, match=rf"key Gat_c: sg13g2_maximal.drc:\d+ states 0.18 for Gat.c, "
                                        rf"sg13g2_tech_default.json has {json_value}"):
        rules.parse()


@pytest.mark.parametrize("stated", ["0.19", "0.17"])
def test_extra_rule_differs_from_json_both_orders(deck, stated):
    replace_in(deck / rules.MAXIMAL_FILE, GAT_C_TEXT, GAT_C_TEXT.replace("= 0.18", f"= {stated}"))
    with pytest.raises(FlowError, match=rf"states {stated} for Gat.c, sg13g2_tech_default.json has 0.18"):
        rules.parse()


def test_extra_rule_output_without_value(deck):
    replace_in(deck / rules.MAXIMAL_FILE, GAT_C_TEXT, GAT_C_TEXT.replace(" = 0.18", ""))
    with pytest.raises(FlowError, match=r"sg13g2_maximal.drc:\d+: output 'Gat.c' states no '= value'"):
        rules.parse()


def test_extra_rule_file_missing(deck):
    (deck / rules.MAXIMAL_FILE).unlink()
    with pytest.raises(FlowError, match="sg13g2_maximal.drc: extra rule deck missing"):
        rules.parse()


# --- a key that no file reads --------------------------------------------------------------------------

def test_key_no_file_reads(deck):
    replace_in(deck / "beol" / "5_16_metal1.drc", "drc_rules['M1_b']", "drc_rules['M1_bx']")
    with pytest.raises(FlowError, match=r"key M1_b: no rule file .* outputs no rule named M1.b"):
        rules.parse()


def test_key_read_only_under_another_rules_comment(deck):
    replace_in(deck / "beol" / "5_16_metal1.drc", "# Rule M1.b: Min. Metal1 space or notch is 0.18µm\n", "")
    with pytest.raises(FlowError, match=r"key M1_b: .*beol/5_16_metal1.drc:\d+ reads it under rule M1.a"):
        rules.parse()


@pytest.mark.parametrize("name", ["M1", "M1.b.x"])
def test_rule_comment_must_name_the_whole_key(deck, name):
    replace_in(deck / "beol" / "5_16_metal1.drc", "# Rule M1.b:", f"# Rule {name}:")
    with pytest.raises(FlowError, match=rf"key M1_b: .*5_16_metal1.drc:\d+ reads it under rule {name}\)"):
        rules.parse()


def test_grid_is_read_by_no_rule_file(deck):
    with pytest.raises(FlowError, match="key grid: no rule file"):
        rules.parse(needed=("grid",))


# --- load() and check() --------------------------------------------------------------------------------

def write_table(tmp_path, change=None) -> Path:
    document = json.loads(COMMITTED.read_text(encoding="utf-8"))
    if change:
        change(document)
    path = tmp_path / "sg13g2_rules.json"
    path.write_text(json.dumps(document), encoding="utf-8")
    return path


def test_load_missing_file(tmp_path):
    with pytest.raises(FlowError, match="absent.json: rule table missing"):
        rules.load(tmp_path / "absent.json")


def test_load_garbled_file(tmp_path):
    path = tmp_path / "t.json"
    path.write_text('{"grid": 0.005, "rules": {', encoding="utf-8")
    with pytest.raises(FlowError, match="t.json: not valid JSON"):
        rules.load(path)


def test_load_needed_key_absent(tmp_path):
    path = write_table(tmp_path, lambda d: d["rules"].pop("Cnt_f"))
    with pytest.raises(FlowError, match="needed key Cnt_f missing"):
        rules.load(path)


@pytest.mark.parametrize("bad, message", [
    (0, "is not positive"), (-0.18, "is not positive"), (0.181, "is off the 0.005 um grid"),
    ("0.18", "is not a number"),
])
def test_load_bad_value(tmp_path, bad, message):
    path = write_table(tmp_path, lambda d: d["rules"]["M1_b"].__setitem__("value", bad))
    with pytest.raises(FlowError, match=f"key M1_b.*{message}"):
        rules.load(path)


def test_load_grid_absent(tmp_path):
    path = write_table(tmp_path, lambda d: d.pop("grid"))
    with pytest.raises(FlowError, match="key grid missing"):
        rules.load(path)


def test_check_on_grid_passes_and_just_off_fails():
    rules.check({"grid": 0.005, "M1_b": 0.185}, needed=("M1_b",))
    with pytest.raises(FlowError, match="key M1_b = 0.186 is off"):
        rules.check({"grid": 0.005, "M1_b": 0.186}, needed=("M1_b",))
    with pytest.raises(FlowError, match="key M1_b = 0.184 is off"):
        rules.check({"grid": 0.005, "M1_b": 0.184}, needed=("M1_b",))


def test_an_area_is_checked_on_the_grid_squared():
    table = {"grid": 0.005, "M2_d": 0.144}
    rules.check(table, ("M2_d",), "t", frozenset({"M2_d"}))
    with pytest.raises(FlowError, match="key M2_d = 0.144 is off the 0.005 um grid"):
        rules.check(table, ("M2_d",), "t")
    with pytest.raises(FlowError, match="key M2_d = 0.14401 is off"):
        rules.check({"grid": 0.005, "M2_d": 0.14401}, ("M2_d",), "t", frozenset({"M2_d"}))
