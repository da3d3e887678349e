preamp gain: gain, settling, decisions, overload recovery and power-down current of the comparator
* The preamp as in the converter: bias diode on IBP with the front end's 2.5 uA
* sink (none in PD), inputs at 0 V through 2 kOhm (the TP/TN reset switch)
* with 15 pF each (the DAC's top plates); the StrongARM on its outputs, its
* Q/QB each driving an inverter (~ an hd flop input).
* Sequence (T = 833 ns, one clock):
*   0 - 1 us      PD = 1, AZ = 1, CLKC low: i_pd_na, the static current of
*                 preamp + latch from VDDA (transient average 0.5-0.95 us)
*   1 us          PD released, the 2.5 uA sink on; AZ = 1 for one clock only
*                 (the sampling clock): the auto-zero settles from power-down
*   t0 = 1u + T   AZ falls (1.5 ns after t0); az_res_uv = the output left
*                 after auto-zero, referred to the input through the gain
*   trials 0..4   the input moves 7 ns after each trial's start (the plates
*                 move 10-20 ns after the rising CLK edge), CLKC strobes in
*                 the clock's second half (the decision ~410 ns after the
*                 move): +20 uV (t_dec0_ns, Q = 1), -50 mV (Q = 0), +100 uV
*                 (Q = 1 after overload, t_dec2_ns), +50 mV (Q = 1), -100 uV
*                 (Q = 0 after overload, t_dec4_ns); dec_ok = 1 if the four
*                 decisions of trials 1..4 are right; q20 = Q of trial 0 (1
*                 without mismatch; with it, 20 uV is inside the offset's
*                 spread, and trial 0 serves the decision time only). t_dec = CLKC at 50 % to the first of
*                 the latch's S/R at 50 %.
*   kick          kick_cm_mv: the common-mode dip of OUTP/OUTN 0.3 ns into
*                 the trial-0 strobe (before regeneration); kick_atten and
*                 kick_err_uv: v(OUTP,OUTN) then = kick_atten * (its value
*                 before) + kick_err, solved from the strobes of trials 0
*                 and 2 (two signal levels); kick_in_uv = kick_err_uv / gain,
*                 the kick's differential error at the input.
*   overload      ovl2_err_uv, ovl4_err_uv: v(OUTP,OUTN) 0.5 ns before the
*                 strobes of trials 2 and 4 referred to the input through
*                 the gain, less the +100 / -100 uV applied: what the -50 /
*                 +50 mV trial before left (slow recovery, or charge lost
*                 from the storage while a stage clipped). A smaller input
*                 after a full-scale move is decided right while it exceeds
*                 this error.
*   trial 6       CLKC stopped; a 0.2 mV step (+/-0.1 mV): gain_db from the
*                 output change 2 us later; settle_pct, the part of it
*                 reached 410 ns after the step (at the strobe); tau_ns from
*                 the 63 % point (the input RC of 30 ns included).
* Supply current i_vdda_ua: VDDA in AZ (0.2 us before t0), the bias diode's
* 2.5 uA included; i_vdda_cmp_ua: averaged over trials 0..4 (with the strobes).

.param T = 833.333n
.param t0 = {1u+T}

VDDA vdda 0 {vdd}
VSS vss 0 0
VPD pd 0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
* the front end's 2.5 uA sink on IBP, off in PD
IBP ibp 0 PWL(0 0 1u 0 1.0002u 2.5u)

