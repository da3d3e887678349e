* strongarm: StrongARM latch with a NOR SR latch that holds Q through precharge.
*
* INP/INN come from the preamp's storage capacitors at 0.8-1.5 V common mode
* (0.80 V ss_cold, 1.12 V tt, 1.49 V ff_hot; preamp_gain, schematic), which
* sets the NMOS input pair.
* CLKC comes from a drive-1 hd gate: it sees one small inverter (~2 fF); a
* second inverter on VDDA drives the tail and the four precharge devices.
* Every MOS: one finger, ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.

.subckt strongarm VDDA VSS CLKC INP INN Q QB

* clock buffer on VDDA: CK = CLKC, two inverters
XB1n CKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1p CKB CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives ~25 fF (tail gate + 4 precharge gates): 4x the first stage.
* XB2p is off in PD (CLKC low): at L = 0.15 um it leaked 0.34 uA at ff,
* 110 C, 1.98 V (preamp_gain ff_hot); L = 0.3 um with twice the width keeps
* its drive and leaks ~0.1 nA.
XB2n CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2p CK CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6.72 l=0.3 ad=1.949 as=1.949 pd=14.02 ps=14.02

* tail
* A switch: its W sets the evaluation current (~0.1-0.3 mA for a few ns).
XMT TL CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The latch's offset is divided by both preamp stages (~330 V/V at tt; the
* storage cancels the stages' own): sigma <= ~4.5 mV keeps it <= 15 uV.
* Standard Vt (the kit's low-Vt NMOS matches ~3x worse at the same area; see
* the note on the low-Vt latch). 4/1 um a side (4 um^2): sigma 3.9 mV (latch
* alone, 20 seeds, tt; worse than the ~2.5 mV scaled from 10/2.5 um, see the
* note on the small pair), ~12 uV behind the preamp. 12x less gate area than
* the one-stage cut (2 x 10/2.5 um a side): 12x less kick into C2. The inputs
* sit at VR, 0.80 V at ss, -20 C: enough for a standard-Vt pair there
* (preamp_gain ss_cold decides in ~3.4 ns).
XMI1 P INP TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 N INN TL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pairs
* L = 0.5 um for matching (their mismatch enters while the input still
* integrates); W = 2 um gives a regeneration time constant of ~0.1-0.2 ns.
* Larger cross pairs did not lower the offset (NMOS 4/2 um: 4.2 mV against
* 2.6 mV with the low-Vt pair; PMOS 4/2 um: no change; latch alone, 10 seeds).
XMN1 OA OB P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OB OA N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 OA OB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OB OA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of outputs and of the pair's drains (no memory between strobes)
XR1 OA CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 OB CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 P CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 N CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters: equal loads on OA/OB whatever the SR latch holds
* (an SR gate's input capacitance depends on its state; on OA/OB that would
* be a latch offset that follows the last decision). Threshold skewed low
* (~0.5 V: strong n, weak long p): in the common-mode phase of a slow
* decision both OA and OB sag to ~0.75 V, and a mid-rail threshold set S and
* R together (Q glitched low on a Q = 1 decision; seen at tt).
XSIn S OA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIp S OA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIn R OB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIp R OB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR SR latch: S (OA low, INP > INN) sets Q; both low in precharge: hold
* Q = NOR(R, QB), QB = NOR(S, Q). Each drives one hd flop input (~2 fF) plus
* wire: hd nor2_1-like sizes (series PMOS 2x), but the PMOS at L = 0.3 um:
* one PMOS stack is always off, and at 0.15 um it leaked 0.16 uA at ff,
* 110 C, 1.98 V (preamp_gain ff_hot).
XQp1 QP1 R VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQp2 Q QB QP1 VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQn1 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBp1 BP1 S VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBp2 QB Q BP1 VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XBn1 QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends strongarm
