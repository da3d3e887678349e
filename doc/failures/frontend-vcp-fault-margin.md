# frontend: no LVS-clean layout slip leaves VCP's budget

**What failed.** The drawn front end's own row had to be one that the
capacitance-only extraction moves and that a planted layout slip, clean in
LVS, fails. None of the slips tried moves a front-end figure past a limit that
the design sets, so the planted fault (`mim_on_vcp`) is one that LVS sees too.

**Measured** (`signoff sim signoff/frontend.toml vcp_load`, extracted block
against `--schematic`, tt / ss_cold / ff_hot): VCP's charge-based capacitance
from its operating point to VDDA, c_pf, 0.160 / 0.160 / 0.160 pF on the
schematic and 0.270 / 0.264 / 0.268 pF drawn (+70 %, the wiring across the six
drivers, the cascode row and the bias), against the architecture's ~1 pF.
In a DEM swap (state 0 to 1) VCP is back within 1 mV after 96 / 96 / 100 ns on
the schematic and 145 / 141 / 157 ns drawn, E_H - E_L within 10 uV after
67 / 80 / 60 and 105 / 105 / 112 ns, against the 1.67 us of clocks 11 and 0.
Slips tried on the extracted netlist at ss_cold (a scratch copy of the
netlist, hand-edited, run with the bench's deck):
- the mirror's four dummy halves with their gates on VCP: VCP back in 260 ns.
  signoff's LVS keeps such a dummy (only a dummy with all terminals on one net
  is dropped), so this slip is an LVS error as well;
- MN3, VCP's 2.5 uA pull-down, drawn as four 0.5/4 fingers (LVS-clean, the
  narrow fingers change its current): 162 ns;
- 100 fF and 300 fF more on a driver's BB or AB node (a long gate wire): the
  break-before-make holds, 143 and 147 ns;
- MN3 at a quarter of its width (an LVS error): 392 ns.
Wiring alone adds at most 0.134 fF/um2 (met2 over met1, Magic's sky130
tables): the ~0.7 pF left under the budget takes ~5000 um2 of overlap, a quarter
of the block.

**Cause.** VCP's load is its devices' charge plus ~80 fF of wire, and its
recovery rests on MN3's current and MPB; the design keeps 4x or more between
every front-end figure and its limit, so a slip of the wiring (tens of fF) or
of a device's fingering moves the figures by tens of per cent, never past a limit.

**Decision.** The row is the budget the architecture states for VCP (c_pf
<= 1 pF, which the drawn wiring moves most of all the block's figures); the
planted fault draws the IBIAS decoupling MIM's top-plate tab to the VCP line
beside it: c_pf 1.02-1.22 pF over the three corners (`signoff run
signoff/frontend.toml`; VCP then kicks by 43-45 mV and settles in 430-440 ns
at tt and ff_hot). LVS reports XC0 on the wrong net too. A slip that LVS
misses and the row catches would need a tighter limit than the design has.
