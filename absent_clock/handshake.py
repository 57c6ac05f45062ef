"""Handshake study of the FIFO stage"""

from __future__ import annotations

import argparse
import math
import random
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from absent_clock import loop, spice
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "prelayout" / "handshake"
BUILD = ROOT / "build" / "handshake"
LIMITS = ROOT / "signoff" / "absent_clock.limits.toml"

STAGES = 8
TOKENS = 24             # tokens sent in the stream and stall runs
SHORT_TOKENS = 3        # tokens sent in the short drain run
SEED = 1                # token codes: random.Random(SEED)
TMAX = 2e-12            # largest time step
PERIOD_FROM = 6         # the token period is the mean interval of output tokens PERIOD_FROM ..
PERIOD_COUNT = 12       # .. PERIOD_FROM + PERIOD_COUNT (1-based delivery numbers)
MIDDLE_STAGE = 4        # second reading of the period: CTRL rises of this stage
PERIOD_AGREE = 0.05     # the two readings may differ by this share of the period
CHARGE_AGREE = 0.01     # the supply charge integrated here against ngspice's own integral
RESET_END = 0.5e-9      # reset released from here, over RESET_EDGE
RESET_EDGE = 20e-12
EXTRACTION_PENALTY = 0.15   # p until the characteriser measures it on the drawn C-elements
WORKERS = 8
TSTOP = {                   # run length by run kind and process
    ("stream", "tt"): 20e-9, ("stream", "ss"): 32e-9,
    ("stall", "tt"): 8e-9, ("stall", "ss"): 12e-9,
    ("short", "tt"): 5e-9, ("short", "ss"): 8e-9,
}
RUN_KINDS = ("stream", "stall", "short")
# Some runs that stopped on a round figure failed there with "Timestep too small"; the stop is moved past it.
STOP_OFFSET = 1.3e-12


@dataclass(frozen=True)
class Candidate:
    name: str
    stage: str                          # file in BENCHES
    env: str                            # "rtz" (latch returns to NULL) or "ref" (latch holds a code)
    about: str
    storage: str                        # "q": the latch outputs store; "s": active-low storage nodes xs.s
    levels: tuple                       # the neighbour loop from CTRL_b falling, (node, edge, label)
    margins: tuple = ()                 # names of the relative-timing margins this protocol relies on
    extra: tuple = ("xs{i}.g",)         # internal nodes recorded in every stage
    params: dict = field(default_factory=dict)   # .param overrides (levers)
    lever_of: str = ""


# Neighbour loops, node templates: {b} producer stage, {c} consumer stage, {r} the rail of the token.
LOOP_CLEAR_DONE = (("ctrl{b}", "f", "capture"), ("q{r}{b}", "r", "latch set"), ("n{r}{c}", "f", "consumer evaluate"),
                   ("done{c}", "r", "consumer completion"), ("ctrl{c}", "f", "consumer CTRL"),
                   ("n{r}{c}", "r", "consumer precharge"), ("done{c}", "f", "consumer completion"),
                   ("xs{b}.g", "r", "G"), ("ctrl{b}", "f", "CTRL"))
LOOP_LOOKAHEAD = (("ctrl{b}", "f", "capture"), ("cb{b}", "r", "capture clock"), ("xs{b}.s{r}", "f", "latch set"),
                  ("q{r}{b}", "r", "latch output"), ("n{r}{c}", "f", "consumer evaluate"),
                  ("done{c}", "r", "consumer completion"), ("ctrl{c}", "f", "consumer CTRL"),
                  ("xs{b}.g", "r", "G"), ("ctrl{b}", "f", "CTRL"))
LOOP_NODES = (("ctrl{b}", "f", "capture"), ("cb{b}", "r", "capture clock"), ("xs{b}.s{r}", "f", "latch set"),
              ("q{r}{b}", "r", "latch output"), ("n{r}{c}", "f", "consumer evaluate"),
              ("done{c}", "r", "consumer completion"), ("ctrl{c}", "f", "consumer CTRL"),
              ("n{r}{c}", "r", "consumer precharge"), ("done{c}", "f", "consumer completion"),
              ("xs{b}.g", "r", "G"), ("ctrl{b}", "f", "CTRL"))
LOOP_ARCH = (("ctrl{b}", "f", "capture"), ("q{r}{b}", "r", "latch set"), ("n{r}{c}", "f", "consumer evaluate"),
             ("done{c}", "r", "consumer completion"), ("q{r}{b}", "f", "clear"), ("xs{b}.x", "r", "stack"),
             ("ctrl{b}", "f", "CTRL"))
LOOP_REF = (("done{c}", "r", "consumer completion"), ("ctrl{b}", "f", "C-element"), ("n{r}{b}", "r", "precharge"),
            ("ctrl{c}", "f", "consumer C-element"), ("n{r}{c}", "r", "consumer precharge"),
            ("ctrl{b}", "r", "C-element"), ("n{r}{b}", "f", "evaluate"), ("ctrl{c}", "r", "consumer C-element"),
            ("n{r}{c}", "f", "consumer evaluate"), ("done{c}", "r", "consumer completion"))

