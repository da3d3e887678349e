# model: the first DEM unit equation left 33–52 µV against the six-state runs

**What failed.** The model's first front end with DEM took one current error
ε_k a unit, constant over temperature, and the ideal response of both pnps:
E_L = VBE + V_T ln(1 + ε_k), E_H = VBE + dVBE + V_T ln(1 − ε_k/5). Fitted to
the front end's six states at the seven temperatures (the fine bench's first
run, `signoff sim signoff/melsense.toml fine -j 2`, tt samples 1–4,
schematic front end) it left 33–52 µV on E_L and E_H (`dem_fit_uv`), where a
1 % unit moves E_L by only 257 µV. The misfit was linear in temperature and
followed ε_k (−40 µV at −20 °C to +37 µV at 110 °C on unit 0 of sample 1), so
it would tilt a plain word's reading by up to ≈ 0.25 °C in the model.

**Cause.** Two effects the equation lacked, both read off the six states:
a unit's error is its Vth mismatch times its gm/ID, and gm/ID falls with
temperature (every unit's ΔE_L/V_T shrank by the same factor, 1.255, from
−20 to 110 °C); and the 50 µA pnp sits in high injection, so E_H answers a
current step with ≈ 1.08 V_T, not V_T (the same effect puts dVBE 7–8 % above
(kT/q) ln 5, design review R11).

**Fix.** e_k(T) = ε_k (300.15 K / T)^ε_m, and E_H's term carries n_h; ε_m and
n_h are fitted with ε_k on each die (`melsense.model.units`, Gauss–Newton
over all states and temperatures). Same runs: ε_m = 0.538–0.548, n_h =
1.075–1.090, `dem_fit_uv` 1.1–2.2 µV. A nominal die, whose states agree,
keeps ε_m = 0 and n_h = 1 (not seen there). `tests/test_model.py` recovers
known ε_k, ε_m and n_h from synthetic states and checks that the plain form
leaves more than 20 µV on them.
