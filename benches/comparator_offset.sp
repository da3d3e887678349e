comparator offset: trip point of preamp + StrongARM after auto-zero, by slow ramps
* The whole comparator as in a conversion. TP and TN (15 pF each, the DAC's
* top plates) are reset to VSS through long-L NMOS switches while AZ = 1;
* the resets open, AZ falls 1.5 ns later, and 5 ns after that the bottom
* plate of TP starts a slow ramp (TN's stays put). CLKC (1.2 MHz, high in the
* second half of each clock) strobes 24 times a ramp, and not while AZ = 1; Q/QB drive an inverter
* each (an hd flop input). The trip point is the input v(inp,inn) halfway
* between the last strobe that read Q = 0 and the first that read Q = 1
* (resolution: +/-5 uV, half a step of 10 uV).
* Two auto-zero phases: ramp up from -120 uV (t = 1 .. 21 us), then a second
* AZ and a ramp down from +120 uV (22.7 .. 42.7 us).
*   offset_up_uv, offset_down_uv   the two trip points
*   offset_uv                      their mean (the comparator's offset)
*   hyst_uv                        up - down (memory between strobes)
* The ramp moves 10 uV a clock: the preamp's lag (~70 ns incl. the input RC)
* costs < 1 uV. Each ramp lasts 20 us, twice a conversion: leakage droop of
* the storage is counted double here.
* Decisions near the trip point (the logic reads Q at the next CLK rise, when
* CLKC falls, T/2 = 417 ns after CLKC rose):
*   dec35_ok      1 if Q and QB read right and opposite, 2 ns before CLKC
*                 falls, at the four strobes 3 and 4 steps away from each trip
*                 point (input 35 uV beyond it, below the half LSB of ~40 uV)
*   od35_uv       the smallest |input - trip point| of those four strobes
*   t_dec35_ns    the slowest of them: CLKC at 50 % to the first of the
*                 StrongARM's S/R at 50 % (the SR latch follows in < 0.3 ns)
*   t_dec_trip_ns the same at the two strobes that tripped (input within
*                 5 uV of the trip point): the slowest decisions of the run

.param T = 833.333n
.param tr1 = 1u
.param tr2 = {tr1+26*T}

VDDA vdda 0 {vdd}
VSS vss 0 0
VPD pd 0 0
* the front end's 2.5 uA sink on IBP
IBP ibp 0 2.5u

* resets (1 = on) and AZ, from 1 kOhm with 0.2 ns edges (flop-driven)
VRST rst0 0 PWL(0 {vdd} {tr1} {vdd} {tr1+0.2n} 0 {tr2-1u} 0 {tr2-1u+0.2n} {vdd} {tr2} {vdd} {tr2+0.2n} 0)
RRST rst0 rst 1k
VAZ az0 0 PWL(0 {vdd} {tr1+1.5n} {vdd} {tr1+1.7n} 0 {tr2-1u} 0 {tr2-1u+0.2n} {vdd} {tr2+1.5n} {vdd} {tr2+1.7n} 0)
RAZ az0 az 1k

* TP/TN: 15 pF top plates; reset switches of the DAC's kind (long L, low leakage)
XRSP inp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN inn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CTP inp bp 15p
CTN inn bn 15p
* bottom plates through 2.5 kOhm (pnp emitter + switch); TP's ramps
VBP bp0 0 PWL(0 0 {tr1+7n} 0 {tr1+8n} -120u {tr1+20u} 120u {tr2+7n} 120u {tr2+8n} 240u {tr2+20u} 0)
RBP bp0 bp 2.5k
RBN bn 0 2.5k

XPRE vdda vss pd ibp inp inn az outp outn preamp

* CLKC: 1.2 MHz, high in the second half of each clock from each release
* (strobes only during the ramps, as CLKC is low in clocks 11 and 0: the
* bench gates a pulse train with a window; the gate is the bench's, not the IP's)
VCKR ckr 0 PULSE(0 1 {tr1+T/2} 0.2n 0.2n {T/2-0.2n} {T})
VEN en 0 PWL(0 0 {tr1} 0 {tr1+1n} 1 {tr1+24*T} 1 {tr1+24*T+1n} 0 {tr2} 0 {tr2+1n} 1 {tr2+24*T} 1 {tr2+24*T+1n} 0)
BCK ck0 0 V = {vdd}*v(ckr)*v(en)
RCK ck0 clkc 1k
XSA vdda vss clkc outp outn q qb strongarm
* Q/QB each drive an inverter (an hd flop input), on their own supply (VDDD's)
VQL vddq 0 {vdd}
XLQn ql q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLQp ql q vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLBn qbl qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBp qbl qb vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

.tran 1n 43u
.save v(inp) v(inn) v(q) v(qb) v(clkc) v(vdda) v(xsa.s) v(xsa.r)

.control
run
* Q as the logic reads it: just before CLKC falls (the next rising CLK edge)
linearize v(q) v(qb) v(inp) v(inn) v(vdda)
let half = 0.5*v(vdda)[0]
let tper = 833.333n
let tr2 = 1u + 26*tper
let vin = v(inp)-v(inn)
let dt = time[1]-time[0]
* up: first strobe read as Q = 1; down: first strobe read as Q = 0
let k_up = -1
let k_dn = -1
let k = 1
while k < 24
  let is = floor((1u + tper/2 + k*tper + tper/2 - 2n)/dt)
  if (k_up < 0) & (v(q)[is] > half)
    let k_up = k
  end
  let is = floor((tr2 + tper/2 + k*tper + tper/2 - 2n)/dt)
  if (k_dn < 0) & (v(q)[is] < half)
    let k_dn = k
  end
  let k = k + 1
end
* the input at those strobes and at the strobes before them
let i1 = floor((1u + tper/2 + k_up*tper)/dt)
let i0 = floor((1u + tper/2 + (k_up-1)*tper)/dt)
let offset_up_uv = 1e6*(vin[i1]+vin[i0])/2
let i1 = floor((tr2 + tper/2 + k_dn*tper)/dt)
let i0 = floor((tr2 + tper/2 + (k_dn-1)*tper)/dt)
let offset_down_uv = 1e6*(vin[i1]+vin[i0])/2
let offset_uv = (offset_up_uv+offset_down_uv)/2
let hyst_uv = offset_up_uv-offset_down_uv
if (k_up < 0) | (k_dn < 0)
  echo "Error: no trip point inside the +/-120 uV ramps"
end
* decisions near the trip points (strobes clamped to the ramp's 0..23)
let kk = k_up+3
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = 1u + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_a = (v(q)[is] gt half) & (v(qb)[is] lt half)
let od_a = abs(1e6*vin[floor(tk/dt)] - offset_up_uv)
let tw = tk - 5n
set tw_a = "$&tw"
let kk = k_up-4
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = 1u + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_b = (v(q)[is] lt half) & (v(qb)[is] gt half)
let od_b = abs(1e6*vin[floor(tk/dt)] - offset_up_uv)
let tw = tk - 5n
set tw_b = "$&tw"
let kk = k_dn+3
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = tr2 + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_c = (v(q)[is] lt half) & (v(qb)[is] gt half)
let od_c = abs(1e6*vin[floor(tk/dt)] - offset_down_uv)
let tw = tk - 5n
set tw_c = "$&tw"
let kk = k_dn-4
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = tr2 + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_d = (v(q)[is] gt half) & (v(qb)[is] lt half)
let od_d = abs(1e6*vin[floor(tk/dt)] - offset_down_uv)
let tw = tk - 5n
set tw_d = "$&tw"
let kk = k_up
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = 1u + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_e = (v(q)[is] gt half) & (v(qb)[is] lt half)
let tw = tk - 5n
set tw_e = "$&tw"
let kk = k_dn
if kk > 23
  let kk = 23
end
if kk < 0
  let kk = 0
end
let tk = tr2 + tper/2 + kk*tper
let is = floor((tk + tper/2 - 2n)/dt)
let ok_f = (v(q)[is] lt half) & (v(qb)[is] gt half)
let tw = tk - 5n
set tw_f = "$&tw"
let dec35_ok = ok_a & ok_b & ok_c & ok_d & ok_e & ok_f
let od35_uv = od_a
if od_b < od35_uv
  let od35_uv = od_b
end
if od_c < od35_uv
  let od35_uv = od_c
end
if od_d < od35_uv
  let od35_uv = od_d
end
set hv = "$&half"
set dec35_ok = "$&dec35_ok"
set od35_uv = "$&od35_uv"
echo "offset_up_uv = $&offset_up_uv"
echo "offset_down_uv = $&offset_down_uv"
echo "offset_uv = $&offset_uv"
echo "hyst_uv = $&hyst_uv"
* decision times on the full-resolution waveform
setplot tran1
let sr = v(xsa.s) + v(xsa.r)
meas tran tck_a when v(clkc)=$hv rise=1 td=$tw_a
meas tran tsr_a when sr=$hv rise=1 td=$tw_a
let td_a = 1e9*(tsr_a-tck_a)
meas tran tck_b when v(clkc)=$hv rise=1 td=$tw_b
meas tran tsr_b when sr=$hv rise=1 td=$tw_b
let td_b = 1e9*(tsr_b-tck_b)
meas tran tck_c when v(clkc)=$hv rise=1 td=$tw_c
meas tran tsr_c when sr=$hv rise=1 td=$tw_c
let td_c = 1e9*(tsr_c-tck_c)
meas tran tck_d when v(clkc)=$hv rise=1 td=$tw_d
meas tran tsr_d when sr=$hv rise=1 td=$tw_d
let td_d = 1e9*(tsr_d-tck_d)
meas tran tck_e when v(clkc)=$hv rise=1 td=$tw_e
meas tran tsr_e when sr=$hv rise=1 td=$tw_e
let td_e = 1e9*(tsr_e-tck_e)
meas tran tck_f when v(clkc)=$hv rise=1 td=$tw_f
meas tran tsr_f when sr=$hv rise=1 td=$tw_f
let td_f = 1e9*(tsr_f-tck_f)
let t_dec35_ns = td_a
if td_b > t_dec35_ns
  let t_dec35_ns = td_b
end
if td_c > t_dec35_ns
  let t_dec35_ns = td_c
end
if td_d > t_dec35_ns
  let t_dec35_ns = td_d
end
let t_dec_trip_ns = td_e
if td_f > t_dec_trip_ns
  let t_dec_trip_ns = td_f
end
echo "dec35_ok = $dec35_ok"
echo "od35_uv = $od35_uv"
echo "t_dec35_ns = $&t_dec35_ns"
echo "t_dec_trip_ns = $&t_dec_trip_ns"
.endc

.end
