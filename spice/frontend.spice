* frontend: bias, cascoded PMOS mirror, DEM group of six units into the pnp
* pair, process sense diode.
*
* IBIAS (10 uA in) -> NMOS reference diode MN0 (large, decoupled) -> NMOS
* mirror: MN1 feeds the PMOS reference, MN2 sinks IBP, MN3 feeds the cascode
* bias diode. PMOS reference MPR/MPRC (wide-swing cascoded diode) -> cascoded
* PMOS mirror: the DEM group U0..U5 of six equal 10 uA units into the pnp pair,
* and x1 into the sense diode on VPROC. pnp pair: collector and base on VSS,
* E_L at 10 uA, E_H at 50 uA. The sense diode alone touches the DAC; the
* reference diodes never do.
*
* Dynamic element matching (architecture, "Dynamic element matching and the
* fine word"). Each unit k is one 16/2 mirror device XMUk with two lvt 16/0.5
* cascodes on its drain NUk: XMULk to E_L and XMUHk to E_H. In state k
* (SEL[k] = 1, one-hot) unit k feeds E_L and the other five feed E_H: the
* selected cascode has its gate on VCP, the other its gate at VDDA (off, VGS
* +0.3..0.5 V). Nothing is in series with a mirror branch: the steering is done
* by the cascodes' gates, and the unit's VSD is the same as before. The
* unselected cascode of a unit shares its source NUk and adds only its drain
* junction to E_L or E_H. One gate driver a unit (frontend_demsw): level
* shifter VDDD -> VDDA, break-before-make, two gate switches.
* The logic holds SEL = 000001 outside fine words and in PD: state 0, unit 0
* on E_L (the plain state).
*
* Sizes from device sweeps in ngspice (diode voltage at the branch current,
* kit models, ss -20 C / tt 27 C / ff 110 C):
*   pfet_01v8 16/2 at 10 uA:       VSG 1.29 / 1.21 / 1.09 V
*   pfet_01v8_lvt 16/0.5 at 10 uA: VSG 0.66 / 0.49 / 0.27 V
*   nfet_01v8 8/4 at 10 uA:        VGS 0.77 / 0.74 / 0.70 V
* Mirror VSD = VSG(MPB) - VSG(cascode, with body effect); frontend_dc bench
* (schematic, state 0): VSD 0.32 / 0.39 / 0.49 V at ss_cold / tt / ff_hot,
* margin VSD - vdsat of the six DEM units 0.160 / 0.214 / 0.285 V (worst unit;
* 0.16 / 0.21 / 0.29 V before DEM), of the conducting E_H cascodes 0.35 / 0.52 /
* 0.72 V, of the VPROC mirror 0.15 / 0.21 / 0.28 V and its cascode 0.19 / 0.39 /
* 0.54 V.

* PD = 1: IBIAS pulled to VSS (every NMOS gate off, IBP sinks nothing), PMOS
* gate lines VGP and VCP pulled to VDDA, so no branch conducts (a cascode gate
* on VCP follows it to VDDA through its gate switch); E_L, E_H and VPROC fall
* to VSS through the pnp and the sense diode.
*
* Every MOS: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (one finger).

* Gate driver of one DEM unit: the unit's SEL bit (VDDD levels) to the gates
* GL (E_L cascode) and GH (E_H cascode). SEL = 1: GL on VCP, GH at VDDA;
* SEL = 0: GL at VDDA, GH on VCP. Used only by frontend.
* Level shifter: VDDD inverter, then a cross-coupled PMOS pair on VDDA pulled
* down by NMOS only, so no PMOS gate sees a VDDD level (VDDD may sit 0.36 V
* below VDDA) and nothing conducts in a steady state. NMOS 1/0.5 against a
* PMOS 0.42/1 about 12x weaker: flips with VDDD at 1.62 V and VDDA at 1.98 V.
* Break-before-make: A = NOR(SB, BD), B = NOR(S, AD), AD and BD the outputs
* A and B through two inverters. A (SEL = 1) and B (SEL = 0) are never high
* at once; either rises only after the other has fallen and passed two
* inverters, so a gate switch to VCP closes only after the pull-up of the same
* gate has opened, and the reverse: a gate is never on VCP and VDDA at once.
* Gate switches: a TG to VCP (VCP sits 0.57 V above VSS at ss_cold and 0.82 V
* below VDDA at ff_hot, so both halves are needed), a PMOS pull-up to VDDA.
* They move only the gate's charge (~70 fF); DC current through them is leakage.
* Every device L = 0.5, none minimum length: a PMOS on VDDA at L 0.15 leaks
* 137 nA/um at ff, 110 C, 1.98 V (cdac_switches' table); at L 0.5 it is
* ~7 pA/um (scratch DC run, ff_hot, schematic). The driver is static CMOS on
* VDDA and VDDD, always powered: in PD it holds state 0 and adds only leakage
* (frontend_dc: the whole frontend's PD current, VDDA and VDDD).
.subckt frontend_demsw VDDA VDDD VSS SEL VCP GL GH
* VDDD inverter: the level shifter's complementary input
XMID SBD SEL VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP SBD SEL VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* level shifter: S = SEL, SB = not SEL, on VDDA
XMLA SB  SEL VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB S   SBD VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLC SB  S   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD S   SB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A = NOR(SB, BD): two parallel NMOS, two series PMOS (2x Wn each for the stack)
XMAN1 A  SB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 A  BD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP1 AM SB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 A  BD  AM   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* B = NOR(S, AD)
XMBN1 B  S   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 B  AD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 BM S   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 B  AD  BM   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* AB = not A (TG PMOS gate of GL, pull-up of GH), AD = A delayed; BB, BD alike
XMA1N AB A   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P AB A   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2N AD AB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2P AD AB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N BB B   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P BB B   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2N BD BB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P BD BB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GL: TG to VCP while A, pull-up to VDDA while B (gate BB low).
* Minimum width: each adds ~0.1 um2 of junction to VCP.
XMGLN GL A   VCP  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGLP GL AB  VCP  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGLU GL BB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GH: TG to VCP while B, pull-up to VDDA while A (gate AB low)
XMGHN GH B   VCP  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGHP GH BB  VCP  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGHU GH AB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends frontend_demsw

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

.subckt frontend VDDA VDDD VSS IBIAS PD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 E_L E_H VPROC IBP

* power-down control
* PD inverter: small, L = 0.5 for low off leakage (the whole frontend draws 1.43 nA
* from VDDA in PD at ff_hot, 0.92 nA of it the six DEM gate drivers, and 0.09 nA
* from VDDD, equal with VDDD at 1.62 V; frontend_dc bench, schematic).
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
* MN2: 2.5 uA sunk from the preamp's IBP node (W/4 of MN0, same L, as MN3).
XMN2 IBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* DEM group U0..U5: six equal units, 10 uA each; state k puts unit k on E_L
* (10 uA) and the other five on E_H (50 uA).
* Mirror device XMUk 16/2 std-Vt, as the reference (32 um2 for matching; its
* error eps_k is what DEM averages out: sigma ~0.8-1.0 %). Cascodes XMULk
* (E_L) and XMUHk (E_H) lvt 16/0.5 as the reference's cascode; only the
* selected one conducts.
* VCP load, counted: eight lvt 16/0.5 gates (the six selected cascodes, MPRC,
* MPPC; 8 um2 each at ~8.3 fF/um2, 66 fF, 0.53 pF in all as a bound for a
* large swing), MPB (lvt 1/3, 25 fF), 24 TG junctions on VCP (0.12 um2 each,
* ~0.3 fF, 7 fF), MPPD2's and MN3's drains (~1 fF): <= 0.57 pF, under the
* 1 pF budget. Small-signal at the operating point (the cascodes' sources
* follow their gates) 0.142 pF at tt, 0.143 pF at ss_cold and ff_hot, against
* 0.118 pF before DEM (AC scratch run, schematic, state 0).
* A swap (state 0 -> 1 at ss_cold, transient scratch run, schematic, before the
* pnp pair became eight a side) kicks VCP
* by 169 mV as two gates join it from VDDA; VCP is back within 1 mV in 96 ns
* and E_H - E_L within 10 uV in 82 ns, inside clocks 11 and 0 (1.67 us).
XMU0  NU0 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL0 E_L GL0 NU0  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH0 E_H GH0 NU0  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG0 VDDA VDDD VSS SEL0 VCP GL0 GH0 frontend_demsw
XMU1  NU1 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL1 E_L GL1 NU1  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH1 E_H GH1 NU1  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG1 VDDA VDDD VSS SEL1 VCP GL1 GH1 frontend_demsw
XMU2  NU2 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL2 E_L GL2 NU2  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH2 E_H GH2 NU2  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG2 VDDA VDDD VSS SEL2 VCP GL2 GH2 frontend_demsw
XMU3  NU3 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL3 E_L GL3 NU3  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH3 E_H GH3 NU3  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG3 VDDA VDDD VSS SEL3 VCP GL3 GH3 frontend_demsw
XMU4  NU4 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL4 E_L GL4 NU4  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH4 E_H GH4 NU4  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG4 VDDA VDDD VSS SEL4 VCP GL4 GH4 frontend_demsw
XMU5  NU5 VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUL5 E_L GL5 NU5  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMUH5 E_H GH5 NU5  VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XG5 VDDA VDDD VSS SEL5 VCP GL5 GH5 frontend_demsw

* x1 into the sense diode (10 uA)
XMPP  NP    VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPPC VPROC VCP NP   VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pnp pair: two equal groups of eight pnp_05v5_W3p40L3p40 in parallel, QL1..8 on
* E_L and QH1..8 on E_H (collector and base on VSS). Eight, not one: the kit's
* card draws a local mismatch for each pnp instance (bf, ise, vaf sigma ~2.5 %,
* is, xti sigma ~0.2 %) that gives two single devices at equal current VBE
* differences of 30-130 uV, not PTAT (the beta term falls with temperature),
* which DEM of the currents can't remove; it left the six-state mean up to
* 0.87-1.0 C off after the one-point trim at 45 C (dem bench, 10 samples a corner,
* schematic; failure note on the pnp pair's mismatch). Eight a side average it
* to sigma/2.8. Density 1.25 / 6.25 uA a device: VBE ~54 mV lower, less high
* injection in dVBE. Repeated instances, each its own draw; drawn as a 4 x 4
* common-centroid array.
XQL1 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL2 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL3 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL4 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL5 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL6 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL7 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQL8 VSS VSS E_L sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH1 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH2 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH3 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH4 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH5 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH6 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH7 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40
XQH8 VSS VSS E_H sky130_fd_pr__pnp_05v5_W3p40L3p40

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
