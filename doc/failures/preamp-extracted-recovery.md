# preamp: the drawn block recovers from a full-scale trial too slowly (open)

**What failed.** preamp_gain and comparator with the preamp extracted from
layout/preamp.tcl (capacitance only; a copy of the project's configuration
with the preamp's layout key, tt, no mismatch) against the schematic:

| figure | schematic | extracted |
|---|---|---|
| ovl2_err_uv / ovl4_err_uv | -22.0 / +24.9 | -283.5 / +283.9 |
| dec_ok (+100 uV after -50 mV) | 1 | 0 |
| tau_ns, settle_pct | 112, 99.76 | 165, 98.19 |
| gain_db | 48.8 | 48.2 |
| comparator noise_uvrms, -3 dB | 33.4 uV, 2.38 MHz | 26.7 uV, 1.62 MHz |

At the other corners, extracted: ovl2_err_uv -399 (ss_cold) and -152 uV
(ff_hot), dec_ok 0 at all three; noise 26.0 and 30.3 uV; gain 47.2 and
46.4 dB. The crossings' criterion for these figures (tools/crossings.py) is
|ovl2_err_uv| <= 40 uV. One whole conversion at tt with the extracted
preamp (the same copy of the configuration) still read code_err_lsb 0
(codes 508 and 681, as on the schematic), and one at ss_cold (27 C) 1 LSB
(506 and 742; the schematic 506 and 741): their four codes met no small
residue right after a large one. Each of those runs took ~4.1 minutes, as
on the schematic.

The first extraction also read 46.2 dB: G2P's and G2N's buses ran beside
the inverted stage-2 outputs (G2P-E2N 6.6 fF) to the channel, Miller
capacitance x A2 on the floating G2 nodes; the buses now run beside the
outputs that move with them (G2P-E2P), which gave back 2 dB and nothing of
the recovery.

**Cause.** Wiring capacitance on the six signal nodes: DA/DB ~83 fF each
(18 fF to VSS, 15 fF DA-DB, 9 fF to TAIL1, 7-10 fF to the input gate bus),
E2P/E2N ~59 fF (16-17 fF to VSS, 11 fF E2P-E2N, 6 fF to VDDA), G2P/G2N
56-61 fF (24-27 fF to VSS) - about a third on top of the devices' own. A
clipped cross-coupled stage recharges its low side on (1 - W_x/W_d) of its
current, stage 2 on 0.32 x 1.25 uA, so its recovery goes with that
capacitance. Deleting capacitors from the extracted netlist (the same deck):
all of those six nodes' capacitors gone, -33 uV; each group alone gone
(DA/DB, E2, G2), -159, -128, -184 uV; all of them halved, -116 uV. So no
re-routing of this floor plan gets near the schematic's -22 uV; the long
runs come from the capacitors sitting right of the devices (tracks of
35-50 um to C1, buses of 30 um to the channel's trunks).

**Tried on the extracted netlist (not drawn).** CE removed: -127 uV
(noise 29.5 uV); CE 3 x 3 um: -182 uV; stage-1 W_x/W_d 0.75 and stage-2
0.55: -80 uV but 42.6 dB. On the schematic, CE 3 x 3 um reads 36.8 uV and
no CE 39.4 uV (over 35): the schematic, without its wiring, needs the CE that
the drawn block has in its wiring already.

**Attempts (drawn).** preamp_gain and comparator with the preamp extracted
from layout/preamp.tcl (the same copy of the configuration), no mismatch;
the criterion |ovl2_err_uv|, |ovl4_err_uv| <= 40 uV with dec_ok 1 at tt,
ss_cold and ff_hot. The block's own wiring was read from the extraction,
and, to find where it sits, from Magic's extraction (as signoff runs it) of
copies of the layout with pieces cut away.

1. *Floor plan.* The capacitors in one column right beside the devices, each
   level with the stage it serves: C1P and C1N beside the quad's two rows,
   whose DB and DA buses run on to their bottom plates (no trunks and no
   tracks over the tail row); C2N beside stage 2, C2P below it, CE right of
   C2; every trunk only as far as its own plate. 73.3 x 61.0 um. Wiring:
   DA/DB 83 -> 75 fF, G2P/G2N 61/56 -> 56/54 fF, E2P/E2N 59 -> 55/54 fF.
   tt: ovl2/ovl4 -236/+245 uV (from -297/+298 with this configuration),
   dec_ok 0. Cause: the long tracks were the smaller part. Of G2's ~25 fF to
   VSS, ~17 fF is the met5 VSS plate over C1's top plates (cut away: 25 ->
   8-10 fF), which design review R24 keeps; of DA's ~57 fF (beside the 18 fF
   DA-G2N of C1's own edge, in parallel with C1), ~25 fF sat in the
   stage-1 load row, whose SLF, DA and DB buses run 0.5 um apart over the
   whole row with DA between SLF and DB (10 fF DA-DB); the rest is the
   rows' own stripes, gate bars and buses.
2. *Attempt 1 and stage 2's share of the current.* NB2's diode 1.6 -> 0.42
   um wide (MB6 3 -> 1.2 um), so that the two 1.6 um tail units mirror it
   ~8x; VR's sink 1.6 -> 1.12 um and its replica 2/2 -> 1.4/2 um; CE 5 x 5
   -> 3 x 3 um. ovl2/ovl4 -48/+53 uV at tt, -19/+26 ss_cold, -58/+53
   ff_hot, dec_ok 1 at all three; 28.9 / 28.0 / 29.8 uA; noise 31.5 uV at
   tt. Missed at tt and ff_hot. Cause: still the wiring, now at the fast
   corner most: halving every wiring capacitor of DA/DB, or of E2P/E2N, in
   a copy of the extracted netlist (through the configuration's extracted
   key, on the block of attempt 3 before its last step) read -28.6 and
   -30.8 uV at ff_hot against -42.5: both stages share what is left.
3. *Attempt 2 and the rest of the wiring, CE and the share again.* The load
   row's buses ordered DB / SLF / DA (DA-DB 13.3 -> 8.6 fF): -41/+46 tt,
   -52/+48 ff_hot; CE 2 x 2 um: -30/+34, -44/+39; G2P's trunk 2.6 um from
   G2N's instead of 0.8 (G2P-G2N 3.0 -> 2.0 fF): ff_hot -42.5/+37; tail
   units 1.8 um, MB6 1.15 um, VR's sink 0.9 um (1.9 of stage 2's 7.2 uA is
   bias, was 2.5 of 5): -22/+24 tt, -38/+33 ff_hot; VR's replica 1.4/2.8
   um so that VR follows the outputs' common mode again (at 1.4/2 it sat
   52 mV above it at tt); E2N picked up on its load row's bus, E2P and OUTP
   at C2P's upper edge. Met.

