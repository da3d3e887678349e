#!/usr/bin/env python3
"""Minutes by bench from the run folders of a `signoff run` (or `signoff sim`).

Each run of a bench leaves a folder BUILD/signoff/NAME/spec/BENCH/RUN/, and
each planted fault's rerun one under BUILD/signoff/NAME/faults/FAULT/run/spec/
(shown as "fault FAULT: BENCH"); a run's minutes are the time from the oldest to the
newest file it holds (its deck or command written first, its log and record
last). Every ngspice run is one thread, so a run's minutes are its CPU
minutes too, except where a command bench runs several simulations side by
side (the model bench's four whole-circuit runs): there they are wall minutes,
and the table says so.

    python3 tools/run_minutes.py build/signoff/melsense [build/signoff/frontend ...]

Prints a Markdown table: bench, runs, minutes of all runs, the shortest and
longest run. It reads file times only, and fails on a folder with no runs.
"""

import argparse
import sys
from pathlib import Path

SIDE_BY_SIDE = {"model": "four whole-circuit runs side by side: wall minutes"}


def run_minutes(folder: Path) -> float:
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return (max(times) - min(times)) / 60 if times else 0.0


def runs_of(spec: Path) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            out.setdefault(bench.name, []).append(run_minutes(run))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description="Minutes by bench from signoff run folders")
    ap.add_argument("folders", nargs="+", help="build/signoff/NAME folders")
    args = ap.parse_args()
    print("| configuration | bench | runs | minutes, all runs | shortest – longest |")
    print("|---|---|---|---|---|")
    for name in args.folders:
        folder = Path(name)
        spec = folder / "spec"
        if not spec.is_dir():
            print(f"run_minutes: {spec} does not exist", file=sys.stderr)
            return 1
        found = runs_of(spec)
        for fault in sorted((folder / "faults").glob("*/run/spec")):
            for bench, minutes in runs_of(fault).items():
                found[f"fault {fault.parent.parent.name}: {bench}"] = minutes
        if not found:
            print(f"run_minutes: no runs under {spec}", file=sys.stderr)
            return 1
        for bench, minutes in sorted(found.items(), key=lambda kv: -sum(kv[1])):
            base = bench.rsplit(": ", 1)[-1]
            note = f" ({SIDE_BY_SIDE[base]})" if base in SIDE_BY_SIDE else ""
            print(f"| {folder.name} | {bench}{note} | {len(minutes)} | {sum(minutes):.1f} | "
                  f"{min(minutes):.2f} – {max(minutes):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
