# cdac_array: S's capacitance to ground and BV1 -> TP over budget

**What failed.** With S's cluster at the centre of the matrix the extracted
array passed sign-off (array_dnl 0.19 / 0.16 / 0.23 LSB at tt / ss_cold /
ff_hot) but missed two coupling budgets of the architecture. Array bench,
extracted array (`signoff run signoff/cdac_array.toml`; the couplings come
out alike at the three corners, the extraction having one capacitance table):
- S to ground 8.32 fF (4.19 fF to the substrate, 4.13 fF to BD) against
  <= 5 fF. It lowers bits 3..0 by 8.32 / (16 x 14.47 fF) = 3.6 %: bit-3 step
  -0.18 LSB at tt, -0.22 LSB at ff_hot.
- BV1 -> TP directly 0.159 fF against <= 0.1 fF.

**Cause.** S left the cluster (rows 14..16) on a met2 line 0.14 um wide that
ran ~62 um up column 18 to the top edge. A probe layout without that line
(`signoff sim` of the array bench at tt on a probe configuration, extracted)
gave 3.58 fF: the line alone was 4.75 fF, ~77 aF/um. Magic's fringe to the
substrate is 37-41 aF/um an edge on every metal (met2 37.8, met4 36.7, met5
38.9 aF/um in the kit's Magic extraction table), so a narrower line, or one higher up,
would have saved little: only a shorter one would. The BV1 unit at (14, 18)
sat one row gap above the bridge, whose bottom plate is on TP; its plate's
pickup faced the bridge's plate edge 1.2 um away.

**Attempt 1.** The cluster moved to the top of the matrix so that S leaves
by the shortest way: 15 S units in a 4 x 4 block (rows 27..30, columns
16..19, common-centroid about its own centre), ringed by dummies in row 26
and columns 15 and 20 and by the top ring; S leaves on a 0.3 um met4 spine
through a gap in the top ring (about 6 um of S outside the cluster). The
bridge sits at (26, 18) with a dummy at (27, 18) between it and the S
units; column 18's BV1 and BV2 step over to columns 17 and 19 above that
dummy, so nothing runs under the bridge. The cluster's point mirror (rows
0..4) holds dummies, column 18 below it takes ten pairs of TP units (bits 9
and 7), the centre unit is a dummy; every TP bit stays point-symmetric.
Extracted, `signoff run`: DRC, LVS pass; S to ground 5.09 fF (still over),
BV1 -> TP 0.003 fF, bit-3 step -0.055 / -0.047 / -0.066 LSB, array_dnl 0.18
/ 0.16 / 0.22 LSB (tt / ss_cold / ff_hot). The planted fault's patch no
longer applied to the new script (its check failed on that) and was redrawn
against it. Two probe layouts (array bench at tt, extracted, as above) found
the rest: the dummy over the bridge, under S's strap and spine, 0.61 fF
(4.48 fF without it), and the BD sheets in the cluster's column gaps under
S's straps 0.75 fF more (3.73 fF without both).

**Attempt 2 (kept).** The position over the bridge is left open instead of
holding a dummy (no S-bank plate within one row gap of the bridge: BV2 at
(28, 18) is two away), and the gap sheets stop below the cluster, whose gaps
hold no line. Extracted, `signoff run signoff/cdac_array.toml` passes (DRC
KLayout and Magic, LVS 1293 devices, the planted fault caught):
- S to ground 3.73 fF (2.01 substrate, 1.72 BD): bits 3..0 low by 1.6 %;
  bit-3 step -0.076 / -0.064 / -0.091 LSB (tt / ss_cold / ff_hot).
- BV0..BV3 -> TP directly 0.000 / 0.003 / 0.040 / 0.003 fF; BV4..BV9 -> TP
  at most 0.058 fF (BV9); sum over the VBE bank -0.10 fF; each BH -> TP at
  most 0.22 fF (BH7); S -> TP besides the bridge 0.013 fF; alpha within
  0.0112 / 0.0095 / 0.0134 %.
- array_dnl 0.119 / 0.100 / 0.142 LSB.
A third attempt was not needed. What the move costs: S's bank now sits
~57 um from the matrix centre, so a linear gradient of the MIM density moves
bits 3..0 together against TP's units (hand estimate: 1e-5 per um would be
0.057 %, 0.005 LSB on bit 3); the bridge is 2.5 rows from the bank's centre.
The gradient case was not simulated.
