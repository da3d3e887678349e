# frontend: the pnp pair's own mismatch left the DEM mean off after a one-point trim

**What failed.** With the six-unit DEM group in place and one
`pnp_05v5_W3p40L3p40` a side, the dem bench (schematic, 10 fixed-seed samples
a corner) met `dem_trim` (six-state mean, curved two-point trim: at most
0.066 / 0.058 / 0.098 C at tt / ss_cold / ff_hot) but missed `dem_one_point`
(one-point kelvin-gain trim at 45 C, at most 0.5 C) on 4 of 30 samples:
0.95 C (tt sample 8), 1.00 C (ss_cold sample 8), 0.87 C (ff_hot sample 8).

**Cause.** The pnp card that the sign-off header loads
(`combined/continuous/models_bjt.spice`) draws a local mismatch for every pnp
instance: bf, ise and vaf with sigma 0.45 x 5.5 % (mm_bf), is and xti with
sigma 0.13 x 1.7 % (mm_is). Two single devices at an equal 10 uA differ in
VBE by -73 / -54 / -30 uV and +134 / +133 / +127 uV at -20 / 45 / 110 C (scratch
run, tt, seed 8): not PTAT, since the beta term falls as beta rises with
temperature. It adds to dVBE whatever state the mirror is in, so the
six-state mean kept it: on tt sample 8 the mean's dVBE sat +271 uV off at
-20 C and -135 uV at 110 C, a 1.3 % change of slope that a one-point trim
can't follow. The same samples rerun with the pnp mismatch set to zero (the
mm parameters overridden in the header, MOS mismatch kept) gave a mean
one-point error of at most 0.035 C and a curved-trim error of 0.024 C: the
current DEM itself works; the pair does not average.

**Fix.** Each side of the pair is eight devices in parallel (QL1..8 on E_L,
QH1..8 on E_H), repeated instances with their own draws: sigma / 2.8. Scratch
dem runs at tt on the same ten headers: four a side left the one-point error
at most 0.50 C, nine a side 0.29 C. Eight a side fit a 4 x 4 common-centroid
array. The density falls to 1.25 / 6.25 uA a device: VBE 55 mV lower
(0.685 V at tt), dVBE 42.35 mV, 1.8 % above (kT/q) ln 5 instead of 7 %, and the
straight two-point trim leaves 0.16 C instead of 0.48 C (temperature bench, tt,
nominal die). The curved trim's constant was refit on that die (C 20.81, was
92.85). Figures after the fix: the report of the dem runs.
