# dem bench: a singular matrix inside a gmin step voided a sample

**What failed.** With the eight-device pnp pair, the dem bench at tt stopped on
sample 5 of 10: ngspice printed "Warning: singular matrix: check node
q.xfe.xql3...#emitter" in one of its 42 operating points, and the bench (rightly)
treats such a line as a failed run, so both DEM rows had no value for that
sample. The point itself converged.

**Cause.** Most operating points of this deck are reached only through ngspice's
dynamic gmin stepping (29 of 42 on that sample): the front end alone with the
DEM gate drivers needs it at 3-4 of 7 temperatures where the front end before
DEM needed it at none (scratch op runs, tt, seed 8), and cdac_switches' latches
add more. Itl1 = 500, gminsteps = 0 or 20, reltol 1e-5 and a DC sweep of the
temperature in place of separate points did not avoid the stepping; the
singular pivot came at the last step of one of them (gmin at zero).

**Fix.** The dem deck sets rshunt = 1e12 (1 TOhm from every node to ground),
which keeps the matrix regular at every step; it moved E_L by 1e-10 V against
the same point without it (scratch run). The circuit is unchanged.

**Again, under the planted fault.** In the CI run of 5ea1659 the fault
`dem_el_gate_on_vcp` reran `dem_trim`, and 2 of its 30 runs met the same
singular matrix at a pnp's emitter in a gmin step despite the shunt, so the
row gave no value and signoff did not count the fault as caught. The switch
block's latches were what sent most points into gmin stepping; the dem bench
now runs the front end alone (its leakage load moved mu by at most 4.6e-6,
benches/dem.py), where the same faulted die converged with no singular step
(scratch run of that deck, 3.4 s), and in the CI run of fb9cd31 all 30 fault
runs gave values (1.08-1.2 C, caught).

**Again, on the drawn front end.** With the front end extracted from
layout/frontend.tcl (its twenty dummy pnp each draw their own local mismatch,
so every sample is a new die), the dem and fine benches met the singular
matrix at ff_hot, sample 6 (E_H's pnp X94, a gmin step at 110 C), with the
1 TOhm shunt in place (`make signoff` in the work tree, 2026-12-26). The
same deck with rshunt = 1e11 (100 GOhm) and 1e10 converged with no singular
step; against 1 TOhm, 1e11 moved E_L by 0.6 uV and E_H by 0.2 uV (mu by
~2e-6, ~0.001 C) and 1e10 by ten times that. The bench used 1e11 next.

**And once more, under the fault.** In the CI run of 25559e2 (clean clone,
2026-12-26) every row passed, but the planted fault dem_el_gate_on_vcp (now
drawn in the front end's layout script) met the singular step at ff_hot,
sample 5, with rshunt = 1e11, so dem_trim had no value there and signoff did
not count the fault as caught (29 of 30 runs read 1.1-1.2 C). Every one of
that run's 93 dem decks (the dem bench's 30, the fault's 30, the fine bench's
33) was then run again with rshunt = 3e10 (30 GOhm): none met a singular
step, each gave all 42 points. The bench uses 3e10; it moves mu by about
6e-6 against 1 TOhm (~0.004 C, scaled from the 1e11 and 1e10 runs).
