# cdac_array: bare bit lines in the row gaps coupled to TP's straps

**What failed.** In the first drawn array the bit lines ran on met2 under the
bottom plates of their own column, bare wherever they crossed a row gap
between two plates. The array bench on that layout's extracted netlist
(`signoff run signoff/cdac_array.toml`, capacitance-only extraction by Magic)
gave BV9 -> TP = 0.79 fF, eight times the 0.1 fF a BV line may carry (by
hand: 0.79 / 14.5 fF of a VBE unit of ~8.5 LSB, ~0.46 LSB on bit 9). The
drawing script's crossing count, which counts pieces of line straight under
TP's met4, cannot see a line in a row gap.

**Cause.** TP's met4 runs in straps over the capm rows only, so no strap lies
straight over a row gap, but a strap's edge is only 1.2-1.5 um from the gap beside it. In
Magic's extraction a bare met2 line in the gap still took ~2 aF a row gap
from the two strap edges beside it (fringe over the gap), and BV9's lines
cross a row gap at every row down their columns.

**Fix.** The lines moved down to met1 under a met2 sheet on BD that covers
each column and its gaps from the top ring down to the buses, cut open only
round each unit's via stack; nothing of a line sees TP's met4 now. Same bench
on the extracted array: BV9 -> TP = 0.093 fF at tt. The layout that moved S's
cluster to the top (see the note on S's capacitance to ground) keeps these
sheets and gives BV9 -> TP = 0.058 fF at tt (`signoff sim
signoff/cdac_array.toml array --corner tt`, extracted array). The planted
fault `bv9_line_in_gap` puts four BV9 lines back in column gaps on met2 with
their sheets removed; `signoff run signoff/cdac_array.toml` catches it
(array_dnl 0.60-0.85 LSB over the three corners, limit 0.5).
