# The sign-off run at eight jobs on eight cores passed its CPU budget

**Seen.** The CI run of fb9cd31 (`.ci/run`, clean clone, nothing else running)
ended SIGNOFF PASS in both configurations but used 181.5 CPU-minutes, over the
180 of the budget. Its conversion runs took 9.0 CPU-minutes each on average;
the same tt run had taken ~7.3 with five or six other ngspice runs beside it.

**Cause.** `signoff run` started one ngspice run a core, eight at once, and
the eight shared the machine's 8 MB L3 cache (one thread a core, no SMT): each
whole-circuit run's matrix work slowed, and CPU time with it.

**Fix.** The Makefile passes `-j` to `signoff run`: three cores fewer than the
machine has where it has six or more (five here), all of them below that. The
CI run of 4bd9355 (the same code) then used 169.1 CPU-minutes and 36.2 minutes
of wall time, with the same sign-off table.
