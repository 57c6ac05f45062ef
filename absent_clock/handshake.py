"""Handshake study of the FIFO stage"""

from __future__ import annotations

import argparse
import math
import random
import re
import resource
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
RAIL_SHARE = 0.1        # a latch has regenerated once its output is within this share of vdd of its rail
RESET_END = 0.5e-9      # reset released from here, over RESET_EDGE
RESET_EDGE = 20e-12
WORKERS = 8

# Pre-layout target without wiring: the DFF period over 1 + p, p the extraction penalty of async_c2_1, its
# extracted delay over its circuit's on the worst arc at 96.6 ps and 5 fF (`make penalty`). A run with H7's
# wiring is held to the DFF period itself, so that the wiring is not counted twice.
EXTRACTION_PENALTY = {"tt": 0.0142, "ss": 0.0315}

# Run lengths at a fast corner without wiring; a slow corner (ss, 1.08 V or 125 C) and wiring stretch them.
TSTOP = {"stream": 20e-9, "stall": 8e-9, "short": 5e-9}
SLOW_STRETCH = 1.6
WIRED_STRETCH = 1.4
RUN_KINDS = ("stream", "stall", "short")
# Some runs that stopped on a round figure failed there with "Timestep too small"; the stop is moved past it.
STOP_OFFSET = 1.3e-12
# A run whose FIFO still moves this close to its end is reported as too short.
QUIET_TAIL = 0.05


# ---------------------------------------------------------------------------------------------- corners

# H6: every process corner at three supplies and temperatures, beside the lock's two Liberty corners.
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
H6_SUPPLIES = ((1.08, 125.0), (1.20, 125.0), (1.32, -40.0))
_CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(\d)p(\d\d)V_(m?)(\d+)C$")


def corner_name(process: str, vdd: float, temp: float) -> str:
    volts = f"{vdd:.2f}".replace(".", "p")
    return f"{process}_{volts}V_{'m' if temp < 0 else ''}{abs(temp):g}C"


def parse_corner(name: str) -> loop.Corner:
    """A corner from its name, such as sf_1p20V_125C or ff_1p32V_m40C."""
    match = _CORNER_NAME.match(name)
    if not match:
        raise FlowError(f"corner {name!r} is not PROCESS_XpYYV_TC (process one of {PROCESSES}, m for minus)")
    process, whole, hundredths, minus, degrees = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    return loop.Corner(name, process, float(f"{whole}.{hundredths}"), temp)


def h6_corners(lock: list[loop.Corner]) -> list[loop.Corner]:
    """The lock's corners, then every H6 corner not at the same process, vdd and temperature as one of them."""
    out = list(lock)
    for process in PROCESSES:
        for vdd, temp in H6_SUPPLIES:
            if not any((c.process, c.vdd, c.temp) == (process, vdd, temp) for c in out):
                out.append(loop.Corner(corner_name(process, vdd, temp), process, vdd, temp))
    return out


def corners_of(spec: str, lock: list[loop.Corner]) -> list[loop.Corner]:
    """lock, h6, or names (the lock's or PROCESS_XpYYV_TC), comma-separated."""
    if spec == "lock":
        return list(lock)
    if spec == "h6":
        return h6_corners(lock)
    named = {c.name: c for c in lock}
    return [named[name] if name in named else parse_corner(name) for name in spec.split(",") if name]


def is_slow(corner: loop.Corner) -> bool:
    return corner.process == "ss" or corner.vdd < 1.15 or corner.temp > 100


# ---------------------------------------------------------------------------------------------- loads

@dataclass(frozen=True)
class Load:
    """Wiring added to the FIFO: a capacitor to VSS on nets inside each stage and on the nets between."""
    name: str
    inside: float = 0.0         # F on each net inside a stage
    between: float = 0.0        # F on each net between stages
    nodes: tuple = ()           # (net, F) on nets inside a stage, named; the larger of this and INSIDE


BARE = Load("bare")
H7 = Load("h7", inside=2e-15, between=5e-15)
_NODE_LOAD = re.compile(r"^([A-Za-z]\w*(?:\+[A-Za-z]\w*)*)=(\d+(?:\.\d+)?)f$")


def parse_load(spec: str) -> Load:
    """bare, h7, or NET+NET=CAPf (femtofarads on the named nets inside each stage); the net `storage` stands
    for each candidate's storage nets (`load_for`)."""
    if spec == "bare":
        return BARE
    if spec == "h7":
        return H7
    match = _NODE_LOAD.match(spec)
    if not match:
        raise FlowError(f"load {spec!r} is not bare, h7 or NET+NET=CAPf (such as kt+kf=2f)")
    cap = float(match.group(2)) * 1e-15
    return Load(spec, nodes=tuple((net.lower(), cap) for net in match.group(1).split("+")))


def load_for(load: Load, storage_nets: tuple) -> Load:
    """LOAD with its net `storage` replaced by STORAGE_NETS, at the same capacitance."""
    named = dict(load.nodes)
    if "storage" not in named:
        return load
    cap = named.pop("storage")
    for net in storage_nets:
        named[net] = max(named.get(net, 0.0), cap)
    return Load(load.name, load.inside, load.between, tuple(named.items()))


@dataclass(frozen=True)
class Case:
    """One corner, wiring and mismatch sample of a FIFO run."""
    corner: loop.Corner
    load: Load = BARE
    seed: int = 0               # the mismatch sample's `.options seed`; 0 for the corner's nominal models

    @property
    def label(self) -> str:
        return f"{self.corner.name} {self.load.name}" + (f" seed {self.seed}" if self.seed else "")

    @property
    def tag(self) -> str:
        text = f"{self.corner.name}_{self.load.name}" + (f"_seed{self.seed}" if self.seed else "")
        return re.sub(r"[^\w.]+", "_", text)


def run_length(run: str, case: Case, stretch: float = 1.0) -> float:
    """The run's length: TSTOP's, stretched at a slow corner, with wiring and by the candidate's STRETCH."""
    stretch *= (SLOW_STRETCH if is_slow(case.corner) else 1.0) * (WIRED_STRETCH if case.load != BARE else 1.0)
    return TSTOP[run] * stretch


# ---------------------------------------------------------------------------------------------- candidates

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
    capacity: int = STAGES + 1          # tokens an 8-stage FIFO holds with its sink stopped, by the protocol
    inverter: tuple = ("{wqop}", "{wqon}")   # PMOS and NMOS widths of the inverter the storage node drives
    stretch: float = 1.0                # runs this much longer, for a protocol slower than the runs allow

    @property
    def storage_nets(self) -> tuple:
        """The keeper outputs and, where the stage has a latch with storage nodes, those nodes: the nets
        that the load `storage=CAPf` names."""
        return ("kt", "kf") + (("st", "sf") if self.storage in ("s", "c") else ())


@dataclass(frozen=True)
class Latch:
    """Where a candidate's latch stores a rail and when its set window opens and closes."""
    store: str                          # storage node template
    active: str                         # the storage node's edge when it stores: "f" or "r"
    opens: tuple                        # (node, edge) that opens the set window
    closes: tuple                       # (node, edge) that closes it
    output: str = "q{r}{b}"             # the latch output, high when the rail is held


LATCHES = {
    # active-low storage set through NMOS on CB and the evaluated node's keeper output
    "s": Latch("xs{b}.s{r}", "f", ("cb{b}", "r"), ("xs{b}.k{r}", "f")),
    # the output itself stores, set from CTRL's fall until the evaluated node has precharged
    "q": Latch("q{r}{b}", "r", ("ctrl{b}", "f"), ("n{r}{b}", "r")),
    # active-low storage set through NMOS on the evaluated node's inverter, from the node's fall to its
    # precharge; the window is the rail's own, and CTRL falls only once the latch holds
    "c": Latch("xs{b}.s{r}", "f", ("xs{b}.k{r}", "r"), ("xs{b}.k{r}", "f")),
}
# A candidate whose storage is "none" has no latch: its precharge nodes' inverters are the consumer's input
# rails, and it has no capture window.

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
LOOP_PS0 = (("ctrl{b}", "r", "CTRL"), ("n{r}{b}", "f", "evaluate"), ("q{r}{b}", "r", "output"),
            ("n{r}{c}", "f", "consumer evaluate"), ("done{c}", "r", "consumer completion"),
            ("ctrl{b}", "f", "CTRL"), ("n{r}{b}", "r", "precharge"), ("done{c}", "f", "consumer precharged"),
            ("ctrl{b}", "r", "CTRL"))
