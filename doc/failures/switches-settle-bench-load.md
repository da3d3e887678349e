# cdac_switches: plate loads to ground made the MSB look slow

**What failed.** switch_ron at tt first gave settle_msb_ns = 334 ns for BH9
stepping E_H -> E_L (70 ns the other way), against about 175 ns expected from
(r_e + R_on) x C_bit9 = (2.6 + 0.43) kOhm x 7.7 pF x 7.6.

**Cause.** The bench hung every bank MIM from its bottom plate to VSS. In the
trial state used (all BH on E_L) that put ~7 pF of other plates straight on
E_L, so the step charge-shared with them and the whole 15 pF then settled
through the pnp's r_e. In the array those plates hang on the floating TP and
do not load E_L that way.

**Fix.** The bench now loads the plates in the array's topology: BH[i],
BV[9..4] to TP, BV[3..0] to S, a 1-unit bridge S-TP, TN with an equal dummy to
VSS. The settling figure is from that deck (see the block's report figures).
