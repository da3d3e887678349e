vcp_load: the load on the cascode gate line VCP of the front end, and a DEM swap
* Bench of signoff/frontend.toml: the front end alone, drawn and extracted (or
* its schematic with --schematic). VCP, the gate line of every conducting
* cascode, carries at most about 1 pF (architecture, "Dynamic element matching
* and the fine word"; design review R19): at PD release MN3's 2.5 uA pulls it
* down from VDDA, about 0.4 us of wake-up for each pF, and in a DEM swap two
* cascode gates dump their charge on it. The drawn block adds VCP's wiring
* across the six gate drivers, the cascode row and the bias to its devices.
*
* 1. Operating point in state 0 (SEL = 000001 at VDDD levels through 1 kOhm),
*    IBIAS 10 uA from its own source, E_H, E_L and VPROC loaded as in the
*    converter's sampling state (8.6 pF of DAC on E_H through the MSB switches,
*    about 1 pF on E_L and on VPROC), IBP into a preamp-like PMOS diode.
* 2. VCP held through 1 mOhm at eleven voltages from its operating point up to
*    VDDA (the swing of a wake-up), each with a 1 MHz AC probe; the imaginary
*    part of the probe's current gives VCP's capacitance there, the rest of the
*    block answering at its own operating point. The charge over the swing,
*    divided by the swing, is c_pf: the large-signal capacitance that the
*    budget counts.
* 3. The probe opened again, a transient DEM swap: SEL moves from state 0 to
*    state 1 at t0 (1 ns edges, as at the start of clock 11); the converter
*    samples 1.67 us later, at the end of clock 0.
* Figures: vcp_v (operating point), c_op_pf (small-signal capacitance there),
* c_pf (the row), vcp_kick_mv (VCP's kick in the swap), vcp_settle_ns (t0 to
* VCP's last excursion past 1 mV of its value at the sample), dvbe_settle_ns
* (the same for E_H - E_L and 10 uV), dvbe_sample_uv (E_H - E_L at the sample
* against 0.43 us later).

.param t0=0.5u
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vp   VDDP 0 {vdd}
* IBIAS: 10 uA into the block from the bench's own source
Ibias 0 IBIAS 10u
* PD low through 1 kOhm; SEL at VDDD levels through 1 kOhm with 1 ns edges
Vpd pd_src 0 0
Rpd pd_src PD 1k
Vs0 s0_src 0 PWL(0 {vddd} {t0} {vddd} {t0+1n} 0)
Vs1 s1_src 0 PWL(0 0 {t0} 0 {t0+1n} {vddd})
Vs2 s2_src 0 0
Vs3 s3_src 0 0
Vs4 s4_src 0 0
Vs5 s5_src 0 0
Rs0 s0_src SEL0 1k
Rs1 s1_src SEL1 1k
Rs2 s2_src SEL2 1k
Rs3 s3_src SEL3 1k
Rs4 s4_src SEL4 1k
Rs5 s5_src SEL5 1k

Xdut VDDA VDDD 0 IBIAS PD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 E_L E_H VPROC IBP frontend

* sampling-state loads (kit MIMs; the far plates on VSS stand for the
* low-impedance top-plate side) and the preamp's diode on IBP
XCEH E_H 0 sky130_fd_pr__cap_mim_m3_1 w=65 l=65
XCEL E_L 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCVP VPROC 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMPIBP IBP IBP VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the probe on VCP: open (1 TOhm) except while it holds VCP
Vf vf_n 0 dc 0 ac 1
Rf vf_n xdut.vcp 1e12

.save v(E_L) v(E_H) v(VDDA) v(xdut.vcp) i(Vf)
* tolerances well below the 10 uV read on E_H - E_L
.options reltol=1e-5 vntol=1e-8

.control
set numdgt = 8
op
let vcp_v = v(xdut.vcp)
let vtop = v(vdda)
alter rf resistance = 1e-3
let n = 10
let vs = vector(n + 1)
let cs = vector(n + 1)
let k = 0
while k <= n
  let vk = vcp_v + (vtop - vcp_v) * k / n
  let vs[k] = vk
  alter vf dc = vk
  ac lin 1 1e6 1e6
  let ck = abs(imag(i(vf))) / (2 * 3.14159265358979 * 1e6)
  set ckstr = "$&ck"
  setplot op1
  let cs[k] = $ckstr
  let k = k + 1
end
let c_op_pf = cs[0] * 1e12
let q = 0
let k = 1
while k <= n
  let q = q + 0.5 * (cs[k] + cs[k - 1]) * (vs[k] - vs[k - 1])
  let k = k + 1
end
let c_pf = q / (vtop - vcp_v) * 1e12
print vcp_v c_op_pf c_pf
* the swap; the sample at t0 + 1.6667 us (clocks 11 and 0 at 1.2 MHz)
alter rf resistance = 1e12
tran 0.2n 2.6u 0 2n
let vcp = v(xdut.vcp)
let dv = v(E_H) - v(E_L)
meas tran vcp0 find vcp at=0.49u
meas tran vcpmax max vcp from=0.5u to=1.5u
meas tran vcps find vcp at=2.1667u
meas tran dvs find dv at=2.1667u
meas tran dvf find dv at=2.59u
let win = (time gt 0.5u) * (time lt 2.1667u)
let evcp = abs(vcp - vcps) * win
let edv = abs(dv - dvs) * win
meas tran tv when evcp=1m cross=last
meas tran td when edv=10u cross=last
let vcp_kick_mv = (vcpmax - vcp0) * 1e3
let vcp_settle_ns = (tv - 0.5u) * 1e9
let dvbe_settle_ns = (td - 0.5u) * 1e9
let dvbe_sample_uv = (dvs - dvf) * 1e6
print vcp_kick_mv vcp_settle_ns dvbe_settle_ns dvbe_sample_uv
.endc
.end
