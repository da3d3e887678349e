# preamp: noise and supply current over their budgets (closed)

**What failed.** The architecture's budgets (Budgets) give the preamp
<= 30 uA (bias diode included) and the comparator's .noise estimate <= 35 uV
at tt. The two-stage preamp drew 46 uA (10 bias diode + 28 stage 1 + 2 NB2
+ 2 VR + 4 stage 2; preamp_gain 46.2 / 44.9 / 47.4 uA at tt / ss_cold /
ff_hot) and read 42.9 uV (comparator, tt; 40.3 ss_cold, 49.4 ff_hot). The
binding limit was the recovery from a full-scale trial (ovl2_err_uv,
preamp_gain: -17.6 uV tt, -25.2 uV ss_cold): every earlier way down in noise
(longer or larger loads, a narrower band) lengthened it (see the note on
the noise over target).

**Attempts** (the comparator and preamp_gain decks on variants of the
netlist, schematic, no mismatch, tt unless said; the front end's IBP sink
at 2.5 uA, XMN2 W = 2 um, from attempt 1 on).

1. Current first: one 2.5 uA bias diode, stage 1 on 8 units (20 uA), NB2
   and VR at 1.25 uA, stage 2 at 2.5 uA, sizes scaled by current, no other
   change. 28.6 uA, but 44.3 uV (-3 dB at 2.2 MHz) and ovl2_err_uv
   -53 uV. Cause: the noise goes as 1/sqrt(gm1 tau); gm1 fell with the
   current and stage 2's lower current narrowed the band only a little;
   recovery slower with the slower stage 2.
2. Stage-1 loads at L = 6 um, W doubled (4x area, for their 1/f noise), with
   clamps across both stages' outputs (low-Vt diodes, 1/1 um, then 10/0.5
   and 4/0.5 um) and W_x/W_d = 0.8 in stage 1: 32.2 to 33.1 uV, but the
   +100 uV trial after -50 mV read wrong (ovl2_err_uv -341, -261, -169 uV;
   dec_ok 0). Cause (waveforms of DA/DB/E2P/E2N): the larger loads put
   ~0.25 pF on DA/DB, and a clipped cross-coupled stage recharges its low
   side on only (1 - W_x/W_d) of its current: stage 1 needed ~200 ns, stage
   2 another ~200 ns. The 1/1 um clamp held DA/DB only to 0.67 V.
3. Long loads at small W/L instead of large ones, low-Vt so that their VGS
   stays ~0.85 V: nfet_01v8_lvt 1.8/6 and 1.45/6 um (gm/ID ~ 4: their gm
   and their 1/f noise small against gm1, and little capacitance), W_x/W_d
   = 0.8, a 4 x 20/1 um input pair a side (gm/ID up), clamps 10/1 um (stage
   1) and 4/1 um (stage 2), CE 5 x 5 um. Met: see Result. On the way: the
   same loads in standard Vt sat at 0.97 V and left the pair in triode at
   ff, 110 C (gain 35.9 dB); clamps at L = 0.5 took ~2.5 dB at ff, 110 C by
   their leakage; CE 7 x 7 um read 32.7 uV but ovl2_err_uv -55 uV.

**Fix (as drawn, spice/preamp.spice).** Attempt 3 with the tail as seven
6.86/2 um units (48 um, 8x the 6 um diode; seven so that the row mirrors
about the pair's axis) and stage 2's pair as four 1.55/1 um instances a side
(the drawn quad). The front end's XMN2 sinks 2.5 uA (W 8 -> 2 um, L 4 um as
XMN3); the comparator benches feed IBP 2.5 uA.

**Result** (schematic, signoff sim, no mismatch unless said):
- comparator: noise_uvrms 33.4 tt, 31.7 ss_cold, 38.2 ff_hot; gain 48.6 /
  46.1 / 47.9 dB; -3 dB at 2.38 / 2.60 / 2.22 MHz.
- preamp_gain: i_vdda_ua 27.8 / 26.7 / 29.0 (bias diode included); gain_db
  48.8 / 47.8 / 47.8; settle_pct 99.76 / 99.82 / 99.78; ovl2_err_uv -22.0 /
  -21.6 / -20.1 and ovl4_err_uv +24.9 / +23.2 / +22.4; dec_ok 1 at all
  three; i_pd_na 0.10 / 0.06 / 1.08; t_dec2_ns 1.02 / 3.74 / 0.75.
- comparator_offset, tt, 20 samples: offset_up -20.3 to +30.4 uV,
  offset_down -20.6 to +31.3 uV (sigma ~15 uV), all within +/-50 uV
  (design review R3); dec35_ok 1.
- conversion, tt, 27 C: code_err_lsb 0, sample_err_lsb 0.0003, power_uw
  192.6 (235 before).
What it costs: ~2 dB less gain (latch offset and kick divided by ~277
instead of ~335), the offset's sigma 15 uV against 9.4 uV before, and two
pairs of clamp diodes.

**Later.** Stage 2's share of the current and CE were set again on the
drawn block, whose wiring the schematic lacks (NB2 0.42/2 um on MB6 1.15/2,
the tail 2 x 1.8/2 um at 5.2 uA, VR 1.4/2.8 on 0.9/2 um, CE 2 x 2 um); the
figures above are of the schematic before that. See the note on the
extracted recovery.
