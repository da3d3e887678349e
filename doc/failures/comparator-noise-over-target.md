# comparator: .noise estimate over its 35 uV target (closed)

**What failed.** comparator (comparator_noise.sp), an estimate from .noise,
10 kHz - 1 GHz, schematic. Two-stage preamp (28 uA in stage 1, 46 uA in
all), with the 0.1 pF CE on stage 2's outputs and the 1/2 um C2 switches:
noise_uvrms = 42.9 at tt, 40.3 at ss_cold, 49.4 at ff_hot (gain 50.5 / 48.7 /
49.6 dB, -3 dB at 2.5 / 2.7 / 2.4 MHz). Target: 35 uV rms. Earlier cuts read
more: one stage (18 uA tail) 61.9 / 56.4 / 70.4 uV; two stages before CE
55.5 / 51.2 / 63.8 uV (-3 dB at 3.5-3.7 MHz).

**Cause.** Stage 1 sets it; its loads more than its pair. The split of the
output noise power at tt (the same deck with a per-device summary): stage
1's NMOS loads (diode + cross-coupled, 14 uA a side at gm/ID ~ 7) 59 %
(thermal 32 %, 1/f 27 %), the PMOS input pair 29 % (thermal nearly all), the
bench's 2 kOhm source resistors (the DAC's switch and emitter) 11 %, stage 2
1 %. The loads' gm (~96 uS a side) is close to half the pair's (~216 uS),
and their 1/f noise at W*L = 6.5-7.2 um^2 is in band above 10 kHz.

**Tried (the noise deck and the preamp_gain deck with the variant, outside
the benches, with the earlier 0.42/0.35 um C2 switches; ovl2_err_uv is the
error that a -50 mV trial leaves at the input in the next, preamp_gain).** Each lowers the noise by loading stage 1's
output or narrowing the band, and each lengthens the recovery from an
overload, which was already the binding limit (then -12 uV tt, -25 uV
ss_cold; now -18 and -25 uV):
- loads at L = 4.5 um, same W (less gm, 1.5x area): 35.9 / 33.5 / 42.8 uV
  (tt / ss_cold / ff_hot); ovl2_err_uv -26 tt, -45 ss_cold; the drains rise
  60 mV (pair VSD 0.30 V at tt).
- loads with W and L x1.41 (2x area, same W/L): 37.7 / 35.2 / 44.0 uV;
  ovl2_err_uv -29 tt, -50 ss_cold.
- loads with W and L x2 (4x area): 32.1 / 29.8 / 37.5 uV, -3 dB at 1.9 MHz;
  but the +100 uV trial after -50 mV read wrong at all three corners
  (ovl2_err_uv -210 uV tt).
More stage-1 current within the ~50 uA allowed (+4 uA) is worth ~5 % (by
hand, not run).

**Fix (not done).** Kept as it stands: a recovery error enters the code as
it is (a residue smaller than it is decided wrong), while 43 uV rms is ~0.5
LSB of noise. What would buy both: a clamp or a short equalisation of the
stage outputs at each trial's start, so that the recovery no longer spans
the full swing; then the band can be narrowed (noise ~ 1/sqrt(tau)) and the
loads made longer for their 1/f noise.

**Closed.** What the fix above names, in part: clamps across both stages'
outputs (the recovery no longer spans the full swing) and loads at low gm/ID
(long, low-Vt, small W/L) rather than large ones, with a wider input pair;
the supply current came down to 27.8 uA at the same time. comparator reads
33.4 uV at tt (31.7 ss_cold, 38.2 ff_hot) with ovl2_err_uv -22 uV. The
attempts and figures are in the note on the preamp's budgets.
