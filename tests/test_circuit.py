"""absent_clock.circuit: the reader of cells/CELL.sp and the true-false pair check (DR6)."""

import re
from pathlib import Path

import pytest

from absent_clock import circuit
from absent_clock.errors import FlowError

CASES = Path(__file__).parent / "cases" / "circuit"


def fails(path, line, *fragments):
    """read(path) must raise FlowError starting 'path:line:' and containing every fragment."""
    with pytest.raises(FlowError) as caught:
        circuit.read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    for fragment in fragments:
        assert fragment in message, message
    return message


def variant(tmp_path, case, name, *replacements):
    """A copy of a case file in tmp_path with each (old, new) replaced exactly once."""
    text = (CASES / case).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# --- a good circuit ----------------------------------------------------------------------------------


def test_good_circuit_parses():
    c = circuit.read(CASES / "good_c2.sp")
    assert c.name == "good_c2"
    assert c.ports == ["A", "B", "Q", "VDD", "VSS"]
    assert [d.name for d in c.devices] == ["XMP1", "XMP2", "XMN2", "XMN1", "XMN3", "XMP3", "XMN4", "XMP4"]
    mn1 = c.device("XMN1")  # written over a '+' continuation line, sizes in n
    assert (mn1.drain, mn1.gate, mn1.source, mn1.bulk) == ("n1", "A", "VSS", "VSS")
    assert mn1.model == "sg13_lv_nmos" and mn1.kind == "n"
    assert mn1.w == pytest.approx(0.74e-6, rel=1e-12) and mn1.l == pytest.approx(0.13e-6, rel=1e-12)
    assert (mn1.ng, mn1.m, mn1.role, mn1.rail, mn1.pair, mn1.line) == (1, 1, "stack", None, None, 9)
    mp3 = c.device("XMP3")
    assert (mp3.kind, mp3.ng, mp3.m, mp3.role) == ("p", 2, 1, "inverter")
    assert mp3.w == pytest.approx(2.24e-6, rel=1e-12)
    keeper = c.device("XMP4")
    assert keeper.role == "keeper" and keeper.l == pytest.approx(0.52e-6, rel=1e-12)
    assert c.nets() == ["A", "B", "Q", "VDD", "VSS", "p1", "X", "n1"]
    assert c.internal_nets() == ["p1", "X", "n1"]


def test_unknown_device_name_fails():
    c = circuit.read(CASES / "good_c2.sp")
    with pytest.raises(FlowError, match=r"good_c2\.sp: no device XMN9"):
        c.device("XMN9")


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.sp"
    with pytest.raises(FlowError, match=re.escape(f"{path}: circuit file not found")):
        circuit.read(path)


def test_file_without_subckt_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* only a comment\n")
    fails(path, 1, "no .subckt")


# --- one case file per fault ---------------------------------------------------------------------------

