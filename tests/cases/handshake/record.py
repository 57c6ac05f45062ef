"""Recorded waveforms of the handshake study"""

# Writes the fixtures of tests/test_handshake.py beside this file from three fb_look stream runs of the
# study's own decks: the whole tt run, and one stage's nodes from the ss run with mismatch seed 7 and from
# the sf 1.2 V 125 C run. Voltages are kept to 1 mV and times to six digits, which moves no crossing by
# more than 0.1 ps on these edges.
#
#   PDK=ihp-sg13g2 python3 tests/cases/handshake/record.py [--build DIR]

import argparse
import json
import lzma
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from absent_clock import handshake as hs
from absent_clock import loop

HERE = Path(__file__).resolve().parent
CANDIDATE = "fb_look"
# name: (corner, seed, stage kept or 0 for every node, from, to)
RECORDS = {
    "fb_look_stream_typ": ("typ_1p20V_25C", 0, 0, 0.0, 0.0),
    "fb_look_seed7_stage3": ("slow_1p08V_125C", 7, 3, 3.6e-9, 4.8e-9),
    "fb_look_sf125_stage4": ("sf_1p20V_125C", 0, 4, 2.6e-9, 3.6e-9),
}


def stage_columns(stage: int) -> list[str]:
    return [f"ctrl{stage}", f"cb{stage}", f"nt{stage}", f"nf{stage}", f"xs{stage}.kt", f"xs{stage}.kf",
            f"xs{stage}.st", f"xs{stage}.sf", f"qt{stage}", f"qf{stage}"]


def table(waves: hs.Waves, columns: list[str], start: float, stop: float) -> str:
    """The columns as a wrdata table, voltages to 1 mV, the supply current to four digits."""
    lines = [" ".join(["time"] + [c if c == "i(vvdd)" else f"v({c})" for c in columns])]
    for k, t in enumerate(waves["time"]):
        if stop and not start <= t <= stop:
            continue
        cells = [f"{t:.6e}"] + [f"{waves[c][k]:.4e}" if c == "i(vvdd)" else f"{waves[c][k]:.3f}" for c in columns]
        lines.append(" ".join(cells))
    return "\n".join(lines) + "\n"


def record(runs: hs.Runs, lock: list, name: str) -> dict:
    corner_name, seed, stage, start, stop = RECORDS[name]
    cand = hs.candidate(CANDIDATE)
    case = hs.Case(hs.corners_of(corner_name, lock)[0], hs.BARE, seed)
    sent = hs.codes()
    limits = hs.limits_of(runs, cand, case.corner)
    figures, folder = runs.run_in(f"{name}", hs.fifo_deck(cand, case, "stream", sent),
                                  {"source.txt": hs.source_states(cand.env, sent)})
    waves = hs.read_waves(folder / "waves.txt", hs.recorded(cand) + ["i(vvdd)"])
    if stage:
        (HERE / f"{name}.txt").write_text(table(waves, stage_columns(stage), start, stop))
    else:
        text = table(waves, hs.recorded(cand) + ["i(vvdd)"], 0.0, 0.0)
        (HERE / f"{name}.txt.xz").write_bytes(lzma.compress(text.encode(), preset=9))
    return {"candidate": CANDIDATE, "corner": case.corner.name, "seed": seed, "run": "stream", "stage": stage,
            "from_s": start, "to_s": stop, "charge_C": figures["charge"], "vtp_V": limits.vtp,
            "switch_V": limits.switch}


def main() -> int:
    parser = argparse.ArgumentParser(description="Recorded waveforms of the handshake study")
    parser.add_argument("--build", default="build/handshake-record")
    args = parser.parse_args()
    build = Path(args.build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runs = hs.Runs(build, len(RECORDS))
    lock = loop.read_corners()
    with ThreadPoolExecutor(max_workers=len(RECORDS)) as pool:
        jobs = {name: pool.submit(record, runs, lock, name) for name in RECORDS}
        records = {name: job.result() for name, job in jobs.items()}
    header = {"written_by": "tests/cases/handshake/record.py", "tokens": hs.TOKENS, "codes_seed": hs.SEED}
    (HERE / "record.json").write_text(json.dumps({**header, "records": records}, indent=1) + "\n")
    print(json.dumps(records, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
