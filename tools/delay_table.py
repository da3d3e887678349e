#!/usr/bin/env python3
"""Delay tables of the release-delay cells of cdac_switches, from ngspice.

Stage table (the first cut's cell, kept for its failure note): one delay
stage is a long-L inverter (nfet Wn x L, pfet Wp = 2.4 Wn x L, both
standard-Vt or both low-Vt) loading its node with a kit MIM (cap_mim_m3_1,
side a um, or none) and one minimum inverter (nfet 0.42/0.15, pfet
0.84/0.15) that restores the edge. The stage is non-inverting: rise_ns is
the delay when the long-L NMOS pulls its node down, fall_ns when the PMOS
pulls it up; a pair of stages with one extra inversion between them costs
rise + fall for either edge. For each corner (tt, ss_cold, ff_hot, as in the
project's locked corner list) the script runs one transient of chains of
three stages for every (Wn, L, MIM side) and writes the middle stage's rising
and falling delay (50 % to 50 %) to build/tables/delay_<corner>.csv.

Pair table (the cell in use, csw_dlp and csw_dla): two long-L inverters
cascaded directly, the first loaded by the gate of the second, the second by
one minimum inverter that restores the edge (nfet Wn x L and pfet Wp x L in
both, both standard-Vt or both low-Vt; the input driven through 1 kOhm with
0.2 ns edges). rise_ns is the delay from the input's rising 50 % to the
restoring inverter's falling 50 %, fall_ns the other edge. Written to
build/tables/delay_pair_<corner>.csv for every (vt, Wn, Wp, L).

Usage: python3 tools/delay_table.py [--corner tt|ss_cold|ff_hot]... [--table stage|pair|both]
Needs ngspice and $PDK_ROOT (sky130A). Runs at most two ngspice at once.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
CORNERS = {  # process, vdd, temp, passive corner (as the locked limits list them)
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.62, -20, "high"),
    "ff_hot": ("ff", 1.98, 110, "low"),
}
WN = [0.42, 0.84]
VT = ["std", "lvt"]
LD = [0.5, 1.0, 2.0, 4.0]
MIM = [0.0, 3.0, 5.0]  # side of a square cap_mim_m3_1, um (0 = none)
PAIR_WN = [0.42]
PAIR_WP = [1.0, 1.26]
PAIR_L = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0]


def model_lines(process, passive):
    """The kit's section written out, with the passive corner swapped in."""
    folder = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")

    def section(path, name):
        text = path.read_text()
        body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
        for line in body.split("\n"):
            words = [w.strip("\"'") for w in line.split()]
            if line.startswith(".lib "):
                yield from section(path.parent / words[1], words[2])
            elif line.startswith(".include "):
                yield f".include {path.parent / words[1]}"
            elif line.startswith("."):
                yield line

    text = "\n".join(section(folder / "sky130.lib.spice", process))
    if passive != "typical":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return text


def mos(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} "
            f"ad={w*0.29:.4g} as={w*0.29:.4g} pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}")


def deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = [f"* delay table {corner}", model_lines(process, passive), f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 1n 0 1.1n {vdd} 150n {vdd} 150.1n 0)"]
    meas = []
    k = 0
    for vt, wn, ld, side in product(VT, WN, LD, MIM):
        k += 1
        prev = f"in{k}"
        lines.append(mos(f"xd{k}n", prev, "in", "0", "0", "nfet_01v8", 0.42, 0.15))  # min driver
        lines.append(mos(f"xd{k}p", prev, "in", "vdd", "vdd", "pfet_01v8", 0.84, 0.15))
        for j in range(3):
            m, o = f"m{k}_{j}", f"o{k}_{j}"
            sfx = "_lvt" if vt == "lvt" else ""
            lines.append(mos(f"xa{k}_{j}n", m, prev, "0", "0", "nfet_01v8" + sfx, wn, ld))
            lines.append(mos(f"xa{k}_{j}p", m, prev, "vdd", "vdd", "pfet_01v8" + sfx, round(2.4 * wn, 3), ld))
            if side:
                lines.append(f"xc{k}_{j} {m} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
            lines.append(mos(f"xb{k}_{j}n", o, m, "0", "0", "nfet_01v8", 0.42, 0.15))
            lines.append(mos(f"xb{k}_{j}p", o, m, "vdd", "vdd", "pfet_01v8", 0.84, 0.15))
            prev = o
        lines.append(f"xl{k}n {k}_end {prev} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42")
        # stage 1 input is o{k}_0 (inverted twice from in: in -> in{k} is inverted)
        a, b = f"o{k}_0", f"o{k}_1"
        half = vdd / 2
        # in rises at 1 ns -> in{k} falls -> o{k}_0 falls: first edge is a falling one
        meas.append(f"meas tran f{k} trig v({a}) val={half} fall=1 targ v({b}) val={half} fall=1")
        meas.append(f"meas tran r{k} trig v({a}) val={half} rise=1 targ v({b}) val={half} rise=1")
        meas.append(f"echo row {k} {vt} {wn} {ld} {side} \"$&r{k}\" \"$&f{k}\"")
    lines += [".option method=gear", ".control", "set num_threads=1", "tran 5p 300n", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(corner):
    process, vdd, temp, passive = CORNERS[corner]
    lines = [f"* pair delay table {corner}", model_lines(process, passive), f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin ins 0 pwl(0 0 2n 0 2.2n {vdd} 40n {vdd} 40.2n 0)", "rin ins in 1k"]
    meas = []
    for k, (vt, wn, wp, ld) in enumerate(product(VT, PAIR_WN, PAIR_WP, PAIR_L)):
        sfx = "_lvt" if vt == "lvt" else ""
        lines += [mos(f"xa{k}n", f"m{k}", "in", "0", "0", "nfet_01v8" + sfx, wn, ld),
                  mos(f"xa{k}p", f"m{k}", "in", "vdd", "vdd", "pfet_01v8" + sfx, wp, ld),
                  mos(f"xb{k}n", f"d{k}", f"m{k}", "0", "0", "nfet_01v8" + sfx, wn, ld),
                  mos(f"xb{k}p", f"d{k}", f"m{k}", "vdd", "vdd", "pfet_01v8" + sfx, wp, ld),
                  mos(f"xc{k}n", f"o{k}", f"d{k}", "0", "0", "nfet_01v8", 0.42, 0.15),
                  mos(f"xc{k}p", f"o{k}", f"d{k}", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
                  mos(f"xe{k}n", f"e{k}", f"o{k}", "0", "0", "nfet_01v8", 0.42, 0.15),
                  mos(f"xe{k}p", f"e{k}", f"o{k}", "vdd", "vdd", "pfet_01v8", 0.84, 0.15)]
        half = vdd / 2
        meas.append(f"meas tran r{k} trig v(in) val={half} rise=1 targ v(o{k}) val={half} fall=1")
        meas.append(f"meas tran f{k} trig v(in) val={half} fall=1 targ v(o{k}) val={half} rise=1")
        meas.append(f"echo row {k} {vt} {wn} {wp} {ld} \"$&r{k}\" \"$&f{k}\"")
    lines += [".option method=gear", ".control", "set num_threads=1", "tran 5p 80n", *meas, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _table(corner, deck_text, count, name, header):
    """Run one deck, check that it printed `count` rows of six fields, write the CSV."""
    with tempfile.TemporaryDirectory(prefix="delay_") as tmp:
        path = Path(tmp, "deck.sp")
        path.write_text(deck_text)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp)
    rows = [line.split()[2:] for line in out.stdout.splitlines() if line.startswith("row ")]
    if out.returncode or len(rows) != count or any(len(r) != 6 for r in rows):
        sys.exit(f"delay_table: ngspice failed at {corner} ({name}):\n{out.stdout[-2000:]}\n{out.stderr[-2000:]}")
    OUT.mkdir(parents=True, exist_ok=True)
    csv = OUT / f"{name}_{corner}.csv"
    with csv.open("w") as f:
        f.write(header + ",rise_ns,fall_ns\n")
        for *keys, rise, fall in rows:  # "row k <four keys> rise fall"
            f.write(",".join(keys) + f",{float(rise)*1e9:.3f},{float(fall)*1e9:.3f}\n")
    return csv


def run(corner):
    return _table(corner, deck(corner), len(VT) * len(WN) * len(LD) * len(MIM),
                  "delay", "vt,wn_um,l_um,mim_side_um")


def run_pair(corner):
    return _table(corner, pair_deck(corner), len(VT) * len(PAIR_WN) * len(PAIR_WP) * len(PAIR_L),
                  "delay_pair", "vt,wn_um,wp_um,l_um")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--table", choices=["stage", "pair", "both"], default="both")
    args = parser.parse_args()
    jobs = [(fn, c) for c in (args.corner or list(CORNERS))
            for name, fn in (("stage", run), ("pair", run_pair)) if args.table in (name, "both")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        for csv in pool.map(lambda job: job[0](job[1]), jobs):
            print(csv.relative_to(ROOT))


if __name__ == "__main__":
    main()
