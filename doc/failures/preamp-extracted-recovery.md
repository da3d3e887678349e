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

**Fix (not done).** A floor plan in which the storage capacitors sit over or
beside their stages (C1 over the input quad, C2 and CE over stage 2, their
trunks local), so that the wiring adds well under a third; then CE and
stage 2's share of the 30 uA chosen on the extracted block (NB2 and VR can
give ~1.7 uA to stage 2). Until then the block's layout key in the project's
configuration would put the +100 uV-after-overload decision wrong
at every corner; the project's configuration keeps the schematic for now.
A short equalisation of the stage outputs at each trial's start would take
the recovery out of the question, but needs a clock into the preamp (a port
the architecture does not give it).
