* cdac_switches: bottom-plate switches of the melsense charge-redistribution DAC,
* one break-before-make generator a bit, ordered release of the sample phase,
* TP/TN/S resets to VSS and the power-down header of the driver rail.
* Hand-written. Sizes: reasons beside the devices. "table" = the delay table
* that tools/delay_table.py writes (build/tables/delay_<corner>.csv); "Ron"
* figures are from a DC sweep of single kit devices (W = 1 um, 5 mV across),
* per um of width.
*
* Rails. VDDA: the few gates that must hold in power-down (PD buffer, reset and
* AZ drivers), with hvt PMOS against leakage. VR: the driver rail, behind one
* hvt long-L PMOS header switched by PD (design review R5); every delay line,
* break-before-make generator and switch driver runs on it. All n-wells are on
* VDDA, so no well follows the gated rail down.
*
* Release (design review R6). SAMP falls at the edge that starts trial 1:
*   RST (gate of the TP/TN/S resets) falls one NOR + one inverter later;
*   AZ falls after one delay pair (csw_dly) more;
*   every bottom-plate control (H, VL, VP) passes through three delay pairs
*   before its break-before-make generator, so the first switch to close does
*   so >= 3 ns after AZ falls. All lines are delayed at every edge (1.2 MHz
*   clock: the ~10-20 ns lost of an 833 ns trial is small).
* Power-down: PD = 1 turns the header off, holds RST = 1 (TP, TN, S on VSS) and
* AZ = 1, and clamps every bottom plate to VSS through a long-L NMOS. With the
* rail down every switch NMOS gate falls to VSS; the frontend has E_L, E_H,
* VPROC at VSS then, so no switch joins two live nodes. On release the clamps
* open at once and the rail is back within a few ns; the controls then set the
* sample state through the break-before-make generators.

*-------------------------------------------------------------------------------
* Leaf gates of the driver rail (std-Vt, L = 0.15 unless said). VNW = n-well.
*-------------------------------------------------------------------------------
.subckt csw_inv Y A VDD VNW VSS wn=0.42 wp=0.84
* default: minimum inverter, Wp = 2 Wn for near-equal edges (pfet mobility ~1/2.5)
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VNW sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends csw_inv

.subckt csw_nor2 Y A B VDD VNW VSS
* minimum NOR: two series pfet 1.26 um (3 x Wn, series stack of two)
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m A VDD VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb Y B m VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends csw_nor2

.subckt csw_nor3 Y A B C VDD VNW VSS
* minimum 3-input NOR: three series pfet 1.68 um (4 x Wn)
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m1 A VDD VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb m2 B m1 VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc Y C m2 VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends csw_nor3

*-------------------------------------------------------------------------------
* csw_dly: one delay pair, non-inverting. Two long-L low-Vt inverters, each
* followed by restoring minimum inverters, with one extra inversion between
* them, so either input edge passes one NMOS-limited and one PMOS-limited
* long-L stage (delay = rise + fall of the table's row).
* Low-Vt, Wn 0.42, Wp 1.0 (2.4 Wn), L 4, loaded by gate capacitance only:
* table pair delay tt 2.83, ss_cold 3.67, ff_hot 2.48 ns (spread 1.48). A MIM
* load was rejected: the MIM's own corner (cap high at ss_cold, low at
* ff_hot) widened the spread to 1.8-2.0 (table, MIM 3 um and 5 um rows).
*-------------------------------------------------------------------------------
.subckt csw_dly Y A VDD VNW VSS
xan m1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap m1 A VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 r1 m1 VDD VNW VSS csw_inv
xb2 r2 r1 VDD VNW VSS csw_inv
xcn m2 r2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp m2 r2 VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 r3 m2 VDD VNW VSS csw_inv
xb4 Y r3 VDD VNW VSS csw_inv
.ends csw_dly

