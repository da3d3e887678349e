* preamp: the comparator's gain, two stages with cascaded output offset storage.
*
*   INP/INN -> stage 1 (PMOS pair, low-Vt NMOS diode + cross-coupled load,
*              ~24 V/V) -> C1 (0.89 passes) -> stage 2 (NMOS pair, low-Vt
*              PMOS diode + cross-coupled load, ~13 V/V) -> C2 -> OUTP/OUTN
*              (the latch); 48.8 dB in all (preamp_gain, tt)
* Why two stages (the plan, Blocks in the architecture, asks one stage with
* output offset storage): with one stage the latch's kick (~0.5 V common mode
* at each strobe) went through the storage capacitors into the stage's
* outputs, which carried the stored offset and answered the kick unequally
* (see the note on the latch kickback). Now the kick meets stage 2's outputs,
* and the error it makes there is divided by both stages' gain.
* Both AZ switch pairs open together: stage 1's switch-charge mismatch on C1
* is a few uV at the input behind stage 1's gain; storing it in stage 2 would
* need stage 2 to settle in the ~3 ns before the DAC's plates move.
*
* Budgets (architecture, Budgets): supply current <= 30 uA with the bias
* diode, .noise estimate <= 35 uV at tt. The current: 2.5 uA bias diode + 20
* uA stage 1 + 1.25 uA NB2 + 2.5 uA stage 2 + 1.25 uA VR = 27.5 uA (the front
* end sinks 2.5 uA from IBP); preamp_gain reads 27.8 uA at tt, 26.7 ss_cold,
* 29.0 ff_hot. The noise (comparator): 33.4 uV at tt, 31.7 ss_cold, 38.2
* ff_hot (46 uA and 42.9 uV before). Input-referred noise of such a stage
* goes as kT/(A C), i.e. 1/sqrt(gm1 tau); with the current cut, gm1 fell, so
* the noise came down by the loads (long low-Vt devices at low gm/ID: less
* thermal and 1/f noise against gm1) and a wider input pair (more gm1 per
* uA). What held the band back was the recovery from a full-scale trial:
* both cross-coupled loads slew on ~10-30 % of their current once a stage has
* clipped. Each stage now has a clamp across its outputs that limits that
* swing, and stage 1's load runs at W_x/W_d = 0.8 (twice the slewing current
* of 0.9). See the notes on the preamp budget.
* No loop anywhere: the cross-coupled loads take their common mode from their
* diodes, the AZ bias points are replica/bias nodes.
* gm/ID and VGS figures are estimates from the gm/ID tables of tools/gmid.py
* (tt, 27 C, |VDS| = 0.9 V); a figure with a bench's name was measured.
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
* With IBP at VDDA the low-Vt PMOS units still leak a few nA each at ff,
* 110 C through the pairs and loads to VSS; the footer cuts every such path
* in PD. In operation it carries a constant 25 uA (stage-1 loads, NB2, stage
* 2's tail, VR), so SLF is a quiet DC node ~12 mV above VSS; the loads'
* differential behaviour does not see it. W/L = 4/0.5: R_on ~ 0.5 kOhm at
* ss, -20 C; off, ~0.1 nA.
XMF SLF PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias: low-Vt PMOS diode on IBP, 2.5 uA from the front end
* pfet_01v8_lvt L=2: 2.5 uA in W = 6 um is 0.42 uA/um, gm/ID ~ 9.5, VSG
* ~0.62 V; low-Vt keeps IBP ~0.6 V below VDDA for the front end's sink (a
* standard-Vt diode would sit 1.2-1.4 V below it at ss, -20 C). One device:
* the 10 uA diode of five units cost 7.5 uA of the 30 uA budget.
XMB1 IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PD: IBP to VDDA, so every unit's VSG = 0 (the front end sinks nothing in PD).
* L = 0.3: off in operation, it would leak ~0.1 uA of IBP at ff, 110 C at 0.15 um.
XMPD IBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 1
* tail: 7 units of W = 6.86 um, 48 um in all = 8 x the diode: 20 uA
* Same L and current density as the diode (2.86 uA a unit); VSD,sat ~ 0.15 V:
* at ss, -20 C, 1.62 V the tail node sits ~1.2 V, leaving ~0.4 V across it.
* Seven units so that the array mirrors about the pair's axis (one on it).
XMT1 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT2 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT3 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT4 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT5 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT6 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3
XMT7 TAIL1 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.86 l=2 ad=1.9894 as=1.9894 pd=14.3 ps=14.3

