#!/usr/bin/env python3
"""gm/ID sizing tables for the SKY130 1.8 V MOS devices, from ngspice sweeps.

For each device, one ngspice run (one thread) sweeps VGS of one instance per
length at VDS = 0.9 V, source and body on the rail (0 V for n, VDD for p), and
writes build/tables/gmid_<device>_L<l>.csv with the columns

    gm_id   gm/ID (1/V), the table's index, on a grid of 0.5 /V
    id_w    ID/W (uA/um), drain current per um of width
    gm_gds  intrinsic gain gm/gds (V/V)
    ft_ghz  gm / (2 pi cgg) (GHz)
    vgs     |VGS| (V)

pfet_01v8_lvt starts at L = 0.35 um in the kit: shorter lengths are skipped.
Width is fixed at W = 5 um (one finger), so narrow-width effects of smaller
devices are not in the table: read ID/W as a current density for W >= 2 um.
Sizing comments cite these tables as "gm/ID table, <device> L=<l>".
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt"]
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 3.0, 4.0]
LMIN = {"pfet_01v8_lvt": 0.35}   # um; the kit's other devices here start at 0.15
W = 5.0          # um, one finger
VDD = 1.8        # V, body/source of the PMOS
VDS = 0.9        # V, |VDS| for both types


def deck(dev, lengths, lib, corner, temp):
    p = dev.startswith("pfet")
    rail = VDD if p else 0.0
    ad = W * 0.29
    pd = 2 * (W + 0.29)
    lines = [f"gm/ID sweep of {dev}",
             f".lib {lib} {corner}",
             f".temp {temp}",
             f"vg g 0 {rail}",
             f"vd d 0 {rail - VDS if p else VDS}",
             f"vs s 0 {rail}"]
    saves = []
    for i, l in enumerate(lengths):
        lines.append(f"X{i} d g s s sky130_fd_pr__{dev} w={W} l={l} "
                     f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")
        m = f"@m.x{i}.msky130_fd_pr__{dev}"
        saves += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[cgg]"]
    # sweep from the rail towards the other rail, 2 mV steps
    start, stop, step = (VDD, 0.0, -0.002) if p else (0.0, VDD, 0.002)
    lines += [".control",
              "set num_threads=1",
              "save v(g) " + " ".join(saves),
              f"dc vg {start} {stop} {step}",
              "wrdata {out} v(g) " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(vg, idd, gm, gds, cgg, rail):
    idd, gm, gds, cgg = np.abs(idd), np.abs(gm), np.abs(gds), np.abs(cgg)
    vgs = np.abs(vg - rail)
    ok = idd > 1e-12
    vgs, idd, gm, gds, cgg = vgs[ok], idd[ok], gm[ok], gds[ok], cgg[ok]
    gmid = gm / idd
    # Walk down from strong inversion and keep each point whose gm/ID is a new
    # maximum: one monotonic branch, the highest current for each gm/ID (the
    # kit's PMOS has a subthreshold hump where gm/ID rises again). Points below
    # 1 nA/um are dropped: nothing here is biased there.
    keep, best = [], -1.0
    for k in range(len(gmid) - 1, -1, -1):
        if gmid[k] > best and idd[k] / W > 1e-9:
            keep.append(k)
            best = gmid[k]
    keep = np.array(keep[::-1])
    vgs, idd, gm, gds, cgg, gmid = (a[keep] for a in (vgs, idd, gm, gds, cgg, gmid))
    grid = np.arange(np.ceil(gmid.min() * 2) / 2, np.floor(gmid.max() * 2) / 2 + 1e-9, 0.5)
    order = np.argsort(gmid)          # np.interp needs increasing x
    x = gmid[order]
    cols = [idd / W * 1e6, gm / gds, gm / (2 * np.pi * cgg) / 1e9, vgs]
    out = [grid] + [np.interp(grid, x, c[order]) for c in cols]
    return np.column_stack(out)[::-1]  # strong inversion (low gm/ID) last


def run(dev, lengths, outdir, lib, corner, temp):
    with tempfile.TemporaryDirectory(prefix="gmid_") as tmp:
        raw = os.path.join(tmp, "sweep.txt")
        path = os.path.join(tmp, "sweep.sp")
        with open(path, "w") as f:
            f.write(deck(dev, lengths, lib, corner, temp).replace("{out}", raw))
        r = subprocess.run(["ngspice", "-b", path], cwd=tmp, capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(raw):
            sys.exit(f"ngspice failed for {dev}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
        data = np.loadtxt(raw)
    rail = VDD if dev.startswith("pfet") else 0.0
    # wrdata writes (x, y) pairs: column 2k+1 holds the k-th vector
    vec = data[:, 1::2]
    vg = vec[:, 0]
    written = []
    for i, l in enumerate(lengths):
        idd, gm, gds, cgg = (vec[:, 1 + 4 * i + j] for j in range(4))
        t = table(vg, idd, gm, gds, cgg, rail)
        name = os.path.join(outdir, f"gmid_{dev}_L{l:g}.csv")
        hdr = (f"gm/ID table, {dev} W={W:g} L={l:g} um, |VDS|={VDS} V, {corner} {temp} C, "
               f"ngspice sweep by tools/gmid.py\ngm_id,id_w,gm_gds,ft_ghz,vgs")
        np.savetxt(name, t, delimiter=",", header=hdr, comments="# ", fmt="%.5g")
        written.append(name)
    return written


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                 epilog="Columns: gm_id (1/V), id_w (uA/um), gm_gds, ft_ghz, vgs (V).")
    ap.add_argument("--device", nargs="+", default=DEVICES, choices=DEVICES)
    ap.add_argument("--length", nargs="+", type=float, default=LENGTHS, help="um")
    ap.add_argument("--corner", default="tt", help="model section (default tt)")
    ap.add_argument("--temp", type=float, default=27.0, help="C (default 27)")
    ap.add_argument("--out", default="build/tables", help="output folder")
    a = ap.parse_args()
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")
    os.makedirs(a.out, exist_ok=True)
    for dev in a.device:
        lengths = [l for l in a.length if l >= LMIN.get(dev, 0.15)]
        for l in sorted(set(a.length) - set(lengths)):
            print(f"skipped {dev} L={l:g}: below the kit's minimum L={LMIN[dev]:g} um")
        for name in run(dev, lengths, a.out, lib, a.corner, a.temp):
            print(name)


if __name__ == "__main__":
    main()
