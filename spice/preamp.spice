* preamp: the comparator's gain, two stages with cascaded output offset storage.
*
*   INP/INN -> stage 1 (PMOS pair, NMOS diode + cross-coupled load, ~25 V/V)
*           -> C1 -> stage 2 (NMOS pair, low-Vt PMOS diode + cross-coupled
*              load, ~12 V/V) -> C2 -> OUTP/OUTN (the StrongARM's inputs)
* Why two stages (the plan, Blocks in the architecture, asks one stage with
* output offset storage): with one stage the latch's kick (~0.5 V common mode
* at each strobe) went through the storage capacitors into the stage's
* outputs, which carried the stored offset and answered the kick unequally:
* half of the trip points fell outside +/-120 uV (comparator_offset, tt, 20
* seeds; see the note on the latch kickback). Now the kick meets stage 2's
* outputs, and the error it makes there is divided by both stages' gain
* (~330) instead of ~38; the latch is 12x smaller (less kick), its offset
* divided by ~330 too.
* The cost: 16 uA more than the plan's 30 uA and a second AZ pair.
* Both AZ switch pairs open together: stage 1's switch-charge mismatch on C1
* (~0.03 fC / 0.39 pF ~ 80 uV at G2P/G2N) is ~3 uV at the input behind
* stage 1's gain; storing it in stage 2 would need stage 2 to settle in the
* ~3 ns before the DAC's plates move, against its ~90 ns time constant.
*
* Supply current: 10 uA bias diode + 28 uA stage 1 + 2 uA NB2 bias + 2 uA VR
* replica + 4 uA stage 2 = 46 uA (preamp_gain, schematic: 46.2 uA at tt, 44.9
* ss_cold, 47.4 ff_hot), over the plan's ~30 uA by ~29 uW at 1.8 V.
* No loop anywhere: the cross-coupled loads take their common mode from their
* diodes, the AZ bias points are replica/bias nodes.
* Sizes from the gm/ID tables of tools/gmid.py (tt, 27 C, |VDS| = 0.9 V).
* Every MOS: one finger, ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.

.subckt preamp VDDA VSS PD IBP INP INN AZ OUTP OUTN

