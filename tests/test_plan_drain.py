"""The plan's 8-stage FIFO in Icarus: four tokens stay behind"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run_plan_drain.sh"

_LINE = {
    "RUN": re.compile(r"RUN reset=(\w+) delays=(\w+) seed=(\d+) n=(\d+) stages=(\d+)$"),
    "DELIVER": re.compile(r"DELIVER index=(\d+) tag=(R|\d+) bit=([01]) t=(\d+)$"),
    "STAGE": re.compile(r"STAGE i=(\d+) ctrl=([01]) done=([01]) ev=(R|-|\d+) q=(R|\d+)$"),
    "FINAL": re.compile(r"FINAL t_last=(\d+) ctrl=([01]+) done=([01]+) done0=([01]) sink_done=([01])$"),
    "SUMMARY": re.compile(
        r"SUMMARY sent=(\d+) delivered=(\d+) reset_tokens=(\d+) in_order=([01]) q_out=(R|\d+)$"),
}


def parse_drain(text: str, source: str) -> dict:
    """Read the model's report; every line that starts with a known key must parse, and RUN, FINAL
    and SUMMARY must each appear once. Lines vvp adds ($finish) are passed over by their prefix."""
    out = {"deliver": [], "stage": {}}
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split(" ", 1)[0]
        if key not in _LINE:
            if re.match(r"\S*plan_drain\.v:\d+: \$finish called", line) or not line.strip():
                continue
            raise FlowError(f"{source}: line {number}: not a line of the plan_drain report: {line!r}")
        m = _LINE[key].match(line)
        if not m:
            raise FlowError(f"{source}: line {number}: garbled {key} line: {line!r}")
        g = m.groups()
        if key == "DELIVER":
            out["deliver"].append((None if g[1] == "R" else int(g[1]), int(g[2])))
        elif key == "STAGE":
            out["stage"][int(g[0])] = {"ctrl": int(g[1]), "done": int(g[2]), "ev": g[3], "q": g[4]}
        else:
            if key.lower() in out:
                raise FlowError(f"{source}: line {number}: second {key} line")
            out[key.lower()] = g
    for key in ("run", "final", "summary"):
        if key not in out:
            raise FlowError(f"{source}: no {key.upper()} line in the plan_drain report")
    return out


def run_model(*plusargs: str, env: dict | None = None) -> dict:
    proc = subprocess.run(["/bin/sh", str(RUNNER), str(ROOT / "build" / "plan_drain_test"), "--", *plusargs],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    if proc.returncode != 0:
        raise FlowError(f"{RUNNER} {' '.join(plusargs)}: exit {proc.returncode}: "
                        f"{(proc.stderr or proc.stdout).strip()}")
    return parse_drain(proc.stdout, f"{RUNNER} {' '.join(plusargs)}")


def real_tokens(report: dict) -> list[int]:
    return [tag for tag, _ in report["deliver"] if tag is not None]


# These tests record the plan's protocol, not a pass of a FIFO. A built FIFO must deliver every token.

# reset state -> tokens of reset content the sink receives before token 1
RESETS = {"odd": 4, "even": 4, "zero": 9}


@pytest.mark.parametrize("reset", sorted(RESETS))
def test_plan_protocol_keeps_the_last_four_tokens(reset):
    rep = run_model(f"+reset={reset}", "+delays=unit", "+n=12")
    assert real_tokens(rep) == list(range(1, 9))           # 8 of the 12 tokens sent
    assert len(real_tokens(rep)) < 12
    assert rep["final"][1:3] == ("10101010", "10101010")     # CTRL and DONE of stages 1..8
    assert rep["final"][3] == "0"                           # the source stopped with DONE_0 low
    assert [rep["stage"][i]["ev"] for i in (1, 3, 5, 7)] == ["12", "11", "10", "9"]
    assert rep["summary"][4] == "8"                          # the FIFO output still shows T-4
    assert int(rep["summary"][2]) == RESETS[reset]           # reset content delivered as tokens
    assert rep["summary"][3] == "1"                          # delivered in order, bits as sent


def test_plan_protocol_outcome_does_not_depend_on_delays():
    rep = run_model("+reset=odd", "+delays=random", "+seed=3", "+n=12")
    assert real_tokens(rep) == list(range(1, 9))
    assert rep["final"][1] == "10101010"


@pytest.mark.parametrize("n, delivered", [(4, []), (5, [1])])
def test_four_tokens_is_the_limit(n, delivered):
    rep = run_model("+reset=odd", f"+n={n}")
    assert real_tokens(rep) == delivered


def test_garbled_report_fails():
    good = "RUN reset=odd delays=unit seed=1 n=12 stages=8\n"
    with pytest.raises(FlowError, match=r"line 2: garbled DELIVER"):
        parse_drain(good + "DELIVER index=1 tag=x bit=0 t=3\n", "case")
    with pytest.raises(FlowError, match=r"no FINAL line"):
        parse_drain(good, "case")


def test_missing_iverilog_fails(tmp_path):
    # a PATH that holds the shell tools the runner uses and no Icarus
    for tool in ("dirname", "mkdir", "grep", "cat"):
        (tmp_path / tool).symlink_to(shutil.which(tool))
    env = dict(os.environ, PATH=str(tmp_path))
    with pytest.raises(FlowError, match=r"iverilog not found"):
        run_model("+reset=odd", env=env)


def test_unknown_reset_state_fails():
    with pytest.raises(FlowError, match=r"\+reset=half is not one of"):
        run_model("+reset=half")
