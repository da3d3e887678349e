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
