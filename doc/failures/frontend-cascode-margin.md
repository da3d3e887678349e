# frontend: first cascode bias left 0.1 V of mirror margin at ss_cold

**What failed.** The PMOS mirror is a wide-swing cascode: the cascode gate VCP
comes from a low-Vt diode MPB at 2.5 uA, and the mirror devices' VSD is
VSG(MPB) - VSG(cascode). With MPB = pfet_01v8_lvt 1/2 the frontend_dc bench
(schematic) gave at ss_cold (1.62 V, -20 C) mirror VSD 0.26 V and a margin
VSD - vdsat of only 0.095 V on the E_H and E_L mirror devices (0.088 V on the
VPROC copy), while the E_H cascodes kept 0.42 V of margin they did not need.

**Cause.** The lvt 1/2 diode sat only ~0.35 V above the lvt 16/0.5 cascodes'
VSG at -20 C, and the cascodes' body effect (source ~0.3 V below VDDA) takes
part of it back.

**Fix.** MPB lengthened to 1/3 (VSG 1.05 V at ss_cold): mirror margins now
0.16 / 0.21 / 0.29 V at ss_cold / tt / ff_hot, E_H cascode margins 0.35 /
0.52 / 0.72 V, VPROC cascode 0.19 / 0.39 / 0.54 V (frontend_dc, schematic).

A cascode from the same standard-Vt device as the mirror was ruled out by
hand before simulation: long-L pfet_01v8 needs VSG ~1.3 V at 10 uA at ss
-20 C, which would put VCP within ~0.05 V of VSS at 1.62 V.
