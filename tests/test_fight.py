"""absent_clock.fight: the pre-layout keeper fight of async_c2_1 at one corner, and the runner's own logic."""

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from absent_clock import fight, spice
from absent_clock.errors import FlowError

CELL = fight.CELLS / "async_c2_1.sp"
ALL_FIGHTS = [name for names in fight.FIGHTS.values() for name in names]


def without_keeper(text: str) -> str:
    """The test's own keeper cut: every line that carries role=keeper left out (the cell has no + lines)."""
    assert "\n+" not in text
    return "".join(line for line in text.splitlines(True) if "role=keeper" not in line)


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """async_c2_1 and a copy with the keeper cut, written in a temporary folder, both at tt 25 C."""
    top = tmp_path_factory.mktemp("fight")
    cut = top / "cut" / "async_c2_1.sp"
    cut.parent.mkdir()
    cut.write_text(without_keeper(CELL.read_text()))
    with ThreadPoolExecutor(max_workers=2) as pool:
        cell = pool.submit(fight.measure, CELL, "tt", 25, top / "cell")
        nokeeper = pool.submit(fight.measure, cut, "tt", 25, top / "nokeeper")
        return cell.result(), nokeeper.result()


def test_fight_figures_exist_and_are_within_bound(tt_runs):
    figures, _ = tt_runs
    for name in ALL_FIGHTS:
        assert 0.0 < figures[name] <= fight.FIGHT_MAX, name
    assert figures[fight.HOLD] >= fight.HOLD_MIN
    assert fight.problems(figures) == []


def test_delays_are_measured(tt_runs):
    figures, _ = tt_runs
    for names in fight.DELAYS.values():
        for name in names:
            assert 1e-12 < figures[name] < 1e-9, name


def test_keeper_cut_copy_gives_another_delay(tt_runs):
    """The keeper fights X's edge: cut, Q falls sooner; the copy is the test's own, in a temporary folder."""
    cell, nokeeper = tt_runs
    qf = fight.worst(cell, fight.DELAYS["qf"])
    qf_cut = fight.worst(nokeeper, fight.DELAYS["qf"])
    assert qf - qf_cut > 5e-12
    assert fight.worst(cell, fight.DELAYS["qr"]) > fight.worst(nokeeper, fight.DELAYS["qr"])


def test_device_currents_at_tt(tmp_path):
    """The stack beats the keeper at the fight point; a series pair carries about half of one device."""
    figures = fight.currents(CELL, "tt", 25, tmp_path / "dev")
    for kind, keeper in (("n", "p"), ("p", "n")):
        pair, one = figures[f"i_stack_{kind}"], figures[f"i_one_{kind}"]
        assert 0.5 < pair / (one / 2) < 2.0
        assert figures[f"i_keeper_{keeper}"] < pair / 2
    assert figures["keeper_over_stack_xf"] < 0.5 and figures["keeper_over_stack_xr"] < 0.5


# --- the runner's logic, no ngspice ------------------------------------------------------------------------

def test_worst_takes_the_greater_in_both_orders():
    assert fight.worst({"a": 0.4, "b": 0.6}, ("a", "b")) == 0.6
    assert fight.worst({"a": 0.6, "b": 0.4}, ("a", "b")) == 0.6


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(FlowError, match="printed no b"):
        fight.worst({"a": 0.4}, ("a", "b"))


def good_figures() -> dict[str, float]:
    figures = {name: fight.FIGHT_MAX - 0.001 for name in ALL_FIGHTS}
    figures[fight.HOLD] = fight.HOLD_MIN + 0.001
    return figures


def test_figures_just_inside_the_bounds_pass():
    assert fight.problems(good_figures()) == []


@pytest.mark.parametrize("name", ALL_FIGHTS)
def test_fight_just_past_its_bound_fails(name):
    figures = good_figures()
    figures[name] = fight.FIGHT_MAX + 0.001
    assert fight.problems(figures) == [f"{name} = {fight.FIGHT_MAX + 0.001:.3f} > {fight.FIGHT_MAX}"]


def test_hold_just_under_its_bound_fails():
    figures = good_figures()
    figures[fight.HOLD] = fight.HOLD_MIN - 0.001
    assert len(fight.problems(figures)) == 1 and fight.HOLD in fight.problems(figures)[0]


def test_missing_fight_figure_fails():
    figures = good_figures()
    del figures["fight_xr_b"]
    with pytest.raises(FlowError, match="fight_xr_b"):
        fight.problems(figures)


BENCH = fight.BENCH.read_text()


