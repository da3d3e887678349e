# comparator_noise: the operating point of the floating storage nodes

**What failed.** comparator (the .noise estimate) at ss_cold read
noise_gain_db = 34.3 where the transient (preamp_gain, ss_cold) reads 50 dB;
the estimate (57.7 uV) was then made with a stage 2 out of its bias.

**Cause.** With AZ off the storage capacitors' top plates (stage 2's gates,
the latch's inputs) have no DC path; in the operating point that .noise uses
their level is set by the off AZ switches' leakage against their junctions'.
At ss, -20 C the junctions won and lifted stage 2's gates toward VDDA: its
pair went into triode. In a conversion they hold what AZ left (TAIL1, VR).

**Fix.** The bench ties each top plate to its AZ level through 1 TOhm: the
conversion's DC level, open above ~1 Hz, its noise far below the 10 kHz
lower limit of the integral.
