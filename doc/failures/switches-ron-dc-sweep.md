# cdac_switches: a DC sweep of the whole block would not converge point by point

**What failed.** The first switch_ron deck measured R_on with `dc vx 0 1.1
0.01` over a copy of cdac_switches (about 1,000 MOS: delay lines, cross-coupled
break-before-make NORs) beside a second copy for the transient. At tt ngspice
fell back to gmin stepping at every sweep point and had not finished the
sweep after several minutes.

**Cause.** Each DC point re-solves every latch-like loop (the NOR pairs and
the long-L inverter chains) from the previous point's solution; the second
copy, with its pnp sources, was solved at every point too.

**Fix.** R_on is taken from the same transient: E_L, E_H and VPROC of the
first copy ramp 0 -> 1.1 V at 0.2 V/us with 10 / 1 / 0.5 uA test currents
drawn from BH9 / BV9 / BV8; the plate's ~0.1 pF draws 20 nA on that ramp,
0.2 % of the MSB test current. One transient now gives every figure.