def test_bench_deck_adds_what_signoff_adds():
    deck = fight.bench_deck(BENCH, CELL, "fs", 125)
    lines = deck.splitlines()
    assert lines[0] == BENCH.splitlines()[0]
    assert ".param vdd=1.2" in lines and ".temp 125" in lines
    assert any(line.startswith(".lib ") and line.endswith(" mos_fs") for line in lines)
    assert f".include {CELL.resolve()}" in lines
    assert "Xdut A B Q VDD VSS async_c2_1" in lines


def test_bench_deck_cell_and_load():
    deck = fight.bench_deck(BENCH, fight.CELLS / "async_c2_2.sp", "tt", 25, cell="async_c2_2", load=4)
    assert "Xdut A B Q VDD VSS async_c2_2" in deck.splitlines()
    assert deck.count(" m=4") == 2 and " m=1" not in deck


def test_bench_deck_without_dut_fails():
    text = BENCH.replace("Xdut A B Q VDD VSS async_c2_1", "Xother A B Q VDD VSS async_c2_1")
    with pytest.raises(FlowError, match="needs one Xdut line, has 0"):
        fight.bench_deck(text, CELL, "tt", 25)


def test_bench_deck_unknown_corner_fails():
    with pytest.raises(FlowError, match="unknown MOS corner 'xx'"):
        fight.bench_deck(BENCH, CELL, "xx", 25)


def test_bench_deck_missing_circuit_fails(tmp_path):
    with pytest.raises(FlowError, match="nocell.sp does not exist"):
        fight.bench_deck(BENCH, tmp_path / "nocell.sp", "tt", 25)


def test_bench_deck_bad_load_fails():
    with pytest.raises(FlowError, match="at least 1"):
        fight.bench_deck(BENCH, CELL, "tt", 25, load=0)


def test_cut_keeper_leaves_out_keeper_devices_only():
    text = CELL.read_text()
    assert fight.cut_keeper(text) == without_keeper(text)
    assert "role=keeper" not in fight.cut_keeper(text)


def test_cut_keeper_takes_continuation_lines():
    text = (".subckt c A Q VDD VSS\nXMP4 X Q VDD VDD sg13_lv_pmos w=0.15u\n+ l=0.78u ng=1 $ role=keeper\n"
            "XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter\n.ends\n")
    assert fight.cut_keeper(text) == (".subckt c A Q VDD VSS\n"
                                      "XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 $ role=inverter\n.ends\n")


def test_cut_keeper_without_keeper_fails():
    with pytest.raises(FlowError, match="no role=keeper device"):
        fight.cut_keeper(without_keeper(CELL.read_text()), "c.sp")


def test_device_deck_without_keeper_fails(tmp_path):
    cut = tmp_path / "async_c2_1.sp"
    cut.write_text(without_keeper(CELL.read_text()))
    with pytest.raises(FlowError, match="inner net"):
        fight.device_deck(cut, "tt", 25)


def test_runner_unknown_corner_fails(tmp_path, capsys):
    assert fight.main(["--corners", "xx:25", "--out", str(tmp_path)]) == 2
    assert "unknown MOS corner 'xx'" in capsys.readouterr().err


def test_runner_garbled_corner_fails(tmp_path, capsys):
    assert fight.main(["--corners", "tt", "--out", str(tmp_path)]) == 2
    assert "not CORNER:TEMP" in capsys.readouterr().err


