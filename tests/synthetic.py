"""Synthetic records of a conversion run, with known answers, for the tests.

make_record() builds the columns that benches/conversion.sp writes: CLK,
SAMP, DVALID, DMODE, DOUT0..9 and the nodes E_L, E_H, VPROC, with the same
timing as the deck (rising CLK edges at (k + 0.5) T, sampling in
[(2.5 + 12n) T, (3.5 + 12n) T], DVALID in [(13.5 + 12n) T, (14.5 + 12n) T]).
Edges are 1 ns ramps; levels 0 and vdd.
"""

import numpy as np

T = 1 / 1.2e6


def _ramp_train(time, rises, falls, vdd, edge=1e-9):
    """A logic signal that rises at each time in rises and falls at each time in falls."""
    level = np.zeros_like(time)
    for when in rises:
        level += np.clip((time - when) / edge, 0, 1)
    for when in falls:
        level -= np.clip((time - when) / edge, 0, 1)
    return np.clip(level, 0, 1) * vdd


def make_record(codes, modes, nodes, vdd=1.8, dip=None, cut=None, step=0.5e-9):
    """Columns of a run converting len(codes) times.

    nodes: one dict per conversion with e_l, e_h, vproc held during its sampling clock.
    dip: (conversion, node, volts) lowers a node by volts just around that
    conversion's sample instant (from 20 ns before to 20 ns after).
    cut: end the record at this time (seconds).
    """
    count = len(codes)
    end = (14.5 + 12 * (count - 1) + 0.3) * T
    time = np.concatenate([np.arange(0, end, 2e-9)])
    # dense points near every edge
    edges = [(k + 0.5) * T for k in range(int(end / T) + 1)]
    fine = np.concatenate([np.arange(e - 5e-9, e + 5e-9, step) for e in edges])
    time = np.unique(np.concatenate([time, fine[(fine >= 0) & (fine < end)]]))
    cols = {}
    clk_r = [(k + 0.5) * T for k in range(int(end / T) + 1)]
    clk_f = [(k + 1.0) * T for k in range(int(end / T) + 1)]
    cols["v(clk)"] = _ramp_train(time, clk_r, clk_f, vdd)
    samp_r = [0.0] + [(14.5 + 12 * n) * T + 0.4e-9 for n in range(count - 1)]
    samp_f = [(3.5 + 12 * n) * T + 0.4e-9 for n in range(count)]
    cols["samp"] = _ramp_train(time, samp_r, samp_f, vdd)
    valid_r = [(13.5 + 12 * n) * T + 0.4e-9 for n in range(count)]
    valid_f = [(14.5 + 12 * n) * T + 0.4e-9 for n in range(count)]
    cols["v(dvalid)"] = _ramp_train(time, valid_r, valid_f, vdd)
    for bit in range(10):
        rises = [valid_r[n] for n in range(count) if codes[n] >> bit & 1]
        falls = [valid_f[n] for n in range(count) if codes[n] >> bit & 1]
        cols[f"dout{bit}"] = _ramp_train(time, rises, falls, vdd)
    cols["v(dmode)"] = _ramp_train(time, [valid_r[n] for n in range(count) if modes[n]],
                                   [valid_f[n] for n in range(count) if modes[n]], vdd)
    for name in ("e_l", "e_h", "vproc"):
        values = np.full_like(time, nodes[0][name])
        for n in range(count):
            start = (2.5 + 12 * n) * T - 100e-9
            values = np.where(time >= start, nodes[n][name], values)
        cols[name] = values
    if dip:
        n, name, volts = dip
        t_s = (3.5 + 12 * n) * T
        key = name
        cols[key] = np.where(abs(time - t_s) < 20e-9, cols[key] - volts, cols[key])
    if cut is not None:
        keep = time <= cut
        time = time[keep]
        cols = {k: v[keep] for k, v in cols.items()}
    return time, cols


def write_record(path, time, cols):
    names = ["time", *cols]
    rows = np.column_stack([time, *cols.values()])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.12e")
