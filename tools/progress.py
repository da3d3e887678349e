"""Run a command and show that its ngspice runs progress.

ngspice in batch mode prints nothing until a transient ends, so while the
command runs this prints, every --every seconds, each ngspice process working
under --watch (read from /proc: its folder and CPU time) beside the CPU time
that the same run took before (--expect, minutes), then the command's own
output as it comes. The estimate is only that: the time of the recorded run.

    python3 tools/progress.py --watch DIR --expect 7.7 -- signoff sim ...
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def ngspice_under(folder: Path) -> list[tuple[int, str, float]]:
    """(pid, run folder, CPU seconds) of each ngspice whose working folder lies under `folder`."""
    found = []
    root = str(folder.resolve())
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            cwd = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue                                   # ended meanwhile, or not ours to read
        if cwd.startswith(root):
            cpu = (int(fields[11]) + int(fields[12])) / TICK   # utime + stime
            found.append((int(entry.name), os.path.relpath(cwd, root), cpu))
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="run a command and show its ngspice runs' progress")
    ap.add_argument("--watch", required=True, help="the folder the command runs its simulations in")
    ap.add_argument("--expect", type=float, default=0.0, help="CPU minutes of the recorded run, for the estimate")
    ap.add_argument("--every", type=float, default=20.0)
    ap.add_argument("command", nargs=argparse.REMAINDER)
    args = ap.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        ap.error("no command")
    start = time.monotonic()
    proc = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    done = threading.Event()

    def report() -> None:
        while not done.wait(args.every):
            runs = ngspice_under(Path(args.watch))
            elapsed = time.monotonic() - start
            if not runs:
                print(f"[{elapsed / 60:5.1f} min] preparing (netlists, extraction) or reading results", flush=True)
            for _, where, cpu in runs:
                part = f" of about {args.expect:.1f} (the recorded run)" if args.expect else ""
                share = f", ~{min(99, 100 * cpu / 60 / args.expect):.0f} %" if args.expect else ""
                print(f"[{elapsed / 60:5.1f} min] ngspice in {where}: {cpu / 60:.1f} CPU-min{part}{share}",
                      flush=True)

    threading.Thread(target=report, daemon=True).start()
    for line in proc.stdout:
        print(line, end="", flush=True)
    code = proc.wait()
    done.set()
    return code


if __name__ == "__main__":
    sys.exit(main())
