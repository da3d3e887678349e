* frontend: bias, cascoded PMOS mirror x1/x5/x1, pnp pair, process sense diode.
*
* IBIAS (10 uA in) -> NMOS reference diode MN0 (large, decoupled) -> NMOS
* mirror: MN1 feeds the PMOS reference, MN2 sinks IBP, MN3 feeds the cascode
* bias diode. PMOS reference MPR/MPRC (wide-swing cascoded diode) -> cascoded
* PMOS mirror: x1 into E_L, x5 (five repeated units) into E_H, x1 into the
* sense diode on VPROC. pnp pair: collector and base on VSS, E_L at 10 uA,
* E_H at 50 uA. The sense diode alone touches the DAC; the reference diodes
* never do.
*
* Sizes from device sweeps in ngspice (diode voltage at the branch current,
* kit models, ss -20 C / tt 27 C / ff 110 C):
*   pfet_01v8 16/2 at 10 uA:       VSG 1.29 / 1.21 / 1.09 V
*   pfet_01v8_lvt 16/0.5 at 10 uA: VSG 0.66 / 0.49 / 0.27 V
*   nfet_01v8 8/4 at 10 uA:        VGS 0.77 / 0.74 / 0.70 V
* Mirror VSD = VSG(MPB) - VSG(cascode, with body effect); frontend_dc bench
* (schematic): VSD 0.32 / 0.39 / 0.49 V at ss_cold / tt / ff_hot, margin
* VSD - vdsat of the mirror devices 0.16 / 0.21 / 0.29 V, of the E_H cascodes
* 0.35 / 0.52 / 0.72 V, of the VPROC cascode 0.19 / 0.39 / 0.54 V.

* PD = 1: IBIAS pulled to VSS (every NMOS gate off, IBP sinks nothing), PMOS
* gate lines VGP and VCP pulled to VDDA, so no branch conducts; E_L, E_H and
* VPROC fall to VSS through the pnp and the sense diode.
*
* Every MOS: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (one finger).

* One string of the process sense diode: eight 0.42/0.15 nfet_01v8 in series,
* gates on the top drain (D); bulk on VSS. Used only by frontend.
.subckt frontend_sense_string D VSS
XM1 D D N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 N1 D N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 N2 D N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 N3 D N4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 N4 D N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 N5 D N6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 N6 D N7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 N7 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends frontend_sense_string

.subckt frontend VDDA VSS IBIAS PD E_L E_H VPROC IBP

* power-down control
* PD inverter: small, L = 0.5 for low off leakage (the whole frontend draws 0.5 nA
* from VDDA in PD at ff_hot, frontend_dc bench, schematic).
XMPI PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IBIAS sink in PD: W/L = 4 fully on takes the 10 uA at ~1 kOhm: pin 10 / 11 /
* 13 mV at ss_cold / tt / ff_hot (frontend_dc), far below the 0.1 V limit;
* L = 0.5 keeps its off leakage from IBIAS in operation small against 10 uA.
XMNPD IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS gate lines to VDDA in PD (on with VSG = VDDA; only a gate line to charge).
XMPPD1 VGP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPD2 VCP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS reference and mirror (IBIAS node is the gate line)
* MN0: reference diode, 8/4: VGS ~0.74 V at 10 uA (tt 27 C), long L for
* output resistance of the copies, 32 um2 for matching of the copies.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Decoupling of the gate line: ~0.85 pF MIM (20 x 20 um) beside ~1 pF of gates;
* wake-up slews it 0 -> 0.75 V at 10 uA in ~0.15 us.
XC0 IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* MN1: 10 uA into the PMOS reference (copy of MN0); its drain sits at VGP, 0.33 V
* at ss_cold, still 0.18 V above vdsat (frontend_dc). Its VDS differs from MN0's,
* which moves all PMOS branches alike and not their ratio.
XMN1 VGP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN2: 10 uA sunk from the preamp's IBP node (copy of MN0).
XMN2 IBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN3: 2.5 uA (W/4, same L) for the cascode bias diode.
XMN3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* MPB: lvt 1/3 diode at 2.5 uA, VSG 1.05 / 0.95 / 0.82 V (ss_cold / tt / ff_hot),
* 0.3-0.5 V more than the lvt 16/0.5 cascodes at 10 uA; the difference sets the
* mirror devices' VSD and tracks over process and temperature (same device
* type). L = 2 gave only 0.10 V of mirror margin at ss_cold (VCP too high).
XMPB VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference (wide-swing cascoded diode)
* Mirror unit 16/2 std-Vt: 32 um2 for matching (ratio error is PTAT-like and
* mostly trimmed), L = 2 for output resistance; VSG ~1.21 V at 10 uA (tt 27 C),
* 1.29 V at ss -20 C leaves VGP ~0.33 V above VSS for MN1 at 1.62 V.
* Cascode unit lvt 16/0.5: low VSG (0.27-0.66 V) so that VCP stays >= 0.6 V
* above VSS at ss -20 C, 1.62 V; its matching is not critical (cascode).
XMPR  NR  VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPRC VGP VCP NR   VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* x1 into E_L (10 uA)
XMPL  NL  VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPLC E_L VCP NL   VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* x5 into E_H (50 uA): five repeated units, each with its own cascode
XMPH1  NH1 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPHC1 E_H VCP NH1  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPH2  NH2 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPHC2 E_H VCP NH2  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPH3  NH3 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPHC3 E_H VCP NH3  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPH4  NH4 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPHC4 E_H VCP NH4  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPH5  NH5 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPHC5 E_H VCP NH5  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* x1 into the sense diode (10 uA)
XMPP  NP    VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPPC VPROC VCP NP   VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pnp pair
XQL VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40

* process sense diode
* 64 near-minimum nfet_01v8 0.42/0.15: eight parallel strings of eight in
* series, all gates on VPROC. The array keeps the unit's W/L (8*0.42/(8*0.15))
* and so its current density, so the corner shift of the near-minimum device
* stays (the kit scales its threshold corner term ~4x at this size), while the
* local spread falls with the device count: a string is one composite device
* whose threshold is close to the mean of its eight (they share the gate
* overdrive), sigma/sqrt(8), and eight strings in parallel average again,
* sigma/sqrt(64) = sigma/8 of one device. A quarter (~15 mV, 16 devices) would
* leave the tt-ff gap (43 codes) only ~1.5 sigma of two dies' difference above
* 20 codes; at the measured 1/7 it is ~2.8 sigma.
* Device sweep, 10 uA, 27 C (ngspice, kit models): VPROC 1.009 / 0.922 / 0.860 V
* at ss / tt / ff (gaps 87 / 62 mV, ~60 / 43 codes at ~690 codes/V).
* Local spread, 10 uA from an ideal bench source, 27 C, kit mismatch, 30 copies
* each, seeds 1 and 2, at tt / ss / ff alike: one 0.42/0.15 device 58-64 mV,
* this array 7.8-9.2 mV (1/7 of it). VPROC 1.03 V at ss -20 C leaves ~0.59 V
* for the x1 mirror and its cascode.
XS1 VPROC VSS frontend_sense_string
XS2 VPROC VSS frontend_sense_string
XS3 VPROC VSS frontend_sense_string
XS4 VPROC VSS frontend_sense_string
XS5 VPROC VSS frontend_sense_string
XS6 VPROC VSS frontend_sense_string
XS7 VPROC VSS frontend_sense_string
XS8 VPROC VSS frontend_sense_string

.ends frontend
