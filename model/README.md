# melsense real-number model

A SystemVerilog model of the macro for Icarus (`iverilog -g2012`): the analog
part as its equations, the logic as the real `rtl/sar_logic.sv` (instantiated,
never copied). Top: `melsense_model` (`melsense_model.sv`), with the macro's
digital ports `CLK PD MODE FINE DOUT[9:0] DVALID DMODE DSUM[14:0] DSVALID` and
a real `temp_c` [°C] that the bench sets. The logic's DEM state SEL is the wire
`sel` that the front end's equations use.

## Equations

Front end, static. Base curves, each a cubic in T [°C], for a die whose six
DEM units all carry their mean current:

    VBE(T), dVBE(T), VPROC(T);   X(T) = x_0 + x_1 T + x_2 T² + x_3 T³

Six unit currents I_k = I_u (1 + e_k) with Σ e_k = 0 (each unit's error
against the six units' mean). A unit's error is its Vth mismatch times its
gm/ID, which falls with temperature, so

    e_k(T) = ε_k · (300.15 K / (T + 273.15 K))^ε_m          (ε_k stated at 27 °C)

In state k (sel[k] = 1) unit k feeds E_L and the other five feed E_H, which
then carries I_u (5 − e_k):

    E_L = VBE(T) + V_T ln(1 + e_k)
    E_H = VBE(T) + dVBE(T) + n_h V_T ln(1 − e_k/5),        V_T = k (T + 273.15) / q

so ΔVBE moves by ≈ −1.2 e_k V_T and µ by ≈ 0.167 e_k, as the architecture
states. n_h is the 50 µA pnp's ideality for a current step against the
10 µA one's: high injection, the same that puts dVBE 7–8 % above
(kT/q) ln 5 (design review R11). Fitted to the six-state runs of the tt
samples: ε_m ≈ 0.54, n_h ≈ 1.08; with them the model follows every state's
E_L and E_H within 1–2 µV, where the plain form (ε_m = 0, n_h = 1) left
33–52 µV (fine bench, tt samples 1–4). sel = 000001 outside fine words (a plain word: unit 0 on E_L, ε_0);
sel must be one-hot when sampling ends (fatal otherwise).

Bottom plates from the logic's controls (they follow the controls 5 ns after
the clock edge, as the ordered release of the switch block moves them after
the resets open):

    BH_i = H[i] ? E_H : E_L                        i = 0..9
    BV_i = VL[i] ? E_L : (VP[i] ? VPROC : 0)       VP for i = 4..9

Array: two floating nodes, TP and S (the VBE bank's bits 3…0, bridged to TP).
While SAMP = 1, V_T = V_S = 0; when SAMP falls the charges are frozen with
TP at its kT/C draw n_tp (V_T = n_tp, V_S = 0), and after every move of the plates

    C_T V_T − c_b V_S − Σ c_h_i BH_i − Σ c_v_i BV_i = Q_T     C_T = Σ c_h + Σ c_v + c_b + c_tg
    C_S V_S − c_b V_T − Σ_{i<4} c_s_i BV_i          = Q_S     C_S = Σ c_s + c_b + c_sg

is solved for V_T and V_S. TN stays at its own kT/C draw n_tn (its plates
never move).

Sampled noise, an estimate: when the TP and TN resets open, each node keeps
a normal draw of sigma √(kT/C), C its whole capacitance (TP: C_T; TN: c_tn),
T the die temperature: 16.0 µV on each side at 27 °C with the extracted array
at tt (≈ 0.19 LSB at TP each). S's own reset noise reaches TP through
c_b/C_T (< 1 %) and is left out.

Comparator: at each rising CLKC, CMP = (V_T − V_TN > vos + n) 2 ns later, held
until the next decision; n is a normal draw of sigma vn_rms. vn_rms is an
estimate from ngspice's .noise, not a transient noise run. Every draw
(`$dist_normal`) comes from one stream seeded by `+seed`; `+noise=0` turns off
both the comparator noise and kT/C.

Fine word: FINE, DSUM and DSVALID are the real logic's. With FINE = 1 a word
is 24 conversions, conversion j in state j mod 6; DSUM = S, the sum of the
word's codes, read as D = S/24 and µ = D/1023. The model adds nothing to them:
the states reach the analog part only through `sel`.

`ideal_code(T, mode)` is the model's own ideal code in state 0 (a plain word),
`ideal_code_in(T, mode, k)` in state k: a binary search, bit 9
first, on the same charge equation and trip point, without noise, from the
sampling state of the mode (temperature: BH on E_H, BV on 0; process: BH on
E_L, BV_9…4 on VPROC, BV_3…0 on 0); trial bit i set puts BH_i on E_H and BV_i
on E_L.

## Parameter file

`+params=FILE`, one `key value` a line, `#` comments, SI units (V, F).
Read at time 0; an unreadable file or line, a missing, repeated or unknown
key is fatal.

| keys | meaning |
|---|---|
| vbe_0…vbe_3 | VBE(T) = V(E_L) [V] |
| dvbe_0…dvbe_3 | dVBE(T) = V(E_H) − V(E_L) [V] |
| vproc_0…vproc_3 | VPROC(T) [V] |
| c_h_0…c_h_9 | TP to BH_i [F] |
| c_v_0…c_v_9 | TP to BV_i [F] (i < 4: stray coupling only) |
| c_s_0…c_s_3 | S to BV_i [F] |
| c_b | S to TP: the bridge unit and its strays [F] |
| c_sg | S to every node that does not move [F] |
| c_tg | TP to every node that does not move [F] |
| vos | comparator trip point, V(TP) − V(TN) [V] |
| vn_rms | comparator noise, a .noise estimate [V rms] |
| eps_0…eps_5 | each DEM unit's current error at 27 °C against the six units' mean; they must sum to 0 (within 1e-6) |
| eps_m | the units' errors' temperature exponent (0 on a nominal die, where it is not seen) |
| n_h | E_H's ideality for a current step, against E_L's (1 on a nominal die) |
| c_tn | TN's whole capacitance: the extracted array's TN, its wire and the preamp's input [F] (sets TN's kT/C) |

