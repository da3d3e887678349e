* cdac_switches: bottom-plate switches of the melsense charge-redistribution DAC,
* one break-before-make generator a bit, ordered release of the sample phase,
* TP/TN/S resets to VSS and the power-down header of the driver rail.
* Hand-written with literal sizes: no parameters, no expressions, one
* subcircuit per size class.
*
* Rails. VDDA: the few gates that must hold in power-down (PD buffer, reset and
* AZ drivers), with hvt PMOS against leakage. VR: the driver rail, behind one
* hvt long-L PMOS header switched by PD (design review R5). All n-wells are on
* VDDA, so no well follows the gated rail down.
* VD: the plate-control delay pairs' (csw_dlp) own rail, behind a second hvt
* header switched by PD. Their long-L input gates, switched by the logic at
* every clock edge, dumped ~0.1 pC into VR (63 mV dip at tt) when they ran on
* it, and VR is the gate level of every conducting switch, so E_L, E_H and
* VPROC were kicked by mV while the TP reset was opening. On VDDA instead, their
* inputs, driven from VDDD, left the low-Vt PMOS conducting in power-down when
* VDDD sits below VDDA (1.37 uA at ff, 110 C, 1.98 / 1.62 V). Failure notes
* on the release kick and on the split-supply leak.
*
* Off-state leakage by device class, single kit devices at ff, 110 C (scratch
* DC run, schematic), per um of width; it sets which class goes where:
*   nfet_01v8 L 0.15, Vgs 0, 0.59 V across: 35 pA (VBE-bank and VPROC switches)
*   nfet_01v8_lvt L 0.15, same bias: 207 pA (only in the delta-VBE bank, where
*     an off switch has <= 60 mV across and its gate 0.6 V below both ends)
*   pfet_01v8_lvt L 0.35, gate on the rail: 2 pA, into the node (well junction)
*   pfet_01v8_hvt L 0.15 / L 0.5, 1.98 V across: 490 / 6.6 pA (VDDA gates,
*     header); pfet_01v8 L 0.15: 137 nA (only on VR, behind the header)

* Leaf gates (std-Vt, L = 0.15 unless said). VNW = n-well. Inner nodes never
* reuse a port's letters (SPICE names are case-blind).
.subckt csw_inv Y A VDD VNW VSS
* minimum inverter, Wp = 2 Wn for near-equal edges
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends csw_inv

.subckt csw_ifb Y A VDD VNW VSS
* feedback inverter of the break-before-make: NMOS 0.42/0.15 against a PMOS
* 0.42/1 about 15x weaker, so Y starts to rise only once A is below ~0.5 V
* and rises slowly (the make waits); Y falls fast (never on a critical edge)
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_ifb