FAULTS = [
    ("no_role.sp", 4, "XMP1: device without a role"),
    ("unknown_role.sp", 4, "unknown role 'driver'"),
    ("unknown_model.sp", 4, "unknown device model 'sg13_hv_pmos'"),
    ("port_untouched.sp", 2, "port B is touched by no device"),
    ("wrong_terminal_count.sp", 4, "expected 4 terminals (drain gate source bulk)"),
    ("size_not_number.sp", 4, "w='1,12u' is not a number"),
    ("missing_w.sp", 4, "XMP1: no w="),
    ("missing_l.sp", 4, "XMP1: no l="),
    ("unknown_comment_key.sp", 4, "unknown key 'size' in the $ comment"),
    ("duplicate_device.sp", 4, "duplicate device name XMN1 (first at line 3)"),
    ("missing_subckt.sp", 2, "device outside .subckt"),
    ("missing_ends.sp", 2, ".subckt missing_ends has no .ends"),
    ("two_subckts.sp", 6, "more than one .subckt (the first is at line 2)"),
    ("device_after_ends.sp", 5, "XMP1: device after .ends"),
    ("continuation_first.sp", 2, "'+' continuation line with no line before it"),
    ("ends_name_mismatch.sp", 5, ".ends must close .subckt ends_name_mismatch"),
    ("nmos_bulk_not_vss.sp", 3, "bulk of an nmos must be VSS, found VDD"),
    ("pmos_bulk_not_vdd.sp", 4, "bulk of a pmos must be VDD, found VSS"),
    ("supply_not_port.sp", 2, "VSS, the bulk of every nmos, is not a port"),
    ("unknown_parameter.sp", 4, "unknown parameter 'as'"),
    ("duplicate_parameter.sp", 4, "parameter w given twice"),
    ("ng_not_integer.sp", 4, "ng='1.5' is not a whole number"),
    ("bad_rail.sp", 4, "rail='X' is not T or F"),
    ("nets_differ_in_case.sp", 4, "nets Y and y differ only in case"),
    ("unsupported_card.sp", 4, ".param: only .subckt and .ends"),
    ("not_x_instance.sp", 4, "MP1: only X instances"),
    ("duplicate_port.sp", 2, "port A listed twice"),
    ("pair_names_no_device.sp", 3, "XMN1: pair=XMN9 names no device"),
    ("pair_not_named_back.sp", 3, "XMN2 (line 4) does not name it back (no pair)"),
    ("pair_self.sp", 3, "pair=XMN1 names the device itself"),
    ("pair_type_differs.sp", 3, "type differs: XMN1 is sg13_lv_nmos, XMP1 is sg13_lv_pmos"),
    ("pair_role_differs.sp", 3, "role differs: XMN1 is pulldown, XMN2 is stack"),
    ("pair_size_differs.sp", 3, "size differs: XMN1 w=0.74u, XMN2 w=0.745u"),
    ("pair_rail_not_swapped.sp", 3, "rails do not swap"),
    ("pair_twin_net_missing.sp", 3, "XMN1's gate A_T maps to A_F (no net A_F in the circuit), but XMN2's gate is B_F"),
]


@pytest.mark.parametrize("case, line, fragment", FAULTS, ids=[case for case, _, _ in FAULTS])
def test_fault_case_fails_with_file_and_line(case, line, fragment):
    fails(CASES / case, line, fragment)


def test_every_case_file_is_exercised():
    used = {case for case, _, _ in FAULTS} | {"good_c2.sp", "good_xor2_pairs.sp", "pair_and2_series_parallel.sp"}
    assert {path.name for path in CASES.glob("*.sp")} == used


# --- limits: a case just past each, and the sizes in both orders ---------------------------------------


@pytest.mark.parametrize("line, found", [
    ("XMN1 n1 A VSS sg13_lv_nmos w=740n", "found 4 fields"),          # 3 terminals
    ("XMN1 n1 A VSS VSS VSS sg13_lv_nmos w=740n", "found 6 fields"),  # 5 terminals
])
def test_terminal_count_just_past(tmp_path, line, found):
    path = variant(tmp_path, "good_c2.sp", "good_c2.sp", ("XMN1 n1 A VSS VSS sg13_lv_nmos w=740n", line))
    fails(path, 9, "expected 4 terminals", found)


@pytest.mark.parametrize("old, new, line, message", [
    ("ng=2 $ role=inverter\nXMP3", "ng=0 $ role=inverter\nXMP3", 12, "ng='0' is not a whole number of at least 1"),
    ("ng=2 m=1", "ng=2 m=0", 13, "m='0' is not a whole number of at least 1"),
    ("w=1.48u", "w=0u", 12, "w=0u is not a positive size"),
    ("w=1.48u", "w=1.48", 12, "w='1.48' is not a number with a u or n suffix"),
    ("w=1.48u", "w=1.48e-6", 12, "w='1.48e-6' is not a number with a u or n suffix"),
    ("w=1.48u", "w=1.48m", 12, "w='1.48m' is not a number with a u or n suffix"),
    ("w=1.48u", "w=1.48uu", 12, "w='1.48uu' is not a number with a u or n suffix"),
])
def test_size_limits(tmp_path, old, new, line, message):
    path = variant(tmp_path, "good_c2.sp", "good_c2.sp", (old, new))
    fails(path, line, message)


