# strongarm: the first drawn latch had 6 mV of offset from its wiring

**What failed.** strongarm_offset (latch alone, extracted, no mismatch; the
trip point of a slow differential ramp) read -6.25 mV at tt on the first
layout that passed DRC and LVS; the schematic reads 0 within the resolution.
The row's limit is 1 mV.

**Cause.** The StrongARM turns capacitance that differs between its two
sides into offset, and far more steeply than expected. Measured on the
schematic at tt with small capacitors added (ideal inputs): 0.2 fF more on
OA moved the trip point by +3.3 mV, 0.15 fF more coupling from CK into OB by
-5 mV, and 0.2 fF more on P by more than 5 mV; at ff_hot 0.027 fF of CK
coupling between OA and OB made 2.7 mV. OA is ~7 fF, P ~3.4 fF. The first
layout was mirrored device by device but not wire by wire: INP and INN ran
in two parallel lines from the left edge, the lower one next to the input
gates and the upper one next to the P/N tracks (P and N coupled 0.49 and
0.85 fF into the inputs); OA and OB crossed in two lanes at different
distances from the precharge gates (CK); the CK line above the PMOS row ran
over the right half only; the via stack to the met5 plate stood under the
left half.

**Fix.** Every line that crosses the axis changes lanes there (INP/INN in
the input gap, OA/OB in the gap between the NMOS and PMOS rows), so that
each net runs its own half in one lane and the other half in the other; CK
enters from above and from below with an unloaded mirror of each CK line
over the other half; the plate's via stack stands on the axis. With the
fixes of the two notes that follow (side halo, lane-swap steps) the row
reads +0.19, +0.16 and +0.21 mV at tt, ss_cold and ff_hot.
