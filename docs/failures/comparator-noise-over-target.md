# comparator: .noise estimate over its 35 uV target (open)

**What failed.** comparator (comparator_noise.sp), an estimate from .noise,
10 kHz - 1 GHz. One-stage preamp (18 uA tail): noise_uvrms = 61.9 at tt,
56.4 at ss_cold, 70.4 at ff_hot (schematic). Two-stage preamp (28 uA in
stage 1, 46 uA in all): 55.5 at tt, 51.2 at ss_cold, 63.8 at ff_hot
(schematic, gain 50.5 / 48.7 / 49.6 dB, -3 dB at 3.5-3.7 MHz). Target:
35 uV rms.

**Cause.** For the stage whose poles set the settling, the input-referred
noise power is ~2*gamma*eta*kT/(gm1*tau): thermal noise of the input pair
alone, gm1 ~ 210 uS and a noise bandwidth of ~4 MHz, is ~27 uV by hand; the
loads (diode + cross-coupled NMOS, gm ~ 100 uS a side, their 1/f noise at
W*L ~ 7 um^2) and the pair's 1/f noise make up the rest. The split between
them was not read from the simulator (ngspice printed only the totals here).
Stage 2 adds little: its noise is divided by A1 ~ 25.

**Fix (not yet done).** The settling leaves some room (99.86 % of a step at
the strobe, preamp_gain tt): a lower bandwidth (more capacitance at stage
1's output) buys ~sqrt of the time constant; larger loads cut their 1/f
noise at the cost of speed. More current in stage 1 is past the ~50 uA
budget. The figure is printed as it stands.