*-------------------------------------------------------------------------------
* csw_bh: one delta-VBE-bank bit. H = 1 puts BH on E_H, else on E_L.
* Input: one minimum inverter (load on the sc_hd flop). Three delay pairs.
* Break-before-make: aH = NOR(~Hd, fL), aL = NOR(Hd, fH); fX is the NMOS gate
* of path X through four minimum inverters, so a path is enabled only after the
* other path's PMOS gate is high and its NMOS gate is low. (With two inverters
* the gap from the old NMOS gate at 10 % to the new PMOS gate at 90 % was
* 0.08 ns at ff_hot, release bench; each pair of inverters adds ~0.06 ns.) Each TG: low-Vt NMOS and
* PMOS (design review R1), PMOS gate driven first on, last off.
* wp, wn: TG widths; wdn, wdp: PMOS-gate driver.
* PD clamp: nfet 0.42/0.5 from BH to VSS, gate PDI. Off-state leakage at
* ff 110 C, 0.6 V across: ~10 pA (DC, single device), against the 10 nA E_L
* budget for the whole block.
*-------------------------------------------------------------------------------
.subckt csw_bh VR VNW VSS PDI E_L E_H H BH wp=0.55 wn=0.42 wdn=0.42 wdp=0.84
xi hb H VR VNW VSS csw_inv
xd1 hb1 hb VR VNW VSS csw_dly
xd2 hb2 hb1 VR VNW VSS csw_dly
xd3 hbd hb2 VR VNW VSS csw_dly
xh hd hbd VR VNW VSS csw_inv
* break-before-make
xah aH hbd fL VR VNW VSS csw_nor2
xal aL hd fH VR VNW VSS csw_nor2
* path H: PMOS gate, NMOS gate, feedback
xgph gHp aH VR VNW VSS csw_inv wn={wdn} wp={wdp}
xgnh gHn gHp VR VNW VSS csw_inv
xf1h fH1 gHn VR VNW VSS csw_inv
xf2h fH2 fH1 VR VNW VSS csw_inv
xf3h fH3 fH2 VR VNW VSS csw_inv
xf4h fH fH3 VR VNW VSS csw_inv
* path L
xgpl gLp aL VR VNW VSS csw_inv wn={wdn} wp={wdp}
xgnl gLn gLp VR VNW VSS csw_inv
xf1l fL1 gLn VR VNW VSS csw_inv
xf2l fL2 fL1 VR VNW VSS csw_inv
xf3l fL3 fL2 VR VNW VSS csw_inv
xf4l fL fL3 VR VNW VSS csw_inv
* transmission gates (lvt; pfet L = 0.35 is the kit's minimum for pfet_01v8_lvt)
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* power-down clamp
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh

*-------------------------------------------------------------------------------
* csw_bv3: one VBE-bank bit 4..9 (32..1 units, directly on TP). VL = 1: BV on
* E_L; VP = 1: on VPROC; both 0: on VSS (VL, VP one-hot from the logic).
* Three paths, each enabled only when both others are off (NMOS gates low,
* through four inverters, as in csw_bh). E_L and VPROC paths: lvt pfet (does the work at
* ss_cold, E_L 0.82 V) with a std nfet (works at low nodes, leaks ~12 pA at
* ff 110 C with 0.6 V across, W 0.42); VSS path: one std nfet.
* wp, wn: E_L and VPROC TG widths.
*-------------------------------------------------------------------------------
.subckt csw_bv3 VR VNW VSS PDI E_L VPROC VL VP BV wp=0.42 wn=0.42
xil lb VL VR VNW VSS csw_inv
xip pb VP VR VNW VSS csw_inv
xdl1 lb1 lb VR VNW VSS csw_dly
xdl2 lb2 lb1 VR VNW VSS csw_dly
xdl3 lbd lb2 VR VNW VSS csw_dly
xdp1 pb1 pb VR VNW VSS csw_dly
xdp2 pb2 pb1 VR VNW VSS csw_dly
xdp3 pbd pb2 VR VNW VSS csw_dly
* sel = ~(Ld | Pd); aE = Ld & ~fS & ~fP; aP = Pd & ~fS & ~fE; aS = sel & ~fE & ~fP
xld ld lbd VR VNW VSS csw_inv
xpd pd pbd VR VNW VSS csw_inv
xss sel ld pd VR VNW VSS csw_nor2
xsb nsel sel VR VNW VSS csw_inv
xae aE lbd fS fP VR VNW VSS csw_nor3
xap aP pbd fS fE VR VNW VSS csw_nor3
xas aS nsel fE fP VR VNW VSS csw_nor3
* path E_L
xgpe gEp aE VR VNW VSS csw_inv
xgne gEn gEp VR VNW VSS csw_inv
xf1e fE1 gEn VR VNW VSS csw_inv
xf2e fE2 fE1 VR VNW VSS csw_inv
xf3e fE3 fE2 VR VNW VSS csw_inv
xf4e fE fE3 VR VNW VSS csw_inv
* path VPROC
xgpp gPp aP VR VNW VSS csw_inv
xgnp gPn gPp VR VNW VSS csw_inv
xf1p fP1 gPn VR VNW VSS csw_inv
xf2p fP2 fP1 VR VNW VSS csw_inv
xf3p fP3 fP2 VR VNW VSS csw_inv
xf4p fP fP3 VR VNW VSS csw_inv
* path VSS
xgbs gSb aS VR VNW VSS csw_inv
xgns gSn gSb VR VNW VSS csw_inv
xf1s fS1 gSn VR VNW VSS csw_inv
xf2s fS2 fS1 VR VNW VSS csw_inv
xf3s fS3 fS2 VR VNW VSS csw_inv
xf4s fS fS3 VR VNW VSS csw_inv
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnp VPROC gPn BV VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpp VPROC gPp BV VNW sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* VSS path: nfet 0.42/0.15, ~2.1 kOhm at 0 V (Ron 900 Ohm um), 32 units -> 1 ns
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv3

*-------------------------------------------------------------------------------
* csw_bv2: one VBE-bank bit 0..3 (8..1 units on S): E_L or VSS, as csw_bv3
* without the VPROC path. Minimum switches (8 units = 0.13 pF).
*-------------------------------------------------------------------------------
.subckt csw_bv2 VR VNW VSS PDI E_L VL BV
xil lb VL VR VNW VSS csw_inv
xdl1 lb1 lb VR VNW VSS csw_dly
xdl2 lb2 lb1 VR VNW VSS csw_dly
xdl3 lbd lb2 VR VNW VSS csw_dly
xld ld lbd VR VNW VSS csw_inv
xae aE lbd fS VR VNW VSS csw_nor2
xas aS ld fE VR VNW VSS csw_nor2
xgpe gEp aE VR VNW VSS csw_inv
xgne gEn gEp VR VNW VSS csw_inv
xf1e fE1 gEn VR VNW VSS csw_inv
xf2e fE2 fE1 VR VNW VSS csw_inv
xf3e fE3 fE2 VR VNW VSS csw_inv
xf4e fE fE3 VR VNW VSS csw_inv
xgbs gSb aS VR VNW VSS csw_inv
xgns gSn gSb VR VNW VSS csw_inv
xf1s fS1 gSn VR VNW VSS csw_inv
xf2s fS2 fS1 VR VNW VSS csw_inv
xf3s fS3 fS2 VR VNW VSS csw_inv
xf4s fS fS3 VR VNW VSS csw_inv
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv2

*-------------------------------------------------------------------------------
* The block.
*-------------------------------------------------------------------------------
.subckt cdac_switches VDDA VSS PD E_L E_H VPROC SAMP H0 H1 H2 H3 H4 H5 H6 H7 H8 H9
+ VL0 VL1 VL2 VL3 VL4 VL5 VL6 VL7 VL8 VL9 VP4 VP5 VP6 VP7 VP8 VP9 AZ
+ BH0 BH1 BH2 BH3 BH4 BH5 BH6 BH7 BH8 BH9 BV0 BV1 BV2 BV3 BV4 BV5 BV6 BV7 BV8 BV9 TP TN S

* --- always-on gates on VDDA (hvt pfet: 0.38 nA/um off at ff 110 C, 1.98 V,
* against 129 nA/um for std-Vt L = 0.15; DC, single device) ---
* PD buffer: pdb = ~PD (minimum input), PDI = PD (header gate ~0.2 pF + 20 clamps)
xpd1n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1p pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2n PDI pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2p PDI pdb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sgb = ~(SAMP | PD): one NOR on SAMP (its only load)
xsgna sgb SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgnb sgb PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgpa sgm SAMP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsgpb sgb PDI sgm VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* RST = SAMP | PD: gates of the three resets (~40 fF); nfet 1 um pulls it down in ~0.1 ns
xrsn RST sgb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp RST sgb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AZ = ~(sgb & sgbd): rises with SAMP (or PD), falls one delay pair after RST.
* Drives 100-200 fF of preamp switch gates: series nfet 2 um (~0.9 kOhm) ->
* ~0.2 ns fall; hvt pfet 2 um each.
xazna AZ sgb azm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaznb azm sgbd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazpa AZ sgb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazpb AZ sgbd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the AZ delay: one pair on the driver rail (in PD sgbd sits low: AZ stays 1)
xdaz sgbd sgb VR VDDA VSS csw_dly

* --- header and driver rail ---
* hvt pfet, L = 0.5: off leakage ~5 pA/um at ff 110 C, 1.98 V (0.2 nA for
* 40 um); on, it refills the rail in a few ns.
xhdr VR PDI VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* rail decoupling: MIM 30 x 30 um, ~1.9 pF, holds the rail while many lines switch at once
xcr VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* --- TP / TN / S resets to VSS (identical TP and TN: common-mode injection
* and leakage). nfet L = 0.5; W = 2 -> ~1.6 kOhm at ss_cold, tau 24 ns on 15 pF ---
xrtp TP RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtn TN RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs S RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- delta-VBE bank: TG width scaled with the bit's units down to a minimum
* cell. MSB (512 u, up to 8.6 pF): pfet_lvt 16/0.35 ~1.5 kOhm at 0.9 V, ss_cold
* (Ron 23.7 kOhm um), nfet_lvt 4/0.15 for the lower nodes; tau with the
* 2.6 kOhm of E_L ~35 ns, 7.6 tau (35 mV -> 17 uV) ~270 ns < 400 ns. ---
xbh9 VR VDDA VSS PDI E_L E_H H9 BH9 csw_bh wp=16 wn=4 wdn=1 wdp=2
xbh8 VR VDDA VSS PDI E_L E_H H8 BH8 csw_bh wp=8 wn=2 wdn=0.5 wdp=1
xbh7 VR VDDA VSS PDI E_L E_H H7 BH7 csw_bh wp=4 wn=1
xbh6 VR VDDA VSS PDI E_L E_H H6 BH6 csw_bh wp=2 wn=0.5
xbh5 VR VDDA VSS PDI E_L E_H H5 BH5 csw_bh wp=1 wn=0.42
xbh4 VR VDDA VSS PDI E_L E_H H4 BH4 csw_bh
xbh3 VR VDDA VSS PDI E_L E_H H3 BH3 csw_bh
xbh2 VR VDDA VSS PDI E_L E_H H2 BH2 csw_bh
xbh1 VR VDDA VSS PDI E_L E_H H1 BH1 csw_bh
xbh0 VR VDDA VSS PDI E_L E_H H0 BH0 csw_bh

* --- VBE bank. Bit 9 (32 u, <= 0.54 pF): pfet_lvt 2/0.35 ~23 kOhm at 0.82 V,
* ss_cold (Ron 46 kOhm um at 0.8 V) -> tau ~12 ns; halved per bit to the
* minimum 0.42 um. ---
xbv9 VR VDDA VSS PDI E_L VPROC VL9 VP9 BV9 csw_bv3 wp=2 wn=1
xbv8 VR VDDA VSS PDI E_L VPROC VL8 VP8 BV8 csw_bv3 wp=1 wn=0.5
xbv7 VR VDDA VSS PDI E_L VPROC VL7 VP7 BV7 csw_bv3 wp=0.55 wn=0.42
xbv6 VR VDDA VSS PDI E_L VPROC VL6 VP6 BV6 csw_bv3
xbv5 VR VDDA VSS PDI E_L VPROC VL5 VP5 BV5 csw_bv3
xbv4 VR VDDA VSS PDI E_L VPROC VL4 VP4 BV4 csw_bv3
xbv3 VR VDDA VSS PDI E_L VL3 BV3 csw_bv2
xbv2 VR VDDA VSS PDI E_L VL2 BV2 csw_bv2
xbv1 VR VDDA VSS PDI E_L VL1 BV1 csw_bv2
xbv0 VR VDDA VSS PDI E_L VL0 BV0 csw_bv2
.ends cdac_switches