* inputs: 0 V through the reset switch's ~2 kOhm, 15 pF of top plate each;
* half of the differential input on each side
VIP vip 0 PWL(0 0
+ {t0+7n} 0 {t0+8n} 10u
+ {t0+T+7n} 10u {t0+T+8n} -25m
+ {t0+2*T+7n} -25m {t0+2*T+8n} 50u
+ {t0+3*T+7n} 50u {t0+3*T+8n} 25m
+ {t0+4*T+7n} 25m {t0+4*T+8n} -50u
+ {t0+5*T+7n} -50u {t0+5*T+8n} 0
+ {t0+6*T+7n} 0 {t0+6*T+8n} 0.1m)
VIN vin 0 PWL(0 0
+ {t0+7n} 0 {t0+8n} -10u
+ {t0+T+7n} -10u {t0+T+8n} 25m
+ {t0+2*T+7n} 25m {t0+2*T+8n} -50u
+ {t0+3*T+7n} -50u {t0+3*T+8n} -25m
+ {t0+4*T+7n} -25m {t0+4*T+8n} 50u
+ {t0+5*T+7n} 50u {t0+5*T+8n} 0
+ {t0+6*T+7n} 0 {t0+6*T+8n} -0.1m)
RIP vip inp 2k
RIN vin inn 2k
CIP inp 0 15p
CIN inn 0 15p

* AZ from a hd-like driver: 0.2 ns edges
VAZ az 0 PWL(0 {vdd} {t0+1.5n} {vdd} {t0+1.7n} 0)

XPRE vdda vss pd ibp inp inn az outp outn preamp

* CLKC: high in the second half of trials 0..4 (0.2 ns edges)
VCK clkc 0 PWL(0 0
+ {t0+T/2} 0 {t0+T/2+0.2n} {vdd} {t0+T} {vdd} {t0+T+0.2n} 0
+ {t0+1.5*T} 0 {t0+1.5*T+0.2n} {vdd} {t0+2*T} {vdd} {t0+2*T+0.2n} 0
+ {t0+2.5*T} 0 {t0+2.5*T+0.2n} {vdd} {t0+3*T} {vdd} {t0+3*T+0.2n} 0
+ {t0+3.5*T} 0 {t0+3.5*T+0.2n} {vdd} {t0+4*T} {vdd} {t0+4*T+0.2n} 0
+ {t0+4.5*T} 0 {t0+4.5*T+0.2n} {vdd} {t0+5*T} {vdd} {t0+5*T+0.2n} 0)
XSA vdda vss clkc outp outn q qb strongarm
* Q/QB each drive an inverter (an hd flop input, ~2 fF), on their own supply
* (in the macro the flops sit on VDDD): VDDA's current is the comparator's
VQL vddq 0 {vdd}
XLQn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLQp ql q vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLBn qbl qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBp qbl qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.tran 0.1n 10u
.save v(outp) v(outn) v(q) v(clkc) v(xsa.s) v(xsa.r) v(xpre.tail1) v(xpre.tail2) v(xpre.vr)
+ v(xpre.da) v(xpre.db) v(xpre.e2p) v(xpre.e2n) v(ibp) v(vdda) i(VDDA)

