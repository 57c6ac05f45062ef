"""async_top testbench in Icarus"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_async_top.sh"
NETLIST = ROOT / "blocks" / "async_top" / "async_top.v"
FAULTS = ROOT / "tests" / "faults"
ROUTED = ROOT / "build" / "blocks" / "async_top" / "results" / "ihp-sg13g2" / "async_top" / "base" / "6_final.v"
BUILD = ROOT / "build" / "async_top_tb_test"
WORKERS = len(os.sched_getaffinity(0))
SEEDS = tuple(range(1, 9))
STAGES = 8

# Tokens the chain holds while a token waits at the sender join: one in every stage, each a transition
CAPACITY = 8

_T = r"(\d+\.\d{3})"
_LINE = {
    "RUN": re.compile(r"RUN env=(slow|fast) seed=(\d+) n=(\d+) smin=(\d+) smax=(\d+) rmin=(\d+) rmax=(\d+) "
                      r"limit_ns=(\d+)$"),
    "RESET": re.compile(rf"RESET t={_T} q=([01]{{8}}) ack=([01]{{8}})$"),
    "DELIVER": re.compile(rf"DELIVER index=(\d+) token=(-?\d+) t={_T}$"),
    "DRAIN": re.compile(rf"DRAIN t={_T} first={_T} last={_T} period={_T}$"),
    "CAPACITY": re.compile(r"CAPACITY stalls=(\d+) held_min=(\d+) held_max=(\d+) occupancy_max=(\d+) "
                           r"q=([01]{8}) receivers=([01])$"),
    "SUMMARY": re.compile(r"SUMMARY env=(slow|fast) sent=(\d+) delivered=(\d+) in_order=([01]) held=(\d+) "
                          r"pass=([01])$"),
}


def _value(text: str):
    if re.fullmatch(r"\d+\.\d{3}", text):
        return float(text)
    if re.fullmatch(r"-?\d+", text) and not re.fullmatch(r"[01]{8}", text):
        return int(text)
    return text


def parse_report(text: str, source: str) -> dict:
    """Read the testbench's report. Lines vvp adds ($finish) are passed over by their form."""
    out = {"deliver": []}
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split(" ", 1)[0]
        if key not in _LINE:
            if re.match(r"\S*async_top_tb\.v:\d+: \$finish called", line) or not line.strip():
                continue
            raise FlowError(f"{source}: line {number}: not a line of the async_top_tb report: {line!r}")
        m = _LINE[key].match(line)
        if not m:
            raise FlowError(f"{source}: line {number}: garbled {key} line: {line!r}")
        values = tuple(_value(v) for v in m.groups())
        if key == "DELIVER":
            out["deliver"].append(values)
            continue
        if key.lower() in out:
            raise FlowError(f"{source}: line {number}: second {key} line")
        out[key.lower()] = values

    # Check the lines every run must have
    for key in ("run", "reset", "drain", "capacity", "summary"):
        if key not in out:
            raise FlowError(f"{source}: no {key.upper()} line in the async_top_tb report")
    return out


def run_bench(*plusargs: str, netlist: Path | None = None, build: Path = BUILD, env: dict | None = None) -> dict:
    design = [str(netlist)] if netlist else []
    proc = subprocess.run(["/bin/sh", str(RUNNER), str(build), *design, "--", *plusargs],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=60)
    if proc.returncode != 0:
        raise FlowError(f"{RUNNER} {' '.join(plusargs)}: exit {proc.returncode}: {proc.stderr.strip()}")
    return parse_report(proc.stdout, f"{RUNNER} {' '.join(plusargs)}")


def run_seeds(*plusargs: str, netlist: Path | None = None) -> list[dict]:
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda seed: run_bench(f"+seed={seed}", *plusargs, netlist=netlist), SEEDS))