.subckt csw_nand2 Y A B VDD VNW VSS
* PMOS-gate driver of a small TG: series NMOS 0.84 (pull-down equal to the
* minimum inverter's), PMOS 0.84 each
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa Y A VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends csw_nand2

.subckt csw_nand3 Y A B C VDD VNW VSS
* three series NMOS 1.26 (pull-down equal to the minimum inverter's)
xna Y A m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb m1 B m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc m2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa Y A VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc Y C VDD VNW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends csw_nand3

.subckt csw_nor2 Y A B VDD VNW VSS
* minimum NOR: two series PMOS 1.26 (3 x Wn, stack of two)
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid A VDD VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb Y B mid VNW sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends csw_nor2

* Delay pairs: two directly cascaded low-Vt long-L inverters, non-inverting.
* The first drives the second's gate (~90 fF at L 5), which sets most of the
* delay; the second's slow output is restored by the gates it feeds. Either
* input edge passes one NMOS-limited and one PMOS-limited stage; Wp = 3 Wn
* evens the two edges. Gate capacitance only: a MIM load follows its own
* corner and widened the spread (failure note on the first cut's delay cell).
* Pair delay, input 50 % to a restoring inverter's 50 % (tools/delay_table.py
* --table pair, schematic; rising / falling input edge, ns):
*   L 5:    tt 8.12 / 9.41, ss_cold 9.10 / 11.09, ff_hot 8.41 / 8.95
*   L 2.5:  tt 2.62 / 3.07, ss_cold 2.98 / 3.67, ff_hot 2.60 / 2.81
* The plate-control pair (L 5) follows the AZ pair (L 2.5) on the same edge, so
* the plates move after AZ has fallen (design review R6); both track over corners.
.subckt csw_dlp Y A VDD VNW VSS
* plate-control delay, L 5 (input load on the flop ~70 fF: W L Cox, hand estimate)
xan mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap mid A VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.26 l=5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbn Y mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp Y mid VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.26 l=5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends csw_dlp

.subckt csw_dla Y A VDD VNW VSS
* auto-zero delay, L 2.5: the same pair, shorter
xan mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap mid A VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbn Y mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp Y mid VDD VNW sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends csw_dla

* csw_bh_*: one delta-VBE-bank bit. H = 1 puts BH on E_H, else on E_L.
* H -> csw_dlp -> hd; hdb = ~hd. gHp = NAND(hd, okH), gHn = ~gHp,
* gLp = NAND(hdb, okL), gLn = ~gLp, okH = ~gLn, okL = ~gHn (csw_ifb).
* TGs: low-Vt NMOS and PMOS (design review R1; pfet_01v8_lvt L = 0.35 is the
* kit's minimum). An off TG here sits between E_L and E_H (<= 60 mV), so the
* low-Vt NMOS leaks little; in power-down every node is at VSS.
* TG widths by the bit's units (MSB 512 u, up to 8.6 pF at cap high): PMOS
* 16 / 8 / 4 / 2 / 1 / 0.55 um for bits 9 / 8 / 7 / 6 / 5 / 4..0, NMOS a
* quarter (>= 0.42). MSB: pfet_lvt 16/0.35 ~1.5 kOhm at 0.9 V, ss_cold (Ron
* 23.7 kOhm um); tau with the 2.6 kOhm of E_L ~35 ns.
* PD clamp: nfet 0.42/0.5 from BH to VSS, gate PDI.
.subckt csw_bh_9 VR VD VNW VSS PDI E_L E_H H BH
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
* PMOS-gate drivers: NAND with series NMOS 2 um, PMOS 2 um, for ~55 fF of gate
xhna gHp hd hm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnb hm okH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpa gHp hd VR VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpb gHp okH VR VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlna gLp hdb lm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnb lm okL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpa gLp hdb VR VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb gLp okL VR VNW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS-gate drivers: nfet 0.84 for a fast fall (the break the other path waits on)
xhin gHn gHp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhip gHn gHp VR VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlin gLn gLp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlip gLn gLp VR VNW sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_9

.subckt csw_bh_8 VR VD VNW VSS PDI E_L E_H H BH
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
* PMOS-gate drivers: series NMOS 1 um, PMOS 1 um, for ~28 fF
xhna gHp hd hm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnb hm okH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpa gHp hd VR VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpb gHp okH VR VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna gLp hdb lm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb lm okL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa gLp hdb VR VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb gLp okL VR VNW sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi gHn gHp VR VNW VSS csw_inv
xli gLn gLp VR VNW VSS csw_inv
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_8

.subckt csw_bh_7 VR VD VNW VSS PDI E_L E_H H BH
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
xhg gHp hd okH VR VNW VSS csw_nand2
xlg gLp hdb okL VR VNW VSS csw_nand2
xhi gHn gHp VR VNW VSS csw_inv
xli gLn gLp VR VNW VSS csw_inv
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_7

.subckt csw_bh_6 VR VD VNW VSS PDI E_L E_H H BH
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
xhg gHp hd okH VR VNW VSS csw_nand2
xlg gLp hdb okL VR VNW VSS csw_nand2
xhi gHn gHp VR VNW VSS csw_inv
xli gLn gLp VR VNW VSS csw_inv
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_6

.subckt csw_bh_5 VR VD VNW VSS PDI E_L E_H H BH
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
xhg gHp hd okH VR VNW VSS csw_nand2
xlg gLp hdb okL VR VNW VSS csw_nand2
xhi gHn gHp VR VNW VSS csw_inv
xli gLn gLp VR VNW VSS csw_inv
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_5

.subckt csw_bh_min VR VD VNW VSS PDI E_L E_H H BH
* bits 4..0 (16..1 units)
xd hd H VD VNW VSS csw_dlp
xi hdb hd VR VNW VSS csw_inv
xhg gHp hd okH VR VNW VSS csw_nand2
xlg gLp hdb okL VR VNW VSS csw_nand2
xhi gHn gHp VR VNW VSS csw_inv
xli gLn gLp VR VNW VSS csw_inv
xfh okL gHn VR VNW VSS csw_ifb
xfl okH gLn VR VNW VSS csw_ifb
xnh E_H gHn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph E_H gHp BH VNW sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xnl E_L gLn BH VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl E_L gLp BH VNW sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xcl BH PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bh_min

* csw_bv3_*: one VBE-bank bit 4..9 (32..1 units, directly on TP). VL = 1: BV on
* E_L; VP = 1: on VPROC; both 0: on VSS (VL, VP one-hot from the logic).
* VL -> csw_dlp -> ld, VP -> csw_dlp -> vpd, sel = NOR(ld, vpd).
* gEp = NAND(ld, nS, nP), gPp = NAND(vpd, nS, nE), gSb = NAND(sel, nE, nP);
* gXn = ~gXp; nX = ~gXn (csw_ifb): each path makes only when both others'
* NMOS gates are low.
* E_L and VPROC paths: pfet_01v8_lvt (does the work at ss_cold, E_L 0.82 V)
* with a std nfet (works at low nodes, and sits off across E_L or VPROC while
* the plate is on VSS: std-Vt, 35 pA/um at ff 110 C); VSS path: one std nfet.
* TG widths: PMOS 2 / 1 / 0.55 / 0.42 um for bits 9 / 8 / 7 / 6..4, NMOS 1 /
* 0.5 / 0.42 / 0.42. Bit 9 (32 u, <= 0.54 pF): pfet_lvt 2/0.35 ~23 kOhm at
* 0.82 V, ss_cold (Ron 46 kOhm um at 0.8 V) -> tau ~14 ns with r_e.
* VSS path: nfet 0.42/0.15, ~2.1 kOhm at 0 V, 32 units -> ~1 ns.
.subckt csw_bv3_9 VR VD VNW VSS PDI E_L VPROC VL VP BV
xdl ld VL VD VNW VSS csw_dlp
xdp vpd VP VD VNW VSS csw_dlp
xsl sel ld vpd VR VNW VSS csw_nor2
xge gEp ld nS nP VR VNW VSS csw_nand3
xgp gPp vpd nS nE VR VNW VSS csw_nand3
xgs gSb sel nE nP VR VNW VSS csw_nand3
xie gEn gEp VR VNW VSS csw_inv
xip gPn gPp VR VNW VSS csw_inv
xis gSn gSb VR VNW VSS csw_inv
xfe nE gEn VR VNW VSS csw_ifb
xfp nP gPn VR VNW VSS csw_ifb
xfs nS gSn VR VNW VSS csw_ifb
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp VPROC gPn BV VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp VPROC gPp BV VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv3_9

.subckt csw_bv3_8 VR VD VNW VSS PDI E_L VPROC VL VP BV
xdl ld VL VD VNW VSS csw_dlp
xdp vpd VP VD VNW VSS csw_dlp
xsl sel ld vpd VR VNW VSS csw_nor2
xge gEp ld nS nP VR VNW VSS csw_nand3
xgp gPp vpd nS nE VR VNW VSS csw_nand3
xgs gSb sel nE nP VR VNW VSS csw_nand3
xie gEn gEp VR VNW VSS csw_inv
xip gPn gPp VR VNW VSS csw_inv
xis gSn gSb VR VNW VSS csw_inv
xfe nE gEn VR VNW VSS csw_ifb
xfp nP gPn VR VNW VSS csw_ifb
xfs nS gSn VR VNW VSS csw_ifb
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp VPROC gPn BV VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp VPROC gPp BV VNW sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv3_8

.subckt csw_bv3_7 VR VD VNW VSS PDI E_L VPROC VL VP BV
xdl ld VL VD VNW VSS csw_dlp
xdp vpd VP VD VNW VSS csw_dlp
xsl sel ld vpd VR VNW VSS csw_nor2
xge gEp ld nS nP VR VNW VSS csw_nand3
xgp gPp vpd nS nE VR VNW VSS csw_nand3
xgs gSb sel nE nP VR VNW VSS csw_nand3
xie gEn gEp VR VNW VSS csw_inv
xip gPn gPp VR VNW VSS csw_inv
xis gSn gSb VR VNW VSS csw_inv
xfe nE gEn VR VNW VSS csw_ifb
xfp nP gPn VR VNW VSS csw_ifb
xfs nS gSn VR VNW VSS csw_ifb
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xnp VPROC gPn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp VPROC gPp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv3_7

.subckt csw_bv3_min VR VD VNW VSS PDI E_L VPROC VL VP BV
* bits 6..4 (8..2 units)
xdl ld VL VD VNW VSS csw_dlp
xdp vpd VP VD VNW VSS csw_dlp
xsl sel ld vpd VR VNW VSS csw_nor2
xge gEp ld nS nP VR VNW VSS csw_nand3
xgp gPp vpd nS nE VR VNW VSS csw_nand3
xgs gSb sel nE nP VR VNW VSS csw_nand3
xie gEn gEp VR VNW VSS csw_inv
xip gPn gPp VR VNW VSS csw_inv
xis gSn gSb VR VNW VSS csw_inv
xfe nE gEn VR VNW VSS csw_ifb
xfp nP gPn VR VNW VSS csw_ifb
xfs nS gSn VR VNW VSS csw_ifb
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp VPROC gPn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp VPROC gPp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv3_min

* csw_bv2: one VBE-bank bit 0..3 (8..1 units on S): E_L or VSS, as csw_bv3
* without the VPROC path. Minimum switches (8 units = 0.13 pF).
* VL -> csw_dlp -> ld; ldb = ~ld; gEp = NAND(ld, nS), gSb = NAND(ldb, nE).
.subckt csw_bv2 VR VD VNW VSS PDI E_L VL BV
xdl ld VL VD VNW VSS csw_dlp
xil ldb ld VR VNW VSS csw_inv
xge gEp ld nS VR VNW VSS csw_nand2
xgs gSb ldb nE VR VNW VSS csw_nand2
xie gEn gEp VR VNW VSS csw_inv
xis gSn gSb VR VNW VSS csw_inv
xfe nE gEn VR VNW VSS csw_ifb
xfs nS gSn VR VNW VSS csw_ifb
xne E_L gEn BV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe E_L gEp BV VNW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns BV gSn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl BV PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csw_bv2

* The block.
.subckt cdac_switches VDDA VSS PD E_L E_H VPROC SAMP H0 H1 H2 H3 H4 H5 H6 H7 H8 H9
+ VL0 VL1 VL2 VL3 VL4 VL5 VL6 VL7 VL8 VL9 VP4 VP5 VP6 VP7 VP8 VP9 AZ
+ BH0 BH1 BH2 BH3 BH4 BH5 BH6 BH7 BH8 BH9 BV0 BV1 BV2 BV3 BV4 BV5 BV6 BV7 BV8 BV9 TP TN S

* Always-on gates on VDDA (hvt PMOS: 0.49 nA/um off at ff 110 C, 1.98 V,
* against 137 nA/um for std-Vt L = 0.15; scratch DC run, single device).
* PD buffer: pdb = ~PD (minimum input), PDI = PD (header gate ~0.15 pF + 20 clamps)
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
* AZ = ~(sgb & sgbd): rises with SAMP (or PD), falls one short delay pair
* after RST. Drives 100-200 fF of preamp switch gates: series nfet 2 um
* (~0.9 kOhm) -> ~0.2 ns fall; hvt pfet 2 um each.
xazna AZ sgb azm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaznb azm sgbd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazpa AZ sgb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazpb AZ sgbd VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the AZ delay on the driver rail (in PD the rail is down, sgbd low: AZ stays 1)
xdaz sgbd sgb VR VDDA VSS csw_dla

* header and driver rail
* hvt pfet, L = 0.5: off leakage 6.6 pA/um at ff 110 C, 1.98 V (0.27 nA for
* 40 um); on, it refills the rail in a few ns.
xhdr VR PDI VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* rail decoupling: MIM 30 x 30 um, ~1.9 pF, holds the rail while many lines switch at once
xcr VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* delay-pair rail VD: hvt pfet 20/0.5 (0.13 nA off at ff 110 C), on, it refills
* VD within a few ns after PD falls; MIM 20 x 20 um (~0.8 pF) takes the pairs'
* input kick (~0.1 pC) at each clock edge, long before their outputs move.
xhdd VD PDI VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd VD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* TP / TN / S resets to VSS (identical TP and TN: common-mode injection
* and leakage). nfet L = 0.5; W = 2 -> ~1.6 kOhm at ss_cold, tau 24 ns on 15 pF.
xrtp TP RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtn TN RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs S RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delta-VBE bank
xbh9 VR VD VDDA VSS PDI E_L E_H H9 BH9 csw_bh_9
xbh8 VR VD VDDA VSS PDI E_L E_H H8 BH8 csw_bh_8
xbh7 VR VD VDDA VSS PDI E_L E_H H7 BH7 csw_bh_7
xbh6 VR VD VDDA VSS PDI E_L E_H H6 BH6 csw_bh_6
xbh5 VR VD VDDA VSS PDI E_L E_H H5 BH5 csw_bh_5
xbh4 VR VD VDDA VSS PDI E_L E_H H4 BH4 csw_bh_min
xbh3 VR VD VDDA VSS PDI E_L E_H H3 BH3 csw_bh_min
xbh2 VR VD VDDA VSS PDI E_L E_H H2 BH2 csw_bh_min
xbh1 VR VD VDDA VSS PDI E_L E_H H1 BH1 csw_bh_min
xbh0 VR VD VDDA VSS PDI E_L E_H H0 BH0 csw_bh_min

* VBE bank
xbv9 VR VD VDDA VSS PDI E_L VPROC VL9 VP9 BV9 csw_bv3_9
xbv8 VR VD VDDA VSS PDI E_L VPROC VL8 VP8 BV8 csw_bv3_8
xbv7 VR VD VDDA VSS PDI E_L VPROC VL7 VP7 BV7 csw_bv3_7
xbv6 VR VD VDDA VSS PDI E_L VPROC VL6 VP6 BV6 csw_bv3_min
xbv5 VR VD VDDA VSS PDI E_L VPROC VL5 VP5 BV5 csw_bv3_min
xbv4 VR VD VDDA VSS PDI E_L VPROC VL4 VP4 BV4 csw_bv3_min
xbv3 VR VD VDDA VSS PDI E_L VL3 BV3 csw_bv2
xbv2 VR VD VDDA VSS PDI E_L VL2 BV2 csw_bv2
xbv1 VR VD VDDA VSS PDI E_L VL1 BV1 csw_bv2
xbv0 VR VD VDDA VSS PDI E_L VL0 BV0 csw_bv2
.ends cdac_switches
