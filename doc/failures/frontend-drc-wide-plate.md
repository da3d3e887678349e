# frontend: DRC of the first drawing (wide met1, notches, met3 pads)

**What failed.** Magic's DRC on the first full drawing of layout/frontend.tcl
(`drc check` in the script's cell) gave 78 errors of three kinds:
met1.3b (met1 wider than 3 um keeps 0.28 um from other met1) along the VGP
plate between the mirror rows; met1.2 notches where a cascode's met4 riser
landed its via1 pad 0.065 um beside a source column; met3.2 between the via2
pads of two mirror halves at one x on adjacent channel tracks (0.2 um).

**Cause.** VGP was one met1 plate filling the channel between the rows (~7 um
tall), 0.205 um from the drain and source columns: right for 0.14 um met1, not
for wide met1. The riser pads were placed 1.2 um off the cascode's centre, not on
a column. The track pitch (0.8 um) leaves 0.2 um between two 0.6 um pads.

**Fix.** VGP is a ladder: a 0.23 um bar over each row's gate pads and 0.5 um
rungs between the halves (no met1 over 3 um wide). The riser pads sit on a
source column (offset -1.58, 0 or +1.58 um, the first clear of the mirror's
stubs). The two halves of a column reach the channel 1.2 um apart (see the
note on the mirror's drain stubs), so no two pads share an x. Magic's DRC then
found nothing, and signoff's KLayout deck and Magic's full rules passed
(`signoff run signoff/frontend.toml --only drc`).