CANDIDATES = [
    Candidate("ref", "stage_ref.sp", "ref", "the paper's coupling, CTRL_i = C(!DONE_{i-1}, DONE_{i+1}), the "
              "producer's precharge nodes in the stack; the latch holds a code", "q", LOOP_REF, ("capture",),
              extra=("xs{i}.x",)),
    Candidate("fb_arch", "stage_fb_arch.sp", "rtz", "full buffer as the architecture words it: one stack node "
              "with every condition in series, latch set through three PMOS", "q", LOOP_ARCH, ("capture",),
              extra=("xs{i}.x",)),
    Candidate("fb_clear_ctrl", "stage_fb_clear_ctrl.sp", "rtz", "full buffer, DONE = NAND of the nodes, CTRL "
              "falls on DONE and G; the consumer clears while its CTRL and DONE are high", "q", LOOP_CLEAR_DONE,
              ("capture", "clear")),
    Candidate("fb_clear_done", "stage_fb_clear_done.sp", "rtz", "as fb_clear_ctrl, but the consumer clears "
              "while its DONE is high, and G waits for the consumer's DONE to fall", "q", LOOP_CLEAR_DONE,
              ("capture", "clear")),
    Candidate("fb_nodes", "stage_fb_nodes.sp", "rtz", "full buffer with an active-low latch set by NMOS on "
              "!CTRL and the node's keeper output; cleared while a consumer node is low; G waits for the "
              "consumer's DONE to fall", "s", LOOP_NODES, ("capture", "set_before_clear", "clear")),
    Candidate("fb_look", "stage_fb_look.sp", "rtz", "as fb_nodes, but the clear stops when the consumer's CTRL "
              "falls, and G waits only for the consumer's CTRL to fall or its DONE to be low", "s",
              LOOP_LOOKAHEAD, ("capture", "set_before_clear", "clear", "set_after_clear")),
    Candidate("fb_hold", "stage_fb_hold.sp", "rtz", "as fb_look, but each node precharges only once the latch "
              "holds its rail, so the set cannot lose to the precharge", "s", LOOP_LOOKAHEAD,
              ("capture", "set_before_clear", "clear", "set_after_clear", "hold")),
]
CHOSEN = "fb_look"

# The chosen protocol's signal timeline: stage {b} and its neighbours around one token, each event the
# first after CTRL_{b} falls.
TIMELINE = (
    ("ctrl{b}", "f", "CTRL_i falls: stage i captures and starts its precharge"),
    ("cb{b}", "r", "CB_i rises: the set of latch i opens"),
    ("xs{b}.s{r}", "f", "latch i stores the rail (s low)"),
    ("q{r}{b}", "r", "latch i output valid: the token is at stage i+1's input"),
    ("n{r}{b}", "r", "stage i's evaluated node precharged"),
    ("xs{b}.k{r}", "f", "its keeper output falls: the set of latch i closes"),
    ("done{b}", "f", "DONE_i falls: stage i precharged"),
    ("ctrl{b}", "r", "CTRL_i rises: stage i waits in evaluate for its next token"),
    ("n{r}{c}", "f", "stage i+1 evaluates the token"),
    ("xs{b}.s{r}", "r", "stage i+1 clears latch i (s high)"),
    ("q{r}{b}", "f", "latch i output NULL"),
    ("done{c}", "r", "DONE_i+1 rises"),
    ("ctrl{c}", "f", "CTRL_i+1 falls: stage i+1 captures"),
    ("cb{c}", "r", "CB_i+1 rises: the clear of latch i is off"),
    ("xs{b}.g", "r", "G_i rises: latch i empty and stage i+1 free"),
    ("ctrl{b}", "f", "CTRL_i falls for the next token"),
)


def timeline(ev: Events, producer: int, t_from: float) -> list[tuple[float, str]]:
    """(time after CTRL_b's fall, text) of each TIMELINE event, in time order."""
    consumer = producer + 1
    t0 = first_after(ev, f"ctrl{producer}", "f", t_from)
    rail = min(("t", "f"), key=lambda r: first_after(ev, f"q{r}{producer}", "r", t0))
    out = []
    for node, edge, text in TIMELINE[1:]:
        name = node.format(b=producer, c=consumer, r=rail)
        out.append((first_after(ev, name, edge, t0) - t0, f"{text} ({name} {'rise' if edge == 'r' else 'fall'})"))
    return sorted(out)


def candidate(name: str) -> Candidate:
    for c in CANDIDATES:
        if c.name == name:
            return c
    raise FlowError(f"unknown candidate {name!r}: one of {[c.name for c in CANDIDATES]}")


def codes(count: int = TOKENS, seed: int = SEED) -> list[int]:
    rng = random.Random(seed)
    return [rng.randint(0, 1) for _ in range(count)]


# ---------------------------------------------------------------------------------------------- decks

_PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)


def override(text: str, params: dict[str, str], source: str) -> str:
    """TEXT with each named .param value replaced; FlowError for a name no .param line defines."""
    left = dict(params)
    out = []
    for line in text.splitlines():
        match = _PARAM.match(line)
        if match:
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))
            pairs = [(k, left.pop(k, v)) for k, v in pairs]
            line = ".param " + " ".join(f"{k}={v}" for k, v in pairs)
        out.append(line)
    if left:
        raise FlowError(f"{source}: no .param defines {sorted(left)[0]!r}")
    return "\n".join(out) + "\n"


def bench_text(name: str) -> str:
    path = BENCHES / name
    if not path.is_file():
        raise FlowError(f"bench {path} does not exist")
    return path.read_text()


