# strongarm: the offset bench's trip point moved with the integration step

**What failed.** With `.tran 1n` (1 ns maximum step) the schematic, which
is symmetric, read -0.49 mV at ss_cold in one run and -0.14 mV in a copy of
the same deck with another read-out, against a 1 mV limit.

**Cause.** At ss_cold a decision at the trip point takes 14-16 ns; the
regeneration from a few microvolts was integrated with steps of up to 1 ns,
and the step choice, not the circuit, decided which side won near the trip
point.

**Fix.** `.tran 0.1n`: the schematic reads +0.01 mV at 0.1 ns and at
0.05 ns maximum step alike; a run takes ~20 s.
