# frontend: the drawn block

`layout/frontend.tcl` draws the front end with the kit's own devices (Magic's
sky130 generators in batch) and hand-placed wiring; `make build/gds/frontend.gds`
writes the GDS. `signoff/frontend.toml` judges it alone (kind analog): the
kit's KLayout deck and Magic's full rules, LVS by Magic and netgen against
`spice/frontend.spice`, capacitance-only extraction, and the row `vcp_load`.

## Arrangement

| part | where | how it is drawn |
|---|---|---|
| six gate drivers (frontend_demsw, 28 MOS each) | top, x 16-102 | one cell, placed six times turned 90 degrees: a PMOS row over an NMOS row, every pin on a met1 stub to one of 13 met2 tracks; XMIP alone in an nwell on VDDD |
| 14 cascodes (lvt 16/0.5 as four 4/0.5 fingers) | under the drivers | unit k's E_H cascode under driver k's GH exit, its E_L cascode a met2 jog from GL; MPRC and MPPC in the gaps after units 2 and 3 |
| mirror (U0..U5, P, R: 16/2 each) | row pair under the cascodes | each device as two 8/2 halves; row A U0 U1 U2 P R U3 U4 U5, row B the reverse (common centroid, row B mirrored about x), a dummy half at each end of each row; VGP a met1 ladder between the rows, the drains on met3 tracks there |
| pnp pair (XQL1..8, XQH1..8) | bottom left | 4 x 4 checkerboard inside a ring of 20 dummies (E, B, C on VSS), the kit's cell at its 6.44 um step; two met2 emitter lines a row |
| sense array (XS1..8) | bottom, beside the pnp | eight strings, each one generator device of eight 0.42/0.15 fingers in series, stacked |
| NMOS bias | bottom middle | MN2, MN0, MN1, MN3 stacked with MN0 between its copies, a 2/4 dummy at each end; MN0 and MN1 as four 2/4 fingers, MN2 (IBP, 2.5 uA for the two-stage preamp) and MN3 as one |
| power-down devices, MPB | beside the bias | one small row cell |
| XC0 (IBIAS MIM 20 x 20) | bottom right | top plate on a tab from the IBIAS line |

Ports: E_L, E_H, VPROC (met3) at the left part of the top edge; IBP (met3) at
its right part; SEL0..5, VDDD, PD (met4) on the left edge; IBIAS (met4) on the
bottom edge; VDDA a met4 strap along the right edge down to the bottom, VSS a
met3 strap along the bottom edge out to the right. Inner nets labelled for
probes: VCP, NU0..NU5, VGP. Size 150 x 121.2 um (18 180 um2).

## The drawn block against its schematic

`signoff sim signoff/frontend.toml vcp_load` (extracted, and `--schematic`),
tt / ss_cold / ff_hot:

| figure | schematic | drawn |
|---|---|---|
| c_pf, VCP's charge from its operating point to VDDA over that swing (row, <= 1 pF) | 0.160 / 0.160 / 0.160 pF | 0.270 / 0.264 / 0.268 pF |
| c_op_pf, small-signal at the operating point | 0.142 / 0.143 / 0.143 pF | 0.246 / 0.249 / 0.248 pF |
| VCP's operating point | 0.848 / 0.566 / 1.160 V | 0.811 / 0.520 / 1.134 V |
| DEM swap: VCP's kick | 215 / 169 / 189 mV | 165 / 178 / 164 mV |
| DEM swap: VCP back within 1 mV | 96 / 96 / 100 ns | 145 / 141 / 157 ns |
| DEM swap: E_H - E_L back within 10 uV | 67 / 80 / 60 ns | 105 / 105 / 112 ns |

The wiring adds ~80 fF to VCP (the line across six drivers, the cascode row and
down to the bias); the rest of the difference is the fingering: the drawn
devices take the kit's model bins of their finger widths (4 um for the mirror
and the cascodes, 2 um for the NMOS bias), which moves VCP 26-47 mV down and
widens the mirror's VSD (scratch operating-point deck, state 0: 0.371 against
0.323 V at ss_cold, 0.437 against 0.393 V at tt, 0.527 against 0.490 V at
ff_hot) while E_L, E_H - E_L and VPROC stay within 10 uV of the schematic's. The DEM
bench at tt (nominal die, six states at seven temperatures, the same scratch
configuration as below) gives the same VBE and dVBE to 10 uV at every point and
err_trim_mean_c 0.0466 C on both.

Whole circuit at ss_cold with the drawn front end (a scratch copy of
`signoff/melsense.toml` that gives frontend its layout key, run
`signoff sim ... conversion_dem --corner ss_cold`): code error 0 LSB, sample
error 0.00018 LSB (schematic front end: the same), VCP's kick 180 mV (169),
the units' smallest VSD in the swap 0.037 V (0.019), VSD before it 0.369 V
(0.321). Its vcp_settle_ns reads 849 ns against 87 ns: VCP is back within
1 mV 136 ns after the swap, and the sampling clock's plate switching 0.83 us
later kicks it by 1.05 mV, just past the 1 mV that the figure counts to the
sample.

CPU: the conversion run at tt (`signoff sim ... conversion --corner tt --at
temp=27 --samples 0`, two conversions) took 254 CPU-s with the drawn front end
against 220 CPU-s with its schematic, the two run side by side on the same
loaded machine (+16 %). `signoff run signoff/frontend.toml` (DRC, LVS,
extraction, the row at three corners, the planted fault) took 66 CPU-s.

Planted fault `mim_on_vcp` (the MIM's top-plate tab drawn to the VCP line
beside it): c_pf 1.02-1.22 pF over the three corners, caught; LVS reports it
as well (doc/failures/frontend-vcp-fault-margin.md).