def source_states(kind: str, sent: list[int]) -> str:
    """The source's d_state table. rtz: inputs (CTRL_1, DONE_1); a token is presented until DONE_1 is high,
    then NULL until CTRL_1 or DONE_1 is low. ref: input DONE_1; outputs (NT_0, NF_0, QT_0, QF_0); the source
    evaluates the next token while DONE_1 is high and moves it into its latch when DONE_1 falls."""
    lines = [f"* source of {len(sent)} tokens, written by absent_clock.handshake"]
    if kind == "rtz":
        def out(k):
            return "1s 0s" if sent[k] else "0s 1s"
        # state 0: NULL before token 1; 1 + 2k: token k valid; 2 + 2k: NULL after token k
        for c, d in (("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")):
            lines.append(f"0 0s 0s {c} {d} -> {0 if c + d == '11' else 1}")
        for k in range(len(sent)):
            valid, null = 1 + 2 * k, 2 + 2 * k
            following = 1 + 2 * (k + 1) if k + 1 < len(sent) else null
            for c, d in (("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")):
                lines.append(f"{valid} {out(k)} {c} {d} -> {null if d == '1' else valid}")
            for c, d in (("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")):
                lines.append(f"{null} 0s 0s {c} {d} -> {null if c + d == '11' else following}")
        return "\n".join(lines) + "\n"
    if kind == "ref":
        def code(k):
            return "1s 0s" if sent[k] else "0s 1s"
        # state 2k: precharged, latch holds token k; 2k + 1: token k + 1 evaluated, latch holds token k
        for k in range(len(sent)):
            held, evaluated = 2 * k, 2 * k + 1
            if k + 1 < len(sent):
                nodes = "0s 1s" if sent[k + 1] else "1s 0s"
                lines.append(f"{held} 1s 1s {code(k)} 0 -> {held}")
                lines.append(f"{held} 1s 1s {code(k)} 1 -> {evaluated}")
                lines.append(f"{evaluated} {nodes} {code(k)} 1 -> {evaluated}")
                lines.append(f"{evaluated} {nodes} {code(k)} 0 -> {held + 2}")
            else:
                lines.append(f"{held} 1s 1s {code(k)} 0 -> {held}")
                lines.append(f"{held} 1s 1s {code(k)} 1 -> {held}")
        return "\n".join(lines) + "\n"
    raise FlowError(f"unknown environment {kind!r}")


def recorded(cand: Candidate) -> list[str]:
    nodes = ["qt0", "qf0", "done9", "ctrl9", "snt", "snf"]
    for i in range(1, STAGES + 1):
        nodes += [f"ctrl{i}", f"done{i}", f"qt{i}", f"qf{i}", f"nt{i}", f"nf{i}", f"cb{i}"]
        nodes += [n.format(i=i) for n in cand.extra]
        if cand.storage == "s":
            nodes += [f"xs{i}.st", f"xs{i}.sf", f"xs{i}.kt", f"xs{i}.kf"]
    if cand.env == "ref":
        nodes += ["nt0", "nf0"]
    return nodes


def power_up(cand: Candidate, vdd: float) -> str:
    """Reset until RESET_END, and .ic on every latch: stages 3 and 6 at (1, 1), the others at a valid code."""
    end, edge = RESET_END, RESET_END + RESET_EDGE
    lines = [f"vrst rst 0 pwl(0 {vdd:g} {end:.4e} {vdd:g} {edge:.4e} 0)",
             f"vrstb rstb 0 pwl(0 0 {end:.4e} 0 {edge:.4e} {vdd:g})"]
    for i in range(1, STAGES + 1):
        t, f = [(1, 1), (1, 0), (0, 1)][i % 3]
        if cand.storage == "s":
            lines.append(f".ic v(xs{i}.st)={(1 - t) * vdd:g} v(xs{i}.sf)={(1 - f) * vdd:g}")
        else:
            lines.append(f".ic v(qt{i})={t * vdd:g} v(qf{i})={f * vdd:g}")
        lines.append(f".ic v(ctrl{i})=0")
    return "\n".join(lines) + "\n"


def fifo_deck(cand: Candidate, corner: loop.Corner, run: str, sent: list[int]) -> str:
    """The 8-stage FIFO deck of one candidate, run kind and corner."""
    if run not in RUN_KINDS:
        raise FlowError(f"unknown run kind {run!r}: one of {RUN_KINDS}")
    tstop = TSTOP[(run, corner.process)] + STOP_OFFSET
    params = {k: v for k, v in cand.params.items()}
    nblock = override(bench_text("nblock.sp"), {k: v for k, v in params.items() if k in NBLOCK_PARAMS},
                      "nblock.sp")
    stage = override(bench_text(cand.stage), {k: v for k, v in params.items() if k not in NBLOCK_PARAMS},
                     cand.stage)
    sink = f"sink_{cand.env}{'_stall' if run == 'stall' else ''}.sp"
    measure = [f".tran 1p {tstop:.6e} 0 {TMAX:.3e}",
               f".meas tran charge integ i(vvdd) from={RESET_END + RESET_EDGE:.6e} to={tstop:.6e}",
               ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
               "wrdata waves.txt " + " ".join(f"v({n})" for n in recorded(cand)) + " i(vvdd)", ".endc"]
    return loop.fill(BENCHES / "fifo8.sp", {
        "kit": loop.kit_part(corner), "corner": loop.corner_part(corner),
        "nblock": nblock, "stage": stage,
        "source": bench_text(f"source_{cand.env}.sp"), "sink": bench_text(sink),
        "start": power_up(cand, corner.vdd), "measure": "\n".join(measure) + "\n"})


NBLOCK_PARAMS = ("wpre", "wpd", "wfoot", "wkp", "wkn", "lkeep")


# ---------------------------------------------------------------------------------------------- waves

Waves = dict[str, list[float]]


def read_waves(path: Path, names: list[str]) -> Waves:
    """ngspice's wrdata table (one time column, then each vector): every row complete and numeric,
    times increasing, every NAME present; FlowError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"waveform table {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise FlowError(f"{path}: empty waveform table")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise FlowError(f"{path}: first line is not a header starting with 'time': {lines[0][:80]!r}")
    columns = [h[2:-1] if h.startswith("v(") and h.endswith(")") else h for h in header]
    missing = [n for n in names if n not in columns]
    if missing:
        raise FlowError(f"{path}: no column for {missing[0]}")
    data: list[list[float]] = [[] for _ in columns]
    last = None
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(columns):
            raise FlowError(f"{path}:{number}: {len(cells)} values, the header has {len(columns)}")
        try:
            values = [float(c) for c in cells]
        except ValueError as error:
            raise FlowError(f"{path}:{number}: not a number: {error}") from error
        if last is not None and not values[0] > last:
            raise FlowError(f"{path}:{number}: time {values[0]!r} does not increase")
        last = values[0]
        for k, value in enumerate(values):
            data[k].append(value)
    if len(data[0]) < 2:
        raise FlowError(f"{path}: fewer than two time points")
    return dict(zip(columns, data))


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, str]]:
    """(time, 'r'|'f') of every crossing of LEVEL, linearly interpolated, in time order."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if a < level <= b:
            out.append((t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a), "r"))
        elif a >= level > b:
            out.append((t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a), "f"))
    return out