* control inverters on VDDA (no static current)
* PDB = not PD, AZB = not AZ; each drives a few fF: small devices. The PMOS
* are L = 0.3 um: both are off in PD (PD = 1, AZ = 1 while powered down),
* and a 0.15 um pfet_01v8 leaks ~100 nA/um at ff, 110 C, 1.98 V (90 nA each
* here, preamp_gain ff_hot); at 0.3 um a 0.42 um device leaks ~30 pA.
XIPDn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDp PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIAZn AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIAZp AZB AZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PD footer: every NMOS source of the bias and gain paths on SLF
* With IBP at VDDA the low-Vt PMOS units still leak ~6 nA each at ff, 110 C
* (15 units ~ 110 nA through the pairs and loads to VSS); the footer cuts
* every such path in PD. In operation it carries a constant 36 uA (both
* tails, NB2, VR), so SLF is a quiet DC node ~20 mV above VSS; the loads'
* differential behaviour does not see it. W/L = 4/0.5: R_on ~ 0.5 kOhm at
* ss, -20 C; off, ~0.1 nA.
XMF SLF PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias: PMOS diode on IBP, 5 units of 2 uA
* gm/ID table, pfet_01v8_lvt L=2: gm/ID = 10 at 0.325 uA/um, VSG = 0.61 V, so a
* 2 uA unit is W = 6 um; low-Vt keeps IBP ~0.6 V below VDDA for the front
* end's sink (a standard-Vt diode would sit 1.2-1.4 V below it at ss, -20 C).
XMB1 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB4 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB5 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PD: IBP to VDDA, so every unit's VSG = 0 (the front end sinks nothing in PD).
* L = 0.3: off in operation, it would leak ~0.1 uA of IBP at ff, 110 C at 0.15 um.
XMPD IBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 1
* tail: 14 units = 28 uA
* Same unit as the diode; at gm/ID = 10 its VSD,sat ~ 0.15 V: at ss, -20 C,
* 1.62 V the tail node sits ~1.3 V, leaving ~0.3 V across the tail.
* 28 uA (18 uA before): the input-referred noise goes as 1/sqrt(gm1*tau).
XMT1 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT2 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT3 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT5 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT6 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT7 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT8 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT9 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT10 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT11 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT12 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT13 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT14 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair: standard-Vt PMOS, body on VDDA
* Gates at 0 V: a standard-Vt device keeps its drain saturated up to ~|Vt|,
* above the load's ~0.84 V; a low-Vt pair would need its drains below
* ~0.35 V. Body on VDDA: ~0.14 V more |Vt| keeps the pair saturated at ff,
* 110 C (see the note on the preamp in triode). gm/ID table, pfet_01v8 L=1:
* gm/ID = 15 at 0.27 uA/um, so 14 uA a side is W = 52 um (four 13 um
* instances): gm1 ~ 210 uS a side, W*L = 52 um^2 for 1/f noise and matching.
* Not biased higher in gm/ID: above ~16 the kit's pfet_01v8 shows its
* subthreshold hump.
XMIP1 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIP2 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIP3 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIP4 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIN1 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIN2 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIN3 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMIN4 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* load: diode + cross-coupled NMOS, 14 uA a side
* gm/ID table, nfet_01v8 L=2: gm/ID = 7 at 4.8 uA/um, VGS = 0.83 V; at L = 3
* 14 uA takes W_d + W_x = 4.55 um. L = 3 for the loads' 1/f noise.
* W_x/W_d = 0.9: differential conductance gm_d - gm_x + gds ~ 0.1 gm_d, so
* A1 = gm1 / (0.1 gm_d + gds) ~ 25. Not 0.93 as in one stage: the margin
* against the load latching (gm_x > gm_d on one side) is 10 %, ~4 sigma of
* the loads' gm mismatch (W*L = 6.5-7.2 um^2 a device); gain is now plenty.
XMLDA DA DA SLF VSS sky130_fd_pr__nfet_01v8 w=2.4 l=3 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMLXA DA DB SLF VSS sky130_fd_pr__nfet_01v8 w=2.15 l=3 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
XMLDB DB DB SLF VSS sky130_fd_pr__nfet_01v8 w=2.4 l=3 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMLXB DB DA SLF VSS sky130_fd_pr__nfet_01v8 w=2.15 l=3 ad=0.6235 as=0.6235 pd=4.88 ps=4.88

* C1: stage 1's output offset storage
* Bottom plate on the stage-1 output, top plate on stage 2's gates (~30 fF:
* 0.93 of the signal passes). 14 x 14 um ~ 0.39 pF: in AZ stage 1 drives C1
* with tau = C1*A1/gm1 ~ 50 ns, 17 tau in the 833 ns sampling clock; kT/C1
* at G2P/G2N is ~140 uV rms differential, ~6 uV at the input.
* DB rises when INP > INN, so DB drives G2P.
* Ports: top, bottom.
XC1P G2P DB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC1N G2N DA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* AZ switches to TAIL1 (0.9-1.3 V over the corners, stage 2's input common
* mode): low-Vt PMOS (an NMOS would be off at ss, -20 C), minimum size for
* the least charge. Stage 1 clips at ~3 mV of input (the cross-coupled load
* drops one side to ~0 V): G2P/G2N then swing to ~TAIL1 - 0.8 V (>= 0.1 V at
* every corner) and ~TAIL1 + 0.1 V, inside the rails: no junction and no
* off switch conducts, the stored charge stays.
XS1P G2P AZB TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N G2N AZB TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2
* bias: one 2 uA unit into an NMOS diode (NB2)
* gm/ID table, nfet_01v8 L=2: 2 uA in W = 1.6 um is 1.25 uA/um, gm/ID ~ 13,
* VGS ~ 0.70 V. Off in PD with the units (IBP at VDDA).
XMB6 NB2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2D NB2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* tail: two copies of the diode = 4 uA
* VDS,sat ~ 2/(gm/ID) ~ 0.15 V; the tail node sits at TAIL1 - VGS2 ~ 0.45-0.6 V.
XMT2A TAIL2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMT2B TAIL2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* input pair: standard-Vt NMOS
* Its offset is stored on C2, and its noise is divided by A1: small.
* gm/ID table, nfet_01v8 L=1: gm/ID = 20 at 0.39 uA/um, so 2 uA is W = 5 um;
* gm2 ~ 40 uS, input capacitance ~30 fF against C1.
* G2P up (INP > INN) pulls E2N down and lets E2P rise: OUTP follows INP.
XM2P E2N G2P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2N E2P G2N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load: low-Vt PMOS diode + cross-coupled, 2 uA a side
* gm/ID table, pfet_01v8_lvt L=2: gm/ID = 8 at 0.62 uA/um, VSG = 0.68 V, so
* 2 uA is W_d + W_x = 3.2 um; W_x/W_d = 0.68: conductance
* (1-r)/(1+r)*gm_load ~ 3.0 uS + gds, A2 = 40u/3.3u ~ 12. Margin against
* latching 32 %, ~4 sigma of these small devices' gm mismatch. Low-Vt: the
* output common mode VDDA - 0.68 V leaves stage 2's pair saturated at ss,
* -20 C (a standard-Vt load would sit ~1.1 V below VDDA there).
XML2DP E2P E2P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
XML2XP E2P E2N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XML2DN E2N E2N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
XML2XN E2N E2P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18

