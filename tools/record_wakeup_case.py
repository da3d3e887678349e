"""Write the planted slow-settling wake-up case: a small record from a real run.

Design review R10: a wake-up figure that reused "within 3 LSB of its own
sampled ratio" would call a code valid while E_H still settles. The case is
a run of the wake-up bench (whole macro on transistors, ss_cold) on a copy of
the tree with tests/faults/wakeup_slow_settling.patch applied:

    cp -r spice benches melsense signoff build/spice build/gds COPY/   (same layout)
    cd COPY && patch -p1 < tests/faults/wakeup_slow_settling.patch
    signoff sim signoff/melsense.toml wakeup --corner ss_cold --samples 0 --out RUN

This script reads RUN/spec/wakeup/ss_cold/release/wakeup.txt (the release
run's record) and the settled ratio that the bench printed (settled_mu in
command.log), and writes only the
rows that melsense.wakeup.wake() reads: the two rows either side of every
crossing of SAMP, DVALID and PD, of the CLK edges that start and end each
sampling clock, and of each code's read-out instant and pre-sample instant,
with the first and last rows. Between these rows no column is read by value;
the crossings of SAMP, DVALID and PD, and the CLK edges that wake() takes,
fall between the same two rows as in the whole record (the check below
confirms it). Values are rounded: logic columns to 10 mV, E_L, E_H and VPROC
to 1 uV, time to 9 significant digits.

It then reads the small record back and refuses to write it (exit 1) unless
wake() gives the same figures as on the whole record (codes, ideal codes,
settled code and first valid code exactly; wake_us to 0.05 ns, the sample and
read-out instants to 20 ps, since the 10 mV rounding moves an edge's crossing
by a few ps) and as the bench printed (command.log), and unless the run's
netlist holds every device the patch adds.
A sidecar (same name, .about) says what made the record, from which run.

    python3 tools/record_wakeup_case.py --run build/.../run_slow
"""

import argparse
import hashlib
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from melsense.conversion import PERIOD, conversions  # noqa: E402
from melsense.wakeup import wake  # noqa: E402
from melsense.waves import WaveError, read  # noqa: E402

CORNER = "ss_cold"
LOGIC = "%.2f"
NODE = "%.6f"
TIME = "%.8e"
NODES = ("e_l", "e_h", "vproc")


def fail(message):
    print(f"record_wakeup_case: {message}", file=sys.stderr)
    sys.exit(1)


def straddle(time, when):
    """Indices of the two rows either side of an instant inside the record."""
    k = int(np.searchsorted(time, when, side="right"))
    if not 0 < k < len(time):
        fail(f"{when:.6g} s lies outside the run's record")
    return {k - 1, k}


def rows_needed(waves, vdd, found):
    time = waves.time
    keep = {0, len(time) - 1}
    half = vdd / 2
    for name in ("samp", "dvalid", "pd"):
        for edge in ("rise", "fall"):
            for when in waves.crossings(name, half, edge):
                keep |= straddle(time, when)
    clk_rise = waves.crossings("clk", half, "rise")
    for c in found:
        start = max(t for t in clk_rise if t < c.t_sample - 0.5 * PERIOD)
        for when in (c.t_sample, start, start - 2e-9, c.t_code):
            keep |= straddle(time, when)
    return sorted(keep)


def logic(value):
    """A logic level to 10 mV, without trailing zeros (0.80 -> 0.8, 0.00 -> 0)."""
    text = (LOGIC % value).rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def write_small(path, waves, rows):
    names = ["time"] + [n for n in waves.columns]
    lines = [" ".join(names)]
    for k in rows:
        fields = [TIME % waves.time[k]]
        for name, values in waves.columns.items():
            bare = name[2:-1] if name.startswith("v(") else name
            fields.append(NODE % values[k] if bare in NODES else logic(values[k]))
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def printed(post_log):
    """The figures the bench printed ("name = value")."""
    if not post_log.is_file():
        fail(f"{post_log} does not exist: the bench never ran")
    values = {}
    for line in post_log.read_text().splitlines():
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if m:
            values[m.group(1)] = float(m.group(2))
    if "wake_us" not in values:
        fail(f"{post_log} prints no wake_us")
    if "settled_mu" not in values:
        fail(f"{post_log} prints no settled_mu")
    return values


