# strongarm: the lane swap's two steps are not alike

**What failed.** After the walls, ff_hot read -2.5 to -3.5 mV while tt and
ss_cold were within 1 mV.

**Cause.** Where two mirrored lines change lanes on the axis one must step
over the other: OA (and INP) step over in met3, OB (and INN) under in met1
along the mirror image of the same Z. Cutting the steps loose in the
extraction showed OB's met1 step coupling 0.040 fF to the precharge gate
bar (CK, met1, 0.9 um above the lanes) against 0.013 fF for OA's met3 step;
at ff_hot that 0.027 fF alone made 2.7 mV. The met3 steps also coupled
~0.024 fF more to the P/N spines than the met1 steps (P and N run in met3),
and after screens were added, ~0.11 fF more to ground.

**Fix.** The precharge gates are contacted above the PMOS row, under the CK
line, and the precharge sources are taken down to a VDDA bar that screens
the output lanes from the PMOS row (CK coupling OA 0.197 / OB 0.193 fF);
VSS met3 screens at +-1.1 um stand between the steps and the P/N spines
(P-OA 0.935 / N-OB 0.936 fF). The step's remaining ground capacitance on
OA is balanced by a met1 stub on OB's inverter gate link (TRIM_L = 1.05 um,
sized on the extracted block: 0.55, 0.75, 0.95 and 1.05 um were tried;
1.05 um centres the three corners at +0.16 to +0.21 mV).