* VR: replica of stage 2's output common mode
* One side's load (W = 1.9 + 1.3 um as one diode) at the side's 2 uA, sunk by
* one copy of the NB2 diode: VR = VDDA - 0.68 V at tt (preamp_gain: 0.80 V
* ss_cold, 1.12 V tt, 1.49 V ff_hot). C2's top plates are held there in AZ, so
* when stage 2 clips (one side to VDDA) OUTP/OUTN rise to about VDDA, and
* above it for a few ns when the latch hands back its gate charge: hence the
* long AZ switches below.
XMRP VR VR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMRN VR NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* C2: stage 2's output offset storage, on the latch inputs
* 12 x 12 um ~ 0.29 pF against the latch's ~20 fF input: 0.93 of the signal
* passes; in AZ tau = C2/3.3 uS ~ 90 ns, 9 tau in the sampling clock (an
* error there is divided by A1*A2).
XC2P OUTP E2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2N OUTN E2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* CE: ~0.1 pF from each stage-2 output to VSS. At the end of each strobe the
* latch hands back its input pair's gate charge at once (~35 fC at ff, 110 C,
* where its inputs rest at 1.49 V); with only ~50 fF on E2P/E2N that lifted
* them ~0.25 V above VDDA, the load's junctions conducted, and each decision
* left a charge on C2 that pushed the next one the other way (comparator_
* offset ff_hot: -70 to -99 uV of hysteresis). CE takes the charge (a 7 x 7
* um MIM, ~0.1 pF: the lift stays below VDDA); it slows stage 2 and narrows
* the noise bandwidth.
XCEP E2P VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCEN E2N VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* AZ switches to VR: low-Vt PMOS (VR is 0.8 V at ss, -20 C: a standard-Vt
* PMOS with its body on VDDA would be off there). L = 2 um: when stage 2
* clips, one top plate rests within ~0.1 V of VDDA and the strobe's end lifts
* it ~0.1 V above; a 0.42/0.35 um switch leaked 30-80 nA there, then 0.9 uA
* (ff, 110 C), and lost ~29 fC of C2's charge in one overloaded trial: +0.35 mV
* of error at the input in the next (see the note on the AZ switch leak).
* At 1/2 um the leak at 1.9 V is ~0.5 nA; on at ss, -20 C (VSG = 0.8 V) it is
* ~1.3 MOhm, tau ~0.37 us on C2: one clock of AZ from power-down left 1.8 uV
* at the input (preamp_gain deck, ss_cold, mismatch seed 1).
XS2P OUTP AZB VR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N OUTN AZB VR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp
