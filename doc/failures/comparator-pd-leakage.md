# comparator: 0.83 uA in power-down at ff, 110 C

**What failed.** preamp_gain at ff_hot (1.98 V, 110 C), PD = 1: i_pd_na =
829 nA from VDDA for preamp + latch (+ the bench's Q-load inverters, then
still on VDDA). Limit for preamp + latch: 50 nA.

**Cause.** Device currents read from the same transient at 0.85 us:
minimum-length pfet_01v8 that are off in PD leak ~100 nA per um there: the
latch's clock buffer PMOS (3.36/0.15 um, CK low in PD) 344 nA, one stack of
the NOR SR latch 157 nA, the preamp's PD and AZ inverters' PMOS 90 nA each;
the 15 low-Vt PMOS units with IBP at VDDA ~6 nA each (~110 nA through the
pairs and loads to VSS); the bench's own Q-load inverters ~130 nA.

**Fix.** The PMOS that are off in PD at L = 0.3 um (a 0.42/0.3 um pfet
leaked 34 pA in the same run), the clock buffer's at twice the width to keep
its drive; an NMOS footer (4/0.5 um, gate PDB) under every NMOS source of the
preamp's bias and gain paths; the bench's Q loads on their own supply (the
flops sit on VDDD). preamp_gain ff_hot then read i_pd_na = 0.9.
