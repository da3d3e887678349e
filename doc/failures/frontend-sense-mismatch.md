# frontend: one near-minimum sense diode hid the process shift in its own mismatch

**What failed.** The process sense diode was planned as one near-minimum
`nfet_01v8` (0.42/0.15 um) at 10 uA, with a local spread taken as about 13 mV
(~9 codes). In the kit's mismatch model (tt_mm) that one device spreads far
more: ten seeds of one 0.42/0.15 diode at 10 uA, 27 C, gave VPROC from 0.77 to
0.94 V, a standard deviation of about 60 mV (~40 codes at ~700 codes/V), while
the corner gaps are only 70-80 mV. Three dies would order ss > tt > ff by chance.

**Cause.** The kit scales each nfet_01v8's threshold term, corner and mismatch
alike, by a geometry factor (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999),
about 4.2 at 0.42/0.15, on top of the 1/sqrt(W*L) of the mismatch term. The
same factor is what gives the near-minimum device its large corner shift, so a
larger device is no cure.

**Fix.** Build the diode from many near-minimum devices that keep the unit's
W/L: eight parallel strings of eight in series (64 devices, W/L = 8*0.42/(8*0.15)).
Raw ngspice runs at 27 C, 10 uA (kit models, schematic):

| arrangement | VPROC ss / tt / ff (V) | gaps (mV) | spread, 20 copies tt_mm |
|---|---|---|---|
| one device | 0.953 / 0.872 / 0.802 | 81 / 70 | ~60 mV (10 seeds) |
| 16 in parallel | 0.753 / 0.683 / 0.623 | 70 / 59 | ~20 mV (10 seeds) |
| 4 strings of 4 | 0.999 / 0.913 / 0.851 | 86 / 62 | 13.9 mV |
| 16 strings of 4 | 0.875 / 0.798 / 0.743 | 77 / 55 | 8.0 mV |
| 8 strings of 8 (chosen) | 1.009 / 0.922 / 0.860 | 87 / 62 | 6.2 mV |

The process bench (ss/tt/ff dies at 1.62/1.8/1.98 V, 27 C, frontend with
placeholder switches, before the cdac_switches cell existed) then gave codes
698 / 639 / 596, gap 43 codes, and with mismatch (seeds 1-6, three draws a
run) gaps of 38 to 60 codes. The series stack raises VPROC to ~1.03 V at ss
-20 C, which leaves ~0.59 V for the x1 mirror and its cascode (margin of the
cascode 0.19 V at ss_cold in the frontend_dc bench).

**Spread rechecked.** The local spread of the chosen array, 10 uA from an ideal
bench source, 27 C, kit mismatch, 30 copies at each of tt / ss / ff, seeds 1
and 2: 7.8-9.2 mV against 58-64 mV for one 0.42/0.15 device (1/7; 1/8 is the
1/sqrt(64) of averaging). The process bench with the transistor-level
cdac_switches in the process-mode sample state (schematic, tt row,
--samples 0): codes 698 / 639 / 596, gap 43; with three mismatch samples
(three dies, three draws each: seeds 3-11) gaps 60, 50 and 43 codes.