def check_patch(patch, cells):
    """Every device line the patch adds must stand in the run's netlist."""
    netlist = {" ".join(line.split()) for line in cells.read_text().splitlines()}
    added = [" ".join(line[1:].split()) for line in patch.read_text().splitlines()
             if line.startswith("+X")]
    if not added:
        fail(f"{patch} adds no device line")
    missing = [line for line in added if line not in netlist]
    if missing:
        fail(f"the run's netlist lacks {len(missing)} device(s) the patch adds, e.g. {missing[0]}")
    return len(added)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="the --out folder of the patched signoff sim")
    parser.add_argument("--patch", default="tests/faults/wakeup_slow_settling.patch")
    parser.add_argument("--out", default="tests/cases/wakeup_slow_settling.txt")
    args = parser.parse_args(argv)

    folder = Path(args.run) / "spec" / "wakeup" / CORNER
    deck = folder / "release" / "run.sp"
    if not deck.is_file():
        fail(f"{deck} does not exist: not a wake-up run at {CORNER}")
    corner = folder / "header.spice"
    if not corner.is_file():
        fail(f"{corner} does not exist: not a command bench's run")
    header = corner.read_text().splitlines()[0]
    m = re.search(r"^\.param vddd=([0-9.]+)\s*$", corner.read_text(), re.M)
    if not m:
        fail(f"{corner} sets no vddd")
    vdd = float(m.group(1))
    patch = ROOT / args.patch
    added = check_patch(patch, folder / "cells.spice")
    post = printed(folder / "command.log")
    mu = post.pop("settled_mu")

    try:
        whole = read(folder / "release" / "wakeup.txt")
        found = conversions(whole, vdd)
        values = wake(whole, vdd, mu)
    except WaveError as error:
        fail(f"the run's record: {error}")
    rows = rows_needed(whole, vdd, found)
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    write_small(out, whole, rows)

    try:
        small = read(out)
        again = wake(small, vdd, mu)
        found_again = conversions(small, vdd)
    except WaveError as error:
        out.unlink()
        fail(f"the small record can't be measured: {error}")
    problems = []
    for key, value in values.items():
        other = again.get(key)
        if key == "wake_us":
            if other is None or abs(other - value) > 5e-5:
                problems.append(f"wake_us {other} against {value}")
        elif other != value:
            problems.append(f"{key} {other} against {value}")
    for a, b in zip(found, found_again):
        if abs(a.t_sample - b.t_sample) > 20e-12 or abs(a.t_code - b.t_code) > 20e-12:
            problems.append(f"instants of the conversion at {a.t_sample * 1e6:.3f} us moved")
        if any(abs(a.nodes[n] - b.nodes[n]) > 2e-6 for n in NODES):
            problems.append(f"sampled nodes of the conversion at {a.t_sample * 1e6:.3f} us moved")
    if len(found) != len(found_again):
        problems.append(f"{len(found_again)} conversions against {len(found)}")
    for key, value in post.items():
        mine = values.get(key)
        if mine is None or abs(mine - value) > 1e-5 * max(1.0, abs(value)):
            problems.append(f"command.log prints {key} = {value:g}, the whole record gives {mine}")
    if problems:
        out.unlink()
        fail("the small record does not give the run's figures: " + "; ".join(problems))

    digest = hashlib.sha256(patch.read_bytes()).hexdigest()[:16]
    notes = [line.lstrip("* ").strip() for line in (folder / "cells.spice").read_text().splitlines()[:40]
             if re.match(r"\*\s*\w+, extracted", line)]
    netlist_note = "; ".join(notes) if notes else "no block extracted from a layout"
    released = whole.crossings("pd", vdd / 2, "fall")[0]
    lines = [
        f"{out.name}: generated by tools/record_wakeup_case.py; do not edit.",
        "",
        f"Source: the wake-up bench (benches/wakeup.py: the release run benches/wakeup.sp and the",
        f"powered-up operating point, settled_mu = {mu:.7f}) run by",
        f"`signoff sim signoff/melsense.toml wakeup --corner {CORNER} --samples 0` on a copy of the tree",
        f"carrying the devices that {args.patch} adds",
        f"(sha256 {digest}...): the run's netlist holds each of its {added} device lines.",
        "Whole macro on transistors. Run's deck header:",
        f"{header.lstrip('* ').strip()}. Its netlist says: {netlist_note}.",
        "",
        f"Rows: {len(rows)} of the run's {len(whole.time)} (those wake() reads; see the script), "
        "logic columns to 10 mV, nodes to 1 uV.",
        f"PD falls at {released * 1e6:.4f} us.",
        "",
        "Per conversion after release (from the whole record):",
    ]
    after = [c for c in found if c.t_sample > released]
    for k, c in enumerate(after):
        lines.append(f"  {k}: sampled at {c.t_sample * 1e6:.3f} us  E_L {c.nodes['e_l']:.6f} V  "
                     f"E_H {c.nodes['e_h']:.6f} V  code {c.code}  own-ratio code {c.ideal}  "
                     f"error {c.error:+d}")
    lines += ["", "The bench printed (command.log of the run):"]
    lines += [f"  {key} = {value:g}" for key, value in post.items()]
    out.with_suffix(".about").write_text("\n".join(lines) + "\n")
    print(f"wrote {out.relative_to(ROOT)} ({out.stat().st_size} bytes, {len(rows)} rows) and its .about")
    for key, value in again.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
