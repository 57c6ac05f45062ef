"""Test session set-up"""

import shutil
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import pytest

from absent_clock import handshake as hs
from absent_clock import loop
from absent_clock.errors import FlowError

ROOT = Path(__file__).resolve().parent.parent
RUNS_TOML = ROOT / "tests" / "cases" / "handshake" / "runs.toml"
BUILD = ROOT / "build" / "tests" / "handshake"
RUN_KEYS = {"candidate": str, "corner": str, "seed": int, "stop_ns": float}


class HandshakeRuns:
    """The FIFO runs of tests/cases/handshake/runs.toml, each in a thread of its own, one ngspice
    process each, started once a session and read by every test that needs one."""

    def __init__(self, path: Path = RUNS_TOML):
        self.path = path
        self.table: dict[str, dict] = {}
        self.jobs: dict[str, Future] = {}
        self.seconds: dict[str, float] = {}
        self.lines: list[str] = []
        self.pool: ThreadPoolExecutor | None = None

    def start(self, build: Path = BUILD) -> None:
        if self.pool:
            return
        self.table = read_runs(self.path)
        if build.exists():
            shutil.rmtree(build)
        build.mkdir(parents=True)
        # the runs' own lines wait for the summary: printed from their threads, they would land in other tests
        runs = hs.Runs(build, len(self.table), say=self.lines.append)
        lock = loop.read_corners()
        self.pool = ThreadPoolExecutor(max_workers=len(self.table))
        self.jobs = {name: self.pool.submit(self.run, runs, lock, name, row) for name, row in self.table.items()}

    def run(self, runs: hs.Runs, lock: list, name: str, row: dict) -> dict:
        start = time.monotonic()
        cand = hs.candidate(row["candidate"])
        case = hs.Case(hs.corners_of(row["corner"], lock)[0], hs.BARE, row["seed"])
        limits = hs.limits_of(runs, cand, case.corner)
        sent, waves, figures = hs.simulate(runs, cand, case, "stream", row["stop_ns"] * 1e-9)
        self.seconds[name] = time.monotonic() - start
        return {"candidate": cand, "case": case, "sent": sent, "waves": waves, "figures": figures,
                "limits": limits}

    def get(self, name: str) -> dict:
        if not self.pool:
            raise FlowError(f"run {name!r}: the runs were not started, no selected test asked for one")
        if name not in self.jobs:
            raise FlowError(f"{self.path} has no run {name!r}")
        return self.jobs[name].result()

    def stop(self) -> None:
        if self.pool:
            self.pool.shutdown(wait=True, cancel_futures=True)


def read_runs(path: Path) -> dict[str, dict]:
    """runs.toml: each table a run with exactly RUN_KEYS; FlowError otherwise."""
    if not path.is_file():
        raise FlowError(f"run table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: not TOML: {error}") from error
    if not table:
        raise FlowError(f"{path}: no run")
    for name, row in table.items():
        if not isinstance(row, dict) or set(row) != set(RUN_KEYS):
            raise FlowError(f"{path}: [{name}] needs exactly the keys {sorted(RUN_KEYS)}")
        for key, kind in RUN_KEYS.items():
            if not isinstance(row[key], kind) or isinstance(row[key], bool):
                raise FlowError(f"{path}: [{name}] {key} is not a {kind.__name__}")
    return table


RUNS = HandshakeRuns()


def needs_runs(item: pytest.Item) -> bool:
    return "handshake_runs" in getattr(item, "fixturenames", ())


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    # run the tests that wait for a FIFO run last, so that the rest of the suite runs beside the runs
    items[:] = [item for item in items if not needs_runs(item)] + [item for item in items if needs_runs(item)]


def pytest_collection_finish(session):
    count = sum(1 for item in session.items if needs_runs(item))
    if count:
        RUNS.start()
        reporter = session.config.pluginmanager.get_plugin("terminalreporter")
        if reporter:
            reporter.write_line(f"handshake: {len(RUNS.table)} ngspice runs started in {BUILD} for {count} tests")


def pytest_terminal_summary(terminalreporter):
    for line in RUNS.lines:
        terminalreporter.write_line(line)
    for name, seconds in RUNS.seconds.items():
        terminalreporter.write_line(f"handshake: run {name} took {seconds:.1f} s")


def pytest_sessionfinish(session):
    RUNS.stop()


@pytest.fixture(scope="session")
def handshake_runs():
    return RUNS