def test_smallest_positive_sizes_and_counts_accepted(tmp_path):
    path = variant(tmp_path, "good_c2.sp", "good_c2.sp", ("w=1.48u l=0.13u ng=2", "w=1n l=.5n ng=1 m=1"))
    device = circuit.read(path).device("XMN3")
    assert (device.w, device.l, device.ng, device.m) == (pytest.approx(1e-9), pytest.approx(0.5e-9), 1, 1)


def test_role_keys_accept_spaces_around_equals_and_a_comment_on_the_continuation(tmp_path):
    path = variant(tmp_path, "good_c2.sp", "good_c2.sp",
                   ("XMN1 n1 A VSS VSS sg13_lv_nmos w=740n\n+ l=130n ng=1 $ role=stack",
                    "XMN1 n1 A VSS VSS sg13_lv_nmos w = 740n $ role = stack\n+ l=130n ng=1 $ rail=T"))
    device = circuit.read(path).device("XMN1")
    assert (device.role, device.rail, device.l) == ("stack", "T", pytest.approx(0.13e-6))


# --- pairs --------------------------------------------------------------------------------------------


def test_xor_like_pairing_mirrors_and_is_accepted():
    c = circuit.read(CASES / "good_xor2_pairs.sp")
    pairing = circuit.check_pairs(c)
    assert [(p.first, p.second, p.crossed) for p in pairing.pairs] == [
        ("XMN1", "XMN2", True), ("XMN3", "XMN4", False), ("XMP1", "XMP2", False), ("XMP3", "XMP4", False),
        ("XMN8", "XMN9", False), ("XMP5", "XMP6", False), ("XMP7", "XMP8", False)]
    expected = {"P_T": "P_F", "B_T": "B_F", "Y_T": "Y_F", "n1": "n1", "n2": "n2",
                "CTRL": "CTRL", "DONE": "DONE", "VDD": "VDD", "VSS": "VSS"}
    expected.update({v: k for k, v in expected.items()})
    assert pairing.nets == expected
    # the tree's shared devices (A_T and A_F below n1 and n2) are not twins under the swap of every rail
    assert c.device("XMN5").pair is None and c.device("XMN6").pair is None


def test_dr6_and2_series_against_parallel_is_refused_with_the_reason():
    message = fails(CASES / "pair_and2_series_parallel.sp", 7,
                    "pairing XMN2 <-> XMN4 refused: connectivity differs under the rail swap",
                    "XMN2's drain m already maps to nf (from XMN1 <-> XMN3), but XMN4's drain is P_F",
                    "with drain and source crossed: XMN2's source nf already maps to m")
    assert "size" not in message


def test_dr6_and2_with_unnamed_precharge_nodes_is_refused_after_both_orientations(tmp_path):
    """With internal precharge nodes xT, xF (no rail suffix) the first pair fits either way round; the
    search must try both and still refuse."""
    text = (CASES / "pair_and2_series_parallel.sp").read_text()
    path = tmp_path / "and2_free.sp"
    path.write_text(text.replace("P_T", "xT").replace("P_F", "xF"))
    fails(path, 7, "pairing XMN2 <-> XMN4 refused: connectivity differs",
          "no other drain/source orientation of the pairs before it fits either")