**Fix (as drawn).** Attempt 3: layout/preamp.tcl with the capacitor column
beside the stages, 70.3 x 61.0 um; spice/preamp.spice with NB2 0.42/2 um
on MB6 1.15/2 um, the tail 2 x 1.8/2 um (5.2 uA at tt), VR 1.4/2.8 um on a
0.9/2 um sink, CE 2 x 2 um. The drawn block's wiring (~50 fF a side on
E2P/E2N) now does most of what CE's 45 fF did on the schematic. Wiring
left on the six nodes: DA/DB 70/72 fF (18 of it C1's edge), G2P/G2N 55/53
fF (~17 the plate), E2P/E2N 51/49 fF.

**Result** (block extracted, no mismatch; preamp_gain, comparator;
preamp_layout_offset from `signoff run signoff/preamp.toml`):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| ovl2_err_uv / ovl4_err_uv | -21.6 / +24.1 | -4.3 / +6.6 | -37.6 / +33.3 |
| dec_ok | 1 | 1 | 1 |
| gain_db | 49.7 | 48.5 | 48.2 |
| tau_ns, settle_pct | 118, 99.90 | 106, 99.89 | 126, 99.88 |
| t_dec2_ns (+100 uV after -50 mV) | 1.75 | 7.41 | 1.20 |
| i_vdda_ua | 28.9 | 28.1 | 29.8 |
| comparator noise_uvrms | 33.0 | 33.7 (see below) | 36.4 |
| preamp_layout_offset | 5.9 uV | 2.3 uV | 10.4 uV |

The schematic (no wiring): ovl2/ovl4 -1.2/+4.2, -1.2/+2.9, -1.7/+5.5 uV;
gain 49.7 / 48.6 / 48.8 dB; 28.9 / 28.1 / 29.8 uA; noise 40.0 uV at tt.
One whole conversion at tt, 27 C with the preamp extracted: code_err_lsb 0
(codes 508 and 681), sample_err_lsb 0.0003, power 194.4 uW (~3.7 CPU
minutes). comparator_offset at tt, 5 samples, block extracted: offset_up
-22.5 to +4.2 uV, offset_down -25.5 to +5.1 uV, dec35_ok 1 in all (20
samples not run). DRC and LVS clean; the planted fault
preamp_azb_beside_g2n (its patch regenerated against the new script) reads
-23.2 to -34.2 uV and is caught.

**What it costs, and what is open.**
- The schematic alone reads 40.0 uV of noise at tt (the architecture's
  budget is 35): CE was sized on the drawn block, whose E2 wiring the
  schematic lacks. The project's configuration still simulates the
  schematic; with the preamp's layout key it would read the drawn block.
- Stage 2's outputs sit 85 mV lower at ss, -20 C (VDDA - 0.92 V, op): the
  pair keeps ~0.26 V across it there; VR is 0.72 V at ss_cold (0.78 V
  before), so the S2 switches are a little weaker in AZ.
- The comparator bench at ss_cold holds G2P/G2N at TAIL1 through 1 TOhm,
  and the AZ switches' leakage lifts them ~0.2 V above it (op: 1.415 V
  against 1.21 V), so stage 2's pair runs near triode there: 39.7 dB
  (45.5 dB for the schematic before, in a copy of that bench's biasing)
  against preamp_gain's 48.5 dB at ss_cold; its ss_cold noise figure is of
  that operating point. The bench is not changed here.
- At ss_cold the +100 uV decision after the -50 mV trial takes 7.4 ns
  (3.7 ns on the schematic before): a small residue is left.
- preamp_layout_offset is 5.9 / 2.3 / 10.4 uV (the note on the AZB kick
  offset recorded 2.6 / 1.3 / 5.6 uV for the floor plan before): E2P
  carries ~1.8 fF more than E2N (its trunk runs down to C2P), which at that
  note's ~3 uV per fF at ff_hot is about the difference (not isolated).

**Attempt 3 in the whole circuit, and what stands now.** With attempt 3
(its floor plan and its stage-2 changes) named in the macro's configuration,
the CI run of 6d0081e (clean clone, 2026-12-26) missed two rows at ss_cold
(ss, 1.62 V, -20 C): every code read 3-5 LSB above the code of its own sampled
ratio (conversion_dem 4 LSB: codes 438 / 438 / 437 against 433; wakeup: no
valid code, 438 against the settled 433), and a conversion at the same corner
(`signoff sim ... conversion --corner ss_cold --at temp=-20`) read 438 / 771
against 433 / 767. Attempt 3's schematic alone read 3 LSB in conversion_dem
there. The comparator benches on their own (comparator_offset: -3.3 uV,
extracted; preamp_gain: decisions right after overload) do not show it; in
the conversion the top plates float, and after a small residue's decision
TP - TN read +0.18 to +0.40 mV with the bit kept, a threshold about 0.4 mV
off. The cause was not isolated in the time: stage 2 at twice the current
(its outputs 85 mV lower at ss, -20 C, VR 0.72 V) and CE 2 x 2 um are what
attempt 3 changed against the preamp of the first floor plan, which met both
rows at that corner (make signoff in the work tree, 2026-12-26: conversion_dem
0 LSB, wake-up 10.25 us).
So the preamp of the first floor plan (its schematic and layout/preamp.tcl as
first drawn, signoff/preamp.toml passing) stands, and the macro's
configuration simulates its schematic, not its extraction; the open item is
in signoff/pending. What is left to try: stage 2's headroom at ss, -20 C
with the current doubled (wider loads), and a bench of the comparator with
floating 13 pF inputs that shows the 0.4 mV before a whole conversion does.
