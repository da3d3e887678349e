# cdac_switches: MIM-loaded delay cells spread 2x across corners

**What failed.** The first release-delay cell was a long-L inverter loading its
node with a 3 x 3 um cap_mim_m3_1, std-Vt devices. The delay table
(tools/delay_table.py, build/tables/delay_<corner>.csv; std, Wn 0.42, L 2, MIM
3 um) gave a pair delay (rise + fall) of 4.66 ns at tt, 8.18 ns at ss_cold and
3.39 ns at ff_hot: a spread of 2.4. With >= 1 ns (RST to AZ) and >= 3 ns (AZ
to the first plate switch) to hold at ff_hot, the whole delay came out near
25 ns at ss_cold, over the ~20 ns allowed.

**Cause.** Two things move the same way. The std-Vt PMOS has little overdrive
at ss, 1.62 V, -20 C (its fall delay is 2.5x its rise there), and the MIM
follows its own corner: cap high at ss_cold (unit 16.8 fF) and cap low at
ff_hot (11.6 fF), a 1.4x swing on top of the transistors'.

**Fix.** Low-Vt long-L inverters (nfet_01v8_lvt 0.42/4, pfet_01v8_lvt 1.0/4)
loaded by gate capacitance only, in pairs with one extra inversion so every
edge passes one NMOS-limited and one PMOS-limited stage. Table row lvt, Wn
0.42, L 4, no MIM: 2.83 / 3.67 / 2.48 ns (tt / ss_cold / ff_hot), spread 1.48.
Same table with MIM rows (lvt, L 2, MIM 3 um: spread 2.0) confirms the MIM as
the larger part of the spread.

**Second cut.** The cell in use now is a pair of long-L low-Vt inverters
cascaded directly, the first loaded by the second's gate and nothing else
(csw_dlp, Wn 0.42, Wp 1.26, L 5; the auto-zero delay csw_dla is the same pair
at L 2.5). Pair table (tools/delay_table.py --table pair, lvt, Wn 0.42, Wp
1.26, L 5; rise / fall input edge): 8.12 / 9.41 ns at tt, 9.10 / 11.09 at
ss_cold, 8.41 / 8.95 at ff_hot, a spread of 1.3 over corners and edges,
still without a MIM.

