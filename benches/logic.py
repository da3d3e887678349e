"""Logic bench: the self-checking Icarus bench of the SAR logic around the model.

Command bench with no corners (the RTL is simulated; no corner bears on it).
Compiles the files that model/logic.f lists (the model, its logic bench and
rtl/sar_logic.sv, or --rtl FILE in its place for a patched copy) with iverilog -g2012,
runs vvp on the model's parameter file (--params, default
model/params_tt.txt) with the comparator noise off, in $SIGNOFF_DIR (a
temporary folder when unset), and prints the count of checks that ran and the
bench's two figures:

    checks = N            checks made (at least CHECKS_FLOOR)
    failures = N          failed checks of the logic bench (each listed above)
    reset_unknowns = N    X or Z output bits after reset, summed over the counts

Exits non-zero when a tool is missing, the compilation or vvp fails, either
figure or the count of checks is missing, repeated or not a count (a count
that can't be read is never a zero), or the bench ran fewer checks or reset
counts than its floor (a bench cut short is never a pass).
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ROOT / "model" / "logic.f"
RTL = "rtl/sar_logic.sv"
TOP = "logic_tb"
FIGURES = ("failures", "reset_unknowns")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
TALLY = re.compile(r"^logic bench: (\S+) checks, (\S+) reset counts\s*$", re.M)
# The bench as written makes 4950 checks and 64 reset counts (model/logic_tb.sv
# with rtl/sar_logic.sv); a run below these floors skipped part of its sequence.
CHECKS_FLOOR = 4900
COUNTS_FLOOR = 64


class BenchError(RuntimeError):
    """The bench could not run, or its output can't be read."""


def parse(text: str) -> dict[str, int]:
    """The two figures of the bench's output. Each must appear once, as a whole count."""
    found: dict[str, int] = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"'{name}' printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name}' is not a count: '{value}'")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)} in the bench's output")
    return found


def tally(text: str) -> tuple[int, int]:
    """(checks, reset counts) from the bench's one tally line, each at least its floor."""
    hits = TALLY.findall(text)
    if len(hits) != 1:
        raise BenchError(f"expected one 'logic bench: N checks, M reset counts' line, found {len(hits)}")
    if not all(re.fullmatch(r"\d+", v) for v in hits[0]):
        raise BenchError(f"the tally line's counts are not whole numbers: {hits[0]}")
    checks, counts = (int(v) for v in hits[0])
    if checks < CHECKS_FLOOR:
        raise BenchError(f"the bench made {checks} checks, below its floor of {CHECKS_FLOOR}")
    if counts < COUNTS_FLOOR:
        raise BenchError(f"the bench took {counts} reset counts, below its floor of {COUNTS_FLOOR}")
    return checks, counts


def sources(rtl: Path) -> list[Path]:
    """The bench's files from model/logic.f, with `rtl` in place of rtl/sar_logic.sv."""
    if not FILES.is_file():
        raise BenchError(f"{FILES} not found")
    names = [line.strip() for line in FILES.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if RTL not in names:
        raise BenchError(f"{FILES} does not list {RTL}")
    paths = [rtl if name == RTL else ROOT / name for name in names]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} not found")
    return paths


def run(cmd: list[str], cwd: Path, log: Path) -> subprocess.CompletedProcess:
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    log.write_text(f"$ {' '.join(cmd)}\n{done.stdout}{done.stderr}")
    return done


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=RTL, help="the SAR logic to simulate")
    ap.add_argument("--params", default="model/params_tt.txt", help="the model's parameter file")
    args = ap.parse_args(argv)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        rtl = (ROOT / args.rtl).resolve()
        params = (ROOT / args.params).resolve()
        files = sources(rtl)
        if not params.is_file():
            raise BenchError(f"{params} not found")
        work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")).resolve()
        work.mkdir(parents=True, exist_ok=True)
        image = work / "logic_tb.vvp"
        done = run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
                   + [str(f) for f in files], work, work / "compile.log")
        if done.returncode != 0 or not image.is_file():
            raise BenchError(f"iverilog failed ({done.returncode}): {done.stderr.strip()[:2000]}")
        done = run(["vvp", "-n", str(image), f"+params={params}", "+noise=0"], work, work / "logic.log")
        for line in done.stdout.splitlines():
            if line.startswith("FAIL "):
                print(line)
        if done.returncode != 0:
            raise BenchError(f"vvp failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-2000:]}")
        figures = parse(done.stdout)
        checks, _ = tally(done.stdout)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"logic bench: {rtl.relative_to(ROOT) if rtl.is_relative_to(ROOT) else rtl}, runs in {work}")
    print(f"checks = {checks}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