def value_at(t: list[float], v: list[float], when: float) -> float:
    if not t[0] <= when <= t[-1]:
        raise FlowError(f"time {when!r} lies outside the run ({t[0]!r} .. {t[-1]!r})")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


Events = dict[str, list[tuple[float, str]]]


def events(waves: Waves, level: float, after: float) -> Events:
    """Every crossing of LEVEL after AFTER, by node."""
    t = waves["time"]
    return {name: [(x, d) for x, d in crossings(t, v, level) if x > after]
            for name, v in waves.items() if name != "time"}


def first_after(ev: Events, node: str, edge: str, t: float) -> float:
    if node not in ev:
        raise FlowError(f"node {node} was not recorded")
    for x, d in ev[node]:
        if d == edge and x > t:
            return x
    raise FlowError(f"no {'rise' if edge == 'r' else 'fall'} of {node} after {t * 1e12:.1f} ps: run too short")


def level_at(ev: Events, node: str, t: float, initial: int) -> int:
    """The digital level of NODE at time T from its crossings (INITIAL before the first)."""
    level = initial
    for x, d in ev.get(node, []):
        if x > t:
            break
        level = 1 if d == "r" else 0
    return level


# ---------------------------------------------------------------------------------------------- checks

def evaluations(ev: Events, stage: int) -> list[tuple[float, int]]:
    """(time, code) of each evaluation of STAGE: a fall of its NT (code 1) or NF (code 0)."""
    out = [(x, 1) for x, d in ev[f"nt{stage}"] if d == "f"] + [(x, 0) for x, d in ev[f"nf{stage}"] if d == "f"]
    return sorted(out)


def latch_codes(ev: Events, latch: int, initial: tuple[int, int]) -> list[tuple[float, tuple[int, int]]]:
    """(time, (QT, QF)) after each change of latch LATCH's outputs."""
    changes = sorted([(x, "t", d) for x, d in ev[f"qt{latch}"]] + [(x, "f", d) for x, d in ev[f"qf{latch}"]])
    state = list(initial)
    out = []
    for x, rail, d in changes:
        state[0 if rail == "t" else 1] = 1 if d == "r" else 0
        out.append((x, (state[0], state[1])))
    return out


def deliveries(ev: Events, env: str, initial: tuple[int, int]) -> list[tuple[float, int]]:
    """(time, code) of each token the sink takes: rtz, each NULL-to-valid change of the last latch;
    ref, the last latch's code at each rise of the sink's DONE."""
    last = STAGES
    if env == "rtz":
        out, previous = [], initial
        for x, code in latch_codes(ev, last, initial):
            if previous == (0, 0) and code in ((1, 0), (0, 1)):
                out.append((x, code[0]))
            previous = code
        return out
    if env == "ref":
        out = []
        for x, d in ev["done9"]:
            if d == "r":
                qt, qf = level_at(ev, f"qt{last}", x, initial[0]), level_at(ev, f"qf{last}", x, initial[1])
                if (qt, qf) not in ((1, 0), (0, 1)):
                    raise FlowError(f"the sink took latch {last} at {x * 1e12:.1f} ps holding ({qt}, {qf}), "
                                    f"not a valid code")
                out.append((x, qt))
        return out
    raise FlowError(f"unknown environment {env!r}")


def check_identity(sent: list[int], stages: dict[int, list[int]], delivered: list[int]) -> list[str]:
    """H1, identity and order: each stage evaluates a prefix of the tokens sent, each once, in order with
    its code, and the sink takes a prefix of them."""
    failures = []
    for stage, seq in sorted(stages.items()):
        if seq != sent[:len(seq)]:
            k = next(k for k in range(len(seq)) if k >= len(sent) or seq[k] != sent[k])
            failures.append(f"H1 stage {stage}: evaluation {k + 1} has code "
                            f"{seq[k]}, token {k + 1} was sent as "
                            f"{sent[k] if k < len(sent) else 'nothing (more evaluations than tokens)'}")
    if delivered != sent[:len(delivered)]:
        k = next(k for k in range(len(delivered)) if k >= len(sent) or delivered[k] != sent[k])
        failures.append(f"H1 output: delivery {k + 1} has code {delivered[k]}, token {k + 1} was sent as "
                        f"{sent[k] if k < len(sent) else 'nothing (more deliveries than tokens)'}")
    return failures


def check_drain(sent: list[int], delivered: list[int]) -> list[str]:
    """H3: every token sent reaches the output."""
    if len(delivered) < len(sent):
        return [f"H3: {len(delivered)} of {len(sent)} tokens reached the output; {len(sent) - len(delivered)} "
                f"stay in the FIFO"]
    return []