LOOP_LA = (("ctrl{b}", "r", "CTRL"), ("n{r}{b}", "f", "evaluate"), ("q{r}{b}", "r", "output"),
           ("n{r}{c}", "f", "consumer evaluate"), ("xs{b}.x", "r", "X"), ("ctrl{b}", "f", "CTRL"),
           ("n{r}{b}", "r", "precharge"), ("xs{b}.x", "f", "X, once the consumer's CTRL has fallen"),
           ("ctrl{b}", "r", "CTRL"))
LOOP_COMPLETE = (("ctrl{b}", "r", "CTRL"), ("n{r}{b}", "f", "evaluate"), ("xs{b}.k{r}", "r", "node inverter"),
                 ("xs{b}.s{r}", "f", "latch set, once the consumer has precharged"),
                 ("q{r}{b}", "r", "latch output"), ("n{r}{c}", "f", "consumer evaluate"),
                 ("xs{b}.s{r}", "r", "clear"), ("xs{b}.x", "f", "X"), ("ctrl{b}", "r", "CTRL"))
LOOP_REF = (("done{c}", "r", "consumer completion"), ("ctrl{b}", "f", "C-element"), ("n{r}{b}", "r", "precharge"),
            ("ctrl{c}", "f", "consumer C-element"), ("n{r}{c}", "r", "consumer precharge"),
            ("ctrl{b}", "r", "C-element"), ("n{r}{b}", "f", "evaluate"), ("ctrl{c}", "r", "consumer C-element"),
            ("n{r}{c}", "f", "consumer evaluate"), ("done{c}", "r", "consumer completion"))


