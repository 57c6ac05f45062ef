"""Extraction penalty"""

import re
from pathlib import Path

import pytest

from absent_clock import penalty
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
TYP = ROOT / "views" / "lib" / "absent_clock_typ_1p20V_25C.lib"


def scaled_copy(tmp_path, factor):
    """views/lib's typical Liberty with every cell_rise and cell_fall value times FACTOR."""
    text = TYP.read_text()

    def scale(match):
        numbers = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}",
                         match.group(2))
        return match.group(1) + numbers

    out = re.sub(r"(cell_(?:rise|fall)\s*\([^)]*\)\s*\{.*?values\s*\()(.*?\))", scale, text, flags=re.S)
    path = tmp_path / TYP.name
    path.write_text(out)
    return path


def test_a_cell_against_itself_has_no_penalty():
    value, _, ratios = penalty.penalty(penalty.delays(TYP, "async_c2_1"), penalty.delays(TYP, "async_c2_1"))
    assert value == 0 and len(ratios) == 4


def test_delays_two_percent_longer_give_two_percent(tmp_path):
    longer = penalty.delays(scaled_copy(tmp_path, 1.02), "async_c2_1")
    value, _, ratios = penalty.penalty(longer, penalty.delays(TYP, "async_c2_1"))
    assert value == pytest.approx(0.02, abs=1e-4)
    assert all(r == pytest.approx(0.02, abs=1e-4) for r in ratios.values())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_arc_in_either_order(order):
    keys = [("A", "rise", "B"), ("B", "fall", "!A")]
    extracted = {keys[order[0]]: 1.03, keys[order[1]]: 1.01}
    value, worst, _ = penalty.penalty(extracted, {k: 1.0 for k in keys})
    assert value == pytest.approx(0.03) and worst == keys[order[0]]


def test_arcs_that_differ_or_are_missing_fail(tmp_path):
    with pytest.raises(FlowError, match="differ in their arcs"):
        penalty.penalty({("A", "rise", "B"): 1.0}, {("B", "rise", "A"): 1.0})
    with pytest.raises(FlowError, match="no arc"):
        penalty.penalty({}, {})
    with pytest.raises(FlowError):
        penalty.delays(tmp_path / "none.lib", "async_c2_1")
