preamp kick: offset that the drawn preamp's asymmetry leaves at the latch's decision, no mismatch
* The preamp alone (extracted in signoff/preamp.toml), as in a conversion's
* first trial: inputs at 0 V through the reset switch's ~2 kOhm with 15 pF
* each (the DAC's top plates), the front end's 2.5 uA on IBP, one clock of
* auto-zero, then the first strobe half a clock later. Its outputs drive a
* stand-in of the StrongARM's input side in kit devices, the same sizes as
* spice/strongarm.spice (input pair 4/1 um, tail 2/0.15 um, precharge PMOS
* 1/0.15 um on its drains): their gates load OUTP/OUTN as the latch does,
* and at the strobe the tail's turn-on and the drains' fall kick OUTP/OUTN
* together by some 0.1 V. Without mismatch the two sides are equal; what is
* left differential comes from the layout: unequal parasitics of the
* floating top plates (G2P/G2N, OUTP/OUTN) and of the stages' nodes turn the
* auto-zero switches' charge and the latch's common-mode kick into an
* offset. The schematic reads ~0.
*   off_dec_uv   v(OUTP,OUTN) 2 ns into the strobe, referred to the input
*                through the gain: the offset the latch decides on (row)
*   az_res_uv    the same 1 ns before the strobe: what auto-zero left
*   kick_uv      their difference: the kick's share
*   gain_db      from a 100 uV step after the strobe (2 us later)

.param T = 833.333n
.param taz = 3u
.param ts = {taz + T/2}

VDDA vdda 0 {vdd}
VSS vss 0 0
VPD pd 0 0
* the front end's 2.5 uA sink on IBP
IBP ibp 0 2.5u

* inputs: 0 V through 2 kOhm, 15 pF of top plate each; a +100 uV differential
* step 1.5 us after the strobe, for the gain
VIP vip 0 PWL(0 0 {ts+1.5u} 0 {ts+1.5u+1n} 50u)
VIN vin 0 PWL(0 0 {ts+1.5u} 0 {ts+1.5u+1n} -50u)
RIP vip inp 2k
RIN vin inn 2k
CIP inp 0 15p
CIN inn 0 15p

* AZ from a flop: high for the first 3 us, 0.2 ns edge
VAZ az 0 PWL(0 {vdd} {taz} {vdd} {taz+0.2n} 0)

XPRE vdda vss pd ibp inp inn az outp outn preamp

* the latch's input side (StrongARM: XMI1/2, XMT, XR3/XR4), clock buffered
* from VDDA with 0.2 ns edges, high for half a clock from ts
VCK ck 0 PWL(0 0 {ts} 0 {ts+0.2n} {vdd} {ts+T/2} {vdd} {ts+T/2+0.2n} 0)
XLT tl ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI1 lp outp tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLI2 ln outn tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLR1 lp ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR2 ln ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the cross-coupled NMOS sources on P/N (2/0.5 um each): ~5 fF a side
CLP lp 0 5f
CLN ln 0 5f

.tran 0.05n 6.6u
.save v(outp) v(outn) v(ck)

.control
run
let vd = v(outp)-v(outn)
meas tran vb find vd at=3.4156u
meas tran vk find vd at=3.4187u
meas tran vcmb find v(outp) at=3.4156u
meas tran vcmk find v(outp) at=3.4187u
meas tran g0 find vd at=4.90u
meas tran g1 find vd at=6.55u
let gain = (g1-g0)/100u
let gain_db = 20*log10(abs(gain))
let off_dec_uv = 1e6*vk/gain
let az_res_uv = 1e6*vb/gain
let kick_uv = off_dec_uv - az_res_uv
let kick_cm_mv = 1e3*(vcmk-vcmb)
echo "off_dec_uv = $&off_dec_uv"
echo "az_res_uv = $&az_res_uv"
echo "kick_uv = $&kick_uv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "gain_db = $&gain_db"
.endc

.end