CANDIDATES = [
    Candidate("ref", "stage_ref.sp", "ref", "the paper's coupling, CTRL_i = C(!DONE_{i-1}, DONE_{i+1}), the "
              "producer's precharge nodes in the stack; the latch holds a code", "q", LOOP_REF, ("capture",),
              extra=("xs{i}.x",), capacity=STAGES // 2, inverter=("0.15u", "0.42u")),
    Candidate("fb_arch", "stage_fb_arch.sp", "rtz", "full buffer as the architecture words it: one stack node "
              "with every condition in series, latch set through three PMOS", "q", LOOP_ARCH, ("capture",),
              extra=("xs{i}.x",), inverter=("0.3u", "0.15u")),
    Candidate("fb_clear_ctrl", "stage_fb_clear_ctrl.sp", "rtz", "full buffer, DONE = NAND of the nodes, CTRL "
              "falls on DONE and G; the consumer clears while its CTRL and DONE are high", "q", LOOP_CLEAR_DONE,
              ("capture", "clear"), inverter=("{wqip}", "{wqin}")),
    Candidate("fb_clear_done", "stage_fb_clear_done.sp", "rtz", "as fb_clear_ctrl, but the consumer clears "
              "while its DONE is high, and G waits for the consumer's DONE to fall", "q", LOOP_CLEAR_DONE,
              ("capture", "clear"), inverter=("{wqip}", "{wqin}")),
    Candidate("fb_nodes", "stage_fb_nodes.sp", "rtz", "full buffer with an active-low latch set by NMOS on "
              "!CTRL and the node's keeper output; cleared while a consumer node is low; G waits for the "
              "consumer's DONE to fall", "s", LOOP_NODES, ("capture", "set_before_clear", "clear")),
    Candidate("fb_look", "stage_fb_look.sp", "rtz", "as fb_nodes, but the clear stops when the consumer's CTRL "
              "falls, and G waits only for the consumer's CTRL to fall or its DONE to be low", "s",
              LOOP_LOOKAHEAD, ("capture", "set_before_clear", "clear", "set_after_clear")),
    Candidate("fb_hold", "stage_fb_hold.sp", "rtz", "as fb_look, but each node precharges only once the latch "
              "holds its rail, so the set cannot lose to the precharge", "s", LOOP_LOOKAHEAD,
              ("capture", "set_before_clear", "clear", "set_after_clear", "hold")),
    Candidate("ps0", "stage_ps0.sp", "rtz", "Williams' PS0, the yardstick: no latch, the nodes' inverters "
              "drive the consumer, CTRL the inverse of the consumer's DONE", "none", LOOP_PS0,
              ("null_before_eval",), extra=(), params={"wpre": "1.68u"}, capacity=STAGES // 2),
    Candidate("la_ctrl", "stage_la_ctrl.sp", "rtz", "lookahead on the own loop, no latch: evaluate again once "
              "the consumer's CTRL has fallen, precharge once the consumer has evaluated", "none", LOOP_LA,
              ("null_before_eval", "precharge_order"), extra=("xs{i}.x",), params={"wpre": "2.56u"},
              capacity=STAGES // 2, stretch=1.3),
    Candidate("lp31", "stage_lp31.sp", "rtz", "Singh and Nowick's LP3/1, no latch: CTRL = NAND(the "
              "consumer's DONE, the consumer's CTRL), so the stage evaluates again once its consumer is told to "
              "precharge", "none", LOOP_PS0, ("null_before_eval",), extra=(), params={"wpre": "2.56u"},
              capacity=STAGES // 2),
    Candidate("fb_complete", "stage_fb_complete.sp", "rtz", "full buffer on the own loop with the latch in "
              "its completion: set by the node's full-size inverter once the consumer is precharged, CTRL "
              "falls once the latch holds", "c", LOOP_COMPLETE, ("capture",), extra=("xs{i}.x",),
              params={"wpre": "2.56u", "wkp": "1.12u", "wkn": "0.74u"}, capacity=STAGES, stretch=1.3),
]
# The protocol whose signal timeline the report gives. fb_look was the first study's choice and is withdrawn
# (doc/circuits.md section 4); its timeline stays as the record of how it fails.
TIMELINE_OF = "fb_look"


# The signal timeline of TIMELINE_OF: stage {b} and its neighbours around one token, each event the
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
    for c in CANDIDATES + LEVERS:
        if c.name == name:
            return c
    raise FlowError(f"unknown candidate {name!r}: one of {[c.name for c in CANDIDATES + LEVERS]}")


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


NBLOCK_PARAMS = ("wpre", "wpd", "wfoot", "wkp", "wkn", "lkeep")


def circuits(cand: Candidate) -> tuple[str, str]:
    """The candidate's N-block and stage texts, with its .param overrides."""
    nblock = override(bench_text("nblock.sp"), {k: v for k, v in cand.params.items() if k in NBLOCK_PARAMS},
                      "nblock.sp")
    stage = override(bench_text(cand.stage), {k: v for k, v in cand.params.items() if k not in NBLOCK_PARAMS},
                     cand.stage)
    return nblock, stage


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
    """The nodes each run writes: the source's latch, every node of stages 1 to 8 that a check reads, and
    the nodes of latch 8's consumer (the ninth stage, or the stalled sink that stands in for it)."""
    consumer = STAGES + 1
    nodes = ["qt0", "qf0"] + [f"{node}{consumer}" for node in ("ctrl", "done", "nt", "nf", "cb")]
    for i in range(1, STAGES + 1):
        nodes += [f"ctrl{i}", f"done{i}", f"qt{i}", f"qf{i}", f"nt{i}", f"nf{i}", f"cb{i}"]
        nodes += [n.format(i=i) for n in cand.extra]
        if cand.storage in ("s", "c"):
            nodes += [f"xs{i}.st", f"xs{i}.sf", f"xs{i}.kt", f"xs{i}.kf"]
    if cand.env == "ref":
        nodes += ["nt0", "nf0"]
    return nodes


def power_up(cand: Candidate, vdd: float, stages: int) -> str:
    """Reset until RESET_END, and .ic on the latch of each of STAGES stages: stages 3, 6 and 9 at (1, 1),
    the others at a valid code."""
    end, edge = RESET_END, RESET_END + RESET_EDGE
    lines = [f"vrst rst 0 pwl(0 {vdd:g} {end:.4e} {vdd:g} {edge:.4e} 0)",
             f"vrstb rstb 0 pwl(0 0 {end:.4e} 0 {edge:.4e} {vdd:g})"]
    for i in range(1, stages + 1):
        t, f = [(1, 1), (1, 0), (0, 1)][i % 3]
        if cand.storage in ("s", "c"):
            lines.append(f".ic v(xs{i}.st)={(1 - t) * vdd:g} v(xs{i}.sf)={(1 - f) * vdd:g}")
        else:
            lines.append(f".ic v(qt{i})={t * vdd:g} v(qf{i})={f * vdd:g}")
        lines.append(f".ic v(ctrl{i})=0")
    return "\n".join(lines) + "\n"


SUPPLIES = {"vdd", "vdd9", "vss", "0"}


def instance_nets(line: str, source: str) -> list[str]:
    """The nets of one instance, capacitor or resistor line of a subcircuit."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "cr":
        return words[1:3]
    if kind != "x":
        raise FlowError(f"{source}: wiring takes x, c and r lines only, not {line.strip()!r}")
    named = [k for k, w in enumerate(words) if "=" in w]
    last = named[0] if named else len(words)
    return words[1:last - 1]


def wired(text: str, load: Load, source: str) -> tuple[str, set[str]]:
    """TEXT with a capacitor to VSS on each inner net of each subcircuit (LOAD's inside figure or its named
    net's, whichever is larger), and the named nets it found."""
    out, found = [], set()
    ports: list[str] | None = None
    nets: dict[str, str] = {}
    named = dict(load.nodes)
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            ports, nets = [w.lower() for w in words[2:]], {}
        elif head == ".ends":
            if ports is None:
                raise FlowError(f"{source}: .ends without .subckt")
            for k, (low, net) in enumerate(sorted(nets.items())):
                if low in ports or low in SUPPLIES:
                    continue
                cap = max(load.inside, named.get(low, 0.0))
                if low in named:
                    found.add(low)
                if cap > 0:
                    out.append(f"cwire{k} {net} VSS {cap:.4g}")
            ports = None
        elif ports is not None and head and not head.startswith(("*", ".")):
            for net in instance_nets(line, source):
                nets.setdefault(net.lower(), net)
        out.append(line)
    return "\n".join(out) + "\n", found


def wires_part(benches: list[str], load: Load) -> str:
    """A capacitor of LOAD's between figure on each net of the stage instances in BENCHES, but the supplies
    and the reset lines."""
    if load.between <= 0:
        return "* no wiring between stages\n"
    nets: list[str] = []
    for bench in benches:
        for line in bench_text(bench).splitlines():
            if re.match(r"^\s*xs\d", line, re.I):
                nets += [n for n in instance_nets(line, bench) if n.lower() not in SUPPLIES | {"rst", "rstb"}]
    unique = list(dict.fromkeys(nets))
    return "\n".join(f"cbetween_{net} {net} vss {load.between:.4g}" for net in unique) + "\n"


def fifo_deck(cand: Candidate, case: Case, run: str, sent: list[int], stop: float = 0.0) -> str:
    """The 8-stage FIFO deck of one candidate, run kind and case; STOP, when given, ends the run sooner."""
    if run not in RUN_KINDS:
        raise FlowError(f"unknown run kind {run!r}: one of {RUN_KINDS}")
    length = run_length(run, case, cand.stretch)
    if not 0.0 <= stop <= length:
        raise FlowError(f"stop {stop!r} s lies outside the {run} run (0 .. {length:g} s)")
    tstop = (stop or length) + STOP_OFFSET
    nblock, stage = circuits(cand)
    load = load_for(case.load, cand.storage_nets)
    nblock, in_nblock = wired(nblock, load, "nblock.sp")
    stage, in_stage = wired(stage, load, cand.stage)
    missing = sorted(set(dict(load.nodes)) - in_nblock - in_stage)
    if missing:
        raise FlowError(f"load {case.load.name}: {cand.stage} has no inner net {missing[0]!r}")
    # the capacity run stops at latch 8; the others take its tokens into a ninth and a tenth stage
    stall = run == "stall"
    sink = f"sink_{cand.env}{'_stall' if stall else ''}.sp"
    consumer = "* no ninth stage: the stalled sink stands in for the consumer of latch 8\n" if stall \
        else bench_text("consumer.sp")
    stages = STAGES if stall else STAGES + 2
    measure = [f".tran 1p {tstop:.6e} 0 {TMAX:.3e}",
               f".meas tran charge integ i(vvdd) from={RESET_END + RESET_EDGE:.6e} to={tstop:.6e}",
               ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
               "wrdata waves.txt " + " ".join(f"v({n})" for n in recorded(cand)) + " i(vvdd)", ".endc"]
    return loop.fill(BENCHES / "fifo8.sp", {
        "kit": loop.kit_part(case.corner, case.seed), "corner": loop.corner_part(case.corner, case.seed),
        "nblock": nblock, "stage": stage,
        "wires": wires_part(["fifo8.sp"] + ([] if stall else ["consumer.sp"]), case.load),
        "source": bench_text(f"source_{cand.env}.sp"), "sink": bench_text(sink), "consumer": consumer,
        "start": power_up(cand, case.corner.vdd, stages), "measure": "\n".join(measure) + "\n"})


# ---------------------------------------------------------------------------------------------- waves

Waves = dict[str, list[float]]


def read_waves(path: Path, names: list[str]) -> Waves:
    """ngspice's wrdata table (one time column, then each vector): every row complete, every value a finite
    number, times increasing, every NAME present; FlowError otherwise."""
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
        bad = [columns[k] for k, value in enumerate(values) if not math.isfinite(value)]
        if bad:
            raise FlowError(f"{path}:{number}: {bad[0]} is {values[columns.index(bad[0])]!r}, not a finite number")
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


def start_levels(waves: Waves, vdd: float, after: float) -> dict[str, int]:
    """The digital level of every recorded node at AFTER, the start of the compared events."""
    t = waves["time"]
    return {name: int(value_at(t, v, after) > vdd / 2) for name, v in waves.items() if name != "time"}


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
    """(time, code) of each token the FIFO delivers to its ninth stage: rtz, each NULL-to-valid change of the
    last latch; ref, the last latch's code at each rise of the ninth stage's DONE."""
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
                    raise FlowError(f"stage {last + 1} took latch {last} at {x * 1e12:.1f} ps holding ({qt}, {qf}), "
                                    f"not a valid code")
                out.append((x, qt))
        return out
    raise FlowError(f"unknown environment {env!r}")


def reset_state(env: str) -> tuple[int, int]:
    """(QT, QF) of every latch after the release: NULL where the latch returns to NULL, F where it holds
    a code."""
    states = {"rtz": (0, 0), "ref": (0, 1)}
    if env not in states:
        raise FlowError(f"unknown environment {env!r}")
    return states[env]


def check_reset(initial: dict[int, tuple[int, int]], env: str) -> list[str]:
    """H5: latches 1 to 8 hold the reset state at the release."""
    state = reset_state(env)
    return [f"H5 latch {i} holds {initial[i]} after the release, not {state}"
            for i in range(1, STAGES + 1) if initial[i] != state]


def check_identity(sent: list[int], stages: dict[int, list[int]], delivered: list[int]) -> list[str]:
    """H1, identity and order: each stage evaluates a prefix of the tokens sent, each once, in order with
    its code, and the output delivers a prefix of them."""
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


def latency(ev: Events, delivered: list[tuple[float, int]]) -> float:
    """The forward latency of an empty FIFO: from the source's first valid rail (latch 0) to the first
    delivery at latch 8; FlowError when either is missing."""
    presented = sorted(x for name in ("qt0", "qf0") for x, d in ev.get(name, []) if d == "r")
    if not presented or not delivered:
        raise FlowError("latency: " + ("no token was presented" if not presented else "no token was delivered"))
    if delivered[0][0] < presented[0]:
        raise FlowError(f"latency: a delivery at {delivered[0][0] * 1e12:.1f} ps came before the first token "
                        f"at {presented[0] * 1e12:.1f} ps")
    return delivered[0][0] - presented[0]


def check_drain(sent: list[int], delivered: list[int]) -> list[str]:
    """H3: every token sent reaches the output."""
    if len(delivered) < len(sent):
        return [f"H3: {len(delivered)} of {len(sent)} tokens reached the output; {len(sent) - len(delivered)} "
                f"stay in the FIFO"]
    return []


def check_capacity(held: int, capacity: int) -> list[str]:
    """The stall run: the tokens the FIFO took with its sink stopped are those its protocol holds."""
    if held != capacity:
        return [f"capacity: the FIFO took {held} tokens with the sink stopped; the protocol holds {capacity}"]
    return []


def consumer_nodes(consumer: int) -> tuple[str, str, str]:
    """CTRL and the two precharge nodes of stage CONSUMER, the ninth stage after the last."""
    return f"ctrl{consumer}", f"nt{consumer}", f"nf{consumer}"


def check_boundary(ev: Events, start: dict[str, int], latch: int, consumer: int, env: str,
                   initial: tuple[int, int]) -> list[str]:
    """H1 and H4 at the consumer's input (latch LATCH read by stage CONSUMER, the ninth after the last): no
    (1, 1); no change from one valid code to the other while the consumer's foot is on (never, for a latch
    that returns to NULL); a NULL-to-valid change only while the consumer holds no evaluated token; a token
    leaves only after a consumer precharge node has fallen since it arrived. START gives each node's level
    before its first crossing."""
    failures = []
    ctrl, nt, nf = consumer_nodes(consumer)
    falls = sorted([x for x, d in ev[nt] if d == "f"] + [x for x, d in ev[nf] if d == "f"])
    previous = initial
    arrived = None
    for x, code in latch_codes(ev, latch, initial):
        name = f"latch {latch} at {x * 1e12:.1f} ps"
        foot_on = level_at(ev, ctrl, x, start[ctrl]) == 1
        evaluated = level_at(ev, nt, x, start[nt]) == 0 or level_at(ev, nf, x, start[nf]) == 0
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


def check_precharge(levels: list[tuple[float, str]], vdd: float, vtp: float) -> list[str]:
    """H2 and HR6: at each CTRL rise the lower precharge node stands above vdd - |Vtp|, where the completion
    PMOS is off. One failure names the lowest and counts the rest."""
    off = vdd - vtp
    low = sorted(v for v in levels if not v[0] > off)
    if not low:
        return []
    value, where = low[0]
    return [f"H2 {where}: the lower precharge node is at {value:.3f} V when CTRL rises, not above "
            f"vdd - |Vtp| = {off:.3f} V ({len(low)} CTRL rises so)"]


def check_agreement(what: str, value: float, reference: float, share: float) -> list[str]:
    """VALUE within SHARE of REFERENCE; a NaN never agrees."""
    if abs(value - reference) <= share * abs(reference):
        return []
    return [f"{what}: {value:.6g} and {reference:.6g} differ by more than {share:.0%}"]


# ---------------------------------------------------------------------------------------------- figures

def period_window(times: list[float], first: int = PERIOD_FROM, count: int = PERIOD_COUNT) -> tuple[float, float]:
    """The times of deliveries FIRST and FIRST + COUNT (1-based)."""
    if count < 1:
        raise FlowError("the period needs at least one interval")
    if len(times) < first + count:
        raise FlowError(f"{len(times)} deliveries, the period needs {first + count}")
    return times[first - 1], times[first + count - 1]


def token_period(times: list[float], first: int = PERIOD_FROM, count: int = PERIOD_COUNT) -> float:
    """Mean interval between deliveries FIRST and FIRST + COUNT (1-based)."""
    t0, t1 = period_window(times, first, count)
    return (t1 - t0) / count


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
                   label: str) -> list[tuple[float, str]]:
    """For each ANCHOR event (node, edge) that opens a window: the time from the first DONE event after it
    to the first CUT event after it. Negative when the window was cut before the action was done. An action
    never done is minus infinity, whether its window was cut or is still open at the end of the run; an
    action done in a window still open gives no figure."""
    out = []
    node, edge = anchor
    for x, d in ev.get(node, []):
        if d != edge:
            continue
        done_at = [y for y, dd in ev.get(done[0], []) if dd == done[1] and y > x]
        cut_at = [y for y, dd in ev.get(cut[0], []) if dd == cut[1] and y > x]
        where = f"{label} {node} at {x * 1e12:.1f} ps"
        if not done_at:
            out.append((float("-inf"), f"{where}: never done" + ("" if cut_at else ", open at the end")))
        elif cut_at:
            out.append((cut_at[0] - done_at[0], where))
    return out


def past(value: float, level: float, edge: str) -> bool:
    """VALUE lies beyond LEVEL in the direction of EDGE ('f': below it, 'r': above it)."""
    return value < level if edge == "f" else value > level


def stage_captures(cand: Candidate, waves: Waves, ev: Events, b: int, vdd: float,
                   switch: float) -> tuple[list[tuple[float, str]], list[str]]:
    """H8 at every capture window of stage B, lost ones included: (margin, where) for each window that
    closed, and the failures; `capture_windows` gives each window's rail and close. The margin runs from the
    storage node passing the switching point SWITCH of the inverter it drives to the window's close (minus
    infinity when it never passed). At the close the node must be past SWITCH, and the latch must then
    regenerate with the set off: its output reaches its rail (within RAIL_SHARE of vdd) before the storage
    node goes back past SWITCH. The output is judged, not the storage node, because the node's long-L keeper
    brings it to its rail only after the consumer has cleared a good capture."""
    if cand.storage == "none":
        return [], []
    latch = LATCHES[cand.storage]
    t = waves["time"]
    full = (1 - RAIL_SHARE) * vdd
    back = "r" if latch.active == "f" else "f"
    values, failures = [], []
    for x, r, after in capture_windows(latch, waves, ev, b, vdd, failures):
        node = latch.store.format(b=b, r=r)
        output = latch.output.format(b=b, r=r)
        where = f"capture {node} at {x * 1e12:.1f} ps"
        store = waves[node]
        stored = [y for y, dd in crossings(t, store, switch) if dd == latch.active and y > x]
        closes = latch.closes[0].format(b=b, r=r)
        closed = [y for y, dd in ev[closes] if dd == latch.closes[1] and y > after]
        if not closed:
            if not stored:
                values.append((float("-inf"), f"{where}: never stored, open at the end"))
            continue
        close = closed[0]
        values.append((close - stored[0] if stored else float("-inf"), where + ("" if stored else ": never stored")))
        if close < x:
            failures.append(f"H8 {where}: the window closed at {close * 1e12:.1f} ps, before it opened")
            continue
        level = value_at(t, store, close)
        if not past(level, switch, latch.active):
            failures.append(f"H8 {where}: {node} at {level:.3f} V when the window closed at "
                            f"{close * 1e12:.1f} ps, not past the switching point {switch:.3f} V")
            continue
        if value_at(t, waves[output], close) > full:
            continue
        regenerated = [y for y, dd in crossings(t, waves[output], full) if dd == "r" and y > close]
        went_back = [y for y, dd in crossings(t, store, switch) if dd == back and y > close]
        if not regenerated or (went_back and went_back[0] < regenerated[0]):
            failures.append(f"H8 {where}: {output} did not reach {full:.3f} V after the close at "
                            f"{close * 1e12:.1f} ps before {node} went back past the switching point "
                            f"{switch:.3f} V" + ("" if went_back else " or the run ended"))
    return values, failures


def capture_windows(latch: Latch, waves: Waves, ev: Events, b: int, vdd: float,
                    failures: list[str]) -> list[tuple[float, str, float]]:
    """(open, rail, from) of each capture window of stage B, in time order; the window's close is the first
    after FROM. A window that opens on a rail's own node is that rail's, and its close the first after it
    opened. Otherwise the rail is the precharge node low when CTRL last fell before the window opened, and
    the close the first after that fall, even one before the window opened. FAILURES gains a window that
    opened before CTRL fell, or when CTRL fell with other than one node evaluated."""
    node, edge = latch.opens
    if "{r}" in node:
        return sorted((x, r, x) for r in ("t", "f") for x, d in ev.get(node.format(b=b, r=r), []) if d == edge)
    out = []
    for x, d in ev.get(node.format(b=b), []):
        if d != edge:
            continue
        fell = [y for y, dd in ev[f"ctrl{b}"] if dd == "f" and y <= x]
        if not fell:
            failures.append(f"H8 stage {b} at {x * 1e12:.1f} ps: the capture window opened before CTRL fell")
            continue
        low = [r for r in ("t", "f") if value_at(waves["time"], waves[f"n{r}{b}"], fell[-1]) < vdd / 2]
        if len(low) != 1:
            failures.append(f"H8 stage {b}: CTRL fell at {fell[-1] * 1e12:.1f} ps with {len(low)} precharge "
                            f"nodes evaluated")
            continue
        out.append((x, low[0], fell[-1]))
    return out


def captures(cand: Candidate, waves: Waves, ev: Events, vdd: float,
             switch: float) -> tuple[list[tuple[int, float, str]], list[str]]:
    """stage_captures of every stage: (stage, margin, where) of each window that closed, and the failures."""
    values, failures = [], []
    for b in range(1, STAGES + 1):
        v, f = stage_captures(cand, waves, ev, b, vdd, switch)
        values += [(b, value, where) for value, where in v]
        failures += f
    return values, failures


Window = tuple[str, int, int, float, str]

# Margins measured as one window: (start, end, limit) as nets of the producer b, consumer c and rail r, each
# with its edge, and the window's name
WINDOWS = {
    # from the latch's set: its set path closes before the consumer evaluates and clears it
    "set_before_clear": (("xs{b}.s{r}", "f"), ("xs{b}.k{r}", "f"), ("n{r}{c}", "f"), "set before clear"),
    # from the latch's set: the evaluated node is precharged before the consumer clears the rail
    "hold": (("xs{b}.s{r}", "f"), ("n{r}{b}", "r"), ("xs{b}.s{r}", "r"), "hold"),
    # from the consumer's evaluation: the producer's rail is NULL before the consumer's CTRL rises again
    "null_before_eval": (("n{r}{c}", "f"), ("q{r}{b}", "f"), ("ctrl{c}", "r"), "null before evaluate"),
    # from the consumer's evaluation: the producer's CTRL falls before the consumer's does
    "precharge_order": (("n{r}{c}", "f"), ("ctrl{b}", "f"), ("ctrl{c}", "f"), "precharge order"),
    # from the consumer's evaluation: its clear is off before the producer's next capture clock
    "set_after_clear": (("n{r}{c}", "f"), ("cb{c}", "r"), ("cb{b}", "r"), "set after clear"),
}


def margin_windows(cand: Candidate, ev: Events, captured: list[tuple[int, float, str]]) -> list[Window]:
    """(margin, producer, consumer, value, where) of every window of each relative-timing margin the
    candidate relies on, over the eight stage pairs, the ninth stage the consumer of the eighth. CAPTURED is
    what `captures` found."""
    out: list[Window] = []
    for name in cand.margins:
        for b in range(1, STAGES + 1):
            c = b + 1
            if name == "capture":
                out += [(name, b, c, value, where) for stage, value, where in captured if stage == b]
                continue
            for r in ("t", "f"):
                if name == "clear":
                    # from the consumer's evaluation: the latch is empty before the clear is cut off
                    cut = {"fb_clear_ctrl": (f"ctrl{c}", "f"), "fb_clear_done": (f"done{c}", "f"),
                           "fb_nodes": (f"n{r}{c}", "r")}.get(cand.lever_of or cand.name, (f"cb{c}", "r"))
                    emptied = (f"xs{b}.s{r}", "r") if cand.storage == "s" else (f"q{r}{b}", "f")
                    values = window_margins(ev, (f"n{r}{c}", "f"), emptied, cut, "clear")
                elif name in WINDOWS:
                    *ends, label = WINDOWS[name]
                    values = window_margins(ev, *[(net.format(b=b, c=c, r=r), edge) for net, edge in ends], label)
                else:
                    raise FlowError(f"{cand.name}: unknown margin {name!r}")
                out += [(name, b, c, value, where) for value, where in values]
    return out


def margins(cand: Candidate, ev: Events, captured: list[tuple[int, float, str]]) -> dict[str, tuple[float, str]]:
    """The least of each relative-timing margin the candidate relies on, in seconds."""
    windows = margin_windows(cand, ev, captured)
    out = {}
    for name in cand.margins:
        values = [(value, where) for margin, _, _, value, where in windows if margin == name]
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

def progress(text: str) -> None:
    print(text, flush=True)


class Runs:
    """New run folders under BUILD, at most WORKERS ngspice processes at once, each timed and reported
    through SAY."""

    def __init__(self, build: Path, workers: int, say=progress):
        self.build = build
        self.say = say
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
        self.say(f"handshake: {tag}: {seconds:.1f} s")
        return figures, folder


@dataclass(frozen=True)
class Limits:
    """The levels of a corner that the checks compare with, in volts."""
    vtp: float                  # |Vtp| of the completion PMOS: it is off above vdd - vtp
    switch: float               # switching point of the inverter that the latch's storage node drives


def simulate(runs: Runs, cand: Candidate, case: Case, run: str, stop: float = 0.0) -> tuple[list[int], Waves, dict]:
    """One FIFO run: the codes sent, its waveform table and ngspice's figures."""
    sent = codes(SHORT_TOKENS if run == "short" else TOKENS)
    deck = fifo_deck(cand, case, run, sent, stop)
    figures, folder = runs.run_in(f"{cand.name}_{run}_{case.tag}", deck,
                                  {"source.txt": source_states(cand.env, sent)})
    return sent, read_waves(folder / "waves.txt", recorded(cand) + ["i(vvdd)"]), figures


def fifo_run(runs: Runs, cand: Candidate, case: Case, run: str, limits: Limits) -> dict:
    try:
        sent, waves, figures = simulate(runs, cand, case, run)
        return analyse(cand, case, run, sent, waves, figures, limits)
    except FlowError as error:
        return {"candidate": cand, "case": case, "run": run, "error": str(error)}


def analyse(cand: Candidate, case: Case, run: str, sent: list[int], waves: Waves, figures: dict,
            limits: Limits) -> dict:
    """Every check of one run; result["failures"] lists each one failed."""
    vdd = case.corner.vdd
    after = RESET_END + RESET_EDGE
    ev = events(waves, vdd / 2, after)
    start = start_levels(waves, vdd, after)
    result = {"candidate": cand, "case": case, "run": run, "sent": len(sent), "failures": []}
    failures = result["failures"]

    # H5: after the release every latch holds what the protocol's reset state says
    initial = {i: (start[f"qt{i}"], start[f"qf{i}"]) for i in range(0, STAGES + 1)}
    failures += check_reset(initial, cand.env)

    # H1 identity and order, H3 drain, capacity
    stages = {i: [code for _, code in evaluations(ev, i)] for i in range(1, STAGES + 1)}
    delivered = deliveries(ev, cand.env, initial[STAGES])
    result["delivered"] = len(delivered)
    result["accepted"] = len(stages[1])
    reset_tokens = 0
    if cand.env == "ref":
        # tokens of reset content reach the output first; they are counted and left out of the comparison
        while reset_tokens < len(delivered) and reset_tokens < STAGES and \
                [c for _, c in delivered[reset_tokens:]] != sent[:len(delivered) - reset_tokens]:
            reset_tokens += 1
        if reset_tokens:
            failures.append(f"H5: {reset_tokens} tokens of reset content reached the output first")
    real = [c for _, c in delivered[reset_tokens:]]
    failures += check_identity(sent, stages, real)
    if run == "short" and delivered:
        try:
            result["latency"] = latency(ev, delivered)
        except FlowError as error:
            failures.append(str(error))
    if run == "stall":
        result["held"] = len(stages[1])
        failures += check_capacity(result["held"], cand.capacity)
    else:
        failures += check_drain(sent, real)

    # H1 and H4 at every latch, the source's and the one the ninth stage reads included
    for latch in range(0, STAGES + 1):
        failures += check_boundary(ev, start, latch, latch + 1, cand.env, initial[latch])

    # H8 at every capture, H2 at every CTRL rise
    captured, lost = captures(cand, waves, ev, vdd, limits.switch)
    failures += lost
    levels = precharge_levels(waves, ev, vdd)
    if levels:
        result["precharge"] = worst(levels)
    else:
        failures.append("H2: no CTRL rose after the release")
    failures += check_precharge(levels, vdd, limits.vtp)

    # a FIFO still moving at the end: the run is too short, or the FIFO never settles
    end = waves["time"][-1]
    moving = [x for i in range(1, STAGES + 1) for x, _ in ev[f"ctrl{i}"] if x > end - QUIET_TAIL * (end - after)]
    if moving:
        failures.append(f"quiet: CTRL still switched at {max(moving) * 1e12:.1f} ps, in the last "
                        f"{QUIET_TAIL:.0%} of the run")

    if run == "stream":
        result["margins"] = margins(cand, ev, captured)
        failures += margin_failures(result["margins"])
        times = [x for x, _ in delivered]
        try:
            result["period"] = token_period(times)
            t0, t1 = period_window(times)
            result["period_ctrl"] = ctrl_period(ev, MIDDLE_STAGE, t0, t1)
            result["levels"] = level_split(ev, cand.levels, MIDDLE_STAGE, t0)
            if cand.name == TIMELINE_OF or cand.lever_of == TIMELINE_OF:
                result["timeline"] = timeline(ev, MIDDLE_STAGE, t0)
        except FlowError as error:
            failures.append(f"period: {error}")
        if "period" in result and "period_ctrl" in result:
            failures += check_agreement(f"period: the output reading and stage {MIDDLE_STAGE}'s CTRL reading",
                                        result["period_ctrl"], result["period"], PERIOD_AGREE)
            result["energy_per_token"] = -vdd * integral(waves["time"], waves["i(vvdd)"], t0, t1) / PERIOD_COUNT
            whole = integral(waves["time"], waves["i(vvdd)"], after, end)
            if "charge" not in figures:
                failures.append("energy: ngspice printed no charge figure")
            else:
                failures += check_agreement("energy: the supply charge integrated here and ngspice's", whole,
                                            figures["charge"], CHARGE_AGREE)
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
    figures = runs.run(f"vtp_{corner.name}", deck)
    if "vg_on" not in figures:
        raise FlowError(f"vtp {corner.name}: no vg_on figure")
    return corner.vdd - figures["vg_on"]


def inverter_deck(cand: Candidate, corner: loop.Corner, analysis: list[str]) -> str:
    """The inverter that the candidate's storage node drives, alone, with the stage's sizes."""
    nblock, stage = circuits(cand)
    params = [line for line in (nblock + stage).splitlines() if _PARAM.match(line)]
    wp, wn = cand.inverter
    return "\n".join([
        f"* switch: the inverter that a storage node of {cand.name} drives",
        loop.kit_part(corner).rstrip(), loop.corner_part(corner).rstrip(), *params,
        "vs vdd 0 {vdd}",
        f"xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1",
        f"xn out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng=1", *analysis, ".end"])


def switch_point(runs: Runs, cand: Candidate, corner: loop.Corner) -> float:
    """The input level at which that inverter's output equals its input."""
    deck = inverter_deck(cand, corner, ["vi in 0 0", ".dc vi 0 {vdd} 0.5m",
                                        ".meas dc switch find v(in) when v(out)=v(in)"])
    figures = runs.run(f"switch_{cand.name}_{corner.name}", deck)
    if "switch" not in figures:
        raise FlowError(f"switch {cand.name} {corner.name}: no switch figure")
    return figures["switch"]


def limits_of(runs: Runs, cand: Candidate, corner: loop.Corner) -> Limits:
    return Limits(vtp(runs, corner), switch_point(runs, cand, corner))


# ---------------------------------------------------------------------------------------------- own loop

# The own loop's sizes: the first cut is own_loop.sp's .param line. SIZED came from `--size-own-loop` on the
# wired loop (its trail is in doc/circuits.md section 4).
OWN_LOOP_SIZED = {"wxn": "2.890u", "wxp": "3.500u", "wdp": "5.470u", "wdn": "4.510u", "wpre": "2.560u"}
OWN_LOOP_WIRED = {"cwin": "2f", "cwout": "5f"}      # H7's least loads
OWN_LOOP_STEPS = (0.8, 1.25)                        # the search's steps on one width
OWN_LOOP_ROUNDS = 6                                 # passes over every width at most
# The stack, the CTRL driver and the precharge PMOS. The pulldowns are left out: their gates load the
# producer's latch output, which this bench does not have, so the bench would widen them for nothing.
OWN_LOOP_WIDTHS = ("wxn", "wxp", "wdp", "wdn", "wpre")


def own_loop(runs: Runs, corner: loop.Corner, params: dict[str, str] | None = None, tag: str = "") -> dict:
    """One stage oscillating on its own completion: the CTRL period, the slower data code."""
    periods = {}
    bench = override(bench_text("own_loop.sp"), params or {}, "own_loop.sp")
    for code in (0, 1):
        measure = [f".param code={code}", ".tran 1p 8n 0 2e-12"]
        measure += [f".meas tran r{k} when v(ctrl)={corner.vdd / 2:g} rise={k}" for k in range(1, 13)]
        parts = {"kit": loop.kit_part(corner), "corner": loop.corner_part(corner),
                 "measure": "\n".join(measure) + "\n"}
        deck = loop.fill_text(bench, "own_loop.sp", parts)
        figures = runs.run(f"own_loop{tag}_{code}_{corner.name}", deck)
        rises = [figures[f"r{k}"] for k in range(1, 13) if f"r{k}" in figures]
        if len(rises) < 12:
            raise FlowError(f"own loop {corner.name} code {code}: {len(rises)} CTRL rises of 12")
        periods[code] = loop.steady_period(rises, 3, f"own loop code {code}")[0]
    return {"corner": corner, "periods": periods, "period": max(periods.values())}


def scaled(value: str, factor: float) -> str:
    """A width such as 1.48u times FACTOR, on the 5 nm grid."""
    match = re.match(r"^(\d+(?:\.\d+)?)u$", value)
    if not match:
        raise FlowError(f"width {value!r} is not a number of micrometres")
    return f"{max(0.15, round(float(match.group(1)) * factor / 0.005) * 0.005):.3f}u"


def own_loop_defaults() -> dict[str, str]:
    line = next(line for line in bench_text("own_loop.sp").splitlines() if _PARAM.match(line))
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", _PARAM.match(line).group(1)))


def size_own_loop(runs: Runs, corners: list[loop.Corner], dff: dict[str, dict]) -> tuple[dict, list[str]]:
    """A coordinate search over the own loop's widths, wired: each width in turn is scaled by each step and
    kept where the worst ratio of loop period to DFF period over CORNERS falls. At most OWN_LOOP_ROUNDS
    rounds, and none after a round that kept nothing."""
    defaults = own_loop_defaults()
    sizes = {k: defaults[k] for k in OWN_LOOP_WIDTHS}

    def cost(trial: dict) -> float:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            jobs = [pool.submit(own_loop, runs, c, {**trial, **OWN_LOOP_WIRED}, "_search") for c in corners]
            return max(j.result()["period"] / dff[c.name]["hi"] for j, c in zip(jobs, corners))

    best = cost(sizes)
    trail = [f"first cut: worst loop / DFF {best:.4f}"]
    for round_number in range(1, OWN_LOOP_ROUNDS + 1):
        start = best
        for width in OWN_LOOP_WIDTHS:
            for step in OWN_LOOP_STEPS:
                trial = {**sizes, width: scaled(sizes[width], step)}
                value = cost(trial)
                kept = value < best
                trail.append(f"round {round_number}: {width} {sizes[width]} -> {trial[width]}: {value:.4f}"
                             + (" kept" if kept else ""))
                if kept:
                    sizes, best = trial, value
                    break
        if best == start:
            trail.append(f"round {round_number} kept nothing: the search stops")
            break
    return sizes, trail


# ---------------------------------------------------------------------------------------------- report

MARGIN_NAMES = ("capture", "set_before_clear", "clear", "set_after_clear", "hold", "null_before_eval",
                "precharge_order")


def ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def study_period(results: list[dict], name: str, lock: list[loop.Corner]) -> tuple[float, Case] | None:
    """The period the study reports for candidate NAME: the slowest stream period without wiring or
    mismatch over the H6 corners at 1.2 V and the lock's corners (None when one of them has none)."""
    slowest = None
    for r in results:
        case = r["case"]
        if r["candidate"].name != name or r["run"] != "stream" or case.load != BARE or case.seed:
            continue
        if not (case.corner.vdd == 1.2 or case.corner in lock):
            continue
        if "period" not in r:
            return None
        if slowest is None or r["period"] > slowest[0]:
            slowest = (r["period"], case)
    return slowest


def failing(r: dict) -> bool:
    return "error" in r or bool(r["failures"])


def verdict(results: list[dict], dff: dict) -> int:
    """The exit status: 1 when any run of any candidate or lever fails, or the DFF chain's period does."""
    return 1 if any(failing(r) for r in results) or loop.dff_failures(dff) else 0


def report(dff: dict, own: list[dict], results: list[dict], limits: dict, runs: Runs, lock: list[loop.Corner],
           command: str) -> str:
    out = [f"# handshake study, written by {command}", ""]
    for name, res in dff.items():
        line = f"dff_{name}_period = {ps(res['hi'])}  * ps"
        process = res["corner"].process
        if res["corner"] in lock and process in EXTRACTION_PENALTY:
            line += (f"; target without wiring {ps(res['hi'] / (1 + EXTRACTION_PENALTY[process]))} ps "
                     f"(DFF period / {1 + EXTRACTION_PENALTY[process]:g}), with wiring the DFF period")
        out.append(line + ("" if res["check_hi"] else "; FAILS at the fine step"))
    for (cand, corner), lim in limits.items():
        out.append(f"levels_{cand}_{corner} = vtp {lim.vtp * 1e3:.0f} mV, switch {lim.switch * 1e3:.0f} mV")
    for row in own:
        corner = row["corner"]
        ratio = f"; DFF / period {dff[corner.name]['hi'] / row['period']:.3f}" if corner.name in dff else ""
        out.append(f"own_loop_{row['sizes']}_{row['load']}_{corner.name}_period = {ps(row['period'])}  * ps, "
                   f"codes 0 / 1: {ps(row['periods'][0])} / {ps(row['periods'][1])}{ratio}")
    if results:
        out += ["", *table(dff, results)]
        out.append("")
        for name in dict.fromkeys(r["candidate"].name for r in results):
            slowest = study_period(results, name, lock)
            runs_of = [r for r in results if r["candidate"].name == name]
            bad = [r for r in runs_of if failing(r)]
            line = f"* {name}: {len(bad)} of {len(runs_of)} runs fail"
            if slowest and not bad:
                period, case = slowest
                line += (f"; slowest period at 1.2 V and the lock's corners {ps(period)} ps at "
                         f"{case.corner.name}, DFF / period {dff[case.corner.name]['hi'] / period:.3f}")
            out.append(line)
        out.append("")
        out += details(results)
    total = sum(s for _, s in runs.times)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    out.append(f"* {len(runs.times)} ngspice runs, {total:.0f} s of ngspice wall time, "
               f"{usage.ru_utime + usage.ru_stime:.0f} CPU-seconds of child processes")
    return "\n".join(out) + "\n"


def table(dff: dict, results: list[dict]) -> list[str]:
    """One row a candidate and case: the stream run's figures, the short run's drain, the stall run's
    capacity."""
    names = [m for m in MARGIN_NAMES if any(m in r["candidate"].margins for r in results)]
    out = ["| candidate | corner | load | seed | delivered | period (ps) | DFF / period | "
           + " | ".join(f"{m.replace('_', ' ')} (ps)" for m in names)
           + " | lowest node at CTRL rise (V) | drain | capacity | checks |",
           "|" + "---|" * (11 + len(names))]
    by_key = {(r["candidate"].name, r["case"], r["run"]): r for r in results}
    for (name, case) in dict.fromkeys((r["candidate"].name, r["case"]) for r in results):
        runs_of = {run: by_key.get((name, case, run)) for run in RUN_KINDS}
        stream = runs_of["stream"] or {}
        short, stall = runs_of["short"] or {}, runs_of["stall"] or {}
        period = stream.get("period")
        ratio = f"{dff[case.corner.name]['hi'] / period:.3f}" if period and case.corner.name in dff else ""
        marg = stream.get("margins", {})
        cells = [ps(marg[m][0]) if m in marg else "" for m in names]
        kinds = [r for r in runs_of.values() if r]
        fails = sorted({f.split()[0].rstrip(":") for r in kinds for f in r.get("failures", [])}
                       | ({"error"} if any("error" in r for r in kinds) else set()))
        drained = [r.get("delivered") == r.get("sent") and not any(f.startswith(("H3", "H1 output"))
                                                                    for f in r["failures"])
                   for r in (stream, short) if r and "error" not in r]
        errors = any("error" in r for r in (stream, short) if r)
        drain = "" if not drained and not errors else ("yes" if all(drained) and not errors else "no")
        low = f"{stream['precharge'][0]:.3f}" if "precharge" in stream else ""
        out.append(f"| {name} | {case.corner.name} | {case.load.name} | {case.seed or ''} | "
                   f"{stream.get('delivered', '')} | {ps(period) if period else 'none'} | {ratio} | "
                   + " | ".join(cells) + f" | {low} | {drain} | {stall.get('held', '')} | "
                   f"{'pass' if not fails else 'FAIL ' + ', '.join(fails)} |")
    return out


def details(results: list[dict]) -> list[str]:
    out = []
    for r in results:
        name = f"{r['candidate'].name} {r['run']} {r['case'].label}"
        if "error" in r:
            out.append(f"* {name}: run failed: {r['error']}")
            continue
        if r.get("levels"):
            out.append(f"* {name}: levels " + ", ".join(f"{label} {ps(d)}" for label, d in r["levels"])
                       + f"; sum {ps(sum(d for _, d in r['levels']))} ps")
        for x, text in r.get("timeline", []):
            out.append(f"*   {name} timeline: {ps(x):>7} ps  {text}")
        if "latency" in r:
            out.append(f"* {name}: forward latency of the empty FIFO, latch 0 to latch 8: {ps(r['latency'])} ps")
        if "energy_per_token" in r:
            out.append(f"* {name}: supply energy per token, all 8 stages, over the period's "
                       f"{PERIOD_COUNT} intervals: {r['energy_per_token'] * 1e15:.1f} fJ")
        for f in r["failures"][:6]:
            out.append(f"* {name}: {f}")
        if len(r["failures"]) > 6:
            out.append(f"* {name}: {len(r['failures']) - 6} more failures")
    return out


# ---------------------------------------------------------------------------------------------- main

# The full H6 to H8 pass of one candidate: every H6 corner bare and with H7's wiring, 50 mismatch samples at
# the slow Liberty corner, and 1 fF and 2 fF on the storage nets at typ. The screen: the lock's corners and
# those where fb_look failed (1.20 V 125 C at tt, sf and fs, mismatch at slow, the storage loads at typ).
PASSES = {
    "h6h8": {"corners": "h6", "loads": "bare,h7", "mismatch": "slow_1p08V_125C:50",
             "extra": ("typ_1p20V_25C/storage=1f", "typ_1p20V_25C/storage=2f")},
    "screen": {"corners": "typ_1p20V_25C,slow_1p08V_125C,tt_1p20V_125C,sf_1p20V_125C,fs_1p20V_125C",
               "loads": "bare", "mismatch": "slow_1p08V_125C:5",
               "extra": ("typ_1p20V_25C/storage=1f", "typ_1p20V_25C/storage=2f")},
}
LEVER_RUNS = ("stream", "short")


def select(only: str) -> list[Candidate]:
    """The candidates and levers named in ONLY (comma-separated), in the study's order; all when empty."""
    every = CANDIDATES + LEVERS
    if not only:
        return every
    names = only.split(",")
    unknown = [name for name in names if name not in {c.name for c in every}]
    if unknown:
        raise FlowError(f"--only {only}: no candidate {unknown[0]!r}")
    return [c for c in every if c.name in names]


def cases_of(corners: list[loop.Corner], loads: list[Load], mismatch: str, extra: tuple,
             lock: list[loop.Corner]) -> list[Case]:
    cases = [Case(c, load) for c in corners for load in loads]
    if mismatch:
        name, _, count = mismatch.partition(":")
        if not count.isdigit() or int(count) < 1:
            raise FlowError(f"--mismatch {mismatch}: not CORNER:COUNT")
        corner = corners_of(name, lock)[0]
        cases += [Case(corner, BARE, seed) for seed in range(1, int(count) + 1)]
    for spec in extra:
        name, _, load = spec.partition("/")
        cases.append(Case(corners_of(name, lock)[0], parse_load(load)))
    return list(dict.fromkeys(cases))


def runs_for(cand: Candidate, case: Case) -> tuple[str, ...]:
    """Every run kind without wiring or mismatch; the stall run's capacity is the protocol's, so wired and
    mismatch cases leave it out, and a mismatch sample runs the stream only."""
    if case.seed:
        return ("stream",)
    if cand.lever_of or case.load != BARE:
        return LEVER_RUNS
    return RUN_KINDS


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m absent_clock.handshake", description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS), help="the lock's corner table")
    parser.add_argument("--build", default=str(BUILD), help="build folder (emptied first)")
    parser.add_argument("--only", default="", help="candidates, comma-separated (default: all and levers)")
    parser.add_argument("--corners", default="lock", help="lock, h6 or corner names, comma-separated")
    parser.add_argument("--loads", default="bare", help="bare, h7 or NET+NET=CAPf, comma-separated")
    parser.add_argument("--mismatch", default="", help="CORNER:COUNT mismatch samples, seeds 1 to COUNT")
    parser.add_argument("--pass", dest="pass_", choices=sorted(PASSES), help="a named set of the three above")
    parser.add_argument("--own-loop", action="store_true", help="the own loop only, first cut and sized")
    parser.add_argument("--size-own-loop", action="store_true", help="search the own loop's widths, wired")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    command = "python3 -m absent_clock.handshake " + " ".join(argv if argv is not None else sys.argv[1:])
    lock = loop.read_corners(args.limits)
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runs = Runs(build, args.workers)

    if args.own_loop or args.size_own_loop:
        return own_loop_main(runs, lock, build, args.size_own_loop, command)

    chosen = select(args.only)
    named = PASSES.get(args.pass_, {})
    corners = corners_of(named.get("corners", args.corners), lock)
    loads = [parse_load(spec) for spec in named.get("loads", args.loads).split(",")]
    cases = cases_of(corners, loads, named.get("mismatch", args.mismatch), named.get("extra", ()), lock)
    every_corner = list(dict.fromkeys(case.corner for case in cases))

    with ThreadPoolExecutor(max_workers=512) as pool:
        dff_jobs = {c.name: pool.submit(loop.dff_task, runs, c) for c in every_corner}
        limit_jobs = {(cand.name, c.name): pool.submit(limits_of, runs, cand, c)
                      for cand in chosen for c in every_corner}
        limits = {k: j.result() for k, j in limit_jobs.items()}
        fifo_jobs = [pool.submit(fifo_run, runs, cand, case, run, limits[(cand.name, case.corner.name)])
                     for case in cases for cand in chosen for run in runs_for(cand, case)]
        results = [j.result() for j in fifo_jobs]
        dff = {k: j.result() for k, j in dff_jobs.items()}
    text = report(dff, [], results, limits, runs, lock, command)
    (build / "report.txt").write_text(text)
    sys.stdout.write(text)
    failed = [r for r in results if failing(r)]
    for failure in loop.dff_failures(dff):
        sys.stderr.write(f"absent_clock.handshake: {failure}\n")
    if failed:
        sys.stderr.write(f"absent_clock.handshake: {len(failed)} of {len(results)} runs fail (see the report)\n")
    return verdict(results, dff)


def own_loop_main(runs: Runs, lock: list[loop.Corner], build: Path, search: bool, command: str) -> int:
    """The own loop, first cut and sized, bare and with H7's wiring, beside the DFF chain at each corner of
    the lock; with SEARCH, the search for the sized widths first."""
    with ThreadPoolExecutor(max_workers=64) as pool:
        dff = {name: job.result() for name, job in
               {c.name: pool.submit(loop.dff_task, runs, c) for c in lock}.items()}
        trail: list[str] = []
        sized = OWN_LOOP_SIZED
        if search:
            sized, trail = size_own_loop(runs, lock, dff)
        variants = [("first_cut", {}), ("sized", sized)]
        jobs = [(name, load, pool.submit(own_loop, runs, c, {**sizes, **wiring}, f"_{name}_{load}"))
                for c in lock for name, sizes in variants
                for load, wiring in (("bare", {}), ("h7", OWN_LOOP_WIRED))]
        own = [{**job.result(), "sizes": name, "load": load} for name, load, job in jobs]
    text = report(dff, own, [], {}, runs, lock, command)
    if search:
        text += "".join(f"* search {line}\n" for line in trail)
        text += "* sized widths: " + " ".join(f"{k}={v}" for k, v in sized.items()) + "\n"
    (build / "report.txt").write_text(text)
    sys.stdout.write(text)
    for failure in loop.dff_failures(dff):
        sys.stderr.write(f"absent_clock.handshake: {failure}\n")
    return 1 if loop.dff_failures(dff) else 0


def lever(name: str, base: str, about: str, params: dict[str, str]) -> Candidate:
    b = next(c for c in CANDIDATES if c.name == base)
    return Candidate(name, b.stage, b.env, about, b.storage, b.levels, b.margins, b.extra, params, base,
                     b.capacity, b.inverter)


# Sizes beyond the first cut, each on the level the split names; the values came from a coordinate search
# over the widths, and these runs are their record.
LEVERS: list[Candidate] = [
    lever("fb_look_eval", "fb_look", "evaluate level: wider pulldowns and foot", {"wpd": "1.04u", "wfoot": "1.96u"}),
    lever("fb_look_g", "fb_look", "G level: wider PMOS series, lighter NMOS on the latch outputs",
          {"wgp": "1.65u", "wgn": "0.2u"}),
    lever("fb_look_sized", "fb_look", "every level sized: evaluate, G, capture clock, clear, completion",
          {"wpd": "1.04u", "wfoot": "1.96u", "wgp": "1.65u", "wgn": "0.2u", "wcbp": "1.57u", "wclrp": "1.18u",
           "wdonen": "1.04u"}),
    lever("fb_set_inv", "fb_look", "set and window close by a full-size inverter of the node instead of the "
          "keeper inverter, precharge at the sized own loop's width",
          {"wkp": "1.12u", "wkn": "0.74u", "wpre": "2.56u"}),
]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        sys.stderr.write(f"absent_clock.handshake: {error}\n")
        sys.exit(1)
