"""FIFO handshake model in Icarus"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_fifo_handshake.sh"
MODEL = ROOT / "tb" / "fifo_handshake.v"
BUILD = ROOT / "build" / "fifo_handshake_test"
WORKERS = os.cpu_count() or 1

# Tokens a stalled FIFO takes in: one in every other stage, from stage 8 back
CAPACITY = 4
# Gate delays in units, the model's defaults: their ratio is the H6 spread of doc/circuits.md section 4
DELAYS = (10, 28)

_LINE = {
    "RUN": re.compile(r"RUN seed=(\d+) n=(\d+) dmin=(\d+) dmax=(\d+) stall=([01])$"),
    "DELIVER": re.compile(r"DELIVER index=(\d+) token=(-?\d+) bit=([01]) t=(\d+\.\d{3})$"),
    "QUIET": re.compile(r"QUIET t=(\d+\.\d{3})$"),
    "CAPACITY": re.compile(r"CAPACITY accepted=(\d+) held=(\d+)$"),
    "SUMMARY": re.compile(r"SUMMARY sent=(\d+) delivered=(\d+) in_order=([01]) held_in_fifo=(\d+)$"),
}


def parse_report(text: str, source: str) -> dict:
    """Read the model's report. Lines vvp adds ($finish) are passed over by their form."""
    out = {"deliver": []}
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split(" ", 1)[0]
        if key not in _LINE:
            if re.match(r"\S*fifo_handshake\.v:\d+: \$finish called", line) or not line.strip():
                continue
            raise FlowError(f"{source}: line {number}: not a line of the fifo_handshake report: {line!r}")
        m = _LINE[key].match(line)
        if not m:
            raise FlowError(f"{source}: line {number}: garbled {key} line: {line!r}")
        g = m.groups()
        if key == "DELIVER":
            out["deliver"].append((int(g[0]), int(g[1]), int(g[2])))
            continue
        if key.lower() in out:
            raise FlowError(f"{source}: line {number}: second {key} line")
        out[key.lower()] = tuple(int(v) for v in g) if key != "QUIET" else float(g[0])

    # Check the lines every run must have
    for key in ("run", "quiet", "summary"):
        if key not in out:
            raise FlowError(f"{source}: no {key.upper()} line in the fifo_handshake report")
    if out["run"][4] == 1 and "capacity" not in out:
        raise FlowError(f"{source}: no CAPACITY line in a stalled run")
    return out