* input pair: standard-Vt PMOS, body on VDDA
* Gates at 0 V: a standard-Vt device keeps its drain saturated up to ~|Vt|,
* above the load's ~0.85 V; a low-Vt pair would need its drains below
* ~0.35 V. Body on VDDA: ~0.14 V more |Vt| keeps the pair saturated at ff,
* 110 C (see the note on the preamp in triode). 10 uA a side in W = 80 um at
* L = 1 (four 20 um instances, 0.125 uA/um): weak inversion, gm1 ~ 175 uS a
* side; 52 um read 41.4 uV, 80 um 38.9 uV (comparator, tt, same loads as
* then). W*L = 80 um^2 for 1/f noise and matching.
XMIP1 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIP2 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIP3 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIP4 DA INP TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIN1 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIN2 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIN3 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMIN4 DB INN TAIL1 VDDA sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load: low-Vt NMOS diode + cross-coupled, 10 uA a side
* L = 6 for the loads' 1/f noise (it was a quarter of the noise power at
* L = 3). Low-Vt at small W/L: the same VGS (~0.85 V, the pair's headroom at
* ff, 110 C) at gm/ID ~ 4, so the loads' gm is a small part of gm1: their
* thermal and 1/f noise against the signal fall together. A standard-Vt load
* of the same W/L sat at 0.97 V and put the pair in triode at ff, 110 C
* (gain 36 dB). W_x/W_d = 0.8: differential conductance ~0.2 gm_d, and gm_d
* is small against gm1, so A1 ~ 24 (preamp_gain, tt); once stage 1 has
* clipped, the side that went low charges back on (1 - 0.8) of its current,
* twice the 0.9 load's. Margin against the load latching: 20 % of gm, many
* sigma of these 9-11 um^2 devices' mismatch.
XMLDA DA DA SLF VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=6 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMLXA DA DB SLF VSS sky130_fd_pr__nfet_01v8_lvt w=1.45 l=6 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMLDB DB DB SLF VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=6 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMLXB DB DA SLF VSS sky130_fd_pr__nfet_01v8_lvt w=1.45 l=6 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* clamp: two low-Vt NMOS diodes across DA/DB, one each way
* Without it an overloaded stage 1 swung DA/DB 0.88 V apart (the low side
* to 0.15 V) and took ~200 ns to slew back; with it they sit 0.55 V apart
* (preamp_gain, tt, -50 mV trial). Far below its knee at the tens of mV
* that the stored offset puts across DA/DB. W/L = 10/1: it carries the
* whole tail (20 uA) at ~0.55 V; at L = 0.5 its leakage at ff, 110 C took
* ~2.5 dB of gain.
XMCA DA DA DB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB DB DB DA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* C1: stage 1's output offset storage
* Bottom plate on the stage-1 output, top plate on stage 2's gates (~40 fF
* and the wiring: 0.89 of the signal passes). 14 x 14 um ~ 0.39 pF: in AZ
* stage 1 drives C1 with tau = C1*A1/gm1 ~ 55 ns, 15 tau in the 833 ns
* sampling clock; kT/C1 at G2P/G2N is ~140 uV rms differential, ~6 uV at
* the input.
* DB rises when INP > INN, so DB drives G2P.
* Ports: top, bottom.
XC1P G2P DB sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC1N G2N DA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* AZ switches to TAIL1 (0.9-1.3 V over the corners, stage 2's input common
* mode): low-Vt PMOS (an NMOS would be off at ss, -20 C), minimum size for
* the least charge. With the clamp, G2P/G2N swing ~0.5 V about TAIL1 at
* most (0.81 to 1.34 V at tt): inside the rails, no switch conducts.
XS1P G2P AZB TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1N G2N AZB TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2
* bias: half a bias unit (W = 3 um, 1.25 uA) into an NMOS diode (NB2)
* nfet_01v8 L=2: 1.25 uA in W = 1.6 um is 0.78 uA/um, gm/ID ~ 15, VGS
* ~0.66 V. Off in PD with the units (IBP at VDDA).
XMB6 NB2 IBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2D NB2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* tail: two copies of the diode = 2.5 uA
* VDS,sat ~ 2/(gm/ID) ~ 0.13 V; the tail node sits at TAIL1 - VGS2 ~ 0.5-0.6 V.
XMT2A TAIL2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMT2B TAIL2 NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* input pair: standard-Vt NMOS, four 1.55/1 um instances a side
* Its offset is stored on C2, and its noise is divided by A1. 1.25 uA a side
* in W = 6.2 um at L = 1 (0.2 uA/um): weak inversion, gm/ID ~ 22, gm2 ~ 27
* uS; input capacitance ~40 fF against C1 (0.9 of the signal passes). Four
* instances a side for the drawn common-centroid quad (ABBA/BAAB).
* G2P up (INP > INN) pulls E2N down and lets E2P rise: OUTP follows INP.
XM2P1 E2N G2P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2P2 E2N G2P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2P3 E2N G2P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2P4 E2N G2P TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2N1 E2P G2N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2N2 E2P G2N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2N3 E2P G2N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM2N4 E2P G2N TAIL2 VSS sky130_fd_pr__nfet_01v8 w=1.55 l=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68

