# CI cost: ngspice's trtol cut to 1 by the co-simulated logic

**What failed.** The whole `signoff run` of melsense took 169 CPU-minutes of
the 180 allowed before any block beyond the array was drawn; the nine
conversion runs alone took 69 (7.2–9.0 each on a loaded machine), and each
extracted block adds nodes to every whole-circuit run.

**Cause.** A profile of one conversion run (`signoff sim signoff/melsense.toml
conversion --corner tt --at temp=27`, its deck rerun by hand with `rusage`,
idle machine, 2026-12-26): ngspice prints "Reducing trtol to 1 for xspice 'A'
devices". Since the logic became its RTL co-simulated through XSPICE
(`d_cosim` and its bridges), every whole-circuit run has A devices, and
ngspice then tightens the truncation-error tolerance sevenfold for the whole
analog circuit. The run took 16 376 time points, 4 265 of them rejected
(26 %), 58 097 Newton iterations, 276 s (matrix load 199 s, factor 28 s).

**Fix.** `set xtrtol=7` in the configuration's start-up lines
(`[spice] init`): the trtol that ngspice uses with XSPICE devices, set to its
analog default. The same deck: 8 669 time points, 36 801 iterations, 176 s
on a machine busy with other runs; codes 508 and 681 as before (each equal to
its own sampled ratio's code), power 233.372 against 233.369 µW, sample error
0.000286 against 0.000291 LSB. The logic's events are unaffected: d_cosim
schedules them at the clock's breakpoints, not by truncation error.

The wake-up run also lost two thirds of its record: it converted five times
(53 µs) to take the settled code from the mean of the third to fifth codes;
benches/wakeup.py now takes the settled ratio from the powered-up macro's own
operating point (a DC run beside it, seconds) and converts twice (23 µs).
The DEM swap run keeps its three conversions: the logic drops the first
conversion of the first fine word after PD and moves the DEM pointer at the
end of the word's first conversion, so the earliest swapped sample is the
third conversion's.
