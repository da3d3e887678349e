# strongarm: first DRC of the Magic-drawn latch

**What failed.** KLayout and Magic: nwell.2a and hvi.5 at the bottom edge of
the PMOS row's nwell, met1.2 next to via1 landings on drain bars, met3.1 at
a met3 corner, met3.6 at the plate's via stack.

**Cause.** Magic's pfet generator draws its own nwell around each device,
which stood 15 nm below the row's nwell edge (a notch, read as two wells
too close); a via1 landing (0.32 um tall) on a 0.23 um drain bar left notches
0.135 um wide against the drain columns; two met3 segments drawn centre to
centre left a corner narrower than 0.3 um; a via3's met3 pad alone is under
0.24 um^2.

**Fix.** The row's nwell starts 1.5 um below the PMOS row's centre, below
every generator nwell; drain bars are as tall as the via landing, and vias
on horizontal met1 bars use a landing widened sideways; horizontal met3
segments are extended by half a width at their ends; the plate stack has a
0.6 x 0.5 um met3 pad.
