# comparator: the latch's kickback set the offset after auto-zero

**Departure from the plan.** The architecture (Blocks) gives the preamp one
stage with output offset storage; the preamp now has two, each with its own
output offset storage, for the reason below. The cost is 46 uA against the
plan's ~30 uA (~29 uW more at 1.8 V) and a second pair of AZ switches; the
ports are unchanged.

**What failed.** comparator_offset at tt over 20 seeds (schematic, one
preamp stage + StrongARM, output offset storage): 10 of 20 trip points fell
outside the +/-120 uV ramps, and of the other ten only four were within
50 uV (the rest 38-95 uV). Without mismatch the same bench read 0.9 uV.

**Cause.** Not the latch's own offset (~0.7 mV sigma then, ~19 uV behind
38 V/V). At each strobe the StrongARM's common-source node falls and its
input pair (2 x 10/2.5 um a side) pulled OUTP/OUTN down ~0.5 V together;
through the 0.8 pF storage capacitors this reached the stage outputs DA/DB,
whose only hold was ~150 fF and the diode-plus-cross-coupled load. The
stage sat at its stored offset (DA and DB ~90 mV apart in seed 3), so the
two sides answered the same kick unequally: ~17 mV differential at the latch
input while the signal at the trip point was under 1 mV.

**Fix.** Two stages with cascaded output offset storage (stage 1 -> C1 ->
stage 2 -> C2 -> latch) and a latch 12x smaller (4/1 um a side). The kick now
meets stage 2's outputs, which hold only stage 2's own stored offset
(A2 x Vos2), and the error it makes there is divided by A1 x A2 ~ 330
instead of 38; it is also ~12x smaller. C1's top plates (stage 2's input)
rest at TAIL1, C2's (the latch's input) at VR, a replica of stage 2's output
common mode, so a clipped stage 2 lifts them at most to VDDA. Both AZ pairs
open together: storing stage 1's switch charge in stage 2 would need stage 2
to settle in the ~3 ns before the plates move (its AZ time constant is
~90 ns), and that charge's mismatch is ~3 uV at the input behind A1 anyway.

**Result.** comparator_offset, tt, 20 seeds: all trip points inside
+/-46 uV, sigma 19 uV, hysteresis ~ -0.9 uV (before the power-down footer
was added). Rerun with the footer and the 1/2 um C2 switches
(comparator_offset, schematic): 0.36 uV at tt, 0.45 uV ss_cold, 0.50 uV
ff_hot without mismatch; tt, 20 samples: -20.7 to +12.7 uV, sigma 9.4 uV,
every trip point within 22 uV; hysteresis -0.9 uV, or +8.9 uV (one 10 uV
ramp step) in three samples. preamp_gain (tt, 6 seeds) puts the
kick's own differential error at the input at 1-16 uV (kick_in_uv), the
auto-zero residue at 1-4 uV (az_res_uv); the rest is the latch's offset
(~3.9 mV sigma alone, see the note on the small latch) over ~330 V/V.
What is left, if the margin to 50 uV must grow: the kick error goes as
Vos2 / A1 (a larger stage-2 pair, or more A1), the latch's share as
Vos_latch / (A1 A2).