`params_tt.txt` is the typical corner's file, generated by `make model-params`:
the file that the model bench (benches/model.py) wrote in its run at tt, from
the front end's operating points (state 0 at −20…110 °C in 10 °C steps for the
base curves and VPROC; the six states at the seven temperatures of the
specification for ε_k, ε_m, n_h, `melsense.model.units`), the extracted array's
capacitances (TP, S and TN driven in turn) and the comparator's offset and
.noise estimate at that corner. On the nominal die the six units are equal
instances: ε_k come out below 1e-9, and ε_m, n_h stay at 0 and 1.

How ε_k, ε_m and n_h come from the six states (`melsense.model.units`):
least squares of the equations above over E_L and E_H of all six states at
the seven temperatures (Gauss–Newton), with the base curves free at each
temperature and Σ ε_k = 0;
`dem_fit_uv` (model and fine benches) is the largest |model − run| left.
The fine bench (benches/fine.py) writes such a file for every corner and
mismatch sample, with the base curves as cubics through the DEM run's seven
temperatures. The `model` bench
writes its own file in every run and never reads this one; the logic bench and
`make model-sweep` read it.

## Benches and how to run them (from the project's root)

The two benches are separate top levels; each has its file list.

Temperature sweep, one conversion a temperature and mode:

    mkdir -p build/model
    iverilog -g2012 -o build/model/sweep.vvp -f model/sweep.f
    vvp -n build/model/sweep.vvp +params=model/params_tt.txt +tmin=-20 +tmax=110 +tstep=1 +modes=01 +seed=1 +noise=0

prints `point t_c=<T> mode=<m> code=<DOUT> ideal=<ideal code>` a conversion
and `sweep done points=<N>` (262 points take about a second). With `+fine=1`
(FINE high from before PD release) each point is a fine word:
`word t_c=<T> mode=<m> dsum=<DSUM> ideal=<Σ of the ideal codes of its 24
conversions, each in its state>`; 131 words take about 30 s. `+repeat=N`
gives N words at each point.

Logic bench (self-checking, noise off) and reset test:

    iverilog -g2012 -s logic_tb -o build/model/logic.vvp -f model/logic.f
    vvp -n build/model/logic.vvp +params=model/params_tt.txt +noise=0

prints a `FAIL ...` line a failed check, then `failures = N` and
`reset_unknowns = N`. `python3 benches/logic.py [--rtl FILE] [--params FILE]`
does both steps in `$SIGNOFF_DIR` and is the `logic` command bench.

Command benches that run the model (signoff runs them; each writes its own
parameter file from block runs at its corner and never reads `params_tt.txt`):

- `model` (benches/model.py, tt): the model against four whole-circuit
  transistor conversions (−20, 45, 110 °C in temperature mode and 27 °C in
  process mode, `code_diff_lsb`), the model's sweep and its misses against its
  own ideal code (`sweep_ideal_misses`).
- `fine` (benches/fine.py, every corner, nominal die and mismatch samples):
  fine and plain words at the seven temperatures of the specification, each
  kind trimmed on its own words with the curvature term (`err_trim_c`,
  `plain_err_trim_c`); on the nominal die also the 1 °C sweep of both kinds
  (`sweep_err_trim_c`, `plain_sweep_err_trim_c`) and the fine word's noise at
  27 °C (`noise_c_rms`).

The model's known answers (tests/test_model.py): on `params_tt.txt` with the
noise off, codes 432 and 621 at −20 and 110 °C (temperature mode) and 639 at
27 °C (process mode); two planted model slips on a copy (tests/faults:
half the dVBE curve on E_H; VP decoded as VL) must move them.