def signoff_files(folder: Path, corner: str = "tt", temp: float = 25) -> dict[str, str]:
    """A stand-in for the header and netlist that signoff writes: the kit's models and the schematic."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f".param vdd=1.2\n.temp {temp:g}\n{spice.models(corner)}")
    netlist.write_text(CELL.read_text())
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}


def test_signoff_deck_includes_header_and_netlist(tmp_path):
    env = signoff_files(tmp_path)
    deck = fight.signoff_deck(BENCH, Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), "async_c2_2")
    lines = deck.splitlines()
    assert lines[0] == BENCH.splitlines()[0]
    assert f".include {tmp_path / 'header.spice'}" in lines and f".include {tmp_path / 'cells.spice'}" in lines
    assert "Xdut A B Q VDD VSS async_c2_2" in lines
    assert not any(line.startswith((".lib", ".temp", ".param")) for line in lines)


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_run_without_its_variable_fails(tmp_path, unset):
    env = signoff_files(tmp_path)
    del env[unset]
    with pytest.raises(FlowError, match=f"{unset} is not set"):
        fight.signoff_run("async_c2_1", env)


def test_signoff_run_without_its_header_fails(tmp_path):
    env = signoff_files(tmp_path)
    Path(env["SIGNOFF_HEADER"]).unlink()
    with pytest.raises(FlowError, match="header .* does not exist"):
        fight.signoff_run("async_c2_1", env)


def test_signoff_run_prints_the_pre_layout_figures(tmp_path, tt_runs):
    """On the schematic, the command's figures are the pre-layout runner's, and fight_worst is their greatest."""
    figures = fight.signoff_run("async_c2_1", signoff_files(tmp_path))
    cell, _ = tt_runs
    for name in ALL_FIGHTS + [fight.HOLD]:
        assert figures[name] == pytest.approx(cell[name], abs=1e-6), name
    assert figures[fight.WORST] == pytest.approx(max(cell[name] for name in ALL_FIGHTS), abs=1e-6)


def dc_fight_deck(sweep: str, nodeset: str, corner: str) -> str:
    """The second simulation: B held high (A rising) or low (A falling), A swept in DC from the held state."""
    b = "{vdd}" if sweep == "rise" else "0"
    start, stop, step = ("0", "1.2", "0.001") if sweep == "rise" else ("1.2", "0", "-0.001")
    edge = "FALL" if sweep == "rise" else "RISE"
    return "\n".join([
        f"fight_c2 second simulation: DC sweep of A, X {edge.lower()}ing against the keeper",
        ".param vdd=1.2",
        ".temp 25",
        spice.models(corner).rstrip("\n"),
        f".include {CELL}",
        "Xdut A B Q VDD VSS async_c2_1",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 0",
        f"VB B 0 {b}",
        f".nodeset v(xdut.X)={nodeset}",
        f".dc VA {start} {stop} {step}",
        f".meas dc vin FIND v(A) WHEN v(xdut.X)=0.6 {edge}=1",
        ".end",
    ]) + "\n"


def test_fight_against_a_dc_sweep(tmp_path):
    """The transient's fight figures at fs 25 C against a DC sweep of the last input from the keeper's held
    state: X falling is the input's share of its swing up from 0, X rising its share down from vdd. The
    10 ns ramp lags the static flip (slow passage through the keeper's switching point: 0.057 and 0.040 of
    the swing, and less with slower ramps), so the transient lies at most 0.08 above the sweep. At fs the
    two fights lie far apart (0.42 and 0.58 in DC), so a swapped edge or sense lands outside the window."""
    transient = fight.measure(CELL, "fs", 25, tmp_path / "tran")
    falling = spice.run(dc_fight_deck("rise", "1.2", "fs"), tmp_path / "xf")["vin"] / fight.VDD
    rising = (fight.VDD - spice.run(dc_fight_deck("fall", "0", "fs"), tmp_path / "xr")["vin"]) / fight.VDD
    assert 0.0 <= transient["fight_xf_a"] - falling <= 0.08
    assert 0.0 <= transient["fight_xr_a"] - rising <= 0.08


# --- the other C-elements on the same bench ----------------------------------------------------------------

def test_the_inverted_input_is_driven_by_the_inverse_of_b():
    deck = fight.bench_deck(BENCH, fight.CELLS / "async_c2n_1.sp", "tt", 25, cell="async_c2n_1").splitlines()
    assert "Xdut A BN Q VDD VSS async_c2n_1" in deck
    assert "BBN BN 0 V={vdd}-v(B)" in deck


def test_the_reset_is_held_released():
    deck = fight.bench_deck(BENCH, fight.CELLS / "async_c2r_1.sp", "tt", 25, cell="async_c2r_1").splitlines()
    assert "Xdut A B VDD Q VDD VSS async_c2r_1" in deck


@pytest.mark.parametrize("ports, message", [
    ('{ A = "input", B = "input", C = "input", Q = "output", VDD = "inout", VSS = "inout" }', "no node for port C"),
    ('{ A = "input", Q = "output", VDD = "inout", VSS = "inout" }', "takes A, one of B and B_N"),
    ('{ A = "input", B = "input", B_N = "input", Q = "output", VDD = "inout", VSS = "inout" }',
     "takes A, one of B and B_N")])
def test_a_cell_the_bench_cannot_drive_fails(tmp_path, ports, message):
    path = tmp_path / "cells.toml"
    path.write_text(f"[odd]\nports = {ports}\n")
    with pytest.raises(FlowError, match=message):
        fight.dut_lines("odd", path)


def test_the_reset_foot_is_in_the_nmos_stack(tmp_path):
    """async_c2r_1's three-high NMOS stack, the foot on: its current against the two-high stack of
    async_c2_1 at the same widths is about two thirds (three devices in series against two)."""
    three = fight.currents(fight.CELLS / "async_c2r_1.sp", "tt", 25, tmp_path / "c2r")
    two = fight.currents(CELL, "tt", 25, tmp_path / "c2")
    assert 0.55 < three["i_stack_n"] / two["i_stack_n"] < 0.8
    assert three["i_stack_p"] == pytest.approx(two["i_stack_p"], rel=1e-6)
    deck = fight.device_deck(fight.CELLS / "async_c2r_1.sp", "tt", 25)
    assert "Xhsn_XMN6 hsn_n2 vdd 0 0 sg13_lv_nmos" in deck and "XMP6" not in deck
