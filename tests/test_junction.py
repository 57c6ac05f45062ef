"""Precharge node junction capacitance: the kit's parameters, a hand count, and the comparison."""

from pathlib import Path

import pytest

from absent_clock import circuit, junction, route
from absent_clock.errors import FlowError

REPO = Path(__file__).resolve().parents[1]


def test_the_kits_parameters_at_tt():
    params = junction.kit_junction()
    assert params["n"] == {"cjorbot": 0.00097636, "cjorsti": 2.5279e-11, "cjorgat": 3e-11}
    assert params["p"] == {"cjorbot": 0.00086306, "cjorsti": 3.1915e-11, "cjorgat": 2.7474e-11}


def test_missing_or_garbled_parameter_files_fail(tmp_path):
    with pytest.raises(FlowError, match=r"sg13g2_moslv_parm\.lib: missing"):
        junction.kit_junction(tmp_path)
    (tmp_path / "sg13g2_moslv_parm.lib").write_text("cjorbot = '0.001*sg13g2_lv_nmos_cjorbot'\n"
                                                    "cjorbot = '0.002*sg13g2_lv_nmos_cjorbot'\n")
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_ss\n.ENDL\n")
    with pytest.raises(FlowError, match=r"no \.LIB mos_tt section"):
        junction.kit_junction(tmp_path)
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.param sg13g2_lv_nmos_cjorbot= 1.0\n.ENDL\n")
    with pytest.raises(FlowError, match=r"cjorbot of sg13g2_lv_nmos is given 2 different ways"):
        junction.kit_junction(tmp_path)


def layout(*rects):
    return route.Layout("pads", 3000, 3780, [route.Rect(*q) for q in rects], [], [], {}, None)


def test_a_node_beside_one_gate_against_a_hand_count():
    # 400 x 740 nm of n diffusion, its right edge on a gate: area 0.296 um2, gate edge 0.74 um, STI edge
    # 2 x 0.4 + 0.74 = 1.54 um. 0.296e-12 m2 x 9.7636e-4 + 1.54e-6 m x 2.5279e-11 + 0.74e-6 m x 3e-11
    # = 2.8900e-16 + 3.8930e-17 + 2.2200e-17 F = 0.35013 fF
    lay = layout(("ndiff", 0, 0, 400, 740, "X_T"), ("ndc", 100, 100, 260, 260, "X_T"),
                 ("nmos", 400, -180, 530, 920, "A"))
    geometry = junction.diffusion(lay, "X_T")
    assert geometry == {"n": (296000, 1540, 740)}
    assert junction.capacitance(geometry, junction.kit_junction()) == pytest.approx(0.35013, rel=1e-4)


def test_a_node_without_diffusion_fails():
    with pytest.raises(FlowError, match=r"^pads: net X_F has no diffusion$"):
        junction.diffusion(layout(("ndiff", 0, 0, 400, 740, "X_T")), "X_F")


@pytest.mark.parametrize("caps,line", [
    ({"X_T": 0.5, "X_F": 0.6}, "X_T 0.500 fF, X_F 0.600 fF: X_F 20.0% over X_T"),
    ({"X_T": 0.6, "X_F": 0.5}, "X_T 0.600 fF, X_F 0.500 fF: X_T 20.0% over X_F"),
    ({"X_T": 0.5, "X_F": 0.5}, "X_T 0.500 fF, X_F 0.500 fF: equal"),
    ({"S_T": 0.694, "S_F": 0.452, "CO_T": 0.452, "CO_F": 0.694},
     "S_T 0.694 fF, S_F 0.452 fF: S_T 53.5% over S_F; CO_T 0.452 fF, CO_F 0.694 fF: CO_F 53.5% over CO_T"),
], ids=["false larger", "true larger", "equal", "two pairs"])
def test_unequal_nodes_are_named_either_way_round(caps, line):
    assert junction.compare(caps) == line


def test_the_precharge_nodes_of_an_n_block():
    c = circuit.read(REPO / "tests" / "cases" / "synth" / "case_dcvsl_or2.sp")
    assert junction.precharge_nodes(c) == ["X_T", "X_F"]


def test_the_placements_geometry_against_a_hand_count_and_the_twins_equal():
    # xor2_pairs places XMP1 (VDD to X_T) alone in its row and XMN3, XMN5 sharing X_T on a contact. With
    # Cnt_f + Cnt_a + Cnt_c = 340 nm at a row end and 2 Cnt_f + Cnt_a = 380 nm between gates, fingers 500 nm:
    # PMOS 340 x 500 nm, STI edge 2 x 340 + 500, one gate edge of 500; NMOS 380 x 500, STI edge 2 x 380, two
    # gate edges of 500. X_F, the mirror image, must come out the same.
    from absent_clock import place, rules
    table = rules.load(REPO / "tech" / "sg13g2_rules.json")
    pl = place.place(circuit.read(REPO / "tests" / "cases" / "place" / "xor2_pairs.sp"), table)
    hand = {"p": (170000, 1180, 500), "n": (190000, 760, 1000)}
    assert junction.placed_diffusion(pl, "X_T", table) == hand
    assert junction.placed_diffusion(pl, "X_F", table) == hand
    with pytest.raises(FlowError, match=r"net VDDX has no diffusion in the placement$"):
        junction.placed_diffusion(pl, "VDDX", table)
