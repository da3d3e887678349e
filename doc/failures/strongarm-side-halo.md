# strongarm: the SR latch beside the core unbalanced OA and OB through the side halo

**What failed.** With the core's wiring mirrored, the extraction still gave
OA 0.12 fF more to VSS than OB, and OB 0.08 fF to the SR latch's S column
2.3 um to its right; tt read -0.9 mV, ff_hot -3.0 mV.

**Cause.** Magic's sky130 extraction computes sidewall and fringe coupling
out to a side halo of 8 um (sidehalo 8 in the kit's tech file). Within that
distance the core's left side saw only the block's edge (substrate, VSS),
the right side saw the R line, the S column of the SR latch and the clock
buffer: each output's fringe field ended on different nets.

**Fix.** VSS walls in met1, met2 and met3 on both sides of the core, 0.7 um
outside the S and R spines, with the same openings on both sides where met2
lines cross; the R line leaves at the height of the R stub, below OB's
inverter gate link, as S does below OA's. After the walls OA and OB differ
by 0.02 fF to VSS and 0.02 fF to S/R.