def run_model(*plusargs: str, runner: Path = RUNNER, build: Path = BUILD, env: dict | None = None) -> dict:
    proc = subprocess.run(["/bin/sh", str(runner), str(build), "--", *plusargs],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    if proc.returncode != 0:
        raise FlowError(f"{runner} {' '.join(plusargs)}: exit {proc.returncode}: {proc.stderr.strip()}")
    return parse_report(proc.stdout, f"{runner} {' '.join(plusargs)}")


def token_bits(seed: int, n: int) -> list[int]:
    """The source's data bits: xorshift32 from seed * 0x9E3779B1, top bit of each draw."""
    mask = 0xFFFFFFFF
    state = (seed * 0x9E3779B1) & mask
    bits = []
    for _ in range(n):
        state ^= (state << 13) & mask
        state ^= state >> 17
        state ^= (state << 5) & mask
        bits.append(state >> 31)
    return bits


def failures(seeds, *plusargs: str, runner: Path = RUNNER, build: Path = BUILD) -> list[tuple[int, str]]:
    """Run each seed and list the ones the model fails, with the runner's message."""
    def outcome(seed):
        try:
            run_model(f"+seed={seed}", *plusargs, runner=runner, build=build)
        except FlowError as error:
            return str(error)
        return None

    with ThreadPoolExecutor(WORKERS) as pool:
        messages = list(pool.map(outcome, seeds))
    return [(seed, message) for seed, message in zip(seeds, messages) if message]


def check_drained(report: dict, seed: int, n: int) -> None:
    assert report["run"][:2] == (seed, n)
    assert [index for index, _, _ in report["deliver"]] == list(range(1, n + 1))
    assert [token for _, token, _ in report["deliver"]] == list(range(1, n + 1))
    assert [bit for _, _, bit in report["deliver"]] == token_bits(seed, n)
    assert report["summary"] == (n, n, 1, 0)


# A listed miss (signoff/pending study:model_source): seeds 78 and 93 of 200 lose a token at the source. The
# source, as source_rtz.sp, returns its token to NULL when DONE_1 is high; with its gates drawn apart, stage 1's
# CTRL rises before DONE_1 falls, and the source takes the stale DONE_1 for the new token's evaluation.
@pytest.mark.xfail(strict=True, reason="listed miss study:model_source: seeds 78 and 93 lose a token at the source")
def test_random_delays_deliver_every_token_in_order():
    seeds = range(1, 201)
    with ThreadPoolExecutor(WORKERS) as pool:
        reports = list(pool.map(lambda seed: run_model(f"+seed={seed}", "+n=24"), seeds))
    for seed, report in zip(seeds, reports):
        assert report["run"][2:] == (*DELAYS, 0)
        check_drained(report, seed, 24)


@pytest.mark.parametrize("n", [1, 5, 12])
def test_fifo_drains(n):
    check_drained(run_model("+seed=3", f"+n={n}"), 3, n)


@pytest.mark.parametrize("seed", [1, 2])
def test_capacity_with_sink_stalled(seed):
    report = run_model(f"+seed={seed}", "+n=24", "+stall=1")
    assert report["capacity"] == (CAPACITY, CAPACITY)
    assert report["summary"] == (CAPACITY, 0, 1, CAPACITY)
    assert report["deliver"] == []


def test_garbled_report_fails():
    good = "RUN seed=1 n=2 dmin=10 dmax=28 stall=0\n"
    with pytest.raises(FlowError, match=r"line 2: garbled DELIVER"):
        parse_report(good + "DELIVER index=1 token=x bit=0 t=3.000\n", "case")
    with pytest.raises(FlowError, match=r"no SUMMARY line"):
        parse_report(good + "QUIET t=90.000\n", "case")


def test_missing_iverilog_fails(tmp_path):
    # Keep the one outside tool the runner calls before its check
    (tmp_path / "dirname").symlink_to(shutil.which("dirname"))
    env = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(FlowError, match=r"iverilog not found"):
        run_model("+seed=1", env=env)


def test_unknown_plusarg_value_fails():
    with pytest.raises(FlowError, match=r"\+stall=2 is not one of 0, 1"):
        run_model("+stall=2")


def test_the_default_spread_is_the_h6_ratio_and_a_wider_one_breaks_the_lookahead():
    model = MODEL.read_text()
    assert f"localparam integer DMIN_DEFAULT = {DELAYS[0]};" in model
    assert f"localparam integer DMAX_DEFAULT = {DELAYS[1]};" in model
    # 1 to 20 units: a stage's CTRL can rise again before its producer's rails are NULL
    caught = failures(range(1, 21), "+n=24", "+dmin=1", "+dmax=20")
    assert caught, "the model with +dmin=1 +dmax=20 passed seeds 1..20"
    seed, message = caught[0]
    assert "FATAL" in message and "fifo_handshake: " in message, f"seed {seed}: {message}"


def test_x_falling_without_its_consumer_term_is_caught(tmp_path):
    # Plant the bug in a copy and run it with a copy of the runner beside it
    text = MODEL.read_text()
    title, body = text.split("\n", 1)
    assert title == "// Self-timed FIFO handshake model"
    x_fall = "wire x_fall = nt[i] & nf[i] & ((nt[i+1] & nf[i+1]) | cb[i+1]);"
    assert body.count(x_fall) == 1
    body = body.replace(x_fall, "wire x_fall = nt[i] & nf[i];")
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "fifo_handshake.v").write_text(
        "// Deliberate test bug: X falls without the consumer precharged or its CTRL low\n" + body)
    shutil.copy(RUNNER, tmp_path / "tb" / RUNNER.name)
    shutil.copy(RUNNER.parent / "common.sh", tmp_path / "tb" / "common.sh")

    seeds = range(1, 6)
    caught = failures(seeds, "+n=24", "+stall=1", runner=tmp_path / "tb" / RUNNER.name, build=tmp_path / "build")
    assert len(caught) == len(seeds), "the model without its consumer term in X passed a seed with the sink stalled"
    assert all("FATAL" in m and "fifo_handshake: H1 at boundary" in m for _, m in caught)

    # Check the catch is the bug's: the model as written passes those seeds
    for seed in seeds:
        report = run_model(f"+seed={seed}", "+n=24", "+stall=1")
        assert report["capacity"] == (CAPACITY, CAPACITY)
