# strongarm: the 4/1 um input pair matched worse than scaled from 10/2.5 um

**What failed.** The second cut shrank the StrongARM's input pair to 4/1 um
a side (less kick; the preamp now has ~50 dB). Scaling the 1.0 mV read at
10/2.5 um (25 um^2) by 1/sqrt(WL) promised ~2.5 mV. Run alone (inputs from
ideal sources at 1.12 V common mode, a 30 mV ramp over 300 strobes, tt,
fixed seeds 1-20, outside the benches) it read sigma = 3.9 mV.

**Cause.** The shorter, narrower pair matches worse than the area law from
the long device (~7.6 mV um here against ~5 mV um at 10/2.5 um); the other
devices are not it: with an 8/1 um pair, doubling the NMOS cross pair
(4/1 um), the PMOS cross pair (4/1 um) or shrinking the precharge switches
(0.42/0.15 um) left every seed within 0.5 mV (seeds 1-10: 2.7, 2.7, 3.0,
2.8 mV sigma).

**Fix (as it stands).** Kept 4/1 um: behind ~330 V/V its 3.9 mV is ~12 uV
at the input, and an 8/1 um pair (2.7 mV) doubles the kick whose error is
of the same size (comparator-latch-kickback-offset). Trading the two with
more preamp gain is the open step.
