# preamp layout: the first drawing left 43 uV of offset after auto-zero

**What failed.** Row preamp_layout_offset (preamp_kick bench, the preamp
alone, extracted, no mismatch; the schematic reads 0.00 uV) on the first
LVS-clean layout: off_dec_uv = -42.8 uV at tt (az_res_uv -60.3, kick_uv
+17.5) against +/-18 uV. After the first fix: 8.6 uV tt, 3.3 ss_cold,
18.7 uV ff_hot (kick_uv 16.2).

**Cause.** Two asymmetries of the extracted capacitance, each found by
deleting groups of capacitors from the extracted netlist and rerunning the
bench:
- AZB to the floating nodes. AZB's trunk ran right of the S1 switches,
  3.9 um from G2N's trunk and 4.7 um from G2P's, and S2's gate bus ran
  beside OUTP's stripe: AZB-G2N 0.79 fF against AZB-G2P 0.36 fF, AZB-OUTP
  0.80 fF against AZB-OUTN 0.18 fF. AZB's 1.8 V edge at the end of
  auto-zero left that difference on the floating plates: with every AZB
  capacitor deleted, az_res_uv went from -60.3 to +0.1 uV. At G2P/G2N,
  behind only A1, 0.1 fF of difference is ~30 uV at the input.
- E2P/E2N to VSS. E2P's wiring (C2P's pickup on the far side, CEP's top
  plate reached under the CE row) was ~35 um longer than E2N's: 21.7 fF to
  VSS against 15.3 fF. The latch's common-mode kick (-210 mV at ff, 110 C)
  divides through C2 against these and turns differential; deleting the
  E2-to-VSS capacitors moved ff_hot from 18.7 to -6.0 uV.

**Fix.** AZB's trunk left of the S1 switches (its gate buses run away from
G2P/G2N) and S2's gate bus on the top contacts, with OUTP and OUTN on the
outer stripes at one height (OUTP turns left and rises over them); the
channel's trunks ordered G2N G2P E2N OUTN OUTP E2P; the Q rows' buses
ordered G2P / E2N / TAIL2 / E2P / G2N; CEN and CEP beside the channel, one
over the other, both reached from the left, their bottoms on the met5 plate
by via4; C2P picked up on its near side by a met3 tab, so E2N's and E2P's
tracks are of one length. Extracted then: G2P/G2N see no AZB capacitor over
0.05 fF; E2P/E2N 58.9 / 59.4 fF in all. Row: 2.6 uV tt, 1.3 ss_cold,
5.6 ff_hot.

**Kept as the planted layout fault** (tests/faults/preamp_azb_beside_g2n.patch):
AZB's trunk back on the right of S1 alone reads -57.6 uV at tt.