def check_boundary(ev: Events, latch: int, consumer: int, env: str, initial: tuple[int, int]) -> list[str]:
    """H1 and H4 at the consumer's input (latch LATCH read by stage CONSUMER): no (1, 1); no change from one
    valid code to the other while the consumer's foot is on (never, for a latch that returns to NULL); a
    NULL-to-valid change only while the consumer holds no evaluated token; a token leaves only after a
    consumer precharge node has fallen since it arrived."""
    failures = []
    ctrl, nt, nf = f"ctrl{consumer}", f"nt{consumer}", f"nf{consumer}"
    falls = sorted([x for x, d in ev[nt] if d == "f"] + [x for x, d in ev[nf] if d == "f"])
    previous = initial
    arrived = None
    for x, code in latch_codes(ev, latch, initial):
        name = f"latch {latch} at {x * 1e12:.1f} ps"
        foot_on = level_at(ev, ctrl, x, 0) == 1
        evaluated = level_at(ev, nt, x, 1) == 0 or level_at(ev, nf, x, 1) == 0
        if code == (1, 1):
            failures.append(f"H1 {name}: both rails high")
        valid_before = previous in ((1, 0), (0, 1))
        valid_now = code in ((1, 0), (0, 1))
        if valid_before and valid_now and code != previous and (env == "rtz" or foot_on):
            failures.append(f"H1 {name}: valid code changed to the other without NULL"
                            + (" while the consumer's foot is on" if env == "ref" else ""))
        if previous == (0, 0) and valid_now and foot_on and evaluated:
            failures.append(f"H1 {name}: NULL to valid while stage {consumer} holds an evaluated token")
        elif previous == (0, 0) and valid_now and foot_on and env == "ref":
            failures.append(f"H1 {name}: the code changed while the consumer's foot is on")
        if valid_before and code != previous and arrived is not None:
            if not any(arrived < f < x for f in falls):
                failures.append(f"H4 {name}: the token left before a precharge node of stage {consumer} fell")
        if valid_now and code != previous:
            arrived = x
        previous = code
    return failures


# ---------------------------------------------------------------------------------------------- figures

def token_period(times: list[float], first: int = PERIOD_FROM, count: int = PERIOD_COUNT) -> float:
    """Mean interval between deliveries FIRST and FIRST + COUNT (1-based)."""
    if count < 1:
        raise FlowError("the period needs at least one interval")
    if len(times) < first + count:
        raise FlowError(f"{len(times)} deliveries, the period needs {first + count}")
    return (times[first + count - 1] - times[first - 1]) / count


def ctrl_period(ev: Events, stage: int, t_from: float, t_to: float) -> float:
    """Second reading: the mean CTRL-rise interval of STAGE between T_FROM and T_TO."""
    rises = [x for x, d in ev[f"ctrl{stage}"] if d == "r" and t_from <= x <= t_to]
    if len(rises) < 3:
        raise FlowError(f"stage {stage}: {len(rises)} CTRL rises between {t_from * 1e12:.1f} and "
                        f"{t_to * 1e12:.1f} ps, the second reading needs 3")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def level_split(ev: Events, chain: tuple, producer: int, t_from: float) -> list[tuple[str, float]]:
    """Walk CHAIN once from its first event after T_FROM; the rail is the one the producer's latch
    took at that capture. Returns (label, delay) a level."""
    consumer = producer + 1
    start_node = chain[0][0].format(b=producer, c=consumer, r="t")
    t = first_after(ev, start_node, chain[0][1], t_from)
    rail = None
    for r in ("t", "f"):
        node = f"q{r}{producer}"
        try:
            x = first_after(ev, node, "r", t)
        except FlowError:
            continue
        if rail is None or x < rail[1]:
            rail = (r, x)
    if rail is None:
        raise FlowError(f"latch {producer} takes no token after {t * 1e12:.1f} ps")
    out = []
    for node, edge, label in chain[1:]:
        x = first_after(ev, node.format(b=producer, c=consumer, r=rail[0]), edge, t)
        out.append((label, x - t))
        t = x
    return out


def integral(t: list[float], v: list[float], t0: float, t1: float) -> float:
    """Trapezoidal integral of V over T0 .. T1, ends interpolated."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise FlowError(f"integral over {t0!r} .. {t1!r} lies outside the run")
    points = [(t0, value_at(t, v, t0))] + [(x, y) for x, y in zip(t, v) if t0 < x < t1] + [(t1, value_at(t, v, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def worst(values: list[tuple[float, str]], least: bool = True) -> tuple[float, str]:
    """The least (or greatest) (value, where); FlowError when there is none."""
    if not values:
        raise FlowError("no value to take the worst of")
    return min(values) if least else max(values)


def precharge_levels(waves: Waves, ev: Events, vdd: float) -> list[tuple[float, str]]:
    """H2 and HR6: the lower precharge node's voltage at each CTRL rise, every stage."""
    out = []
    for i in range(1, STAGES + 1):
        for x, d in ev[f"ctrl{i}"]:
            if d == "r":
                low = min(value_at(waves["time"], waves[f"nt{i}"], x), value_at(waves["time"], waves[f"nf{i}"], x))
                out.append((low, f"stage {i} at {x * 1e12:.1f} ps"))
    return out


def window_margins(ev: Events, anchor: tuple[str, str], done: tuple[str, str], cut: tuple[str, str],
                   label: str, only: set[float] | None = None) -> list[tuple[float, str]]:
    """For each ANCHOR event (node, edge) that opens a window: the time from the first DONE event after it
    to the first CUT event after it. Negative when the window was cut before the action was done; an action
    never done before the run's end is a failure with no value."""
    out = []
    for node, edge in [anchor]:
        for x, d in ev.get(node, []):
            if d != edge or (only is not None and x not in only):
                continue
            done_at = [y for y, dd in ev.get(done[0], []) if dd == done[1] and y > x]
            cut_at = [y for y, dd in ev.get(cut[0], []) if dd == cut[1] and y > x]
            if not cut_at:
                continue            # the window is still open at the end of the run
            if not done_at:
                out.append((float("-inf"), f"{label} {node} at {x * 1e12:.1f} ps: never done"))
                continue
            out.append((cut_at[0] - done_at[0], f"{label} {node} at {x * 1e12:.1f} ps"))
    return out


