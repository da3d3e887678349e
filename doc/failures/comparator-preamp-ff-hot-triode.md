# preamp: input pair in triode at ff, 110 C (gain 16 dB)

**What failed.** preamp_gain at ff_hot read gain_db = 16.1 (31.5 at tt),
with the input pair's body on its source (the tail node).

**Cause.** The PMOS pair's gates sit at 0 V. At ff, 110 C its VSG fell to
0.94 V while the NMOS load, in strong inversion near its zero-temperature-
coefficient point, still held the drains at 0.81 V: VSD = 0.13 V, at the
edge of triode, and gds swamped the load's small differential conductance.

**Fix.** Body of the pair on VDDA: ~0.14 V more |Vt| lifts the tail node and
leaves the drains room. preamp_gain then read 31.7 dB at ff_hot (33.4 tt,
33.3 ss_cold with the first latch as load).
