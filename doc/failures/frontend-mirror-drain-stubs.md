# frontend: the mirror's two rows shorted four pairs of unit drains

**What failed.** The first drawing of the front end (layout/frontend.tcl)
passed Magic's DRC but not LVS (`signoff run signoff/frontend.toml --only
lvs`): 97 pfet_01v8 in the layout against 101 in the schematic, and the drain
nets NU0..NU5, NP, NR found as four nets, each with two mirror devices and four
cascodes.

**Cause.** The mirror row pair is common-centroid: row A holds U0 U1 U2 P R U3
U4 U5 and row B the reverse, so the two halves standing at one x belong to two
different devices (U0 over U5, U1 over U4, and so on). Each half's drain dropped
on met2 straight to its net's track in the channel between the rows, row A's
down and row B's up, at the drain's own x. Wherever row A's net sat on a lower
track than row B's, the two stubs overlapped; since each pair stands in two
columns with the rows' roles exchanged, every pair overlapped in one of them
whatever the track order, and netgen merged the two devices as parallel.

**Fix.** Row A's stub leaves its drain 0.6 um to the right and row B's 0.6 um to
the left (a met2 jog at the drain's via), so the two halves of a column reach
the channel 1.2 um apart; the cascodes' met4 risers keep 0.95 um from either
stub. LVS then matched (`signoff run signoff/frontend.toml --only lvs`, PASS).
