# dem_one_point: a kelvin gain could not follow the fast die's VBE

**Seen.** With eight pnp a side (after the pair's own mismatch, see
frontend-pnp-pair-mismatch.md), the dem bench (schematic, 10 fixed-seed samples
a corner) still missed `dem_one_point` (one-point trim of the six-state mean at
45 C, at most 0.5 C) on 2 of 10 samples at ff_hot, 0.545 C worst, while tt and
ss_cold met it. The nominal ff die alone read 0.30 C off at 110 C.

**Cause.** The one-point trim was a gain on the kelvin scale, which follows an
error of the current ratio (dVBE scaled, proportional to absolute
temperature). The fast die's error is in VBE: a different saturation current
moves VBE by (kT/q)·ln(ratio), also proportional to absolute temperature, but
it enters mu through the denominator: 1/mu = 1 + VBE/(alpha·dVBE), so it is a
constant added to 1/mu, not a gain on T. Through a gain the nominal ff die
reads -0.22 C at -20 C and +0.30 C at 110 C (a slope left over).

**Fix.** The one-point trim is an offset of VBE against alpha·dVBE: the tt
reading f(mu') with 1/mu' = 1/mu - r, r from the die's mu at 45 C
(melsense.trim.one_point; the gain is kept as one_point_gain and printed as
`err_1pt_gain_mean_c`). On the same dem runs (eight pnp a side): the nominal ff
die 0.05 C; over the 30 samples 0.03-0.36 / 0.04-0.33 / 0.03-0.38 C at tt /
ss_cold / ff_hot (`signoff sim signoff/melsense.toml dem`, each corner, 10
samples), against 0.04-0.33 / 0.05-0.30 / 0.15-0.55 C through the gain. The
offset is the worse of the two on some tt and ss_cold samples, where the pnp
pair's own mismatch (a ratio error) dominates, but it holds the row everywhere.