def margins(cand: Candidate, waves: Waves, ev: Events) -> dict[str, tuple[float, str]]:
    """The least of each relative-timing margin the candidate relies on, in seconds."""
    out = {}
    for name in cand.margins:
        values = []
        for b in range(1, STAGES + 1):
            c = b + 1
            for r in ("t", "f"):
                if name == "capture":
                    # from the capture clock with this rail evaluated: the latch stores the rail before its set
                    # path closes (the keeper output falls; for a P-latch, the node precharges)
                    if cand.storage == "s":
                        opens, stored, closes = (f"cb{b}", "r"), (f"xs{b}.s{r}", "f"), (f"xs{b}.k{r}", "f")
                    else:
                        opens, stored, closes = (f"ctrl{b}", "f"), (f"q{r}{b}", "r"), (f"n{r}{b}", "r")
                    evaluated = {x for x, d in ev.get(opens[0], []) if d == opens[1]
                                 and level_at(ev, f"n{r}{b}", x, 1) == 0}
                    values += [m for m in window_margins(ev, opens, stored, closes, "capture", evaluated)]
                elif name == "clear" and c <= STAGES:
                    # from the consumer's evaluation: the latch is empty before the clear is cut off
                    cut = {"fb_clear_ctrl": (f"ctrl{c}", "f"), "fb_clear_done": (f"done{c}", "f"),
                           "fb_nodes": (f"n{r}{c}", "r")}.get(cand.lever_of or cand.name, (f"cb{c}", "r"))
                    emptied = (f"xs{b}.s{r}", "r") if cand.storage == "s" else (f"q{r}{b}", "f")
                    values += window_margins(ev, (f"n{r}{c}", "f"), emptied, cut, "clear")
                elif name == "set_before_clear" and c <= STAGES:
                    # from the latch's set: its set path closes before the consumer evaluates and clears it
                    values += window_margins(ev, (f"xs{b}.s{r}", "f"), (f"xs{b}.k{r}", "f"), (f"n{r}{c}", "f"),
                                             "set before clear")
                elif name == "hold":
                    # from the latch's set: the evaluated node is precharged before the consumer clears the rail
                    values += window_margins(ev, (f"xs{b}.s{r}", "f"), (f"n{r}{b}", "r"), (f"xs{b}.s{r}", "r"),
                                             "hold")
            if name == "set_after_clear" and c <= STAGES:
                # from the consumer's evaluation: its clear is off before the producer's next capture clock rises
                for r in ("t", "f"):
                    values += window_margins(ev, (f"n{r}{c}", "f"), (f"cb{c}", "r"), (f"cb{b}", "r"),
                                             "set after clear")
        out[name] = worst(values) if values else (float("nan"), "no event")
    return out


def margin_failures(found: dict[str, tuple[float, str]]) -> list[str]:
    """A relative-timing margin that is negative, or that no event measured, is a failure."""
    out = []
    for name, (value, where) in found.items():
        if math.isnan(value):
            out.append(f"margin {name}: no event measured it")
        elif value < 0:
            out.append(f"margin {name}: {value * 1e12:.1f} ps at {where}")
    return out


# ---------------------------------------------------------------------------------------------- runs

class Runs:
    """New run folders under BUILD, at most WORKERS ngspice processes at once, each timed."""

    def __init__(self, build: Path, workers: int):
        self.build = build
        self.count = 0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(workers)
        self.times: list[tuple[str, float]] = []

    def folder(self, tag: str) -> Path:
        with self.lock:
            self.count += 1
            return self.build / f"{self.count:03d}_{tag}"

    def run(self, tag: str, deck: str) -> dict:
        return self.run_in(tag, deck)[0]

    def run_in(self, tag: str, deck: str, files: dict[str, str] | None = None) -> tuple[dict, Path]:
        folder = self.folder(tag)
        with self.slots:
            start = time.monotonic()
            figures = spice.run(deck, folder, files=files)
            seconds = time.monotonic() - start
        with self.lock:
            self.times.append((tag, seconds))
        print(f"handshake: {tag}: {seconds:.1f} s", flush=True)
        return figures, folder


def fifo_run(runs: Runs, cand: Candidate, corner: loop.Corner, run: str) -> dict:
    sent = codes(SHORT_TOKENS if run == "short" else TOKENS)
    deck = fifo_deck(cand, corner, run, sent)
    tag = f"{cand.name}_{run}_{corner.process}"
    try:
        figures, folder = runs.run_in(tag, deck, {"source.txt": source_states(cand.env, sent)})
    except FlowError as error:
        return {"candidate": cand, "corner": corner, "run": run, "error": str(error)}
    try:
        waves = read_waves(folder / "waves.txt", recorded(cand) + ["i(vvdd)"])
        return analyse(cand, corner, run, sent, waves, figures)
    except FlowError as error:
        return {"candidate": cand, "corner": corner, "run": run, "error": f"{folder}: {error}"}