def check_delivered(report: dict, env: str, seed: int, n: int) -> None:
    assert report["run"][:3] == (env, seed, n)
    assert report["reset"] == (5.0, "11111111", "00000000")
    assert [index for index, _, _ in report["deliver"]] == list(range(1, n + 1))
    assert [token for _, token, _ in report["deliver"]] == list(range(1, n + 1))
    times = [t for _, _, t in report["deliver"]]
    assert times == sorted(times) and times[0] > 5.0
    assert report["summary"] == (env, n, n, 1, 0, 1)


def full_stages(q: str, receivers: int) -> int:
    """Stages whose output differs from the next stage's or the receiver join's, q written as q[8:1]."""
    levels = [int(bit) for bit in reversed(q)] + [receivers]
    return sum(levels[i] != levels[i + 1] for i in range(STAGES))


def check_fast(reports: list[dict]) -> None:
    for seed, report in zip(SEEDS, reports):
        check_delivered(report, "fast", seed, 32)
        assert report["run"][3:7] == (0, 300, 0, 300)
        assert report["capacity"][3] < CAPACITY


def check_slow(reports: list[dict]) -> None:
    for seed, report in zip(SEEDS, reports):
        check_delivered(report, "slow", seed, 24)
        assert report["run"][3:7] == (200, 400, 4000, 12000)
        stalls, held_min, held_max, occupancy_max, q, receivers = report["capacity"]
        assert (held_min, held_max, occupancy_max) == (CAPACITY, CAPACITY, CAPACITY)
        assert stalls == 24 - CAPACITY
        assert full_stages(q, receivers) == CAPACITY


def test_fast_receiver_delivers_every_token_in_order():
    check_fast(run_seeds("+env=fast", "+n=32"))


def test_slow_receiver_fills_the_chain():
    check_slow(run_seeds("+env=slow", "+n=24"))


@pytest.mark.block
def test_routed_netlist_passes():
    # runs in `make block-tb`, after ORFS; a missing netlist fails in the runner
    print(f"async_top_tb: routed netlist {ROUTED}")
    check_fast(run_seeds("+env=fast", "+n=32", netlist=ROUTED))
    check_slow(run_seeds("+env=slow", "+n=24", netlist=ROUTED))


def delay(cell: str, arc: str) -> float:
    """A specify delay of a cell's Verilog model, rounded to the 1 ps precision of the run."""
    text = (ROOT / "views" / "verilog" / f"{cell}.v").read_text()
    return round(float(re.search(rf"if {re.escape(arc)} = \(([\d.]+),", text).group(1)), 3)


def test_specify_delays_reach_the_run():
    # Send one token 300 ps after the release, once the acknowledge gates have risen (about 150 ps): rout
    # falls after the sender join and the fall delays of the eight stages
    report = run_bench("+env=fast", "+n=1", "+smin=300", "+smax=300")
    check_delivered(report, "fast", 1, 1)
    latency = report["deliver"][0][2] - 5.301
    stages = 8 * delay("async_c2n_1", "(B_N) (A => Q)")

    # Both senders toggle in one time step, so the join falls by either of its two fall arcs
    joins = [delay("async_c2_1", "(!B) (A => Q)"), delay("async_c2_1", "(!A) (B => Q)")]
    assert any(latency == pytest.approx(stages + join, abs=0.0015) for join in joins), (latency, stages, joins)


def test_time_limit_fails():
    with pytest.raises(FlowError, match=r"FAIL time limit 50 ns reached(.|\n)*SUMMARY env=slow .* pass=0"):
        run_bench("+env=slow", "+limit_ns=50")


def test_garbled_report_fails():
    good = ("RUN env=fast seed=1 n=2 smin=0 smax=300 rmin=0 rmax=300 limit_ns=36\n"
            "RESET t=5.000 q=11111111 ack=00000000\n")
    with pytest.raises(FlowError, match=r"line 3: garbled DELIVER"):
        parse_report(good + "DELIVER index=1 token=x t=5.900\n", "case")
    with pytest.raises(FlowError, match=r"no SUMMARY line"):
        parse_report(good + "DRAIN t=6.000 first=5.900 last=5.950 period=0.050\n"
                     "CAPACITY stalls=0 held_min=0 held_max=0 occupancy_max=1 q=11111111 receivers=1\n", "case")


