strongarm offset: trip point of the latch alone on a slow differential ramp, no mismatch
* The StrongARM latch with its SR latch, as the preamp drives it: each input
* on 75 fF (the storage capacitor C2, 12 x 12 um MIM, in series with CE to
* VSS) fed through 20 kOhm from an ideal source, so that a strobe's kick acts
* on the input as in the comparator and has settled (tau = 1.5 ns) before
* the next strobe. Common mode: the preamp's output at the corner (0.80 V at
* ss_cold, 1.12 V at tt, 1.49 V at ff_hot; preamp_gain on the schematic),
* chosen by the corner's supply.
* CLKC from 1 kOhm with 0.2 ns edges (an hd gate), 40 ns period, high for
* the first half (20 ns: twice the slowest decision at the trip point, at
* ss_cold); Q and QB each drive an inverter (an hd flop input).
* The differential input ramps from -3.5 mV to +3.5 mV over 280 strobes,
* 25 uV a strobe, read at each CLKC rise (1 uV of lag in the 20 kOhm input
* RC). Without mismatch the trip point is the latch's systematic offset: what
* the layout's wiring leaves unequal between the two sides (capacitance on
* OA/OB and P/N, coupling from CK, and the kick it returns to INP/INN). The
* schematic gives 0 within the resolution.
* Prints:
*   offset_mv      input (v(INP) - v(INN) at the sources) halfway between the
*                  last strobe that left Q = 0 and the first that left Q = 1
*                  (Q read 1 ns before CLKC falls; resolution +/-12.5 uV);
*                  -3.5 or +3.5 mV if the trip point is outside the ramp
*   t_dec_trip_ns  at the tripping strobe, CLKC at 50 % to the first of S/R
*                  at 50 %: the slowest decision of the ramp

.param vcm = {vdd < 1.7 ? 0.80 : (vdd < 1.9 ? 1.12 : 1.49)}
.param T = 40n
.param t0 = 100n
.param nstep = 280
.param vstep = 25u
.param vfs = {nstep*vstep/2}

VDDA vdda 0 {vdd}
VSS vss 0 0
VQL vddq 0 {vdd}

* inputs: at strobe k (CLKC at 50 %, t0 + k T + 0.1 ns) v(inp0, inn0) = -3.5 mV + k 25 uV
VIP inp0 0 PWL(0 {vcm-vfs/2} {t0+0.1n} {vcm-vfs/2} {t0+0.1n+nstep*T} {vcm+vfs/2})
VIN inn0 0 PWL(0 {vcm+vfs/2} {t0+0.1n} {vcm+vfs/2} {t0+0.1n+nstep*T} {vcm-vfs/2})
RIP inp0 inp 20k
RIN inn0 inn 20k
CIP inp vss 75f
CIN inn vss 75f

VCK ck0 0 PULSE(0 {vdd} {t0} 0.2n 0.2n {T/2-0.2n} {T})
RCK ck0 clkc 1k

XSA vdda vss clkc inp inn q qb strongarm

XLQn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLQp ql q vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLBn qbl qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBp qbl qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* 0.1 ns steps at most: with 1 ns the trip point of the schematic moved by
* up to 0.5 mV (ss_cold) with the integration's step choice; at 0.1 and
* 0.05 ns it agrees within the resolution
.tran 0.1n {t0+nstep*T+T}
.save v(vdda) v(q) v(clkc) v(xsa.s) v(xsa.r)

.control
run
let half = 0.5*v(vdda)[0]
set hv = "$&half"
* full-resolution S/R for the decision time, then Q on a 0.1 ns grid
let sr = v(xsa.s) + v(xsa.r)
linearize v(q)
let half = $hv
let tper = 40n
let tz = 100n
let nst = 280
let vfull = 3.5m
let vst = 25u
let dt = time[1]-time[0]
let kq = -1
let k = 0
while k < nst
  let is = floor((tz + k*tper + tper/2 - 1n)/dt + 0.5)
  if (kq < 0) & (v(q)[is] > half)
    let kq = k
  end
  let k = k + 1
end
if kq < 0
  let offset_mv = 1e3*vfull
else
  if kq < 1
    let offset_mv = -1e3*vfull
  else
    let offset_mv = 1e3*(-vfull + (kq - 0.5)*vst)
  end
end
echo "offset_mv = $&offset_mv"
* decision time at the tripping strobe (none when it lies outside the ramp)
if kq < 0
  let kq = 0
end
let tk = tz + kq*tper - 1n
set tk = "$&tk"
setplot tran1
meas tran tck when v(clkc)=$hv rise=1 td=$tk
meas tran tsr when sr=$hv rise=1 td=$tk
let t_dec_trip_ns = 1e9*(tsr - tck)
echo "t_dec_trip_ns = $&t_dec_trip_ns"
.endc

.end