def test_pairing_a_shared_tree_device_is_refused(tmp_path):
    """XMN5 (n1, A_T) and XMN6 (n2, A_F) would need n1 <-> n2, but XMN1 <-> XMN2 fixes n1 to itself."""
    path = variant(tmp_path, "good_xor2_pairs.sp", "xor_bottom.sp",
                   ("nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown\nXMN6",
                    "nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown pair=XMN6\nXMN6"),
                   ("n2 A_F nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown",
                    "n2 A_F nf VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=pulldown pair=XMN5"))
    fails(path, 9, "pairing XMN5 <-> XMN6 refused", "XMN5's drain n1 already maps to n1")


@pytest.mark.parametrize("first, second", [("w=0.745u", "w=0.74u"), ("w=0.74u", "w=0.745u")])
def test_pair_sizes_differing_by_5nm_refused_in_both_orders(tmp_path, first, second):
    path = variant(tmp_path, "good_xor2_pairs.sp", "sizes.sp",
                   ("XMN3 P_T B_T n2 VSS sg13_lv_nmos w=0.74u", f"XMN3 P_T B_T n2 VSS sg13_lv_nmos {first}"),
                   ("XMN4 P_F B_F n2 VSS sg13_lv_nmos w=0.74u", f"XMN4 P_F B_F n2 VSS sg13_lv_nmos {second}"))
    fails(path, 7, "pairing XMN3 <-> XMN4 refused: size differs",
          f"XMN3 {first}", f"XMN4 {second}")


@pytest.mark.parametrize("tail, key", [("l=0.135u ng=1", "l="), ("l=0.13u ng=2", "ng="),
                                       ("l=0.13u ng=1 m=2", "m=")])
def test_pair_l_ng_m_differing_refused(tmp_path, tail, key):
    path = variant(tmp_path, "good_xor2_pairs.sp", "sizes.sp",
                   ("XMN4 P_F B_F n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                    f"XMN4 P_F B_F n2 VSS sg13_lv_nmos w=0.74u {tail}"))
    fails(path, 7, "pairing XMN3 <-> XMN4 refused: size differs", f"XMN4 {key}")


def test_pair_same_size_in_other_notation_accepted(tmp_path):
    path = variant(tmp_path, "good_xor2_pairs.sp", "sizes.sp",
                   ("XMN4 P_F B_F n2 VSS sg13_lv_nmos w=0.74u l=0.13u",
                    "XMN4 P_F B_F n2 VSS sg13_lv_nmos w=740n l=130n"))
    assert len(circuit.check_pairs(circuit.read(path)).pairs) == 7


def test_pair_gate_on_the_same_rail_refused(tmp_path):
    path = variant(tmp_path, "good_xor2_pairs.sp", "gate.sp",
                   ("XMN4 P_F B_F n2", "XMN4 P_F B_T n2"))
    fails(path, 7, "pairing XMN3 <-> XMN4 refused", "XMN3's gate B_T maps to B_F, but XMN4's gate is B_T")


def test_pair_internal_net_against_a_port_refused(tmp_path):
    path = variant(tmp_path, "good_xor2_pairs.sp", "port.sp",
                   ("XMN4 P_F B_F n2 VSS", "XMN4 P_F B_F CTRL VSS"))
    fails(path, 7, "pairing XMN3 <-> XMN4 refused",
          "XMN3's source n2 is an internal net, but XMN4's source CTRL is a port, which maps to itself")


def test_check_pairs_runs_on_its_own_and_repeats():
    c = circuit.read(CASES / "good_xor2_pairs.sp")
    assert circuit.check_pairs(c) == circuit.check_pairs(c)


def test_pair_search_bounded_by_steps(monkeypatch):
    """The good XOR needs one step per pair plus the last: 8 passes, 7 fails loudly."""
    monkeypatch.setattr(circuit, "SWAP_SEARCH_STEPS", 8)
    assert len(circuit.read(CASES / "good_xor2_pairs.sp").devices) == 19
    monkeypatch.setattr(circuit, "SWAP_SEARCH_STEPS", 7)
    fails(CASES / "good_xor2_pairs.sp", 4, "gave up after 7 steps (7 pairs)")
