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

.param T = 833.333n
.param tr1 = 1u
.param tr2 = {tr1+26*T}

VDDA vdda 0 {vdd}
VSS vss 0 0
VPD pd 0 0
IBP ibp 0 10u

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
.save v(inp) v(inn) v(q) v(clkc) v(vdda)

.control
run
* Q as the logic reads it: just before CLKC falls (the next rising CLK edge)
linearize v(q) v(inp) v(inn) v(vdda)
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
echo "offset_up_uv = $&offset_up_uv"
echo "offset_down_uv = $&offset_down_uv"
echo "offset_uv = $&offset_uv"
echo "hyst_uv = $&hyst_uv"
.endc

.end
