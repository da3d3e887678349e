# strongarm: Q glitched low on a Q = 1 decision

**What failed.** In comparator_offset (tt), Q fell to 0 for a few ns at the
strobe of a Q = 1 decision and came back; the bench, which then took the
first falling crossing of Q, read a trip point 25-40 uV off.

**Cause.** In a slow (small-input) decision both StrongARM outputs sag to
~0.75 V before one regenerates. The output inverters switched at mid-rail,
so S and R went high together and the NOR latch passed through Q = QB = 0.

**Fix.** The output inverters' threshold is skewed low (~0.5 V: n 1/0.15 um,
p 0.42/0.3 um); S and R no longer rise together (checked at tt at the strobes around both
trip points). The bench now reads Q just before CLKC falls, as the logic does.