def test_unknown_env_fails():
    with pytest.raises(FlowError, match=r"\+env=medium is not one of slow, fast"):
        run_bench("+env=medium")


@pytest.mark.parametrize("plusargs, message", [
    (("+n=0",), r"\+n=0 is not in 1\.\.4096"),
    (("+seed=0",), r"\+seed=0 must be 1 or more"),
    (("+smin=300", "+smax=200"), r"\+smin=300 \+smax=200 must satisfy 0 <= smin <= smax"),
    (("+rmin=300", "+rmax=200"), r"\+rmin=300 \+rmax=200 must satisfy 0 <= rmin <= rmax"),
], ids=["n_zero", "seed_zero", "smax_below_smin", "rmax_below_rmin"])
def test_plusarg_out_of_range_fails(plusargs, message):
    with pytest.raises(FlowError, match=rf"exit 1: (.|\n)*{message}"):
        run_bench("+env=fast", *plusargs)


def test_missing_iverilog_fails(tmp_path):
    # Keep the one outside tool the runner calls before its check
    (tmp_path / "dirname").symlink_to(shutil.which("dirname"))
    env = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(FlowError, match=r"iverilog not found"):
        run_bench("+env=fast", env=env)


def plant(name: str, tmp_path: Path) -> Path:
    """Apply a deliberate bug to a copy of the block and return the copy."""
    fault = FAULTS / name
    assert fault.read_text().startswith("deliberate test bug")
    (tmp_path / "blocks" / "async_top").mkdir(parents=True)
    faulty = tmp_path / "blocks" / "async_top" / "async_top.v"
    shutil.copy(NETLIST, faulty)
    subprocess.run(["patch", "-p1", "--batch", "-d", str(tmp_path), "-i", str(fault)],
                   check=True, capture_output=True, text=True)
    assert faulty.read_text() != NETLIST.read_text()
    print(f"async_top_tb: planted {name}")
    return faulty


def check_caught(name: str, failure: str, tmp_path: Path) -> None:
    faulty = plant(name, tmp_path)
    for env in ("fast", "slow"):
        with pytest.raises(FlowError, match=failure):
            run_bench(f"+env={env}", netlist=faulty, build=tmp_path / "build")

    # Check the catch is the bug's: the block as written passes the same runs
    for env in ("fast", "slow"):
        assert run_bench(f"+env={env}")["summary"][-1] == 1


def test_ack_not_inverted_is_caught(tmp_path):
    check_caught("async_top_ack_not_inverted.patch", r"FAIL reset left stage 8 at x", tmp_path)


def test_request_two_back_is_caught(tmp_path):
    # Stages 3 and 4 fall in one time step, and stage 3's check runs first
    check_caught("async_top_request_two_back.patch",
                 r"FAIL stage 3 toggled to 0 with upstream 0 and downstream 0 t=", tmp_path)


def test_ack_from_wrong_neighbour_is_caught(tmp_path):
    # Only the acknowledge check sees this bug: the tokens still arrive in order
    check_caught("async_top_ack_wrong_neighbour.patch",
                 r"FAIL stage 1 acknowledge is 1 with stage 2 at 0 since t=", tmp_path)


def test_rout_from_stage_7_is_caught(tmp_path):
    check_caught("async_top_rout_from_stage7.patch", r"FAIL rout toggled to 0 with stage 8 at 1 t=", tmp_path)


def test_ain_from_stage_2_is_caught(tmp_path):
    check_caught("async_top_ain_from_stage2.patch",
                 r"FAIL ain did not follow stage 1 within 0\.050 ns \(ain 1, stage 1 0; toggles: ain 0, stage 1 1\)",
                 tmp_path)