* load: low-Vt PMOS diode + cross-coupled, 1.25 uA a side
* pfet_01v8_lvt L=2 at 0.62 uA/um: W_d + W_x = 2.0 um; W_x/W_d = 0.68:
* conductance (1-r)/(1+r)*gm_load + gds, A2 ~ 13. Margin against latching
* 32 %. Low-Vt: the output common mode VDDA - 0.68 V leaves stage 2's pair
* saturated at ss, -20 C (a standard-Vt load would sit ~1.1 V below VDDA).
XML2DP E2P E2P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.19 l=2 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
XML2XP E2P E2N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.81 l=2 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
XML2DN E2N E2N VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.19 l=2 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
XML2XN E2N E2P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.81 l=2 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
* clamp: two low-Vt PMOS diodes across E2P/E2N (body on VDDA)
* An overloaded stage 2 swung ~0.9 V (one side at VDDA, and ~0.15 V above it
* at the strobe's end); with the clamp 0.57 V (preamp_gain, tt), so the
* recovery spans less, and the C2 top plate no longer rests at VDDA (1.55 V
* at tt), where its AZ switch leaks. W/L = 4/1: carries stage 2's tail at
* ~0.6 V; at L = 0.5 its leakage at ff, 110 C cost gain.
XMC2A E2P E2P E2N VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2B E2N E2N E2P VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VR: replica of stage 2's output common mode
* One side's load (W = 1.19 + 0.81 um as one diode) at the side's 1.25 uA,
* sunk by one copy of the NB2 diode: VR ~ VDDA - 0.68 V. C2's top plates are
* held there in AZ.
XMRP VR VR VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN VR NB2 SLF VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78

* C2: stage 2's output offset storage, on the latch inputs
* 12 x 12 um ~ 0.29 pF against the latch's ~20 fF input: 0.93 of the signal
* passes. An error here is divided by A1*A2.
XC2P OUTP E2P sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2N OUTN E2N sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* CE: ~45 fF from each stage-2 output to VSS (5 x 5 um MIM). It takes the
* latch's gate charge at the strobe's end (see the note on the AZ switch
* leak) and sets the band: the noise goes as 1/sqrt(tau); 7 x 7 um read 32.7
* uV but a -50 mV trial left -55 uV in the next (comparator, preamp_gain,
* tt); 5 x 5 um leaves -22 uV.
XCEP E2P VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCEN E2N VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* AZ switches to VR: low-Vt PMOS (VR is 0.8 V at ss, -20 C: a standard-Vt
* PMOS with its body on VDDA would be off there). L = 2 um: a 0.42/0.35 um
* switch leaked C2's charge when a top plate rested near VDDA (see the note
* on the AZ switch leak); on at ss, -20 C it is ~1.3 MOhm, tau ~0.37 us on C2.
XS2P OUTP AZB VR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N OUTN AZB VR VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp
