# fine: the first cut cost 47.5 CPU-minutes

**Seen.** The fine bench over its rows (3 corners, nominal die and 10 samples:
33 runs) took 47.5 CPU-minutes (`signoff sim signoff/melsense.toml fine -j 2`),
about a quarter of the whole sign-off budget; a sample run was ~75 s.

**Cause.** Two transistor runs in every sample run that the figure does not
need there: the comparator's slow-ramp offset (~34 s), and the six-state DC
run of the front end loaded by the switch block (~35 s, of which the switch
block's 685 kit MOS took four fifths; a DC sweep of the temperature does not
help, ngspice starts each temperature afresh).

**Fix.** The fine bench measures the comparator's offset on the nominal die
only: a constant offset moves every code of a die alike, and the die's own
two-point trim with the curvature term takes a common shift of mu out whole
(the curvature term depends on mu - mu1 and mu - mu2 alone), so sample runs
take it as zero. It runs the front end alone in its six states: the switch
block's load is leakage, 0.131 nA from E_L at 110 C at ff_hot (temperature
bench, el_leak_na), about 0.4 uV of VBE. A sample run now takes 7-8 s and a
nominal run ~64 s (ff_hot, single-bench run); the dem bench keeps the switch
block, as its rows are the front end's.