.control
run
let t0 = 1u + 833.333n
let tp = 833.333n
let vd = v(outp)-v(outn)
let half = 0.5*v(vdda)[0]
* supply
meas tran ipd avg i(VDDA) from=0.5u to=0.95u
let i_pd_na = -1e9*ipd
meas tran iaz avg i(VDDA) from=1.6u to=1.8u
let i_vdda_ua = -1e6*iaz
meas tran icmp avg i(VDDA) from=1.8334u to=6u
let i_vdda_cmp_ua = -1e6*icmp
* bias points at the end of AZ
meas tran vtail1 find v(xpre.tail1) at=1.8u
meas tran vtail2 find v(xpre.tail2) at=1.8u
meas tran vr find v(xpre.vr) at=1.8u
meas tran vibp find v(ibp) at=1.8u
meas tran vcm1 find v(xpre.da) at=1.8u
meas tran vcm2 find v(xpre.e2p) at=1.8u
* gain from trial 6 (no strobes)
let tg = t0 + 6*tp + 7n
meas tran d0 find vd at=6.835u
meas tran d1 find vd at=7.25u
meas tran d2 find vd at=8.8u
let gain = (d2-d0)/0.2m
let gain_db = 20*log10(abs(gain))
let settle_pct = 100*(d1-d0)/(d2-d0)
let v63 = d0+0.632*(d2-d0)
meas tran t63 when vd=v63 cross=1 td=6.84u
let tau_ns = (t63-6.8412u)*1e9
* what auto-zero left, 3 ns after AZ fell (the input has not moved yet)
meas tran daz find vd at=1.8395u
let az_res_uv = 1e6*daz/gain
* decisions: Q just before CLKC falls
meas tran q0 find v(q) at=2.665u
meas tran q1 find v(q) at=3.498u
meas tran q2 find v(q) at=4.331u
meas tran q3 find v(q) at=5.165u
meas tran q4 find v(q) at=5.998u
let dec_ok = (q1 lt half) & (q2 gt half) & (q3 gt half) & (q4 lt half)
let q20 = q0 gt half
let sr = v(xsa.s)+v(xsa.r)
meas tran tck0 when v(clkc)=half rise=1
meas tran tsr0 when sr=half rise=1 td=2.2u
meas tran tck2 when v(clkc)=half rise=3
meas tran tsr2 when sr=half rise=1 td=3.8u
meas tran tck4 when v(clkc)=half rise=5
meas tran tsr4 when sr=half rise=1 td=5.5u
let t_dec0_ns = 1e9*(tsr0-tck0)
let t_dec2_ns = 1e9*(tsr2-tck2)
let t_dec4_ns = 1e9*(tsr4-tck4)
* kick: v(OUTP,OUTN) 0.5 ns before and 0.3 ns after CLKC crosses 50 %
* (t0 + (k+1/2) T + 0.1 ns), at the strobes of trials 0 and 2. After = a*before
* + e: a is the latch's capacitive attenuation of the signal (its input
* capacitance grows as its tail turns on), e the kick's additive error.
meas tran vp_b find v(outp) at=2.2496u
meas tran vn_b find v(outn) at=2.2496u
meas tran vp_k find v(outp) at=2.2504u
meas tran vn_k find v(outn) at=2.2504u
meas tran vp_b4 find v(outp) at=5.58293u
meas tran vn_b4 find v(outn) at=5.58293u
meas tran vp_b2 find v(outp) at=3.91626u
meas tran vn_b2 find v(outn) at=3.91626u
meas tran vp_k2 find v(outp) at=3.91706u
meas tran vn_k2 find v(outn) at=3.91706u
let db0 = vp_b-vn_b
let dk0 = vp_k-vn_k
let db2 = vp_b2-vn_b2
let dk2 = vp_k2-vn_k2
let kick_cm_mv = 1e3*((vp_k+vn_k)-(vp_b+vn_b))/2
let kick_atten = (dk2-dk0)/(db2-db0)
let kick_err_uv = 1e6*(dk0-kick_atten*db0)
let kick_in_uv = kick_err_uv/gain
let sig_lat_mv = 1e3*db0
let ovl2_err_uv = 1e6*db2/gain - 100
let ovl4_err_uv = 1e6*(vp_b4-vn_b4)/gain + 100
echo "gain_db = $&gain_db"
echo "settle_pct = $&settle_pct"
echo "tau_ns = $&tau_ns"
echo "az_res_uv = $&az_res_uv"
echo "dec_ok = $&dec_ok"
echo "q20 = $&q20"
echo "t_dec0_ns = $&t_dec0_ns"
echo "t_dec2_ns = $&t_dec2_ns"
echo "t_dec4_ns = $&t_dec4_ns"
echo "sig_lat_mv = $&sig_lat_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_atten = $&kick_atten"
echo "kick_err_uv = $&kick_err_uv"
echo "kick_in_uv = $&kick_in_uv"
echo "ovl2_err_uv = $&ovl2_err_uv"
echo "ovl4_err_uv = $&ovl4_err_uv"
echo "i_pd_na = $&i_pd_na"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_vdda_cmp_ua = $&i_vdda_cmp_ua"
echo "vtail1 = $&vtail1"
echo "vtail2 = $&vtail2"
echo "vr = $&vr"
echo "vibp = $&vibp"
echo "vcm1 = $&vcm1"
echo "vcm2 = $&vcm2"
.endc

.end