def analyse(cand: Candidate, corner: loop.Corner, run: str, sent: list[int], waves: Waves, figures: dict) -> dict:
    vdd = corner.vdd
    after = RESET_END + RESET_EDGE
    ev = events(waves, vdd / 2, after)
    result = {"candidate": cand, "corner": corner, "run": run, "sent": len(sent), "failures": []}
    initial_out = (0, 0) if cand.env == "rtz" else (0, 1)
    initial = {}
    for i in range(0, STAGES + 1):
        qt, qf = waves[f"qt{i}"], waves[f"qf{i}"]
        initial[i] = (int(value_at(waves["time"], qt, after) > vdd / 2),
                      int(value_at(waves["time"], qf, after) > vdd / 2))
    # H5: after the release every latch holds what the protocol's reset state says
    for i in range(1, STAGES + 1):
        if initial[i] != initial_out:
            result["failures"].append(f"H5 latch {i} holds {initial[i]} after the release, not {initial_out}")
    stages = {i: [code for _, code in evaluations(ev, i)] for i in range(1, STAGES + 1)}
    delivered = deliveries(ev, cand.env, initial[STAGES])
    result["delivered"] = len(delivered)
    result["accepted"] = len(stages[1])
    reset_tokens = 0
    if cand.env == "ref":
        # tokens of reset content reach the sink first; they are counted and left out of the comparison
        while reset_tokens < len(delivered) and reset_tokens < STAGES and \
                [c for _, c in delivered[reset_tokens:]] != sent[:len(delivered) - reset_tokens]:
            reset_tokens += 1
        if reset_tokens:
            result["failures"].append(f"H5: {reset_tokens} tokens of reset content reached the output first")
    real = delivered[reset_tokens:]
    if run != "stall":
        result["failures"] += check_identity(sent, stages, [c for _, c in real])
        result["failures"] += check_drain(sent, [c for _, c in real])
    for latch in range(0, STAGES):
        result["failures"] += check_boundary(ev, latch, latch + 1, cand.env, initial[latch] if latch else (0, 0))
    if run == "stall":
        result["held"] = len(stages[1])
    if run == "stream":
        times = [x for x, _ in delivered]
        try:
            period = token_period(times)
            result["period"] = period
            result["period_ctrl"] = ctrl_period(ev, MIDDLE_STAGE, times[PERIOD_FROM - 1],
                                                times[PERIOD_FROM + PERIOD_COUNT - 1])
            split = level_split(ev, cand.levels, MIDDLE_STAGE, times[PERIOD_FROM - 1])
            result["levels"] = split
            if cand.name == CHOSEN or cand.lever_of == CHOSEN:
                result["timeline"] = timeline(ev, MIDDLE_STAGE, times[PERIOD_FROM - 1])
        except FlowError as error:
            result["failures"].append(f"period: {error}")
        result["precharge"] = worst(precharge_levels(waves, ev, vdd))
        result["margins"] = margins(cand, waves, ev)
        result["failures"] += margin_failures(result["margins"])
        if "period" in result and "period_ctrl" in result:
            t0, t1 = times[PERIOD_FROM - 1], times[PERIOD_FROM + PERIOD_COUNT - 1]
            result["energy_per_token"] = -vdd * integral(waves["time"], waves["i(vvdd)"], t0, t1) / PERIOD_COUNT
            whole = integral(waves["time"], waves["i(vvdd)"], after, waves["time"][-1])
            if "charge" not in figures:
                result["failures"].append("energy: ngspice printed no charge figure")
            elif abs(whole - figures["charge"]) > CHARGE_AGREE * abs(figures["charge"]):
                result["failures"].append(f"energy: the supply charge {whole:.4e} C integrated here and "
                                          f"ngspice's {figures['charge']:.4e} C differ by more than "
                                          f"{CHARGE_AGREE:.0%}")
            if abs(result["period"] - result["period_ctrl"]) > PERIOD_AGREE * result["period"]:
                result["failures"].append(f"period: the output reading {ps(result['period'])} ps and stage "
                                          f"{MIDDLE_STAGE}'s CTRL reading {ps(result['period_ctrl'])} ps differ "
                                          f"by more than {PERIOD_AGREE:.0%}")
    return result


def vtp(runs: Runs, corner: loop.Corner) -> float:
    """|Vtp| of a 1.12 um PMOS at the corner: |Vgs| at 0.1 uA x W/L with |Vds| = vdd (constant current)."""
    deck = "\n".join([
        "* vtp: threshold of the completion PMOS by the constant-current method",
        loop.kit_part(corner).rstrip(), loop.corner_part(corner).rstrip(),
        "vs s 0 {vdd}", "vd d 0 0", "vg g 0 {vdd}",
        "xp d g s s sg13_lv_pmos w=1.12u l=0.13u ng=1",
        ".dc vg {vdd} 0 -1m",
        f".meas dc vg_on find v(g) when i(vd)={0.1e-6 * 1.12 / 0.13:.6e}",
        ".end"])
    figures = runs.run(f"vtp_{corner.process}", deck)
    if "vg_on" not in figures:
        raise FlowError(f"vtp {corner.name}: no vg_on figure")
    return corner.vdd - figures["vg_on"]


def own_loop(runs: Runs, corner: loop.Corner) -> dict:
    """One stage oscillating on its own completion: the CTRL period, the slower data code."""
    periods = {}
    for code in (0, 1):
        measure = [f".param code={code}", ".tran 1p 8n 0 2e-12"]
        measure += [f".meas tran r{k} when v(ctrl)={corner.vdd / 2:g} rise={k}" for k in range(1, 13)]
        deck = loop.fill(BENCHES / "own_loop.sp", {"kit": loop.kit_part(corner), "corner": loop.corner_part(corner),
                                                   "measure": "\n".join(measure) + "\n"})
        figures = runs.run(f"own_loop_{code}_{corner.process}", deck)
        rises = [figures[f"r{k}"] for k in range(1, 13)]
        periods[code] = loop.steady_period(rises, 3, f"own loop code {code}")[0]
    return {"corner": corner, "periods": periods, "period": max(periods.values())}


# ---------------------------------------------------------------------------------------------- report

def ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def report(dff: dict, own: dict, results: list[dict], vt: dict, runs: Runs) -> str:
    out = ["# handshake study, written by python3 -m absent_clock.handshake", ""]
    for process, res in dff.items():
        target = res["hi"] / (1 + EXTRACTION_PENALTY)
        out.append(f"dff_{process}_period = {ps(res['hi'])}  * ps; target {ps(target)} ps "
                   f"(DFF period / {1 + EXTRACTION_PENALTY:g})")
    for process, res in own.items():
        out.append(f"own_loop_{process}_period = {ps(res['period'])}  * ps, codes 0 / 1: "
                   f"{ps(res['periods'][0])} / {ps(res['periods'][1])}")
    for process, value in vt.items():
        out.append(f"vtp_{process} = {value * 1e3:.0f}  * mV, the completion PMOS is off above vdd - vtp")
    out.append("")
    out.append("| candidate | corner | period (ps) | CTRL reading (ps) | DFF / period | drain | capacity | "
               "lowest node at CTRL rise (V) | margins (ps) | checks |")
    out.append("|---|---|---|---|---|---|---|---|---|---|")
    by_key = {(r["candidate"].name, r["corner"].process, r["run"]): r for r in results}
    seen = []
    for cand in [r["candidate"] for r in results if r["run"] == "stream"]:
        if cand.name in seen:
            continue
        seen.append(cand.name)
        for process in dff:
            stream = by_key.get((cand.name, process, "stream"))
            if stream is None:
                continue
            stall = by_key.get((cand.name, process, "stall"), {})
            short = by_key.get((cand.name, process, "short"), {})
            if "error" in stream:
                out.append(f"| {cand.name} | {process} | run failed | | | | | | | {stream['error'][:120]} |")
                continue
            period = stream.get("period")
            ratio = f"{dff[process]['hi'] / period:.3f}" if period else ""
            drain = "yes" if not [f for f in stream["failures"] + short.get("failures", []) if f.startswith("H3")] \
                and "error" not in short else "no"
            mar = "; ".join(f"{k} {ps(v[0])}" for k, v in stream.get("margins", {}).items())
            fails = stream["failures"] + short.get("failures", []) + stall.get("failures", [])
            kinds = sorted({f.split()[0] for f in fails})
            out.append(f"| {cand.name} | {process} | {ps(period) if period else 'none'} | "
                       f"{ps(stream['period_ctrl']) if 'period_ctrl' in stream else ''} | {ratio} | {drain} | "
                       f"{stall.get('held', '')} | {stream['precharge'][0]:.3f} | {mar} | "
                       f"{'pass' if not fails else 'FAIL ' + ', '.join(kinds)} |")
    out.append("")
    for r in results:
        name = f"{r['candidate'].name} {r['run']} {r['corner'].process}"
        if "error" in r:
            out.append(f"* {name}: run failed: {r['error']}")
            continue
        if r.get("levels"):
            out.append(f"* {name}: levels " + ", ".join(f"{label} {ps(d)}" for label, d in r["levels"])
                       + f"; sum {ps(sum(d for _, d in r['levels']))} ps")
        for x, text in r.get("timeline", []):
            out.append(f"*   {name} timeline: {ps(x):>7} ps  {text}")
        if "energy_per_token" in r:
            out.append(f"* {name}: supply energy per token, all 8 stages, over the period's "
                       f"{PERIOD_COUNT} intervals: {r['energy_per_token'] * 1e15:.1f} fJ")
        for f in r["failures"][:6]:
            out.append(f"* {name}: {f}")
        if len(r["failures"]) > 6:
            out.append(f"* {name}: {len(r['failures']) - 6} more failures")
    total = sum(s for _, s in runs.times)
    out.append(f"* {len(runs.times)} ngspice runs, {total:.0f} s of ngspice time")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.handshake", description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS), help="the lock's corner table")
    parser.add_argument("--build", default=str(BUILD), help="build folder (emptied first)")
    parser.add_argument("--only", default="", help="candidates, comma-separated (default: all and levers)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    corners = loop.read_corners(args.limits)
    chosen = CANDIDATES + LEVERS
    if args.only:
        chosen = [c for c in chosen if c.name in args.only.split(",")]
        if not chosen:
            raise FlowError(f"--only {args.only}: no such candidate")
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runs = Runs(build, args.workers)
    with ThreadPoolExecutor(max_workers=64) as pool:
        dff_jobs = {c.process: pool.submit(loop.dff_task, runs, c) for c in corners}
        own_jobs = {c.process: pool.submit(own_loop, runs, c) for c in corners}
        vt_jobs = {c.process: pool.submit(vtp, runs, c) for c in corners}
        fifo_jobs = [pool.submit(fifo_run, runs, cand, c, run) for cand in chosen for c in corners
                     for run in (LEVER_RUNS if cand.lever_of else RUN_KINDS)]
        dff = {k: j.result() for k, j in dff_jobs.items()}
        own = {k: j.result() for k, j in own_jobs.items()}
        vt = {k: j.result() for k, j in vt_jobs.items()}
        results = [j.result() for j in fifo_jobs]
    text = report(dff, own, results, vt, runs)
    (build / "report.txt").write_text(text)
    sys.stdout.write(text)
    failed = [r for r in results if r["candidate"].name == CHOSEN and ("error" in r or r["failures"])]
    return 1 if failed else 0



def lever(name: str, base: str, about: str, params: dict[str, str]) -> Candidate:
    b = candidate(base)
    return Candidate(name, b.stage, b.env, about, b.storage, b.levels, b.margins, b.extra, params, base)


# Sizes beyond the first cut, each on the level the split names; the values came from a coordinate search
# over the widths, and these runs are their record.
LEVERS: list[Candidate] = [
    lever("fb_look_eval", "fb_look", "evaluate level: wider pulldowns and foot", {"wpd": "1.04u", "wfoot": "1.96u"}),
    lever("fb_look_g", "fb_look", "G level: wider PMOS series, lighter NMOS on the latch outputs",
          {"wgp": "1.65u", "wgn": "0.2u"}),
    lever("fb_look_sized", "fb_look", "every level sized: evaluate, G, capture clock, clear, completion",
          {"wpd": "1.04u", "wfoot": "1.96u", "wgp": "1.65u", "wgn": "0.2u", "wcbp": "1.57u", "wclrp": "1.18u",
           "wdonen": "1.04u"}),
]
LEVER_RUNS = ("stream", "short")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.handshake: {error}\n")
        sys.exit(1)
