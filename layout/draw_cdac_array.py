#!/usr/bin/env python3
"""Draw the capacitor array of melsense: build/gds/cdac_array.gds, top cell cdac_array.

A short gdstk script: every shape is typed out here, flat, on the 5 nm grid.
Sizes and counts come from tools/gen_cdac_array.py (the schematic), so the two
agree. Beside the placement it prints, before any extraction, a count of
crossings per bit line: how many pieces of each BH/BV line (and S) lie under
TP's met4 with no shield between (no met3 plate, nor for a met1 line BD's met2
sheet); --crossings FILE writes the table.

Floor plan (um; unit (r, c) has its capm's lower left at (c*PX, r*PY)):
  matrix  31 rows x 37 columns (r 0..30, c 0..36) of 2.5 x 2.5 um units, centre
          unit (15, 18); a full ring of dummies around it (r -1 and 31, c -1
          and 37). 1086 units on TP (1023 delta-VBE, 63 VBE).
  S       15 units and one open position in rows 27..30, columns 16..19, at
          the top of the matrix so that S leaves by the shortest way: a 0.3 um
          met4 spine over column 18 up through the top ring, where (31, 18) is
          left open, to S's port at the top edge (about 6 um of S outside the
          cluster). Ringed by dummies (row 26, columns 15 and 20) and by the
          top ring; the bridge at (26, 18), the position over it (27, 18)
          left open so that no S-bank plate faces it. The cluster's point
          mirror (rows 0..4, columns 16..21) holds dummies, and the centre
          unit (15, 18) is the one spare position, a dummy; column 18 in
          between holds TP units.
  wiring  TP's met4 in straps over the capm rows only, fed from spines left
          and right of the ring; bit lines at right angles to them, on met1
          under the bottom plates of their own column and under a met2 sheet
          on BD that covers the column and its gaps (a bare line in a row gap
          still took ~2 aF a row from the straps' edges in Magic's extraction),
          down to met2 buses below the ring; each bus has a met1 stub to a
          labelled port at the bottom edge. S leaves at the top, on met4.
  TN      TN_CAPS large squares right of TP's spine, bottom plates on BD.
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gen_cdac_array as sch  # noqa: E402  sizes, TN, dummy count

# GDS layers of the kit (layer, datatype): drawing, then label and pin purposes.
CAPM, VIA1, VIA2, VIA3 = (89, 44), (68, 44), (69, 44), (70, 44)
MET = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20)}
LABEL = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5)}
PIN = {1: (68, 16), 2: (69, 16), 3: (70, 16), 4: (71, 16)}

U = sch.UNIT_UM              # 2.5 um capm square (the schematic's w = l)
ENC = 0.14                   # capm.3: met3 bottom plate around capm
PICK = 0.405                 # pickup: via2 0.14 from capm (capm.5), 0.2 wide,
                             #   met3 0.065 around it (m3.4): 0.14 + 0.2 + 0.065
PX = 4.0                     # 2.78 um plates, 1.22 um apart (capm.2b 1.2 um;
                             #   Magic's capm.11, capm to other met3 1.34 um: 1.36)
PY = 4.25                    # 2.5 capm + 0.405 pickup + 1.345 to the next capm (capm.11 1.34)
ROWS, COLS = 31, 37
CR, CC = 15, 18              # centre unit; the matrix is point-symmetric about it
STRAP = (1.05, 1.45)         # TP/S met4 strap over the capm row (y in the unit), 0.4 wide
STRAP_END = 0.4              # S's straps run 0.4 um past their last capm: the end
                             #   unit's plate edge sees the strap as an inner one does
                             #   (TP's stop at the capm edge where they face S)
VIA3_X = (0.65, 1.05, 1.45)  # the unit's via3 row (0.2 um, 0.2 um apart, via3.2),
VIA3_Y = 1.15                #   0.14 um inside capm (capm.4), under the strap
# Bit-line tracks under a bottom plate: 0.14 um met1 on a 0.35 um pitch; a
# via1 pad is 0.26 um (0.055 um around via1, via.4a) and keeps 0.15 um (m1.2)
# to the next line; no two pads of one column share a row. The unit's via2
# pad above it is 0.28 um (0.04 um around via2, via2.4).
TRACKS = (0.2, 0.55, 0.9, 1.25, 1.6, 1.95, 2.3)
INNER_FIRST = (3, 2, 4, 1, 5, 0, 6)   # VBE lines take the middle tracks
W2 = 0.14
NETS = ["BD"] + [f"BH{i}" for i in range(9, -1, -1)] + [f"BV{i}" for i in range(9, -1, -1)]
BUS_W, BUS_PITCH = 0.4, 0.7  # met2 buses: 0.3 um apart, via1 enclosed 0.125 um (m2.4)
SPINE_GAP, SPINE_W = 2.0, 0.6


def snap(v):
    return round(v / 0.005) * 0.005


# ---------------------------------------------------------------- placement
# Half of the matrix (columns 0..17, and column 18 below the centre) is placed;
# the other half is its point mirror (r, c) -> (30 - r, 36 - c), so every bit
# is common-centroid. Columns 0..14: one delta-VBE bit a column (whole
# columns) or a mixed column, and two VBE units of one bit each; columns
# 15..17 run up to the cluster or its mirror, column 18 holds bits 9 and 7.
BH_COL = {0: 9, 1: 8, 2: 9, 3: 7, 4: 9, 5: 8, 6: 9, 7: 6, 8: 9, 9: 8, 10: 9, 12: 9, 14: 9,
          11: [(1, 1), (3, 4), (5, 6), (6, 3), (8, 15)],      # mixed: (bit, units), LSBs
          13: [(2, 2), (4, 8), (5, 10), (7, 9)],              #   nearest the centre row
          15: 8, 16: 7, 17: 9}
BV_COL = {0: 9, 1: 8, 2: 9, 3: 7, 4: 9, 5: 8, 6: 9, 7: 6, 8: 9, 9: 8, 10: 9, 11: 7, 12: 9,
          13: 8, 14: 9}
# S's cluster: 4 x 4 positions at rows 27..30, columns 16..19, common-centroid
# about (28.5, 17.5): BV3 in columns 16 and 19, BV2 and BV1 round the middle,
# BV0 paired with the position over the bridge, which is left open: no S-bank
# plate faces the bridge's bottom plate (on TP) across one row gap, and no
# dummy plate lies under S's met4 there.
S_BLOCK = {(27, 16): "BV3", (28, 16): "BV3", (29, 16): "BV3", (30, 16): "BV3",
           (27, 19): "BV3", (28, 19): "BV3", (29, 19): "BV3", (30, 19): "BV3",
           (27, 17): "BV2", (28, 17): "BV1", (29, 17): "BV2", (30, 17): "BV0",
           (27, 18): None, (28, 18): "BV2", (29, 18): "BV1", (30, 18): "BV2"}
BRIDGE, S_EXIT, OPEN = (26, 18), (ROWS, 18), (27, 18)
CLUSTER = [(r, c) for r in range(26, ROWS) for c in range(15, 21)]   # its ring: row 26, columns 15 and 20
STEP = {"BV1": (CC - 1, 6), "BV2": (CC + 1, 0)}   # column 18's S lines step over above the bridge
# The odd units next to the centre:
SPECIAL = {(12, 17): "BV4", (18, 19): "BH0", (18, 17): "BV5", (12, 19): "BV5"}
# Column 18 below the cluster, pairs (r, 30 - r) for r = 5..14: (bit, pairs), nearest the centre first.
COL18 = [(9, 5), (7, 5)]


def placement():
    """{(r, c): kind} with kind 'TP:<net>', 'S:<net>', 'bridge', 'exit', 'open', 'dummy'; absent = empty.

    'exit' (S's way through the top ring) and 'open' (over the bridge) are positions left empty.
    """
    p = {}
    for r in range(-1, ROWS + 1):
        for c in range(-1, COLS + 1):
            if r in (-1, ROWS) or c in (-1, COLS):
                p[(r, c)] = "dummy"
    for r, c in CLUSTER:
        p[(r, c)] = "dummy"
        p[(ROWS - 1 - r, COLS - 1 - c)] = "dummy"        # its point mirror: dummies
    for (r, c), net in S_BLOCK.items():
        p[(r, c)] = f"S:{net}" if net else "open"
    assert p[OPEN] == "open"
    p[BRIDGE], p[S_EXIT] = "bridge", "exit"
    p[(CR, CC)] = "dummy"                    # the centre: the one spare position
    p.update({k: f"TP:{v}" for k, v in SPECIAL.items()})

    def put(r, c, net):
        for rr, cc in ((r, c), (ROWS - 1 - r, COLS - 1 - c)):
            assert (rr, cc) not in p, (rr, cc)
            p[(rr, cc)] = f"TP:{net}"

    for c in range(0, CC):
        rows = [r for r in range(ROWS) if (r, c) not in p]
        if c in BV_COL:
            a = (7 * c + 2) % 15             # one VBE unit in each half of the column,
            b = 16 + (4 * c + 9) % 15        # scattered over the rows
            put(a, c, f"BV{BV_COL[c]}")
            put(b, c, f"BV{BV_COL[c]}")
            rows = [r for r in rows if r not in (a, b)]
        spec = BH_COL[c]
        if isinstance(spec, int):
            for r in rows:
                put(r, c, f"BH{spec}")
        else:
            rows.sort(key=lambda r: (abs(r - CR), r))
            for bit, n in spec:
                for r in rows[:n]:
                    put(r, c, f"BH{bit}")
                rows = rows[n:]
            assert not rows
    rows = sorted((r for r in range(CR) if (r, CC) not in p), key=lambda r: (abs(r - CR), r))
    for bit, n in COL18:
        for r in rows[:n]:
            put(r, CC, f"BH{bit}")
        rows = rows[n:]
    assert not rows, rows
    return p


def check_counts(p):
    count = {}
    for kind in p.values():
        count[kind] = count.get(kind, 0) + 1
    for i in range(10):
        assert count.get(f"TP:BH{i}", 0) == 2 ** i, (i, count.get(f"TP:BH{i}"))
    for i in range(4, 10):
        assert count.get(f"TP:BV{i}", 0) == 2 ** (i - 4), i
    for i in range(4):
        assert count.get(f"S:BV{i}", 0) == 2 ** i, i
    assert count["dummy"] == sch.DUMMY_UNITS, (count["dummy"], sch.DUMMY_UNITS)
    return count


def net_of(kind):
    return "BD" if kind == "dummy" else kind.split(":")[1] if ":" in kind else None


# ---------------------------------------------------------------- drawing
class Layout:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell("cdac_array")
        self.shapes = {}          # (layer) -> list of (net, rect) for the crossing count

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.setdefault(layer, []).append((net, (x0, y0, x1, y1)))

    def via(self, layer, x, y, size, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def port(self, name, metal, x0, y0, x1, y1):
        """A labelled pin at the array's edge: pin shape and text on the metal's pin and label purposes."""
        self.rect(PIN[metal], x0, y0, x1, y1)
        at = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        for layer in (LABEL[metal], PIN[metal]):
            self.cell.add(gdstk.Label(name, at, layer=layer[0], texttype=layer[1]))


def draw(p):
    L = Layout()
    ux = lambda c: c * PX                                  # noqa: E731  capm lower left
    uy = lambda r: r * PY                                  # noqa: E731
    nets_of_col = {}
    for (r, c), kind in p.items():
        n = net_of(kind)
        if n and n != "BD":
            nets_of_col.setdefault(c, set()).add(n)
    # BV1 and BV2 of column 18 can't run down past the bridge: they step over on
    # met1 in the row gap above the dummy that faces it, to the outer tracks of
    # columns 17 and 19.
    for n, (c_to, _) in STEP.items():
        nets_of_col[c_to].add(n)

    # Tracks: each line of a column gets one x for the column's whole height.
    track = {}
    for c, nets in nets_of_col.items():
        order = sorted(nets, key=lambda n: (0 if n.startswith("BV") else 1, NETS.index(n)))
        slots = list(INNER_FIRST)
        fixed = {n: t for n, (c_to, t) in STEP.items() if c_to == c}
        if c == CC:                                          # column 18's S pieces: BV1 left of BV2
            fixed = {"BV1": 1, "BV2": 5}
        for n, t in fixed.items():
            order.remove(n)
            slots.remove(t)
            track[(c, n)] = ux(c) + TRACKS[t]
        for n, t in zip(order, slots):
            track[(c, n)] = ux(c) + TRACKS[t]
    bd_x = {c: ux(c) + TRACKS[3] for c in range(-1, COLS + 1)}   # a dummy's via2 on its BD sheet

    bus_y = {n: snap(-PY - PICK - 0.6 - BUS_W / 2 - k * BUS_PITCH) for k, n in enumerate(NETS)}
    y_bot = snap(bus_y[NETS[-1]] - BUS_W / 2 - 1.0)
    y_top = snap(uy(ROWS) + U + ENC + 0.5)
    x_left = snap(ux(-1) - ENC - SPINE_GAP - SPINE_W)
    x_right = snap(ux(COLS) + U + ENC + SPINE_GAP)          # TP's right spine, left edge

    span = {}                                                # (c, net) -> top of the line
    holes = {}                                               # c -> via stacks cut out of its BD sheet
    for (r, c), kind in sorted(p.items()):
        if kind in ("exit", "open"):
            continue
        x, y = ux(c), uy(r)
        L.rect(CAPM, x, y, x + U, y + U)
        # Every unit and dummy alike: capm, its met3 bottom plate grown on the
        # -y side into the via2 pickup.
        L.rect(MET[3], x - ENC, y - PICK, x + U + ENC, y + U + ENC, "TP" if kind == "bridge" else net_of(kind))
        if kind == "dummy":
            # Both plates on BD: via3 0.14 um inside capm's lower edge and on the
            # pickup, joined by a met4 island clear of the strap (0.645 um, m4.2);
            # via2 down to the column's BD sheet.
            ix = x + 0.75
            L.via(VIA3, ix, y + 0.24, 0.2)
            L.via(VIA3, ix, y - 0.24, 0.2)
            L.rect(MET[4], ix - 0.225, y - PICK, ix + 0.225, y + PICK, "BD")
            L.via(VIA2, bd_x[c], y - 0.24, 0.2, "BD")
            L.rect(MET[2], bd_x[c] - 0.14, y - 0.425, bd_x[c] + 0.14, y - 0.055, "BD")
            continue
        if kind == "bridge":
            # Drawn like a unit under its strap, the strap being S's: via3 row at
            # the capm's centre under an S bar as long as a unit's share of a
            # strap. Bottom plate on TP: via3 on the pickup and a TP met4 finger
            # down to row 25's strap. No line runs under it: the lines of the
            # units below start at their own via stacks, those of column 18's
            # S units step over above the open position that faces it.
            for vx in VIA3_X:
                L.via(VIA3, x + vx + 0.1, y + VIA3_Y + 0.1, 0.2)
            L.rect(MET[4], x + VIA3_X[0] - 0.065, y + STRAP[0], x + VIA3_X[-1] + 0.265, y + STRAP[1], "S")
            L.via(VIA3, x + 1.25, y - 0.24, 0.2)
            L.rect(MET[4], x + 1.05, uy(r - 1) + STRAP[0], x + 1.45, y - 0.075, "TP")
            continue
        for vx in VIA3_X:
            L.via(VIA3, x + vx + 0.1, y + VIA3_Y + 0.1, 0.2)
        # The unit's via stack: via2 from the pickup to a met2 pad cut out of
        # the BD plane, via1 down to its met1 line.
        n = net_of(kind)
        tx = track[(c, n)]
        span[(c, n)] = max(span.get((c, n), -1e9), y - 0.08)
        L.via(VIA2, tx, y - 0.24, 0.2, n)
        L.rect(MET[2], tx - 0.14, y - 0.425, tx + 0.14, y - 0.055, n)
        L.via(VIA1, tx, y - 0.24, 0.15, n)
        L.rect(MET[1], tx - 0.13, y - 0.4, tx + 0.13, y - 0.08, n)
        holes.setdefault(c, []).append((tx - 0.28, y - 0.565, tx + 0.28, y + 0.085))

    # BD sheets: met2 under every column's bottom plates and in every column
    # gap, from the top ring down to the BD bus, over the met1 lines, so that
    # no line sees TP's met4 where it passes a row gap or beside a column gap
    # (Magic puts ~2 aF on a bare line from a strap's edge at each row gap).
    # Each unit's via stack is cut out with 0.14 um round its pad (m2.2): the
    # cut stays off the neighbouring tracks. Sheets stay under 3 um wide (no
    # wide-metal spacing) and join at the top and on the BD bus. No gap
    # sheet inside S's cluster (rows 26..30, columns 15..20): its gaps hold no
    # line, and S's straps would see BD there.
    y_sheet = bus_y["BD"] - BUS_W / 2
    y_band = uy(ROWS) - 0.055
    for c in range(-1, COLS + 1):
        top = y_band
        a, b = ux(c), ux(c) + U
        y = y_sheet
        for h in sorted((h for h in holes.get(c, []) if h[3] < top), key=lambda h: h[1]):
            L.rect(MET[2], a, y, b, h[1], "BD")
            if h[0] - a >= 0.14:
                L.rect(MET[2], a, h[1], h[0], h[3], "BD")
            if b - h[2] >= 0.14:
                L.rect(MET[2], h[2], h[1], b, h[3], "BD")
            y = h[3]
        L.rect(MET[2], a, y, b, top, "BD")
        if c < COLS:
            gtop = y_band if not 15 <= c < 20 else uy(BRIDGE[0]) - 0.5
            L.rect(MET[2], ux(c) + U + ENC, y_sheet, ux(c + 1) - ENC, gtop, "BD")
    L.rect(MET[2], ux(-1), y_band, ux(COLS) + U, y_band + 0.4, "BD")

    # S's met4: straps over rows 27..30, columns 16..19, 0.4 um past the end
    # capms as TP's do (5.1 um from TP's strap ends, which stop at their capm
    # edges, the dummies of columns 15 and 20 between), joined by a 0.3 um
    # spine over column 18 from the bridge's bar up through the top ring's
    # gap at (31, 18) to S's port at the top edge: about 6 um of S's met4
    # outside the cluster, on the layer farthest from the substrate and BD.
    for r in range(27, ROWS):
        L.rect(MET[4], ux(16) - STRAP_END, uy(r) + STRAP[0], ux(19) + U + STRAP_END, uy(r) + STRAP[1], "S")
    sx = ux(CC) + 1.35
    L.rect(MET[4], sx, uy(BRIDGE[0]) + STRAP[0], sx + 0.3, y_top, "S")
    L.port("S", 4, sx, y_top - 0.3, sx + 0.3, y_top)

    # TP's met4 straps, over every capm row 0..30, from the left spine to the
    # right one; split around the cluster (rows 26..30, 5.1 um clear of S's met4).
    xl, xr = x_left, x_right + SPINE_W
    for r in range(ROWS):
        y0, y1 = uy(r) + STRAP[0], uy(r) + STRAP[1]
        if r >= BRIDGE[0]:
            pieces = [(xl, ux(14) + U), (ux(21), xr)]
        else:
            pieces = [(xl, xr)]
        for a, b in pieces:
            L.rect(MET[4], a, y0, b, y1, "TP")
    L.rect(MET[4], x_left, uy(0) + STRAP[0], x_left + SPINE_W, uy(ROWS - 1) + STRAP[1], "TP")
    L.rect(MET[4], x_right, y_bot, x_right + SPINE_W, uy(ROWS - 1) + STRAP[1], "TP")
    L.port("TP", 4, x_right, y_bot, x_right + SPINE_W, y_bot + 0.6)

    # The steps of BV1 and BV2 over to columns 17 and 19, on met1 in the row
    # gap above the open position (27, 18) (no TP near the cluster), under the sheets;
    # column 18's own pieces run from their units down to the step.
    yg = snap(uy(OPEN[0]) + U + ENC + 0.6)
    for n, (c_to, _) in STEP.items():
        xa, xb = track[(CC, n)], track[(c_to, n)]
        L.rect(MET[1], min(xa, xb) - 0.07, yg - 0.07, max(xa, xb) + 0.07, yg + 0.07, n)
        span[(c_to, n)] = max(span.get((c_to, n), -1e9), yg + 0.07)
        L.rect(MET[1], xa - W2 / 2, yg - 0.07, xa + W2 / 2, span.pop((CC, n)), n)

    # Lines (met1): from the top of each net's line in a column down to its bus.
    for (c, n), top in span.items():
        x = track[(c, n)]
        yb = bus_y[n]
        L.rect(MET[1], x - W2 / 2, yb - 0.16, x + W2 / 2, top, n)
        L.via(VIA1, x, yb, 0.15, n)
        L.rect(MET[1], x - 0.13, yb - 0.16, x + 0.13, yb + 0.16, n)

    # Buses (met2, below the ring; the BD sheets end on the top one) and their
    # port stubs (met1, in column gaps, where no line runs) to the bottom edge.
    for k, n in enumerate(NETS):
        xs = [track[key] for key in span if key[1] == n] if n != "BD" else [ux(-1), ux(COLS) + U]
        gap_x = ux(8 + k) + U + ENC + 0.61
        xs.append(gap_x)
        a, b = min(xs) - 0.2, max(xs) + 0.2
        if n == "BD":
            b = x_right + SPINE_W + 14.0                    # on under TP's spine to TN's plates
        L.rect(MET[2], a, bus_y[n] - BUS_W / 2, b, bus_y[n] + BUS_W / 2, n)
        L.via(VIA1, gap_x, bus_y[n], 0.15, n)
        L.rect(MET[1], gap_x - 0.13, y_bot, gap_x + 0.13, bus_y[n] + 0.16, n)
        L.port(n, 1, gap_x - 0.13, y_bot, gap_x + 0.13, y_bot + 0.4)

    # TN: TN_CAPS squares of tn_side() in two columns, one met3 sheet on BD
    # under them all, one met4 sheet (TN) over them, via3 every 3 um.
    side = sch.tn_side()
    gap = 1.5                                                # capm.2b: 1.22 um between bottom plates
    x0, y0 = x_right + SPINE_W + 4.0, uy(-1)
    ncol, nrow = 2, sch.TN_CAPS // 2
    w = ncol * side + (ncol - 1) * gap
    h = nrow * side + (nrow - 1) * gap
    L.rect(MET[3], x0 - ENC, y0 - ENC, x0 + w + ENC, y0 + h + ENC, "BD")
    L.rect(MET[3], x0 + 4.0, bus_y["BD"] - BUS_W / 2, x0 + 9.0, y0, "BD")   # down to the BD bus:
    for i in range(6):                                                     #   via2 onto it
        L.via(VIA2, x0 + 4.3 + 0.8 * i, bus_y["BD"], 0.2, "BD")
    L.rect(MET[4], x0, y0, x0 + w, y0 + h, "TN")
    L.rect(MET[4], x0, y_bot, x0 + 2.0, y0, "TN")
    L.port("TN", 4, x0, y_bot, x0 + 2.0, y_bot + 0.6)
    n_via = int((side - 0.5 - 0.14 - 0.2) // 3.0) + 1
    for i in range(ncol):
        for j in range(nrow):
            cx, cy = x0 + i * (side + gap), y0 + j * (side + gap)
            L.rect(CAPM, cx, cy, cx + side, cy + side)
            for a in range(n_via):
                for b in range(n_via):
                    L.via(VIA3, cx + 0.6 + 3.0 * a, cy + 0.6 + 3.0 * b, 0.2)
    return L, (x_left, y_bot, x0 + w + ENC, y_top)


# ---------------------------------------------------------------- crossings
def crossings(L):
    """Per net: pieces of its lines under TP's met4 with no shield between: for a
    met2 line no met3 above it, for a met1 line neither met3 nor BD's met2."""

    def polys(layer, keep):
        return [gdstk.rectangle(r[:2], r[2:]) for n, r in L.shapes.get(layer, []) if keep(n)]

    tp = polys(MET[4], lambda n: n == "TP")
    bare2 = gdstk.boolean(tp, polys(MET[3], lambda n: True), "not")
    bare1 = gdstk.boolean(bare2, polys(MET[2], lambda n: n == "BD"), "not")
    out = {}
    for n in [f"BH{i}" for i in range(10)] + [f"BV{i}" for i in range(10)] + ["S"]:
        hits = 0
        for layer, bare in ((MET[2], bare2), (MET[1], bare1)):
            lines = polys(layer, lambda m: m == n)
            if lines and bare:
                hits += len(gdstk.boolean(lines, bare, "and"))
        out[n] = hits
    return out


def main():
    ap = argparse.ArgumentParser(description="Draw build/gds/cdac_array.gds")
    ap.add_argument("--out", default="build/gds/cdac_array.gds")
    ap.add_argument("--crossings", help="also write the crossing count to this file")
    args = ap.parse_args()
    p = placement()
    count = check_counts(p)
    L, (x0, y0, x1, y1) = draw(p)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    L.lib.write_gds(str(out))
    tp_units = sum(v for k, v in count.items() if k.startswith("TP:"))
    print(f"{out}: {tp_units} units on TP, {sum(v for k, v in count.items() if k.startswith('S:'))} on S, "
          f"1 bridge, {count['dummy']} dummies, {sch.TN_CAPS} TN squares of {sch.tn_side()} um")
    print(f"extent {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
    cross = crossings(L)
    lines = ["# crossings: pieces of each line under TP's met4 with no shield between "
             "(generated by layout/draw_cdac_array.py)"]
    lines += [f"{n} {v}" for n, v in cross.items()]
    print("\n".join(lines))
    if args.crossings:
        Path(args.crossings).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
